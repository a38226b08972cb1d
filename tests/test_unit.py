import numpy as np
import pytest

from txpll.unit import UnitError, array_load, edge_capacitance, level_errors, worst

PERIOD = 1e-9


def ring_drive(capacitance, low=1.3, high=1.8, periods=5, points=4000):
    """Trapezoid between low and high with the current a given C(v) takes."""
    t = np.linspace(0, periods * PERIOD, periods * points + 1)
    phase = (t % PERIOD) / PERIOD
    ramp = 0.15
    v = np.where(phase < ramp, low + (high - low) * phase / ramp,
                 np.where(phase < 0.5, high,
                          np.where(phase < 0.5 + ramp, high - (high - low) * (phase - 0.5) / ramp, low)))
    current = np.array([capacitance(x) for x in v]) * np.gradient(v, t)
    return t, v, current


def test_linear_capacitor_is_recovered():
    t, v, i = ring_drive(lambda x: 2e-15)
    result = edge_capacitance(t, v, i, 1.32, 1.78, 0, 5e-9)
    assert result.full == pytest.approx(2e-15, rel=2e-3)
    assert result.lower == pytest.approx(2e-15, rel=2e-3)
    assert result.upper == pytest.approx(2e-15, rel=2e-3)
    assert result.edges >= 9


def test_rising_and_falling_edges_agree_in_sign():
    t, v, i = ring_drive(lambda x: 1e-15)
    rising = edge_capacitance(t, v, i, 1.32, 1.78, 0, 0.3e-9)
    falling = edge_capacitance(t, v, i, 1.32, 1.78, 0.45e-9, 0.8e-9)
    assert rising.edges == 1 and falling.edges == 1
    assert rising.full == pytest.approx(1e-15, rel=2e-3)
    assert falling.full == pytest.approx(1e-15, rel=2e-3)


def test_reversed_current_gives_negative_capacitance():
    t, v, i = ring_drive(lambda x: 1e-15)
    assert edge_capacitance(t, v, -i, 1.32, 1.78, 0, 5e-9).full == pytest.approx(-1e-15, rel=2e-3)


def test_halves_tell_a_step_in_capacitance():
    # 3 fF below 1.55 V, 1 fF above
    t, v, i = ring_drive(lambda x: 3e-15 if x < 1.55 else 1e-15)
    result = edge_capacitance(t, v, i, 1.32, 1.78, 0, 5e-9)
    assert result.lower == pytest.approx(3e-15, rel=5e-3)
    assert result.upper == pytest.approx(1e-15, rel=5e-3)
    assert result.full == pytest.approx(2e-15, rel=5e-3)
    assert result.half_change == pytest.approx(-1.0, rel=5e-3)

    t, v, i = ring_drive(lambda x: 1e-15 if x < 1.55 else 3e-15)
    assert edge_capacitance(t, v, i, 1.32, 1.78, 0, 5e-9).half_change == pytest.approx(1.0, rel=5e-3)


def test_window_without_an_edge_fails():
    t, v, i = ring_drive(lambda x: 1e-15)
    with pytest.raises(UnitError, match="no whole edge"):
        edge_capacitance(t, v, i, 1.32, 1.78, 0.2e-9, 0.45e-9)


def test_levels_outside_the_swing_fail():
    t, v, i = ring_drive(lambda x: 1e-15)
    with pytest.raises(UnitError, match="no whole edge"):
        edge_capacitance(t, v, i, 1.0, 1.9, 0, 5e-9)


@pytest.mark.parametrize("bad", ["nan", "short", "time", "levels"])
def test_garbled_traces_fail(bad):
    t, v, i = ring_drive(lambda x: 1e-15)
    low, high = 1.32, 1.78
    if bad == "nan":
        i = i.copy()
        i[100] = np.nan
    elif bad == "short":
        v = v[:-5]
    elif bad == "time":
        t = t.copy()
        t[50] = t[49]
    else:
        low, high = high, low
    with pytest.raises(UnitError):
        edge_capacitance(t, v, i, low, high, 0, 5e-9)


def test_latch_levels():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 5e-9, 1.8, 0.0)
    windows = [(1e-9, 4.9e-9, 1), (5.1e-9, 10e-9, 0)]
    assert level_errors(t, v, windows, 1.8) == 0
    assert level_errors(t, v, [(1e-9, 4.9e-9, 0), (5.1e-9, 10e-9, 0)], 1.8) == 1
    # a glitch to half supply inside a window counts
    v_glitch = v.copy()
    v_glitch[700] = 0.9
    assert level_errors(t, v_glitch, windows, 1.8) == 1
    with pytest.raises(UnitError):
        level_errors(t, v, [(20e-9, 30e-9, 1)], 1.8)
    with pytest.raises(UnitError):
        level_errors(t, v, [(1e-9, 2e-9, 2)], 1.8)


def test_array_load_counts_preset_states():
    # 24 of 48 fine units and 16 of 32 drift cells on, over three stages
    assert array_load(1.0, 3.0, 10.0, 20.0) == pytest.approx((24 * 3 + 24 * 1 + 16 * 20 + 16 * 10) / 3)
    # swapping the on and off loads moves the answer when the counts are unequal
    assert array_load(1.0, 3.0, 10.0, 20.0, fine_preset=30) != array_load(3.0, 1.0, 10.0, 20.0, fine_preset=30)


def test_worst_keeps_sign_in_either_order():
    assert worst([1.0, -3.0]) == -3.0
    assert worst([-3.0, 1.0]) == -3.0
    assert worst([2.0, -0.5]) == 2.0
    assert worst([-0.5, 2.0]) == 2.0
    with pytest.raises(UnitError):
        worst([])
    with pytest.raises(UnitError):
        worst([1.0, float("nan")])
