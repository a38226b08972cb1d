import math
from pathlib import Path

import numpy as np
import pytest

from txpll import osc

CASES = Path(__file__).parent / "cases"


def curve(bands=8, top=1.5e9, step=0.01, gain_ppm=300.0):
    """Geometric band curve with a known step and fine gain."""
    f_fine0 = top * (1 - step) ** np.arange(bands)
    f_fine48 = f_fine0 / (1 + gain_ppm * 1e-6) ** 48
    return f_fine0, f_fine48


def test_fine_gain_known_answer():
    assert osc.fine_gain_ppm(1.0e9 * 1.0003 ** 48, 1.0e9) == pytest.approx(300.0, rel=1e-9)


def test_fine_gain_swapped_codes_is_negative():
    assert osc.fine_gain_ppm(1.0e9, 1.0e9 * 1.0003 ** 48) == pytest.approx(-300.0, rel=1e-3)


def test_fine_gain_per_band():
    f_fine0, f_fine48 = curve(gain_ppm=420.0)
    assert osc.fine_gain_ppm(f_fine0, f_fine48) == pytest.approx(np.full(8, 420.0), rel=1e-9)


def test_band_step_sign_and_size():
    steps = osc.band_steps([1.00e9, 0.99e9], [0.98e9, 0.97e9])
    assert steps == pytest.approx([0.01e9])


def test_overlap_known_answer():
    # band 0 covers 0.98 to 1.00 GHz, band 1 0.97 to 0.99: 10 MHz shared over a 10 MHz step
    assert osc.overlaps([1.00e9, 0.99e9], [0.98e9, 0.97e9]) == pytest.approx([1.0])


def test_gap_is_negative():
    # band 1 tops out at 0.96 GHz, 30 MHz below band 0's bottom, with a 40 MHz step
    assert osc.overlaps([1.00e9, 0.96e9], [0.99e9, 0.95e9]) == pytest.approx([-0.75])


def test_overlap_matches_fine_range():
    # a fine range of exactly two band steps leaves one step of overlap
    step = 0.005
    f_fine0 = 1e9 * (1 - step) ** np.arange(6)
    f_fine48 = 1e9 * (1 - step) ** (np.arange(6) + 2)
    assert osc.overlaps(f_fine0, f_fine48) == pytest.approx(np.ones(5), rel=0.02)


def test_worst_is_found_in_either_order():
    f_fine0, f_fine48 = curve(bands=4, gain_ppm=300.0)
    f_fine48[1] = f_fine0[1] / 1.0002 ** 48
    first = osc.summarise(f_fine0, f_fine48)
    assert first.fine_ppm_min == pytest.approx(200.0, rel=1e-6)
    assert first.fine_ppm_min_band == 1
    assert first.fine_ppm_max == pytest.approx(300.0, rel=1e-6)

    f_fine0, f_fine48 = curve(bands=4, gain_ppm=300.0)
    f_fine48[2] = f_fine0[2] / 1.0002 ** 48
    assert osc.summarise(f_fine0, f_fine48).fine_ppm_min_band == 2

    f_fine0, f_fine48 = curve(bands=4, gain_ppm=300.0)
    f_fine48[0] = f_fine0[0] / 1.0004 ** 48
    f_fine48[3] = f_fine0[3] / 1.0005 ** 48
    highest = osc.summarise(f_fine0, f_fine48)
    assert highest.fine_ppm_max == pytest.approx(500.0, rel=1e-6)
    assert highest.fine_ppm_max_band == 3


def test_summary_reach():
    f_fine0, f_fine48 = curve(bands=5, top=1.2e9, step=0.1)
    summary = osc.summarise(f_fine0, f_fine48)
    assert summary.fmax_ghz == pytest.approx(1.2)
    assert summary.fmin_ghz == pytest.approx(f_fine48[-1] / 1e9)
    assert summary.overlap_min_steps < 0


def test_overlap_smallest_pair_in_both_orders():
    f_fine0 = np.array([1.00, 0.99, 0.97, 0.96]) * 1e9
    f_fine48 = f_fine0 * 0.98
    first = osc.summarise(f_fine0, f_fine48)
    assert first.overlap_worst_band == 1

    f_fine0 = np.array([1.00, 0.98, 0.97, 0.96]) * 1e9
    f_fine48 = f_fine0 * 0.98
    assert osc.summarise(f_fine0, f_fine48).overlap_worst_band == 0


def test_non_monotonic_band_fails():
    with pytest.raises(osc.OscError, match="band 2"):
        osc.overlaps([1.0e9, 0.99e9, 0.995e9], [0.98e9, 0.97e9, 0.975e9])


def test_garbled_input_fails():
    with pytest.raises(osc.OscError):
        osc.summarise([1e9, float("nan")], [0.99e9, 0.98e9])
    with pytest.raises(osc.OscError):
        osc.summarise([1e9, 0.9e9], [0.99e9])
    with pytest.raises(osc.OscError):
        osc.fine_gain_ppm([1e9, -1.0], [0.99e9, 0.98e9])
    with pytest.raises(osc.OscError):
        osc.band_steps([1e9], [0.99e9])


def test_window_frequencies_known_answer():
    t = np.linspace(0, 20e-9, 20001)
    f = np.where(t < 10e-9, 1.0e9, 1.25e9)
    phase = np.cumsum(f) * (t[1] - t[0])
    v = np.sin(2 * math.pi * phase)
    found = osc.window_frequencies(t, v, [(2e-9, 9.9e-9), (11e-9, 19.9e-9)])
    assert found == pytest.approx([1.0e9, 1.25e9], rel=1e-3)


def test_window_without_enough_edges_fails():
    t = np.linspace(0, 10e-9, 1001)
    v = np.sin(2 * math.pi * 1e8 * t)
    with pytest.raises(osc.OscError, match="rising crossings"):
        osc.window_frequencies(t, v, [(1e-9, 5e-9)])
    with pytest.raises(osc.OscError, match="outside"):
        osc.window_frequencies(t, v, [(1e-9, 11e-9)])


def test_curve_round_trip(tmp_path):
    f_fine0, f_fine48 = curve(bands=3)
    path = tmp_path / "curve.csv"
    osc.write_curve(path, [0, 1, 2], f_fine0, f_fine48)
    bands, low, high = osc.read_curve(path)
    assert list(bands) == [0, 1, 2]
    assert low == pytest.approx(f_fine0, rel=1e-9)
    assert high == pytest.approx(f_fine48, rel=1e-9)


def test_garbled_curve_file_fails(tmp_path):
    with pytest.raises(osc.OscError, match="does not exist"):
        osc.read_curve(tmp_path / "missing.csv")
    with pytest.raises(osc.OscError, match="not numeric"):
        osc.read_curve(CASES / "osc_curve_garbled.csv")
    with pytest.raises(osc.OscError, match="header"):
        osc.read_curve(CASES / "osc_curve_no_header.csv")


def test_pair_overlaps_use_only_adjacent_codes():
    # bands 0, 1 and 5, 6: two pairs, the 1/5 gap is not a pair
    f_fine0 = np.array([1.00, 0.99, 0.95, 0.94]) * 1e9
    f_fine48 = f_fine0 * 0.98
    first, found = osc.pair_overlaps([0, 1, 5, 6], f_fine0, f_fine48)
    assert list(first) == [0, 5]
    assert found == pytest.approx(osc.overlaps(f_fine0[:2], f_fine48[:2]).tolist()
                                  + osc.overlaps(f_fine0[2:], f_fine48[2:]).tolist())


def test_sparse_summary_names_band_codes_in_both_orders():
    codes = [0, 63, 64, 255]
    f_fine0 = np.array([1.50, 1.20, 1.19, 0.70]) * 1e9
    f_fine48 = f_fine0 / 1.0003 ** 48
    f_fine48[1] = f_fine0[1] / 1.00025 ** 48
    summary = osc.summarise(f_fine0, f_fine48, codes)
    assert summary.fine_ppm_min == pytest.approx(250.0, rel=1e-6)
    assert summary.fine_ppm_min_band == 63
    assert summary.overlap_worst_band == 63
    assert summary.fmax_ghz == pytest.approx(1.5)
    assert summary.fmin_ghz == pytest.approx(0.70 / 1.0003 ** 48)

    f_fine48 = f_fine0 / 1.0003 ** 48
    f_fine48[2] = f_fine0[2] / 1.00025 ** 48
    assert osc.summarise(f_fine0, f_fine48, codes).fine_ppm_min_band == 64


def test_sparse_summary_step_is_the_pair_step():
    # bands 10 and 11 differ by 1%, and the 0-to-10 jump is not a band step
    codes = [0, 10, 11]
    f_fine0 = np.array([1.2e9, 1.0e9, 0.99e9])
    f_fine48 = f_fine0 * 0.98
    summary = osc.summarise(f_fine0, f_fine48, codes)
    assert summary.band_step_max_pct == pytest.approx(1.0, rel=1e-6)
    assert summary.overlap_min_steps == pytest.approx(osc.overlaps(f_fine0[1:], f_fine48[1:])[0])


def test_sparse_summary_bad_codes_fail():
    f_fine0 = np.array([1.0e9, 0.99e9, 0.98e9])
    f_fine48 = f_fine0 * 0.98
    with pytest.raises(osc.OscError, match="adjacent"):
        osc.summarise(f_fine0, f_fine48, [0, 2, 4])
    with pytest.raises(osc.OscError, match="increasing"):
        osc.summarise(f_fine0, f_fine48, [0, 2, 1])
    with pytest.raises(osc.OscError, match="band codes"):
        osc.summarise(f_fine0, f_fine48, [0, 1])
    with pytest.raises(osc.OscError, match="integers"):
        osc.summarise(f_fine0, f_fine48, [0.0, 1.0, 2.0])
    with pytest.raises(osc.OscError, match="band 6"):
        osc.pair_overlaps([5, 6], [1.0e9, 1.01e9], [0.98e9, 0.99e9])


def test_cycle_mean_known_answer():
    # a 1 GHz sine with a current that follows the square of the signal averages to half its peak
    t = np.linspace(0, 10e-9, 20001)
    v = np.sin(2 * math.pi * 1e9 * t)
    current = -2e-3 * v ** 2
    assert osc.cycle_mean(t, v, current, 1.1e-9, 8.9e-9) == pytest.approx(-1e-3, rel=1e-3)
    assert osc.cycle_mean(t, v, -current, 1.1e-9, 8.9e-9) == pytest.approx(1e-3, rel=1e-3)


def test_cycle_mean_ignores_a_partial_period():
    # 3 mA for the first 2.5 ns, 1 mA after: whole periods from 3 ns on see only the 1 mA
    t = np.linspace(0, 10e-9, 20001)
    v = np.sin(2 * math.pi * 1e9 * t)
    current = np.where(t < 2.5e-9, 3e-3, 1e-3)
    assert osc.cycle_mean(t, v, current, 2.6e-9, 9.9e-9) == pytest.approx(1e-3, rel=1e-3)


def test_cycle_mean_bad_input_fails():
    t = np.linspace(0, 10e-9, 1001)
    v = np.sin(2 * math.pi * 1e8 * t)
    with pytest.raises(osc.OscError, match="fewer than one period"):
        osc.cycle_mean(t, v, np.ones_like(t), 1e-9, 5e-9)
    with pytest.raises(osc.OscError, match="samples"):
        osc.cycle_mean(t, v, np.ones(10), 0, 10e-9)
    with pytest.raises(osc.OscError, match="not finite"):
        osc.cycle_mean(t, v, np.full_like(t, np.nan), 0, 10e-9)


def test_ci_bands_hold_every_extreme():
    bands = osc.ci_bands()
    assert len(bands) == 32
    assert bands[0] == 0 and bands[-1] == 255
    pairs = {band for band in bands if band + 1 in bands}
    assert {63, 127, 191} <= pairs
    assert {31, 95, 159, 223} <= pairs
    assert {15, 47, 79, 111, 143, 175, 207, 239} <= pairs
    assert {0, 64, 128, 192} <= set(bands)
