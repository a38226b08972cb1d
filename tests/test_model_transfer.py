"""Time-domain jitter transfer against the closed form of a linear loop."""

import math

import numpy as np
import pytest

from txpll.model import linear, transfer
from txpll.model.linear import ModelError

F_REF = 50e6
SOURCES = (linear.NoiseSource("white", 1e-10),)


def linear_loop(gain_ppm, kp, detector_gain, sign=1, latency=1):
    """Linear loop with the model's own gains: e = K (r - theta), code applied after `latency` cycles."""
    loop = linear.Loop(F_REF, 1e9, gain_ppm, kp, SOURCES)
    p, i = loop.gains
    step = loop.step

    def simulate(reference):
        theta = np.zeros(reference.size + latency + 1)
        codes = np.zeros(reference.size + latency + 1)
        integral = 0.0
        for k in range(reference.size):
            error = sign * detector_gain * (reference[k] - theta[k])
            codes[k + latency] = integral + p * error
            integral += i * error
            theta[k + 1] = theta[k] + step * codes[k]
        return theta[:reference.size]

    return loop, simulate


@pytest.mark.parametrize("kp, detector_gain", [(7000, 1.6e11), (9000, 1.2e11), (12000, 1.1e11)])
def test_linear_loop_bandwidth_matches_the_closed_form(kp, detector_gain):
    loop, simulate = linear_loop(330.0, kp, detector_gain)
    expected, peaking = linear.bandwidth(loop, detector_gain)
    periods = tuple(range(400, 9, -6))
    found = transfer.measure(simulate, F_REF, 1e-12, 6000, 2000, periods)
    assert found.bandwidth_hz == pytest.approx(expected, rel=0.02)
    assert found.peaking_db == pytest.approx(peaking, abs=0.1)


def test_half_the_gain_narrows_the_measured_loop():
    _, wide = linear_loop(330.0, 9000, 1.2e11)
    _, narrow = linear_loop(330.0, 4500, 1.2e11)
    first = transfer.measure(wide, F_REF, 1e-12, 6000, 2000).bandwidth_hz
    second = transfer.measure(narrow, F_REF, 1e-12, 6000, 2000).bandwidth_hz
    assert 1.6 < first / second < 2.4


def test_response_of_a_known_tone():
    cycles, period = 4000, 50
    frequency = F_REF / period
    reference = transfer.tone(frequency, F_REF, 2e-12, cycles)
    delayed = 0.5 * 2e-12 * np.sin(2 * np.pi * (np.arange(cycles) - 5) / period) + 3e-12
    found = transfer.response(delayed, reference, frequency, F_REF, 100)
    assert abs(found) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(found) == pytest.approx(-2 * np.pi * 5 / period, abs=1e-3)
    # the other sign reads as half a turn away
    flipped = transfer.response(-delayed, reference, frequency, F_REF, 100)
    assert abs(np.angle(flipped / found)) == pytest.approx(math.pi, abs=1e-6)


def test_bandwidth_from_points_either_order_of_neighbours():
    f = [1e5, 1e6, 2e6, 4e6]
    assert transfer.bandwidth(f, [1.0, 0.9, 0.5, 0.2])[0] == pytest.approx(
        math.exp(math.log(1e6) + (20 * math.log10(0.9) + 3.0103) / (20 * math.log10(0.9 / 0.5)) * math.log(2)),
        rel=1e-3)
    # a peak above 1 is the peaking, and the corner is searched above it
    corner, peak = transfer.bandwidth(f, [1.0, 1.2, 0.9, 0.3])
    assert peak == pytest.approx(20 * math.log10(1.2))
    assert 2e6 < corner < 4e6


@pytest.mark.parametrize("frequencies, responses", [
    ([1e5, 1e6], [1.0, 0.9]),
    ([1e6], [0.5]),
    ([1e6, 1e5], [1.0, 0.3]),
    ([1e5, 1e6], [1.0, float("nan")]),
])
def test_bandwidth_refuses_what_it_cannot_read(frequencies, responses):
    with pytest.raises(ModelError):
        transfer.bandwidth(frequencies, responses)


def test_measure_refuses_garbled_runs():
    with pytest.raises(ModelError):
        transfer.measure(lambda reference: reference * np.nan, F_REF, 1e-12, 4000, 1000)
    with pytest.raises(ModelError):
        transfer.measure(lambda reference: reference[:10], F_REF, 1e-12, 4000, 1000)
    with pytest.raises(ModelError):
        transfer.measure(lambda reference: reference, F_REF, 0.0, 4000, 1000)
    with pytest.raises(ModelError):
        transfer.tones(F_REF, (50, 2))
