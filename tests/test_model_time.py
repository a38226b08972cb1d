import math

import numpy as np
import pytest

from txpll.model import calibration, drift, fixed, linear, replay, timedomain

F_REF = 50e6
KP = 14199


# fixed-point arithmetic

def test_gear_steps_follow_the_rtl_shifts():
    ki = 0x3780 >> fixed.INTEGRAL_SHIFT
    assert fixed.gear_steps(0x3780, True) == (0x3780, ki)
    assert fixed.gear_steps(0x3780, False) == (0x3780 << 2, ki << 4)


def test_hold_gear_is_kp_times_sixteen_in_acquisition_only():
    assert fixed.HOLD_SHIFT == 4
    assert fixed.gear_steps(0x3780, False, integral_on=False) == (0x3780 << 4, 0)
    assert fixed.gear_steps(0x3780, True, integral_on=False) == (0x3780, 0)


def test_hold_step_moves_the_level_by_the_hold_gear():
    state = fixed.LoopState(integral=fixed.word(24.0))
    state.step(True, KP, False, integral_on=False, tracker_on=False)
    assert state.integral == fixed.word(24.0)
    assert (state.code << fixed.FRACTION_BITS) + state.residue == fixed.word(24.0) + (KP << fixed.HOLD_SHIFT)


def test_early_raises_the_code_and_late_lowers_it():
    up = fixed.LoopState(integral=fixed.word(24.0))
    up.step(True, KP, True)
    down = fixed.LoopState(integral=fixed.word(24.0))
    down.step(False, KP, True)
    assert up.integral == fixed.word(24.0) + (KP >> fixed.INTEGRAL_SHIFT)
    assert down.integral == fixed.word(24.0) - (KP >> fixed.INTEGRAL_SHIFT)
    assert up.level == fixed.word(24.0) + KP
    assert down.level == fixed.word(24.0) - KP
    # both drew the same dither, so the code can only follow the level
    assert up.dither == down.dither
    assert up.code >= down.code


def test_sigma_delta_mean_is_the_level():
    state = fixed.LoopState(integral=fixed.word(20.3))
    codes = []
    for k in range(1000):
        state.step(k % 2 == 0, KP, True, integral_on=False)
        codes.append(state.code)
    # alternating decisions average y to the integral
    assert np.mean(codes) == pytest.approx(20.3, abs=0.01)


@pytest.mark.parametrize("start, cells, integral", [(36.0, 17, 20.0), (12.0, 15, 28.0)])
def test_handoff_moves_sixteen_units_and_one_cell(start, cells, integral):
    state = fixed.LoopState(integral=fixed.word(start))
    direction = state.step(start < 24, KP, True, integral_on=False)
    assert direction == cells - 16
    assert state.cells == cells
    assert state.integral == fixed.word(integral)
    assert state.acquire_left == fixed.ACQUIRE_AFTER_HANDOFF


def test_no_handoff_when_the_array_is_full():
    state = fixed.LoopState(integral=fixed.word(40.0), cells=32)
    assert state.step(True, KP, True) == 0
    assert state.cells == 32


# time-domain loop

def test_noiseless_loop_pulls_in_a_phase_error():
    oscillator = timedomain.Oscillator.linear(300.0, 16.0)
    trace = timedomain.run(oscillator, KP, F_REF, 400, theta0=100e-12)
    assert trace.theta[0] == 100e-12
    assert abs(trace.theta[-1]) < 10e-12
    # late divider: the first decision is late, so the code falls and the ring speeds up
    assert trace.decisions[0] == -1
    assert trace.integral[0] < 24


def test_time_domain_jitter_agrees_with_the_linear_model():
    sources = (linear.NoiseSource.from_dbc("ring", -92),)
    oscillator = timedomain.Oscillator.linear(300.0, 16.0)
    noise = timedomain.frequency_noise(sources, 1e9, F_REF, 60000, np.random.default_rng(5))
    trace = timedomain.run(oscillator, KP, F_REF, 60000, noise=noise, seed=6)
    sigma = linear.solve_sigma(linear.Loop(F_REF, 1e9, 300.0, KP, sources))
    assert np.std(trace.theta[2000:]) == pytest.approx(sigma, rel=0.15)


def test_frequency_noise_level():
    # White FM: the cycle's timing step has variance a / (f0^2 f_ref)
    a = 1000.0
    noise = timedomain.frequency_noise((linear.NoiseSource("ring", a),), 1e9, F_REF, 1 << 16,
                                       np.random.default_rng(1))
    assert np.std(noise / F_REF) == pytest.approx(math.sqrt(a / (1e18 * F_REF)), rel=0.03)


def test_run_rejects_short_series():
    oscillator = timedomain.Oscillator.linear(300.0, 16.0)
    with pytest.raises(linear.ModelError):
        timedomain.run(oscillator, KP, F_REF, 100, drift=np.zeros(10))


def test_oscillator_table_must_fall_with_code():
    with pytest.raises(linear.ModelError):
        timedomain.Oscillator.from_table([12, 24, 36], [1e9, 1.001e9, 1.002e9], 1e9, 16.0)


def test_acquisition_lock_needs_four_clean_windows():
    clean = np.tile([1, -1], 512)
    assert timedomain.acquisition_lock(clean) == 1024
    dirty = clean.copy()
    dirty[300:320] = 1
    assert timedomain.acquisition_lock(dirty) is None


# replay

@pytest.fixture
def earlier_registers(monkeypatch):
    # The hand figures below were worked out for a 65 ppm target with Ki = Kp/256
    monkeypatch.setattr(calibration, "KP_TARGET_PPM", 65)
    monkeypatch.setattr(fixed, "INTEGRAL_SHIFT", 8)


def test_replay_first_cycles_by_hand(earlier_registers):
    # No preset error, code 24 in the first cycle and the preset at 24: the ring is on target until
    # the first decision's code arrives, so the phase holds for one cycle and then moves the right way.
    result = replay.replay(60e-12, 0.0, 300.0, 24.0, F_REF, 20)
    assert result.phases[0] == pytest.approx(60e-12)
    assert result.phases[1] == pytest.approx(60e-12, abs=1e-15)
    step = 4 * result.kp / 65536 * 300e-6 / F_REF
    assert result.phases[1] - result.phases[2] == pytest.approx(step, rel=0.05)
    assert result.correction > 0


def test_replay_uses_its_own_gain(earlier_registers):
    right = replay.replay(60e-12, 0.0, 300.0, 24.0, F_REF, 20)
    wrong = replay.replay(60e-12, 0.0, 240.0, 24.0, F_REF, 20)
    assert right.calibrated_gain_ppm == pytest.approx(300.0, rel=0.02)
    assert wrong.calibrated_gain_ppm == pytest.approx(240.0, rel=0.02)
    assert right.correction == pytest.approx(wrong.correction, rel=0.05)


def test_model_error():
    assert replay.model_error_pct(45e-12, 50e-12) == pytest.approx(10.0)
    assert replay.model_error_pct(55e-12, 50e-12) == pytest.approx(10.0)
    with pytest.raises(linear.ModelError):
        replay.model_error_pct(10e-12, 0.0)
    with pytest.raises(linear.ModelError):
        replay.replay(float("nan"), 0.0, 300.0, 24.0, F_REF, 20)


# drift

def curve(ppm_per_k):
    temperatures = [-40.0, 27.0, 125.0]
    return drift.TemperatureCurve.fit(temperatures, [1e9 * (1 + ppm_per_k * 1e-6 * (t - 27)) for t in temperatures])


def test_temperature_curve_needs_the_whole_range():
    with pytest.raises(linear.ModelError):
        drift.TemperatureCurve.fit([0.0, 27.0, 125.0], [1e9, 1e9, 1e9])
    assert curve(-300.0).ppm_per_k() == pytest.approx(-300.0, rel=0.01)


@pytest.mark.parametrize("ppm_per_k", [-120.0, 120.0])
def test_drift_run_uses_cells_in_the_right_direction(ppm_per_k):
    oscillator = timedomain.Oscillator.linear(300.0, 16.0)
    sources = (linear.NoiseSource.from_dbc("ring", -95),)
    start, change = (-40.0, 100.0)
    result = drift.run_one(oscillator, KP, F_REF, curve(ppm_per_k), start, change, 0.0, sources, 1e9, 0.0, 0.0,
                           seed=3, ramp_seconds=2e-3)
    # 100 K at 120 ppm/K is 40 units, two cells and a half, plus the start half a unit from a hand-off
    assert result.cells_used == 3
    assert result.handoffs == 3
    assert result.unlocks == 0


def test_drift_faster_than_the_integral_path_loses_lock():
    oscillator = timedomain.Oscillator.linear(300.0, 16.0)
    sources = (linear.NoiseSource.from_dbc("ring", -95),)
    result = drift.run_one(oscillator, KP, F_REF, curve(-300.0), -40.0, 100.0, 0.0, sources, 1e9, 0.0, 0.0,
                           seed=3, ramp_seconds=0.5e-3)
    assert result.unlocks > 0


def test_drift_summary_spare_share():
    runs = [drift.DriftRun(0, 100, 0, 0, 7, 7, 30), drift.DriftRun(0, -100, 0, 1, 5, 5, 512)]
    assert drift.summary(runs) == (1, pytest.approx(100 * 9 / 16))
    assert drift.summary(runs[::-1]) == (1, pytest.approx(100 * 9 / 16))
    with pytest.raises(linear.ModelError):
        drift.summary([])


def test_lost_lock_falls_back_to_acquisition_gear_and_counts_once():
    # A step of 500 ppm is far more than tracking gear's proportional path, so the decisions stay
    # one-sided, lock drops once, and acquisition gear pulls the loop back into lock.
    oscillator = timedomain.Oscillator.linear(300.0, 16.0)
    drift = np.full(6000, 500e-6)
    trace = timedomain.run(oscillator, KP, F_REF, 6000, drift=drift, tracker_on=False)
    assert trace.unlocks == 1
    kinds = [kind for _, kind in trace.events]
    assert kinds == ["run", "lock"]
    assert trace.events[0][0] == timedomain.RUN_LIMIT


def test_frequency_noise_follows_a_pole():
    # Above the pole the filtered white FM is gone, so the cycle steps shrink by about the
    # square root of the pole over half the reference rate
    a = 1000.0
    rng = np.random.default_rng(3)
    filtered = timedomain.frequency_noise((linear.NoiseSource("bias", a, 0.0, 250e3),), 1e9, F_REF, 1 << 16, rng)
    expected = math.sqrt(a / 1e18 * 2 * 250e3 * math.atan(F_REF / 2 / 250e3) / F_REF**2 * 2 / 2)
    assert np.std(filtered / F_REF) == pytest.approx(expected, rel=0.05)


# Dither of the modulator

def test_dither_only_in_tracking_gear_with_ki_on():
    for track, integral_on in ((False, True), (True, False)):
        state = fixed.LoopState(integral=fixed.word(20.3))
        for _ in range(50):
            state.step(True, 1000, track, integral_on, False)
        assert (state.lfsr, state.dither) == (fixed.DITHER_SEED, 0)
    state = fixed.LoopState(integral=fixed.word(20.3))
    state.step(True, 1000, True, True, False)
    half = fixed.lfsr_steps(fixed.DITHER_SEED, 16)
    assert state.lfsr == fixed.lfsr_steps(half, 16) != fixed.DITHER_SEED
    assert state.dither == (half & 0xFFFF) + (state.lfsr & 0xFFFF)


def test_dithered_codes_average_to_y_and_stop_repeating():
    # y held at 20.5 units: without dither the codes repeat 20, 21, with it they don't
    kp = 1
    plain = fixed.LoopState(integral=fixed.word(20.5))
    dithered = fixed.LoopState(integral=fixed.word(20.5))
    plain_codes, dithered_codes = [], []
    for k in range(4000):
        early = k % 2 == 0
        plain.step(early, kp, False, True, False)
        dithered.step(early, kp, True, True, False)
        plain_codes.append(plain.code)
        dithered_codes.append(dithered.code)
    assert set(dithered_codes) <= {18, 19, 20, 21, 22, 23}
    assert abs(np.mean(dithered_codes) - 20.5) < 2 / 4000 + 1e-3
    assert plain_codes[2:12] == [plain_codes[2], plain_codes[3]] * 5
    pairs = {tuple(dithered_codes[k:k + 2]) for k in range(2, 4000, 2)}
    assert len({tuple(plain_codes[k:k + 2]) for k in range(2, 4000, 2)}) == 1
    assert len(pairs) >= 2
    assert 0.4 < np.mean(np.diff(dithered_codes) != 0) < 0.9


def test_dither_holds_the_code_inside_the_array():
    for level in (0.02, 47.98):
        state = fixed.LoopState(integral=fixed.word(level))
        for _ in range(3000):
            state.step(True, 1, True, True, False)
            assert 0 <= state.code <= 48
            assert 0 <= state.residue < fixed.ONE
