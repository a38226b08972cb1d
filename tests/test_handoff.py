import math

import numpy as np
import pytest

from txpll.handoff import CODES, TRADES, Code, HandoffError, residual, window_frequency


def sine(frequency, cycles=30, points=50, phase=0.3):
    t = np.arange(cycles * points + 1) / (points * frequency)
    return t, np.sin(2 * math.pi * frequency * t + phase)


def ring(cell_units, f0=1.0e9, gain=300e-6):
    """Frequencies of a ring whose units and cell each lower it linearly."""
    return {code: f0 * (1 - gain * (code.fine + cell_units * code.cell_set)) for code in CODES}


def test_window_frequency_of_a_sine():
    t, v = sine(1.1e9)
    assert window_frequency(t, v, 0, t[-1]) == pytest.approx(1.1e9, rel=1e-6)


def test_window_frequency_counts_only_the_window():
    t1, v1 = sine(1.0e9, cycles=25)
    t2, v2 = sine(2.0e9, cycles=50, phase=0.0)
    t = np.concatenate([t1, t1[-1] + t2[1:]])
    v = np.concatenate([v1, v2[1:]])
    assert window_frequency(t, v, 0, t1[-1]) == pytest.approx(1.0e9, rel=1e-5)
    assert window_frequency(t, v, t1[-1] + 1e-12, t[-1]) == pytest.approx(2.0e9, rel=1e-5)


def test_window_with_too_few_cycles_fails():
    t, v = sine(1.0e9, cycles=15)
    with pytest.raises(HandoffError, match="cycles"):
        window_frequency(t, v, 0, t[-1])


@pytest.mark.parametrize("bad", ["nan", "short", "backwards", "empty window"])
def test_garbled_waveform_fails(bad):
    t, v = sine(1.0e9)
    start, stop = 0, t[-1]
    if bad == "nan":
        v = v.copy()
        v[10] = np.nan
    elif bad == "short":
        v = v[:-1]
    elif bad == "backwards":
        t = t[::-1]
    else:
        start, stop = stop, start
    with pytest.raises(HandoffError):
        window_frequency(t, v, start, stop)


@pytest.mark.parametrize("cell_units, expected", [(16.0, 0.0), (16.5, 0.5), (15.5, -0.5), (17.0, 1.0)])
@pytest.mark.parametrize("direction", sorted(TRADES))
def test_residual_of_a_linear_ring(cell_units, expected, direction):
    assert residual(ring(cell_units), direction) == pytest.approx(expected, abs=1e-9)


def test_residual_scales_with_the_gain():
    # the same cell error at twice the gain is the same number of units
    assert residual(ring(16.4, gain=600e-6), "up") == pytest.approx(0.4, abs=1e-9)


def test_swapped_codes_give_the_opposite_sign():
    frequencies = ring(16.5)
    swapped = dict(frequencies)
    before, after = TRADES["up"]
    swapped[before], swapped[after] = frequencies[after], frequencies[before]
    assert residual(swapped, "up") < 0


def test_units_that_raise_the_frequency_fail():
    frequencies = {code: 1e9 * (1 + 300e-6 * code.fine) for code in CODES}
    with pytest.raises(HandoffError, match="do not lower"):
        residual(frequencies, "down")


def test_missing_or_garbled_frequency_fails():
    frequencies = ring(16.0)
    del frequencies[Code(28, False)]
    with pytest.raises(HandoffError, match="no frequency"):
        residual(frequencies, "up")
    frequencies = ring(16.0)
    frequencies[Code(12, True)] = float("nan")
    with pytest.raises(HandoffError):
        residual(frequencies, "down")
    with pytest.raises(HandoffError):
        residual(ring(16.0), "sideways")

