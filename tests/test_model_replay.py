import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from txpll import lock_model
from txpll.model import calibration, fixed, replay
from txpll.model.linear import ModelError

F_REF = 50e6
PERIOD = 1 / F_REF
RATIO = 20
GAIN = 367.7

# Ten cycles of the lock bench at tt (band 79, schematic): preset code, its offset in ppm, phases in ps
TT_PRESET = 26.7382
TT_OFFSET = -6.82472
TT_PHASES = [59.8774, 51.9335, 45.556, 39.0077, 33.1778, 27.1839, 20.2795, 6.77681, -0.15577, -6.29945]


def fall_per_cycle(gain_ppm, preset, code, offset_ppm):
    """Phase fall over one reference cycle with the ring held at one code."""
    return PERIOD * (1 - math.exp(-gain_ppm * 1e-6 * (preset - code)) / (1 + offset_ppm * 1e-6))


@pytest.fixture
def tt_run_registers(monkeypatch):
    # The tt cycles were taken at a 65 ppm target with Ki = Kp/256, and the closed forms below
    # hold for those registers
    monkeypatch.setattr(calibration, "KP_TARGET_PPM", 65)
    monkeypatch.setattr(fixed, "INTEGRAL_SHIFT", 8)


# replay

def test_replay_held_code_has_a_closed_form(tt_run_registers):
    # From 30.8 the late decision held at reset gives y = 30.8 - 4 Kp (about 30.09), and the
    # integral steps of the late decisions after it keep the dithered code at 30 for nine cycles.
    result = replay.replay(60e-12, 40.0, GAIN, 30.8, F_REF, RATIO, first_decision=False)
    assert result.codes.tolist() == [30] * 9
    step = fall_per_cycle(GAIN, 30.8, 30, 40.0)
    expected = 60e-12 - step * np.arange(10)
    assert result.phases == pytest.approx(expected, abs=1e-16)
    assert result.correction == pytest.approx(9 * step, rel=1e-9)
    assert result.correction == pytest.approx(9 * PERIOD * (0.8 * GAIN + 40.0) * 1e-6, rel=0.01)


def test_replay_calibrates_its_own_kp():
    result = replay.replay(60e-12, 40.0, GAIN, 30.8, F_REF, RATIO, first_decision=False)
    assert result.gain_ppm == GAIN
    assert result.calibrated_gain_ppm == pytest.approx(GAIN, rel=0.01)
    assert result.kp_units * result.calibrated_gain_ppm == pytest.approx(calibration.KP_TARGET_PPM, rel=0.01)


def test_first_cycle_code_follows_the_held_decision():
    late = replay.replay(60e-12, 0.0, GAIN, 30.8, F_REF, RATIO, first_decision=False)
    early = replay.replay(60e-12, 0.0, GAIN, 30.8, F_REF, RATIO, first_decision=True)
    given = replay.replay(60e-12, 0.0, GAIN, 30.8, F_REF, RATIO, first_code=24)
    assert late.codes[0] == 30
    assert early.codes[0] == 31
    assert given.codes[0] == 24
    assert late.phases[0] - late.phases[1] == pytest.approx(fall_per_cycle(GAIN, 30.8, 30, 0.0), rel=1e-9)
    assert early.phases[0] - early.phases[1] == pytest.approx(fall_per_cycle(GAIN, 30.8, 31, 0.0), rel=1e-9)
    assert early.phases[1] > early.phases[0]


@pytest.mark.parametrize("start", [60e-12, -60e-12])
def test_replay_corrects_towards_zero_from_either_side(start):
    preset = 30.8 if start > 0 else 29.2
    result = replay.replay(start, 0.0, GAIN, preset, F_REF, RATIO, first_decision=start < 0)
    assert abs(result.phases[-1]) < abs(start)
    assert math.copysign(1, result.correction) == math.copysign(1, start)


def test_larger_gain_gives_larger_steps_at_the_same_code():
    low = replay.replay(60e-12, 0.0, 300.0, 30.8, F_REF, RATIO, first_code=30)
    high = replay.replay(60e-12, 0.0, 600.0, 30.8, F_REF, RATIO, first_code=30)
    assert (high.phases[0] - high.phases[1]) / (low.phases[0] - low.phases[1]) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("arguments", [
    dict(start_phase=None), dict(start_phase="60"), dict(start_phase=float("inf")), dict(offset_ppm=float("nan")),
    dict(gain_ppm=0.0), dict(gain_ppm=-300.0), dict(gain_ppm=True), dict(preset=49.0), dict(preset=-1.0),
    dict(f_ref=0.0), dict(ratio=0), dict(ratio=20.5), dict(cycles=1), dict(first_decision="late"),
])
def test_replay_refuses_garbled_input(arguments):
    base = dict(start_phase=60e-12, offset_ppm=0.0, gain_ppm=GAIN, preset=26.7, f_ref=F_REF, ratio=RATIO)
    base.update(arguments)
    keywords = {key: base.pop(key) for key in ("cycles", "first_decision") if key in base}
    with pytest.raises(ModelError):
        replay.replay(*base.values(), **keywords)


# model error

def test_model_error_from_either_side():
    assert replay.model_error_pct(40e-12, 50e-12) == pytest.approx(20.0)
    assert replay.model_error_pct(60e-12, 50e-12) == pytest.approx(20.0)
    # relative to the transistor's correction, so the order of the two matters
    assert replay.model_error_pct(50e-12, 40e-12) == pytest.approx(25.0)
    assert replay.model_error_pct(-50e-12, 50e-12) == pytest.approx(200.0)


@pytest.mark.parametrize("pair", [(50.0, 0.0), (float("nan"), 50.0), (50.0, None), ("50", 50.0), (True, 50.0)])
def test_model_error_refuses_garbled_input(pair):
    with pytest.raises(ModelError):
        replay.model_error_pct(*pair)


# the bench side

def table(gain_low, gain_high, f24=1.0e9):
    """Frequencies at fine 12, 24 and 36 with the given gains below and above 24."""
    return {12: f24 * math.exp(12 * gain_low * 1e-6), 24: f24, 36: f24 * math.exp(-12 * gain_high * 1e-6)}


@pytest.mark.parametrize("gains", [(385.0, 370.0), (370.0, 385.0)])
def test_local_gain_takes_the_span_holding_the_preset(gains):
    frequencies = table(*gains)
    assert lock_model.local_gain(frequencies, 26.7) == pytest.approx(gains[1], rel=1e-9)
    assert lock_model.local_gain(frequencies, 20.0) == pytest.approx(gains[0], rel=1e-9)
    assert lock_model.local_gain(frequencies, 24.0) == pytest.approx(gains[1], rel=1e-9)


def test_local_gain_needs_all_three_codes():
    frequencies = table(380.0, 370.0)
    del frequencies[36]
    with pytest.raises(ModelError):
        lock_model.local_gain(frequencies, 26.7)


def test_windows_start_at_24_then_the_preset_side():
    assert lock_model.window_codes(26.7) == (24, 36, 12)
    assert lock_model.window_codes(21.3) == (24, 12, 36)


def test_agreement_on_the_tt_cycles(tt_run_registers):
    figures = lock_model.agreement(TT_PHASES[0], TT_OFFSET, TT_PHASES, GAIN, TT_PRESET, RATIO, F_REF)
    assert figures["transistor_phase_fall_ps"] == pytest.approx(66.17685)
    assert figures["model_phase_ps_0"] == pytest.approx(TT_PHASES[0])
    # Late decisions throughout: code 26 for the first six cycles, whose fall has a closed form
    step = fall_per_cycle(GAIN, TT_PRESET, 26, TT_OFFSET) * 1e12
    assert figures["model_phase_ps_0"] - figures["model_phase_ps_6"] == pytest.approx(6 * step, rel=1e-6)
    error = abs(figures["model_phase_fall_ps"] - 66.17685) / 66.17685 * 100
    assert figures["model_error_pct"] == pytest.approx(error)
    assert figures["model_gain_ppm"] == GAIN
    assert figures["model_calibrated_gain_ppm"] == pytest.approx(GAIN, rel=0.01)


def test_replay_figures_start_from_the_held_decision():
    block = {"codes": lock_model.window_codes(TT_PRESET), "gain_ppm": GAIN}
    late = lock_model.replay_figures(block, 79, TT_PRESET, TT_PHASES[0], TT_OFFSET, TT_PHASES, ratio=RATIO, f_ref=F_REF,
                                     first_decision=False)
    early = lock_model.replay_figures(block, 79, TT_PRESET, TT_PHASES[0], TT_OFFSET, TT_PHASES, ratio=RATIO,
                                      f_ref=F_REF, first_decision=True)
    # an early decision held from reset puts the first cycle 8 Kp higher, so it corrects less
    assert early["model_phase_ps_1"] > late["model_phase_ps_1"]
    with pytest.raises(ModelError):
        lock_model.replay_figures(block, 79, TT_PRESET, TT_PHASES[0], TT_OFFSET, TT_PHASES, ratio=RATIO, f_ref=F_REF,
                                  first_decision=None)
    with pytest.raises(ModelError):
        lock_model.replay_figures({"codes": (24, 12, 36), "gain_ppm": GAIN}, 79, TT_PRESET, TT_PHASES[0], TT_OFFSET,
                                  TT_PHASES, ratio=RATIO, f_ref=F_REF)


@pytest.mark.parametrize("change", [
    dict(phases=TT_PHASES[:9]), dict(phases=TT_PHASES + [0.0]), dict(phases=None), dict(phases="59.9,51.9"),
    dict(phases=TT_PHASES[:5] + [float("nan")] + TT_PHASES[6:]), dict(phases=[[value] for value in TT_PHASES]),
    dict(start=50.0), dict(start=None), dict(offset=float("nan")), dict(offset="-6.8"), dict(preset=48.5),
    dict(band=256), dict(band=79.0), dict(band=True),
])
def test_bench_side_refuses_garbled_input_before_simulating(change):
    values = dict(band=79, preset=TT_PRESET, start=TT_PHASES[0], offset=TT_OFFSET, phases=TT_PHASES)
    values.update(change)
    # A corner that can't simulate: the checks must fail before it is touched
    corner = SimpleNamespace()
    with pytest.raises(ModelError):
        lock_model.model_agreement(corner, values["band"], values["preset"], values["start"], values["offset"],
                                   values["phases"], ratio=RATIO, f_ref=F_REF)


def test_bench_side_has_no_mismatch_form():
    corner = SimpleNamespace(seed=3)
    with pytest.raises(ModelError):
        lock_model.model_agreement(corner, 79, TT_PRESET, TT_PHASES[0], TT_OFFSET, TT_PHASES, ratio=RATIO, f_ref=F_REF)


def test_window_frequency_on_a_known_signal():
    step = 20e-12
    t = np.arange(0, 40e-9, step)
    frequency = 1.0003e9
    v = np.sin(2 * np.pi * frequency * t + 0.3)
    assert lock_model.window_frequency(t, v, (5e-9, 28e-9)) == pytest.approx(frequency, rel=2e-6)
    # only the first 20 cycles count, so a later change of frequency is left out
    stepped = np.where(t < 27e-9, v, np.sin(2 * np.pi * 1.1 * frequency * t))
    assert lock_model.window_frequency(t, stepped, (5e-9, 39e-9)) == pytest.approx(frequency, rel=2e-6)


@pytest.mark.parametrize("window", [(5e-9, 20e-9), (30e-9, 45e-9), (10e-9, 5e-9)])
def test_window_frequency_needs_twenty_whole_cycles(window):
    t = np.arange(0, 40e-9, 20e-12)
    with pytest.raises(ModelError):
        lock_model.window_frequency(t, np.sin(2 * np.pi * 1e9 * t), window)


def test_windows_hold_twenty_cycles_of_a_slow_ring_after_settling():
    loop = lock_model.load_loop_bench(Path(__file__).resolve().parents[1])
    segments, stop = loop.plan(lock_model.window_steps(79, TT_PRESET, 1e9))
    assert [segment["code"] for segment in segments] == [24, 36, 12]
    for k, segment in enumerate(segments):
        start, end = segment["window"]
        settle = lock_model.SETTLE_START if k == 0 else lock_model.SETTLE_STEP
        changed = loop.STARTUP if k == 0 else segment["start"]
        assert start - changed == pytest.approx(settle * 1e-9)
        # 20 whole cycles of a ring 4% slow still fit
        assert (end - start) * 0.96e9 >= lock_model.WINDOW_CYCLES + 1
    assert stop > segments[-1]["window"][1]


# The Kp word written to the logic

SS_PRESET = 19.0844
SS_OFFSET = 24.0811
SS_GAIN = 291.925


def test_replay_runs_the_written_kp_word_and_keeps_its_own_beside():
    own = replay.replay(58.2e-12, SS_OFFSET, SS_GAIN, SS_PRESET, F_REF, RATIO, first_decision=False)
    written = replay.replay(58.2e-12, SS_OFFSET, SS_GAIN, SS_PRESET, F_REF, RATIO, first_decision=False,
                            kp=own.kp - 10)
    assert written.kp == own.kp - 10
    assert written.calibrated_kp == own.calibrated_kp == own.kp


def test_written_kp_word_sets_the_modulator_codes():
    # A word 0.1% under the replay's own calibration takes the modulator's residue over one
    # unit a cycle earlier, so the ninth code differs (the lock bench's ten cycles at ss)
    own = replay.replay(58.2e-12, SS_OFFSET, SS_GAIN, SS_PRESET, F_REF, RATIO, first_decision=False)
    written = replay.replay(58.2e-12, SS_OFFSET, SS_GAIN, SS_PRESET, F_REF, RATIO, first_decision=False,
                            kp=own.kp - 10)
    assert list(own.codes) == [18, 18, 19, 18, 19, 18, 18, 18, 18]
    assert list(written.codes) == [18, 18, 19, 18, 19, 18, 18, 18, 19]
    assert written.correction < own.correction


@pytest.mark.parametrize("word", [0, 1 << 16, 9849.0, True, -3])
def test_replay_refuses_a_kp_word_that_does_not_fit(word):
    with pytest.raises(ModelError):
        replay.replay(58.2e-12, SS_OFFSET, SS_GAIN, SS_PRESET, F_REF, RATIO, first_decision=False, kp=word)
