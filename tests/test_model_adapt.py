"""Kp adaptation: the fixed-point step and its settling in the time-domain loop."""

import numpy as np
import pytest

from txpll.model import adaptation, fixed, linear, timedomain
from txpll.model.linear import ModelError

WINDOW = 1 << fixed.ADAPT_WINDOW_BITS
KP = 8000


def run_pattern(pattern, settings, windows=1, kp=KP, kp_start=None, tracking=True, running=True):
    adapter = fixed.KpAdapter(kp if kp_start is None else kp_start, settings)
    cycles = windows * WINDOW + fixed.ADAPT_FILL
    for k in range(cycles):
        adapter.step(bool(pattern[k % len(pattern)]), kp, running, tracking)
    return adapter


def test_fast_loop_lowers_kp_and_a_slow_loop_raises_it():
    settings = fixed.AdaptSettings(True, 0, 6)
    assert fixed.ADAPT_LAGS == (1, 2)
    assert run_pattern([1, 0], settings).kp == KP - (KP >> 6)
    assert run_pattern([1] * 7 + [0] * 7, settings).kp == KP + (KP >> 6)
    # + + - - correlates 0 at lag 1, a loop in its limit cycle, so Kp falls whatever the target
    assert run_pattern([1, 1, 0, 0], settings).kp == KP - (KP >> 6)
    assert run_pattern([1, 1, 0, 0], fixed.AdaptSettings(True, -128, 6)).kp == KP - (KP >> 6)


def test_one_step_a_window_at_the_rate():
    settings = fixed.AdaptSettings(True, 0, 4)
    adapter = run_pattern([1, 0], settings, windows=3)
    kp = KP
    for _ in range(3):
        kp -= kp >> 4
    assert adapter.kp == kp
    assert adapter.updates == 3


def test_target_is_compared_in_both_directions():
    # runs of six correlate 2/3 at lag 1 and 1/3 at lag 2, a ratio of 64/128
    pattern = [1] * 6 + [0] * 6
    assert run_pattern(pattern, fixed.AdaptSettings(True, 60, 6)).kp > KP
    assert run_pattern(pattern, fixed.AdaptSettings(True, 68, 6)).kp < KP
    # runs of four correlate 1/2 at lag 1 and 0 at lag 2, so a target of 0 holds
    pattern = [1] * 4 + [0] * 4
    assert run_pattern(pattern, fixed.AdaptSettings(True, 0, 6)).kp == KP
    assert run_pattern(pattern, fixed.AdaptSettings(True, -10, 6)).kp > KP
    assert run_pattern(pattern, fixed.AdaptSettings(True, 10, 6)).kp < KP


def test_the_ratio_ignores_white_noise_that_scales_both_lags():
    # Runs of eight correlate 3/4 at lag 1 and 1/2 at lag 2. A coin toss in place of a quarter
    # of the decisions, drawn at random, lowers both correlations by the same share
    rng = np.random.default_rng(7)
    runs = ([1] * 8 + [0] * 8) * (2 * WINDOW // 16 + 1)
    noisy = [int(rng.integers(2)) if rng.random() < 0.25 else bit for bit in runs]
    e = 2 * np.array(noisy, dtype=float) - 1
    near, far = np.mean(e[1:] * e[:-1]), np.mean(e[2:] * e[:-2])
    assert near < 0.6 * 0.75
    assert far / near == pytest.approx(0.5 / 0.75, rel=0.1)
    assert run_pattern(noisy, fixed.AdaptSettings(True, round(128 * 0.6), 6)).kp > KP
    assert run_pattern(noisy, fixed.AdaptSettings(True, round(128 * 0.72), 6)).kp < KP


def test_a_leaning_window_leaves_kp_alone():
    settings = fixed.AdaptSettings(True, 0, 6)
    # three early in four lean by a half, far past an eighth, so Kp holds whatever the correlation
    assert run_pattern([1, 1, 1, 0], settings).kp == KP
    assert run_pattern([1, 0, 0, 0], settings).kp == KP
    # a lean just inside the limit still steps: 9 early in 16 lean by an eighth
    assert run_pattern([1, 0] * 7 + [1, 1], settings).kp == KP - (KP >> 6)
    assert run_pattern([1, 0] * 6 + [1, 1, 1, 0], settings).kp == KP - (KP >> 6)
    adapter = run_pattern([1, 1, 1, 0], settings, windows=2)
    assert adapter.held == 2


def test_bounds_hold_three_quarters_to_twice():
    fast = fixed.AdaptSettings(True, 0, 1)
    assert run_pattern([1, 0], fast, windows=12).kp == 6000
    slow = [1] * 8 + [0] * 8
    assert run_pattern(slow, fast, windows=12).kp == 16000
    assert run_pattern(slow, fast, windows=12, kp=0xC000).kp == 0xFFFF
    assert fixed.adapt_bounds(1) == (1, 2)
    assert fixed.adapt_bounds(0x2400) == (0x1B00, 0x4800)


def test_off_or_idle_follows_the_calibrated_word_and_frozen_holds():
    settings = fixed.AdaptSettings(True, 0, 4)
    assert run_pattern([1, 0], fixed.AdaptSettings(False, 0, 4), kp_start=7000).kp == KP
    assert run_pattern([1, 0], settings, kp_start=7000, running=False).kp == KP
    assert run_pattern([1, 0], settings, kp_start=7000, tracking=False).kp == 7000
    assert run_pattern([1, 0], settings, kp_start=7000).kp < 7000


def test_leaving_tracking_gear_restarts_the_window():
    settings = fixed.AdaptSettings(True, 0, 4)
    adapter = fixed.KpAdapter(KP, settings)
    pattern = [1, 0]
    for k in range(WINDOW - 10):
        adapter.step(bool(pattern[k % 2]), KP, True, True)
    adapter.step(True, KP, True, False)
    assert (adapter.near, adapter.far, adapter.count, adapter.filled) == (0, 0, 0, 0)
    # the first two decisions make no triple
    steps = WINDOW + fixed.ADAPT_FILL - 1
    for k in range(steps):
        adapter.step(bool(pattern[k % 2]), KP, True, True)
    assert adapter.kp == KP
    adapter.step(bool(pattern[steps % 2]), KP, True, True)
    assert adapter.kp == KP - (KP >> 4)


@pytest.mark.parametrize("word", [0x0000, 0x0061, 0xF0A1, 0x80F1, 0x7F00])
def test_register_word_round_trip(word):
    settings = fixed.AdaptSettings.from_word(word)
    assert settings.word == word & 0xFFF1
    assert -128 <= settings.target < 128


@pytest.mark.parametrize("target, rate", [(128, 4), (-129, 4), (0, 16), (0, -1)])
def test_settings_refuse_fields_that_do_not_fit(target, rate):
    with pytest.raises(ValueError):
        fixed.AdaptSettings(True, target, rate)


def test_correlation_of_known_sequences():
    assert adaptation.correlation([1, 1, -1, -1] * 100, 2) == pytest.approx(-1.0)
    assert adaptation.correlation([1, 1, -1, -1] * 100, 1) == pytest.approx(0.0, abs=0.01)
    assert adaptation.correlation([1, 1, 1, -1] * 100, 1) == pytest.approx(0.0, abs=0.01)
    assert adaptation.correlation([1, 1, 1, 1, -1, -1, -1, -1] * 100, 1) == pytest.approx(0.5, abs=0.01)
    with pytest.raises(ModelError):
        adaptation.correlation([1, 0, 1], 1)
    with pytest.raises(ModelError):
        adaptation.correlation([1], 1)


# Settling in the time-domain loop

F_REF = 50e6
F0 = 1e9
GAIN = 330.0


def noise_for(dbc, cycles, seed=5):
    sources = (linear.NoiseSource.from_dbc("ring", dbc, 100e3),)
    return sources, timedomain.frequency_noise(sources, F0, F_REF, cycles, np.random.default_rng(seed))


def settled(dbc, kp_start, settings=fixed.AdaptSettings(True, 74, 5)):
    oscillator = timedomain.Oscillator.linear(GAIN, 16.0)
    kp = round(44 / GAIN * 65536)
    cycles = (48 + 32) * WINDOW + fixed.ADAPT_FILL
    sources, noise = noise_for(dbc, cycles)
    found = adaptation.settle(oscillator, kp, F_REF, noise, settings, pd_sigma=0.3e-12, seed=3, kp_start=kp_start,
                              settle_windows=48, span_windows=32)
    return sources, found


def test_settles_at_the_same_kp_from_far_low_and_far_high():
    kp = round(44 / GAIN * 65536)
    _, low = settled(-97.0, round(kp * 0.4))
    _, high = settled(-97.0, kp * 3)
    assert low.kp_mean == pytest.approx(high.kp_mean, rel=0.1)
    assert 0.5 < low.kp_mean / kp < 2


def test_noisier_ring_settles_at_a_higher_kp_and_a_closer_bandwidth():
    quiet_sources, quiet = settled(-100.0, None)
    noisy_sources, noisy = settled(-94.0, None)
    assert noisy.kp_mean > 1.3 * quiet.kp_mean

    def width(sources, kp):
        return linear.analyse(linear.Loop(F_REF, F0, GAIN, round(kp), sources, 0.3e-12)).bandwidth_hz

    kp = round(44 / GAIN * 65536)
    fixed_ratio = width(quiet_sources, kp) / width(noisy_sources, kp)
    adapted_ratio = width(quiet_sources, quiet.kp_mean) / width(noisy_sources, noisy.kp_mean)
    assert fixed_ratio > 2
    assert 1 / 1.5 < adapted_ratio < 1.5
    assert abs(np.log(adapted_ratio)) < 0.5 * abs(np.log(fixed_ratio))


def test_settle_refuses_the_adaptation_off():
    with pytest.raises(ModelError):
        adaptation.settle(timedomain.Oscillator.linear(GAIN, 16.0), 8000, F_REF, np.zeros(10),
                          fixed.AdaptSettings(False, 0, 4))
