import math

import numpy as np
import pytest

from txpll.model import bands, calibration, linear, spur

F_REF = 50e6


def slow_loop(ki):
    # A loop far below the reference rate behaves as the continuous type-2 loop
    return linear.Loop(F_REF, 1e9, 300.0, 1000, (linear.NoiseSource("ring", 1.0),), ki=ki)


def continuous(kp_rate, ki_rate, f):
    s = 2j * np.pi * f
    return np.abs((kp_rate * s + ki_rate) / (s**2 + kp_rate * s + ki_rate))


def test_first_order_bandwidth():
    loop = slow_loop(0)
    gain = 0.005 / (loop.step * loop.gains[0])
    corner, peak = linear.bandwidth(loop, gain)
    assert corner == pytest.approx(0.005 * F_REF / (2 * math.pi), rel=0.01)
    assert peak < 0.05


def test_second_order_bandwidth_and_peaking():
    loop = slow_loop(5)
    kp, ki = loop.gains
    gain = 0.005 / (loop.step * kp)
    kp_rate = gain * loop.step * kp * F_REF
    ki_rate = gain * loop.step * ki * F_REF**2
    f = np.geomspace(1e3, 5e6, 200000)
    magnitude = continuous(kp_rate, ki_rate, f)
    expected_corner = f[np.flatnonzero(magnitude**2 < 0.5)[0]]
    expected_peak = 20 * math.log10(magnitude.max())
    corner, peak = linear.bandwidth(loop, gain)
    assert corner == pytest.approx(expected_corner, rel=0.01)
    assert peak == pytest.approx(expected_peak, abs=0.1)
    # zeta is 0.5, so the peaking is well above zero
    assert peak > 1.0


def test_random_walk_sigma_matches_closed_form():
    # Without integral, latency or other sources, sigma^2 = pi a / (f_bw (2 pi f0)^2)
    a = 10 ** (-92 / 10) * 1e12
    loop = linear.Loop(F_REF, 1e9, 300.0, 14199, (linear.NoiseSource("ring", a),), ki=0)
    gain = math.sqrt(2 / math.pi) / 8e-12
    f = np.geomspace(1.0, F_REF / 2, 20000)
    error = np.abs(1 - linear.closed_loop(loop, gain, f)) ** 2
    variance = np.trapezoid(linear.dco_sampled_psd(loop, f) * error, f)
    f_bw = gain * loop.step * loop.gains[0] * F_REF / (2 * math.pi)
    assert math.sqrt(variance) == pytest.approx(math.sqrt(math.pi * a / (f_bw * (2 * math.pi * 1e9) ** 2)), rel=0.1)


def test_noisier_oscillator_narrows_the_loop():
    def result(dbc):
        loop = linear.Loop(F_REF, 1e9, 300.0, 14199, (linear.NoiseSource.from_dbc("ring", dbc),))
        return linear.analyse(loop)
    quiet, noisy = result(-98), result(-92)
    assert noisy.sigma > quiet.sigma
    assert noisy.bandwidth_hz < quiet.bandwidth_hz
    assert noisy.jitter > quiet.jitter


def test_jitter_sources_add_in_power():
    loop = linear.Loop(F_REF, 1e9, 300.0, 14199,
                       (linear.NoiseSource.from_dbc("pair", -95), linear.NoiseSource.from_dbc("tail", -98, 100e3)),
                       pd_sigma=1e-12)
    result = linear.analyse(loop)
    assert result.jitter == pytest.approx(math.sqrt(sum(v**2 for v in result.jitter_by_source.values())))
    assert result.jitter_by_source["pair"] > result.jitter_by_source["tail"] > 0


def test_loop_rejects_bad_inputs():
    with pytest.raises(linear.ModelError):
        linear.Loop(F_REF, 1e9, 300.0, 14199, ())
    with pytest.raises(linear.ModelError):
        linear.Loop(F_REF, 1e9, float("nan"), 14199, (linear.NoiseSource("ring", 1.0),))
    with pytest.raises(linear.ModelError):
        linear.Loop(F_REF, 1e9, 300.0, 0, (linear.NoiseSource("ring", 1.0),))
    with pytest.raises(linear.ModelError):
        linear.NoiseSource("ring", -1.0)


def test_unstable_loop_fails():
    loop = linear.Loop(F_REF, 1e9, 500.0, 60000, (linear.NoiseSource("ring", 1e-3),))
    with pytest.raises(linear.ModelError, match="unstable"):
        linear.sigma_at(loop, 0.05e-12)


# calibration

def test_calibration_kp_and_preset():
    ratio = 20
    f_target = ratio * F_REF
    gain = 300e-6

    def frequency(code):
        return f_target * math.exp(-gain * (code - 20.0))

    cal = calibration.calibrate(frequency, ratio, F_REF)
    assert cal.gain_ppm == pytest.approx(300.0, rel=0.02)
    assert cal.kp_units * cal.gain_ppm == pytest.approx(calibration.KP_TARGET_PPM, rel=0.02)
    assert cal.preset == pytest.approx(20.0, abs=0.1)


def test_calibration_count_errors_move_the_gain_both_ways():
    def frequency(code):
        return 1e9 * math.exp(-300e-6 * (code - 24))

    low = calibration.calibrate(frequency, 20, F_REF, (-1, 1))
    high = calibration.calibrate(frequency, 20, F_REF, (1, -1))
    assert low.gain_ppm < high.gain_ppm
    assert low.kp > high.kp


def test_calibration_fails_outside_its_window():
    with pytest.raises(calibration.CalibrationError):
        calibration.from_counts(16400, 16400)
    with pytest.raises(calibration.CalibrationError):
        calibration.from_counts(16500, 16480)


# bands

def band(name, gain_low, gain_high):
    codes = (0, 12, 24, 36, 48)
    logs = [0.0]
    gains = (gain_low, gain_low, gain_high, gain_high)
    for step, gain in zip(np.diff(codes), gains):
        logs.append(logs[-1] - gain * 1e-6 * step)
    offset = -logs[2]
    return bands.Band(name, codes, tuple(1e9 * math.exp(value + offset) for value in logs), 20)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_band_in_both_orders(order):
    pair = [band("steep", 420.0, 430.0), band("flat", 280.0, 300.0)][::order]
    sources = (linear.NoiseSource.from_dbc("ring", -93),)
    low, high, peak = bands.worst(pair, F_REF, sources, 1e9, 0.5e-12)
    # Kp follows each band's mean gain, so the band whose local gain most exceeds its mean is widest
    assert high.result.bandwidth_hz > low.result.bandwidth_hz
    assert high.gain_ppm / high.calibrated_ppm > low.gain_ppm / low.calibrated_ppm


def test_band_without_the_calibration_span_fails():
    short = bands.Band("short", (20, 24, 30), (1.001e9, 1e9, 0.999e9), 20)
    with pytest.raises(linear.ModelError):
        bands.analyse_band(short, F_REF, (linear.NoiseSource("ring", 600.0),), 1e9, 0.0)


# spur

def test_sinusoidal_fm_sideband():
    # beta = 0.02 gives sidebands at J1(0.02) = 0.01, -40 dBc
    assert spur.fm_spur_dbc(1e6, 50e6) == pytest.approx(-40.0, abs=1e-6)


def test_pulse_train_spur():
    # A pulse of 1e-4 cycles each period is -80 dBc; doubling the charge adds 6 dB
    assert spur.detector_spur_dbc(50e-15, 0.0, 2.0, 1e9, F_REF) == pytest.approx(-80.0, abs=1e-6)
    assert spur.detector_spur_dbc(50e-15, 50e-15, 2.0, 1e9, F_REF) == pytest.approx(-80.0 + 20 * math.log10(2))


def test_spur_rejects_bad_inputs():
    with pytest.raises(linear.ModelError):
        spur.detector_spur_dbc(float("nan"), 0.0, 2.0, 1e9, F_REF)
    with pytest.raises(linear.ModelError):
        spur.fm_spur_dbc(0.0, F_REF)


def test_calibration_words_as_the_sequencer_computes_them():
    above = calibration.from_counts(16500, 16382)
    assert above.kp == calibration.KP_TARGET_PPM * 25770 // 118
    assert above.preset == pytest.approx(12 + (116 * 24 * 65536 // 118) / 65536)
    below = calibration.from_counts(16350, 16232)
    assert below.preset == pytest.approx(12 - (34 * 24 * 65536 // 118) / 65536)
    assert below.preset < 12 < above.preset
    # a target beyond the low end of the array clamps to zero
    assert calibration.from_counts(16300, 16182).preset == 0.0


def test_fit_finds_the_pole_of_a_filtered_source():
    offsets = np.array([1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 2.5e7])
    filtered = linear.NoiseSource("bias", 2e3, 5e8, 28e3)
    white = (filtered.a / offsets**2) / (1 + (offsets / filtered.pole) ** 2)
    flicker = (filtered.b / offsets**3) / (1 + (offsets / filtered.pole) ** 2)
    fitted, misfit = linear.NoiseSource.fit("bias", offsets, white, flicker)
    assert fitted.pole == pytest.approx(28e3, rel=0.01)
    assert fitted.a == pytest.approx(2e3, rel=0.02)
    assert fitted.b == pytest.approx(5e8, rel=0.02)
    assert misfit < 0.05


def test_fit_keeps_a_plain_source_without_pole():
    offsets = np.geomspace(1e4, 2.5e7, 8)
    white = 80.0 / offsets**2
    flicker = 8e6 / offsets**2.83
    fitted, misfit = linear.NoiseSource.fit("pair", offsets, white, flicker)
    assert fitted.pole == math.inf
    assert fitted.a == pytest.approx(80.0, rel=1e-6)
    assert fitted.level(1e6) == pytest.approx(80.0 / 1e12 + 8e6 / 1e6**2.83, rel=1e-6)
    # the 1/f^3 form is 0.17 decade steeper than this flicker, 3.4 dB over 2 decades
    assert misfit < 4.0


def test_pole_lowers_the_source_above_it_only():
    plain = linear.NoiseSource("bias", 1e3, 1e8)
    filtered = linear.NoiseSource("bias", 1e3, 1e8, 1e4)
    assert filtered.level(1e2) == pytest.approx(plain.level(1e2), rel=1e-3)
    assert filtered.dbc(1e6) == pytest.approx(plain.dbc(1e6) - 40, abs=0.01)
    assert bands.scaled_sources((filtered,), 2e9, 1e9)[0].pole == 1e4
    with pytest.raises(linear.ModelError):
        linear.NoiseSource("bias", 1.0, 0.0, -5.0)


def test_filtered_source_folds_into_the_sampled_band():
    # A pole far above the reference rate changes nothing, one far below it removes the source
    plain = linear.Loop(F_REF, 1e9, 300.0, 14199, (linear.NoiseSource("ring", 100.0, 1e6),))
    high = linear.Loop(F_REF, 1e9, 300.0, 14199, (linear.NoiseSource("ring", 100.0, 1e6, 1e12),))
    low = linear.Loop(F_REF, 1e9, 300.0, 14199, (linear.NoiseSource("ring", 100.0, 1e6, 1e3),))
    f = np.geomspace(1e5, F_REF / 2, 50)
    assert linear.dco_sampled_psd(high, f) == pytest.approx(linear.dco_sampled_psd(plain, f), rel=0.02)
    assert np.all(linear.dco_sampled_psd(low, f) < 1e-3 * linear.dco_sampled_psd(plain, f))
