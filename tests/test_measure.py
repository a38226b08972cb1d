import numpy as np
import pytest

from txpll import measure


def clock(rises, falls, stop, low=0.0, high=1.8, edge=20e-12):
    """Piecewise-linear clock with 50% points exactly at the given edge times."""
    times = [0.0]
    values = [high if falls and (not rises or falls[0] < rises[0]) else low]
    for instant, rising in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        start, end = (low, high) if rising else (high, low)
        times += [instant - edge / 2, instant + edge / 2]
        values += [start, end]
    times.append(stop)
    values.append(values[-1])
    return np.array(times), np.array(values)


def square(period, high_time, count, offset=0.1e-9):
    rises = [offset + k * period for k in range(count)]
    falls = [rise + high_time for rise in rises]
    return clock(rises, falls, offset + count * period)


# Crossings

def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    np.testing.assert_allclose(measure.crossings(t, v, 0.25), [0.25, 2.25])
    np.testing.assert_allclose(measure.crossings(t, v, 0.25, "fall"), [1.75, 3.75])
    np.testing.assert_allclose(measure.crossings(t, v, 0.25, "both"), [0.25, 1.75, 2.25, 3.75])


def test_crossings_on_a_sample_count_once():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.5, 1.0, 0.5])
    np.testing.assert_allclose(measure.crossings(t, v, 0.5), [1.0])
    assert measure.crossings(t, v, 0.5, "fall").size == 0
    np.testing.assert_allclose(measure.crossings(t, v, 0.75, "both"), [1.5, 2.5])


def test_crossings_of_a_sine():
    t = np.linspace(0.0, 2.9e-9, 29001)
    v = 0.9 + 0.5 * np.sin(2 * np.pi * 1e9 * t)
    np.testing.assert_allclose(measure.crossings(t, v, 0.9), [1e-9, 2e-9], atol=1e-15)
    np.testing.assert_allclose(measure.crossings(t, v, 0.9, "fall"), [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-15)


def test_crossings_accept_lists():
    np.testing.assert_allclose(measure.crossings([0, 2], [0, 1], 0.5), [1.0])


# Frequency

def test_frequency_of_a_sine():
    t = np.linspace(0.0, 20e-9, 200001)
    v = 0.9 + 0.5 * np.sin(2 * np.pi * 1.05e9 * t)
    assert measure.frequency(t, v, 0.9) == pytest.approx(1.05e9, rel=1e-7)


def test_frequency_skips_start_up():
    rises = [0.1e-9, 2.1e-9, 4.1e-9] + [5.1e-9 + k * 1e-9 for k in range(10)]
    falls = [rise + 0.5e-9 for rise in rises]
    t, v = clock(rises, falls, 16e-9)
    assert measure.frequency(t, v, 0.9, skip=2) == pytest.approx(1e9, rel=1e-9)
    assert measure.frequency(t, v, 0.9) < 0.95e9


def test_frequency_needs_two_edges():
    t, v = square(1e-9, 0.5e-9, 1)
    with pytest.raises(ValueError, match="two rising crossings"):
        measure.frequency(t, v, 0.9)
    t, v = square(1e-9, 0.5e-9, 4)
    with pytest.raises(ValueError, match="after skipping 3"):
        measure.frequency(t, v, 0.9, skip=3)


@pytest.mark.parametrize("skip", [-1, 1.5, True, "2"])
def test_frequency_bad_skip(skip):
    t, v = square(1e-9, 0.5e-9, 4)
    with pytest.raises(ValueError, match="skip"):
        measure.frequency(t, v, 0.9, skip=skip)


# Duty

def test_duty_known_value():
    t, v = square(1e-9, 0.3e-9, 12)
    assert measure.duty(t, v, 0.9) == pytest.approx(0.3, abs=1e-9)


def test_duty_of_inverted_clock():
    t, v = square(1e-9, 0.3e-9, 12)
    assert measure.duty(t, 1.8 - v, 0.9) == pytest.approx(0.7, abs=1e-9)


def test_duty_uses_whole_periods_only():
    # starts high and ends high partway through, neither of which may count
    rises = [1e-9 + k * 1e-9 for k in range(5)]
    falls = [0.6e-9] + [rise + 0.4e-9 for rise in rises[:-1]]
    t, v = clock(rises, falls, 5.9e-9)
    assert measure.duty(t, v, 0.9) == pytest.approx(0.4, abs=1e-9)


def test_duty_with_a_touch_of_the_level():
    # the touch at t = 1 is a period with no high time
    t = np.arange(7.0)
    v = np.array([0.0, 0.9, 0.0, 1.8, 0.0, 1.8, 0.0])
    np.testing.assert_allclose(measure.crossings(t, v, 0.9), [1.0, 2.5, 4.5])
    assert measure.duty(t, v, 0.9) == pytest.approx(1.0 / 3.5)


def test_duty_needs_a_whole_period():
    t, v = square(1e-9, 0.5e-9, 1)
    with pytest.raises(ValueError, match="whole period"):
        measure.duty(t, v, 0.9)


# Divider count

def edges(period, count, offset=0.0):
    return offset + period * np.arange(count)


def test_divider_counts_right():
    clk = edges(1e-9, 200)
    div = edges(20e-9, 9, offset=0.08e-9)
    assert measure.divider_miscounts(clk, div, 20) == 0
    assert measure.divider_miscounts(clk, div, 19) == 8
    assert measure.divider_miscounts(clk, div, 21) == 8


def test_divider_catches_a_swallowed_and_an_extra_edge():
    clk = edges(1e-9, 200)
    div = list(edges(20e-9, 9, offset=0.08e-9))
    div[3] += 1e-9
    div[6] -= 1e-9
    assert measure.divider_miscounts(clk, div, 20) == 4


def test_divider_ratio_sixteen_and_twentytwo():
    clk = edges(1e-9, 400)
    assert measure.divider_miscounts(clk, edges(16e-9, 20, 0.1e-9), 16) == 0
    assert measure.divider_miscounts(clk, edges(22e-9, 15, 0.1e-9), 22) == 0
    assert measure.divider_miscounts(clk, edges(22e-9, 15, 0.1e-9), 16) == 14


def test_divider_needs_clock_around_the_divided_edges():
    with pytest.raises(ValueError, match="span"):
        measure.divider_miscounts(edges(1e-9, 50, 5e-9), edges(20e-9, 3), 20)
    with pytest.raises(ValueError, match="span"):
        measure.divider_miscounts(edges(1e-9, 30), edges(20e-9, 3), 20)


@pytest.mark.parametrize("ratio", [0, -20, 20.0, True])
def test_divider_bad_ratio(ratio):
    with pytest.raises(ValueError, match="ratio"):
        measure.divider_miscounts(edges(1e-9, 100), edges(20e-9, 3), ratio)


def test_divider_needs_two_divided_edges():
    with pytest.raises(ValueError, match="at least 2"):
        measure.divider_miscounts(edges(1e-9, 100), [5e-9], 20)


# Phase error

def test_phase_error_sign():
    ref = edges(20e-9, 5, 1e-9)
    np.testing.assert_allclose(measure.phase_errors(ref, ref + 3e-12), [3e-12] * 5, atol=1e-18)
    np.testing.assert_allclose(measure.phase_errors(ref, ref - 3e-12), [-3e-12] * 5, atol=1e-18)


@pytest.mark.parametrize("offsets", [[5e-12, -8e-12, 0.0], [-8e-12, 5e-12, 0.0]])
def test_phase_error_each_edge_in_order(offsets):
    ref = edges(20e-9, 3, 1e-9)
    np.testing.assert_allclose(measure.phase_errors(ref, ref + np.array(offsets)), offsets, atol=1e-18)


def test_phase_error_picks_nearest_edge():
    # a divided edge 9 ns late is also 11 ns early for the next reference edge
    ref = [1e-9, 21e-9]
    div = [-3e-9, 10e-9, 24e-9]
    np.testing.assert_allclose(measure.phase_errors(ref, div), [-4e-9, 3e-9], atol=1e-18)


def test_phase_error_with_extra_divided_edges():
    ref = [20e-9]
    np.testing.assert_allclose(measure.phase_errors(ref, [0.0, 19e-9, 40e-9]), [-1e-9], atol=1e-18)
    np.testing.assert_allclose(measure.phase_errors(ref, [5e-9]), [-15e-9], atol=1e-18)


def test_phase_error_missing_divided_edge():
    ref = edges(20e-9, 4)
    div = ref[[0, 1, 3]] + 1e-12
    with pytest.raises(ValueError, match="more than one reference edge"):
        measure.phase_errors(ref, div)


# Input checks shared by every function

WAVEFORM_CALLS = [
    lambda t, v: measure.crossings(t, v, 0.9),
    lambda t, v: measure.frequency(t, v, 0.9),
    lambda t, v: measure.duty(t, v, 0.9),
]


@pytest.mark.parametrize("call", WAVEFORM_CALLS)
@pytest.mark.parametrize("t, v, message", [
    ([0, 1, 2], [0, 1], "samples"),
    ([0, 1, 1], [0, 1, 0], "increasing"),
    ([0, 2, 1], [0, 1, 0], "increasing"),
    ([0, 1, 2], [0, np.nan, 0], "finite"),
    ([0, np.inf, 2], [0, 1, 0], "finite"),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]], "one-dimensional"),
    ([0, 1, "x"], [0, 1, 0], "numeric"),
    ([], [], "at least 2"),
    ([0], [1], "at least 2"),
])
def test_waveform_input(call, t, v, message):
    with pytest.raises(ValueError, match=message):
        call(t, v)


@pytest.mark.parametrize("level", [np.nan, None, "0.9"])
def test_bad_level(level):
    with pytest.raises(ValueError, match="level"):
        measure.crossings([0, 1], [0, 1.8], level)


def test_bad_edge_name():
    with pytest.raises(ValueError, match="edge"):
        measure.crossings([0, 1], [0, 1.8], 0.9, edge="rising")


@pytest.mark.parametrize("call", [
    lambda first, second: measure.divider_miscounts(first, second, 20),
    lambda first, second: measure.phase_errors(first, second),
])
@pytest.mark.parametrize("first, second, message", [
    ([], [0.0, 1.0], "at least 1"),
    ([0.0, 1.0], [], "at least"),
    ([0.0, 2.0, 1.0], [0.0, 1.0], "increasing"),
    ([0.0, 1.0], [0.0, np.nan], "finite"),
    (None, [0.0, 1.0], "numeric|one-dimensional"),
])
def test_edge_input(call, first, second, message):
    with pytest.raises(ValueError, match=message):
        call(first, second)
