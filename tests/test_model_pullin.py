import math

import numpy as np
import pytest

from txpll.model import calibration, fixed, pullin, replay, timedomain
from txpll.model.linear import ModelError

F_REF = 50e6
PERIOD = 1 / F_REF
KP = 14199


# duty in the time-domain loop

def test_start_inside_the_wrap_is_a_late_start():
    # 0.4 T early is inside the wrap at a duty of 0.3, so the divided clock is already low and the
    # detector calls it 0.6 T late
    oscillator = timedomain.Oscillator.linear(300.0, 16.0)
    half = timedomain.run(oscillator, KP, F_REF, 4, theta0=-0.4 * PERIOD, track=False)
    short = timedomain.run(oscillator, KP, F_REF, 4, theta0=-0.4 * PERIOD, track=False, duty=0.3)
    assert half.decisions[0] == 1
    assert short.decisions[0] == -1
    assert short.theta[0] == pytest.approx(0.6 * PERIOD)
    assert short.slips == 0


def test_fast_ring_at_the_falling_edge_slips_once():
    # Half a picosecond inside the falling edge, a ring 100 ppm fast crosses it (2 ps a cycle)
    # before the first code arrives, and then pulls in from the late side
    oscillator = replay.oscillator(300.0, 24.0, 100.0)
    theta0 = -0.3 * PERIOD + 0.5e-12
    short = timedomain.run(oscillator, KP, F_REF, 50, theta0=theta0, track=False, duty=0.3, locked=False)
    half = timedomain.run(oscillator, KP, F_REF, 50, theta0=theta0, track=False, locked=False)
    assert short.decisions[0] == 1
    assert short.slips == 1
    assert short.events[0] == (0, "slip")
    assert short.theta[1] == pytest.approx(0.7 * PERIOD - 1.5e-12, abs=0.1e-12)
    assert np.all(short.decisions[1:] == -1)
    assert half.slips == 0
    assert np.all(half.decisions == 1)


def test_hold_keeps_the_integral_and_the_tracker_idle():
    oscillator = timedomain.Oscillator.linear(300.0, 16.0)
    trace = timedomain.run(oscillator, KP, F_REF, 200, integral=37.0, hold=100, locked=False, track=False)
    assert np.all(trace.integral[:100] == 37.0)
    assert np.all(trace.cells[:100] == fixed.DRIFT_MID)
    assert trace.handoffs == 1
    assert trace.cells[100] == fixed.DRIFT_MID + 1


@pytest.mark.parametrize("duty", [0.0, 1.0, -0.2, 1.3, math.nan, math.inf, True, "0.5"])
def test_run_refuses_a_duty_outside_zero_to_one(duty):
    oscillator = timedomain.Oscillator.linear(300.0, 16.0)
    with pytest.raises(ModelError):
        timedomain.run(oscillator, KP, F_REF, 10, duty=duty)


# pull-in from every phase

def test_half_duty_and_no_preset_error_lock_from_every_phase():
    result = pullin.pull_in(0.5, 300.0, 20, 0.0, count_errors=((0, 0),), bound=10240)
    assert len(result.runs) == pullin.PHASES
    assert result.slips == 0
    assert result.failures == 0
    assert all(run.preset_error_ppm == pytest.approx(0.0, abs=1e-6) for run in result.runs)

    # The four clean windows of the lock test follow the hold at once
    assert result.worst_lock_cycles == pullin.HOLD_CYCLES + 4 * timedomain.ACQUIRE_WINDOW

    # Proportional path alone in the hold gear: the furthest start, half a period less half a step,
    # at 16 Kp g a cycle
    kp = result.runs[0].kp
    speed = 1 - math.exp(-(1 << fixed.HOLD_SHIFT) * kp / fixed.ONE * 300e-6)
    assert result.worst_pull_in_cycles == pytest.approx(0.5 * (1 - 1 / pullin.PHASES) / speed, rel=0.02)


def test_start_phases_cover_one_period_clear_of_the_edges():
    phases = pullin.start_phases(0.3, PERIOD, 64)
    assert phases.size == 64
    assert phases[0] == pytest.approx(-0.3 * PERIOD + PERIOD / 128)
    assert phases[-1] == pytest.approx(0.7 * PERIOD - PERIOD / 128)
    assert np.all(np.diff(phases) == pytest.approx(PERIOD / 64))


def test_count_errors_move_the_preset_by_a_count():
    result = pullin.pull_in(0.5, 300.0, 20, 0.0, phases=1, bound=16)
    by_errors = {run.count_errors: run for run in result.runs}
    assert set(by_errors) == set(pullin.COUNT_ERRORS)
    # Equal errors at both codes shift the preset by one count of 16384 (61 ppm), the slow way when high
    count_ppm = 1e6 / calibration.M_CYCLES
    assert by_errors[(1, 1)].preset_error_ppm == pytest.approx(-count_ppm, rel=0.05)
    assert by_errors[(-1, -1)].preset_error_ppm == pytest.approx(count_ppm, rel=0.05)
    # Opposite errors move the measured gain, so Kp
    assert by_errors[(-1, 1)].kp > by_errors[(0, 0)].kp > by_errors[(1, -1)].kp


def test_pull_in_cycle_ignores_a_wrap():
    theta = np.array([-5.9e-9, 14.0e-9, 13.0e-9, 1e-12, -1e-12])
    assert pullin.pull_in_cycle(theta, PERIOD) == 4
    assert pullin.pull_in_cycle(theta[:4], PERIOD) is None


def start(lock, pull, slips=0, locked=True):
    return pullin.Start(0.0, (0, 0), 0.0, KP, slips, pull, lock, locked)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_runs_in_either_order(order):
    runs = (start(9216, 2000, slips=2), start(9728, 3100))[::order]
    result = pullin.PullIn(0.5, 300.0, 20, 0.0, 8192, 16384, runs)
    assert result.worst_lock_cycles == 9728
    assert result.worst_pull_in_cycles == 3100
    assert (result.slips, result.slipped, result.failures) == (2, 1, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_a_run_that_never_locks_is_a_failure_in_either_order(order):
    runs = (start(9216, 2000), start(None, None, slips=7))[::order]
    result = pullin.PullIn(0.5, 300.0, 20, 0.0, 8192, 16384, runs)
    assert result.worst_lock_cycles is None
    assert result.failures == 1
    figures = result.figures()
    assert figures["pullin_worst_lock_cycles"] == -1
    assert figures["pullin_worst_pull_in_cycles"] == -1
    assert figures["pullin_failures"] == 1
    assert figures["pullin_slips"] == 7


def test_a_run_that_loses_lock_again_is_a_failure():
    result = pullin.PullIn(0.5, 300.0, 20, 0.0, 8192, 16384, (start(9216, 2000, locked=False),))
    assert result.failures == 1
    assert result.worst_lock_cycles == 9216


@pytest.mark.parametrize("arguments", [
    (1.2, 300.0, 20, 0.0), (-0.1, 300.0, 20, 0.0), (0.0, 300.0, 20, 0.0), (1.0, 300.0, 20, 0.0),
    (math.nan, 300.0, 20, 0.0), ("0.5", 300.0, 20, 0.0), (None, 300.0, 20, 0.0),
    (0.5, math.nan, 20, 0.0), (0.5, -300.0, 20, 0.0), (0.5, 300.0, 0, 0.0), (0.5, 300.0, 20.5, 0.0),
    (0.5, 300.0, 20, math.nan), (0.5, 300.0, 20, math.inf),
])
def test_pull_in_refuses_garbled_inputs(arguments):
    with pytest.raises(ModelError):
        pullin.pull_in(*arguments, phases=1, bound=16)


def test_pull_in_refuses_a_gain_the_calibration_refuses():
    with pytest.raises(calibration.CalibrationError):
        pullin.pull_in(0.5, 100.0, 20, 0.0, phases=1, bound=16)
