import math
import re
from pathlib import Path

import numpy as np
import pytest

from txpll import merge, osc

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
    assert len(bands) == 14
    assert bands[0] == 0 and bands[-1] == 255
    pairs = {band for band in bands if band + 1 in bands}
    assert pairs == {15, 31, 47, 63, 127, 191}
    assert set(osc.quarter_ends()) <= set(bands)


# Local gain

def test_local_codes_for_48_units():
    assert osc.local_codes(48) == [(0, 1), (12, 13), (24, 25), (36, 37), (47, 48)]
    with pytest.raises(osc.OscError):
        osc.local_codes(3)


def test_line_groups_break_at_every_code():
    codes = [0, 1, 12, 13, 24, 25, 36, 37, 47, 48]
    groups = osc.line_groups(codes)
    assert groups == [(0, 0), (1, 11), (12, 12), (13, 23), (24, 24), (25, 35), (36, 36), (37, 46), (47, 47)]
    for code in codes:
        on = {unit for first, last in groups if first < code for unit in range(first, last + 1)}
        assert on == set(range(code))
    assert osc.line_groups([0, 48]) == [(0, 47)]
    with pytest.raises(osc.OscError, match="outside"):
        osc.line_groups([0, 49])


def test_local_gain_known_answer_and_sign():
    assert osc.local_gain_ppm(1.0003e9, 1.0e9) == pytest.approx(300.0, rel=1e-9)
    assert osc.local_gain_ppm(1.0e9, 1.0003e9) == pytest.approx(-299.91, rel=1e-4)
    with pytest.raises(osc.OscError):
        osc.local_gain_ppm(1.0e9, float("nan"))


def test_local_gains_of_one_band():
    frequencies = {code: 1e9 / 1.0003 ** code for code in (0, 1, 12, 13, 24, 25, 36, 37, 47, 48)}
    frequencies[37] = frequencies[36] / 1.0006
    gains = osc.local_gains(64, "plus13", frequencies)
    assert [gain.code for gain in gains] == [0, 12, 24, 36, 47]
    assert [gain.ppm for gain in gains] == pytest.approx([300, 300, 300, 600, 300], rel=1e-6)
    del frequencies[13]
    with pytest.raises(osc.OscError, match="fine 12 or 13"):
        osc.local_gains(64, "plus13", frequencies)


def test_gain_extremes_in_either_order():
    first = osc.LocalGain(0, "mid", 0, 310.0)
    second = osc.LocalGain(255, "plus13", 47, 240.0)
    third = osc.LocalGain(192, "minus13", 12, 520.0)
    for order in ([first, second, third], [third, second, first]):
        low, high = osc.gain_extremes(order)
        assert (low.band, low.drift, high.band, high.code) == (255, "plus13", 192, 12)
    with pytest.raises(osc.OscError):
        osc.gain_extremes([])
    with pytest.raises(osc.OscError):
        osc.gain_extremes([osc.LocalGain(0, "mid", 0, float("nan"))])


def test_quarter_ends():
    assert osc.quarter_ends() == [0, 63, 64, 127, 128, 191, 192, 255]


def test_screen_finds_both_extremes_in_either_order():
    codes = osc.ci_bands()
    f_fine0 = 1.5e9 * 0.998 ** np.array(codes)
    f_fine48 = f_fine0 / 1.0003 ** 48
    f_fine48[codes.index(127)] = f_fine0[codes.index(127)] / 1.00025 ** 48
    f_fine48[codes.index(192)] = f_fine0[codes.index(192)] / 1.0004 ** 48
    assert osc.screen(codes, f_fine0, f_fine48, osc.quarter_ends(), near_pct=1.0) == ([127], [192])

    f_fine48 = f_fine0 / 1.0003 ** 48
    f_fine48[codes.index(63)] = f_fine0[codes.index(63)] / 1.00025 ** 48
    f_fine48[codes.index(0)] = f_fine0[codes.index(0)] / 1.0004 ** 48
    assert osc.screen(codes, f_fine0, f_fine48, osc.quarter_ends(), near_pct=1.0) == ([63], [0])


def test_screen_keeps_near_ties_and_needs_the_candidates():
    codes = osc.ci_bands()
    f_fine0 = 1.5e9 * 0.998 ** np.array(codes)
    f_fine48 = f_fine0 / 1.0003 ** 48
    f_fine48[codes.index(63)] = f_fine0[codes.index(63)] / 1.000250 ** 48
    f_fine48[codes.index(255)] = f_fine0[codes.index(255)] / 1.000255 ** 48
    low, _ = osc.screen(codes, f_fine0, f_fine48, osc.quarter_ends(), near_pct=3.0)
    assert low == [63, 255]
    with pytest.raises(osc.OscError, match="candidate"):
        osc.screen(codes[:4], f_fine0[:4], f_fine48[:4], osc.quarter_ends())


def test_window_edges_counts_whole_periods():
    t = np.linspace(0, 30e-9, 30001)
    v = np.sin(2 * math.pi * 1e9 * t)
    edges = osc.window_edges(t, v, 2.5e-9, 25e-9, 20)
    assert edges.size == 21
    assert 20 / (edges[-1] - edges[0]) == pytest.approx(1e9, rel=1e-6)
    assert edges[0] == pytest.approx(3e-9, abs=1e-12)
    with pytest.raises(osc.OscError, match="fewer than 20"):
        osc.window_edges(t, v, 2.5e-9, 20e-9, 20)
    with pytest.raises(osc.OscError, match="outside"):
        osc.window_edges(t, v, 2.5e-9, 31e-9, 20)


def test_subckt_ports_with_continuation():
    text = ".subckt dco outp outn band_1 band_0\n+ fine_1 fine_0 vdd vss\nx1 a b c\n.ends dco\n"
    ports = osc.subckt_ports(text, "dco")
    assert ports == ["outp", "outn", "band_1", "band_0", "fine_1", "fine_0", "vdd", "vss"]
    assert osc.indexed_ports(ports, "fine") == 2
    with pytest.raises(osc.OscError, match="not 0 to"):
        osc.indexed_ports(["fine_0", "fine_2"], "fine")
    with pytest.raises(osc.OscError, match="no subcircuit"):
        osc.subckt_ports(text, "mmd")


def test_gains_file(tmp_path):
    path = tmp_path / "gains.csv"
    osc.write_gains(path, [osc.LocalGain(63, "plus13", 47, 251.25)])
    assert path.read_text().splitlines() == ["band,drift,fine_from,fine_to,gain_ppm", "63,plus13,47,48,251.250"]


# Bench decks, on a small stand-in for the dco

def _bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("osc_bench", Path(__file__).parents[1] / "benches" / "osc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LEAF_TEXT = """\
.subckt fine_unit outp outn bit preset vdd vss
xm1 outp bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends fine_unit
.subckt drift_cell outp outn row col data strobe preset vdd vss
xm1 state row vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xm2 store state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
cw state vss 1f
.ends drift_cell
"""


def _level_text():
    stages = ["s1p s1n", "s2p s2n", "outp outn"]
    ports = (["outp", "outn", "nbias"] + [f"band_{k}" for k in range(7, -1, -1)]
             + [f"fine_{k}" for k in range(47, -1, -1)] + [f"drift_row_{k}" for k in range(3, -1, -1)]
             + [f"drift_col_{k}" for k in range(7, -1, -1)] + ["drift_data", "drift_strobe", "vdd", "vss"])
    lines = [".subckt dco " + " ".join(ports)]
    for unit in range(48):
        preset = "vdd" if unit < 24 else "vss"
        lines.append(f"xf{unit} {stages[unit % 3]} fine_{unit} {preset} vdd vss fine_unit")
    for cell in range(32):
        preset = "vdd" if cell < 16 else "vss"
        lines.append(f"xd{cell} {stages[cell % 3]} drift_row_{cell // 8} drift_col_{cell % 8} drift_data "
                     f"drift_strobe {preset} vdd vss drift_cell")
    lines.append("cw_outp outp vss 6f")
    lines.append(".ends dco")
    return "\n".join(lines) + "\n"


def _corner(tmp_path):
    from txpll import spice
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "dco.spice").write_text(_level_text())
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(LEAF_TEXT + "".join(
        f".subckt {cell} a b\n.ends {cell}\n" for cell in ("osc_core", "osc_stage", "bias", "band_array", "unit_decode",
                                                            "cml2cmos")))
    return spice.Corner("tt", "tt", 1.8, 27.0, None, tmp_path / "header.spice", tmp_path / "cells.spice",
                        tmp_path / "run", tmp_path)


def test_level_structure_comes_from_the_files(tmp_path):
    bench = _bench()
    level = bench.read_level(_corner(tmp_path))
    assert (level.bands, level.units, level.cells) == (8, 48, 32)
    assert level.drift[9] == "xd9" and (level.row_index, level.col_index) == (2, 3)


def test_merged_drift_groups_hold_one_state(tmp_path):
    bench = _bench()
    level = bench.read_level(_corner(tmp_path))
    nets, _ = bench.fine_lines(level, bench.gain_codes(level))
    cell_of = {name: cell for cell, name in level.drift.items()}
    for drift, count, groups in (("mid", 16, 6), ("plus13", 29, 9), ("minus13", 3, 9)):
        text, ports, latches = osc.merged_dco(level.text, level.leaves, set(range(count)), nets)
        assert len(latches) == groups
        assert "fine_line_1" in ports and "fine_1" not in ports
        for instance, state in latches.items():
            assert state == (cell_of[instance] < count)
        sizes = {line.split()[0]: line.split()[-1] for line in text.splitlines() if line.startswith("xd")}
        assert sum(int(cell.rsplit("__x", 1)[1]) if "__x" in cell else 1 for cell in sizes.values()) == 32


def test_merged_dco_refuses_a_garbled_drift_array(tmp_path):
    text = _level_text().replace("xd9 s1p s1n drift_row_1 drift_col_1", "xd9 s1p s1n drift_row_1 drift_col_0")
    with pytest.raises(osc.OscError, match="share row and column"):
        osc.drift_cells(text, LEAF_TEXT)
    text = _level_text().replace("drift_row_1 drift_col_1 ", "data_1 drift_col_1 ")
    with pytest.raises(osc.OscError, match="drift_row_k"):
        osc.drift_cells(text, LEAF_TEXT)


def test_gain_deck_steps_the_right_lines(tmp_path):
    bench = _bench()
    corner = _corner(tmp_path)
    level = bench.read_level(corner)
    deck = bench.gain_deck(63, ("mid", "plus13"), level, False, (1.0e9, 0.98e9))
    text = bench.build(deck, corner, level)
    starts = [0.0] + [window[1] for window in deck.windows[:-1]]
    # fine_line_12 rises when the code goes from 12 to 13, the fourth segment, and falls
    # again on the way back down at +13
    source = next(line for line in text.splitlines() if line.startswith("vfine_line_12 "))
    assert f"{starts[3]:.4f}n 0 " in source and f"{starts[3] + 0.1:.4f}n 1.8" in source
    assert source.endswith(f"{starts[17]:.4f}n 1.8 {starts[17] + 0.1:.4f}n 0)") and source.count("n 1.8") == 2
    # the eleven units 1 to 11 share one line behind 1 kohm / 11
    assert re.search(r"^rfine_line_1 fine_line_1_src fine_line_1 90\.9091$", text, re.MULTILINE)
    # mid at the start, with cells 16 to 28 cleared on the moving lines, and only their
    # groups keep a latch to start
    latch_lines = [line for line in text.splitlines() if line.startswith(".ic v(xdco.xd")]
    assert [re.search(r"xd(\d+)\.state\)=(\S+)", line).groups() for line in latch_lines] == [
        ("16", "0"), ("17", "0"), ("18", "0")]
    assert re.search(r"^xd0 s1p s1n .* drift_cell__x6__set$", text, re.MULTILINE)
    assert deck.watched == ["xd16", "xd17", "xd18"] and deck.written == 1
    assert re.search(r"^xd16 s2p s2n drift_row_1 drift_col_2 ", text, re.MULTILINE)
    # windows hold 20 measured periods with the margin, and open after the settling cycles
    assert deck.windows[0][1] - deck.windows[0][0] == pytest.approx(21 * 1.03, rel=1e-9)
    # 21 periods of fine 48 at +13, 256 units of (1 / 0.98) ** (1 / 48) each, with the margin
    assert deck.windows[10][1] - deck.windows[10][0] == pytest.approx(21 * 1.03 / 0.98 ** (256 / 48), rel=1e-9)


def test_gain_deck_writes_the_drift_array_once(tmp_path):
    bench = _bench()
    corner = _corner(tmp_path)
    level = bench.read_level(corner)
    deck = bench.gain_deck(63, ("mid", "plus13"), level, False, (1.0e9, 0.98e9))
    text = bench.build(deck, corner, level)
    codes = [segment[1] for segment in deck.segments]
    assert codes[:10] == bench.gain_codes(level) and codes[10:] == bench.gain_codes(level)[::-1]
    assert deck.write_at == pytest.approx(deck.windows[9][1])
    strobe = next(line for line in text.splitlines() if line.startswith("vdrift_strobe "))
    assert f"{deck.write_at + 0.5:.4f}n 0 " in strobe and f"{deck.write_at + 1.5:.4f}n 1.8" in strobe
    for line in ("drift_row_1", "drift_col_2", "drift_data", "drift_strobe"):
        assert re.search(rf"^r{line} {line}_src {line} 1000$", text, re.MULTILINE)
        assert f"r_{line} " not in text
    assert re.search(r"^r_drift_row_0 drift_row_0 0 1000$", text, re.MULTILINE)
    assert "wrdata wave.txt vdiff supply v(xdco.xd16.state) v(xdco.xd17.state) v(xdco.xd18.state)" in text
    # the first +13 window opens after the write and the drift settling
    period = 1 / 0.98 ** (256 / 48)
    assert deck.windows[10][0] == pytest.approx(deck.write_at + 3.0 + bench.DRIFT_SETTLE * period)

    clearing = bench.gain_deck(0, ("mid", "minus13"), level, False, (1.0e9, 0.98e9))
    text = bench.build(clearing, corner, level)
    assert clearing.written == 0 and "vdrift_data" not in text and "r_drift_data " in text
    assert bench.moving_cells(clearing, level) == set(range(3, 16))

    twice = bench.Deck("twice", [(0, 0, "mid", 3, 20), (0, 0, "plus13", 3, 20), (0, 0, "mid", 3, 20)], 20,
                       (0, 48), False, (1.0e9, 0.98e9), "plus13")
    with pytest.raises(osc.OscError, match="once"):
        bench.build(twice, corner, level)


def test_whole_dco_writes_row_by_row(tmp_path):
    bench = _bench()
    corner = _corner(tmp_path)
    level = bench.read_level(corner)
    deck = bench.gain_deck(63, ("mid", "plus13"), level, True, (1.0e9, 0.98e9))
    rows = bench.write_rows(deck, level, bench.moving_cells(deck, level))
    assert rows == {"drift_row_2": [f"drift_col_{column}" for column in range(8)],
                    "drift_row_3": [f"drift_col_{column}" for column in range(5)]}
    text = bench.build(deck, corner, level)
    strobe = next(line for line in text.splitlines() if line.startswith("vdrift_strobe "))
    assert strobe.count(" 1.8") == 4
    assert deck.watched == [f"xd{cell}" for cell in sorted(range(16, 29), key=str)]


def test_merged_moving_cells_keep_their_own_groups(tmp_path):
    bench = _bench()
    level = bench.read_level(_corner(tmp_path))
    nets, _ = bench.fine_lines(level, bench.gain_codes(level))
    text, _, latches = osc.merged_dco(level.text, level.leaves, set(range(16)), nets, moving=set(range(16, 25)))
    assert len(latches) == 9 and not latches["xd16"] and latches["xd0"]
    assert re.search(r"^xd16 s2p s2n drift_row_1 drift_col_2 drift_data drift_strobe vss vdd vss drift_cell__x3$",
                     text, re.MULTILINE)
    with pytest.raises(osc.OscError, match="no drift cells"):
        osc.merged_dco(level.text, level.leaves, set(range(16)), nets, moving={40})


DRIFT_CELL = """\
.subckt drift_cell outp outn row col data strobe preset vdd vss
xmr row_b row vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xml state row_b store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xmk store state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xm0n sd_0 state vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1
xm0p sd_0 state vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=1
xm1a sd_1 state n1_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xm1b n1_mid preset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
xcp0 sd_0 outp sd_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 mult=64
xcn1 sd_1 outn sd_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16
cw_sd_0 sd_0 vss 5.8f
cw_state state vss 1f
.ends drift_cell
"""


def test_tied_drift_cell_keeps_the_drivers_and_capacitors():
    ports, body = merge.subckts(DRIFT_CELL)["drift_cell"]
    kept = osc.tied_drift_cell(body, "vdd", set(ports))
    assert [line.split()[0] for line in kept] == ["xm0n", "xm0p", "xm1a", "xm1b", "xcp0", "xcn1", "cw_sd_0"]
    assert kept[0].startswith("xm0n sd_0 vdd vss vss ") and not any("state" in line.split() for line in kept)
    assert osc.tied_drift_cell(body, "vss", set(ports))[2].startswith("xm1a sd_1 vss n1_mid vss ")

    body = [line.replace("xm1b n1_mid preset", "xm1b n1_mid store") for line in body]
    with pytest.raises(osc.OscError, match="dropped node store"):
        osc.tied_drift_cell(body, "vdd", set(ports))
    with pytest.raises(osc.OscError, match="no state node"):
        osc.tied_drift_cell([line for line in body if "state" not in line.split()], "vdd", set(ports))


def test_merged_dco_ties_only_the_held_groups(tmp_path):
    bench = _bench()
    level = bench.read_level(_corner(tmp_path))
    leaves = level.leaves.replace(LEAF_TEXT[LEAF_TEXT.index(".subckt drift_cell"):], DRIFT_CELL)
    nets, _ = bench.fine_lines(level, bench.gain_codes(level))
    text, _, latches = osc.merged_dco(level.text, leaves, set(range(16)), nets, moving=set(range(16, 25)),
                                      tie_held=True)
    assert sorted(latches) == ["xd16", "xd17", "xd18"] and not any(latches.values())
    cells = merge.subckts(text)
    assert {"drift_cell__x6__set", "drift_cell__x3__clear", "drift_cell__x2__clear"} <= set(cells)
    assert "drift_cell__x3" in cells and len(cells["drift_cell__x3"][1]) == 11
    assert len(cells["drift_cell__x6__set"][1]) == 7
    assert re.search(r"^xd25 s2p s2n drift_row_0 drift_col_1 .* drift_cell__x3__clear$", text, re.MULTILINE)
    assert re.search(r"^xd16 s2p s2n drift_row_1 drift_col_2 .* drift_cell__x3$", text, re.MULTILINE)


def test_latch_that_misses_its_write_fails(tmp_path):
    bench = _bench()
    corner = _corner(tmp_path)
    deck = bench.Deck("late", [(63, 0, "plus13", 0, 2)], 0, (0, 48), False, watched=["xd16"], written=1)
    deck.windows = [(0.0, 10.0)]
    folder = corner.run_dir / deck.name
    folder.mkdir(parents=True)
    t = np.linspace(0, 10e-9, 2001)
    rows = np.column_stack([t, np.sin(2 * np.pi * 1e9 * t - 0.1), np.full_like(t, -1e-3), np.full_like(t, 0.2)])
    np.savetxt(folder / "wave.txt", rows)
    with pytest.raises(osc.OscError, match="xd16 ends at 0.11 vdd"):
        bench.frequencies(deck, corner)
    rows[:, 3] = 1.8
    np.savetxt(folder / "wave.txt", rows)
    assert bench.frequencies(deck, corner)[0][3] == pytest.approx(1e9, rel=1e-6)


def test_curve_decks_hold_one_band_each():
    bench = _bench()
    level = type("Level", (), {"bands": 8, "units": 48})()
    decks = bench.curve_decks([0, 15, 255], level, False)
    assert [deck.name for deck in decks] == ["curve_000", "curve_015", "curve_255"]
    assert [[segment[:2] for segment in deck.segments] for deck in decks] == [
        [(band, 0), (band, 48)] for band in (0, 15, 255)]
    # measured periods of the end bands take the table's place
    table = decks[1].period_ns(15, 0, "mid", "tt", level)
    assert table == (pytest.approx(0.64 + 1.02 * 15 / 255), bench.WINDOW_MARGIN)
    sized = bench.curve_decks([15], level, False, ends=(0.5, 1.52))[0]
    assert sized.period_ns(15, 0, "mid", "tt", level)[0] == pytest.approx(0.5 + 1.02 * 15 / 255)
    assert sized.period_ns(15, 48, "mid", "tt", level)[0] == pytest.approx((0.5 + 1.02 * 15 / 255) * 1.02)
    checks = bench.check_decks(type("Level", (), {"bands": 8, "units": 48})(), ends=(0.5, 1.52))
    assert [deck.period_ns(128, 24, "mid", "tt", level)[0] for deck in checks] == [
        pytest.approx((0.5 + 1.02 * 128 / 255) * 1.01)] * 3


def test_channel_deck_runs_one_band_on_its_form(tmp_path):
    from dataclasses import replace
    bench = _bench()
    corner = _corner(tmp_path)
    level = bench.read_level(corner)
    text = level.text.replace("cw_outp outp vss 6f", "xb3 outp outn band_7 band_6 vdd vss band_array\ncw_outp outp vss 6f")
    leaves = level.leaves + ".subckt band_array_b63 outp outn band_7 band_6 vdd vss\n.ends band_array_b63\n"
    level = replace(level, text=text, leaves=leaves, channel=True)
    for whole in (False, True):
        deck_text = bench.build(bench.curve_decks([63], level, whole)[0], corner, level)
        assert re.search(r"^xb3 outp outn band_7 band_6 vdd vss band_array_b63$", deck_text, re.MULTILINE)
        assert not re.search(r" band_array$", deck_text, re.MULTILINE)
    two = bench.Deck("two", [(63, 0, "mid", 4, 4), (64, 0, "mid", 4, 4)], 12, (0, 24, 48), False)
    with pytest.raises(osc.OscError, match="one band, not \\[63, 64\\]"):
        bench.build(two, corner, level)


def test_curve_deck_can_not_set_codes_its_lines_lack(tmp_path):
    bench = _bench()
    corner = _corner(tmp_path)
    level = bench.read_level(corner)
    deck = bench.Deck("bad", [(0, 13, "mid", 2, 4)], 5, bench.curve_lines(level), False)
    with pytest.raises(osc.OscError, match="codes \\[13\\]"):
        bench.build(deck, corner, level)


def test_deck_cost_from_its_log(tmp_path):
    bench = _bench()
    corner = _corner(tmp_path)
    deck = bench.Deck("gain_063_plus9", [], 0, (0, 48), False)
    folder = corner.run_dir / deck.name
    folder.mkdir(parents=True)
    (folder / f"{deck.name}.log").write_text("No. of Data Rows : 11294\nTotal analysis time (seconds) = 388.701\n"
                                             "Maximum ngspice program size = 1214.742 MB.\n")
    assert bench.cost(deck, corner) == (11294, 388.701, 1214.742)
    (folder / f"{deck.name}.log").write_text("No. of Data Rows : 11294\n")
    assert math.isnan(bench.cost(deck, corner)[1])


def test_ring_runs_by_its_swing():
    t = np.linspace(0, 10e-9, 2001)
    running = 0.2 * np.sin(2 * np.pi * 1e9 * t)
    assert osc.ring_runs(t, running, 2e-9, 8e-9, 0.1)
    assert not osc.ring_runs(t, 0.1 * running, 2e-9, 8e-9, 0.1)
    # a ring that dies out before the window
    dying = running * np.exp(-t / 1e-9)
    assert osc.ring_runs(t, dying, 0, 2e-9, 0.1) and not osc.ring_runs(t, dying, 5e-9, 8e-9, 0.1)
    with pytest.raises(osc.OscError, match="no samples"):
        osc.ring_runs(t, running, 11e-9, 12e-9, 0.1)
    with pytest.raises(osc.OscError, match="not finite"):
        osc.ring_runs(t, np.where(t > 5e-9, np.nan, running), 2e-9, 8e-9, 0.1)


def test_stopped_ring_reads_as_no_frequency(tmp_path):
    bench = _bench()
    corner = _corner(tmp_path)
    deck = bench.Deck("stopped", [(255, 0, "mid", 2, 4), (255, 48, "mid", 2, 4)], 0, (0, 48), False)
    deck.windows = [(1.0, 6.0), (6.0, 11.0)]
    folder = corner.run_dir / "stopped"
    folder.mkdir(parents=True)
    t = np.linspace(0, 12e-9, 4801)
    v = np.where(t < 6e-9, 0.3 * np.sin(2 * np.pi * 1e9 * t), 0.01 * np.sin(2 * np.pi * 1e9 * t))
    np.savetxt(folder / "wave.txt", np.column_stack([t, v, -np.full_like(t, 1e-3)]))
    (running, stopped) = bench.frequencies(deck, corner)
    assert running[3] == pytest.approx(1e9, rel=1e-4) and running[4] == pytest.approx(1.8, rel=1e-6)
    assert math.isnan(stopped[3]) and math.isnan(stopped[4])


def test_period_creep_known_answer_and_sign():
    # four periods of 1.0, 1.0, 1.001 and 1.001 ns: the second half is 1000 ppm longer
    edges = np.cumsum([0.0, 1.0, 1.0, 1.001, 1.001])
    assert osc.period_creep_ppm(edges) == pytest.approx(1000.0, rel=1e-6)
    assert osc.period_creep_ppm(edges[::-1] * -1) == pytest.approx(-1000.0 / 1.001, rel=1e-6)
    # an odd count leaves the middle period out
    assert osc.period_creep_ppm(np.cumsum([0.0, 1.0, 5.0, 1.002])) == pytest.approx(2000.0, rel=1e-6)
    for bad in ([0.0, 1.0], [0.0, 2.0, 1.0], [0.0, 1.0, np.nan]):
        with pytest.raises(osc.OscError, match="three rising crossings"):
            osc.period_creep_ppm(bad)


def settling_ring(ratio, error=20e-12, period=1e-9, cycles=30, step=1e-12, jitter=0.0, seed=5):
    """A ring whose half periods carry an error falling by sqrt(ratio) each, so its periods fall by ratio a cycle."""
    rng = np.random.default_rng(seed)
    halves = period / 2 + error * math.sqrt(ratio) ** np.arange(2 * cycles)
    crossings = np.concatenate([[0.0], np.cumsum(halves)]) + rng.normal(0.0, jitter, 2 * cycles + 1)
    t = np.arange(0.0, crossings[-1], step)
    index = np.clip(np.searchsorted(crossings, t, side="right") - 1, 0, 2 * cycles - 1)
    start, width = crossings[index], crossings[index + 1] - crossings[index]
    v = 0.2 * np.sin(np.pi * (t - start) / width) * np.where(index % 2, -1.0, 1.0)
    return t, v


@pytest.mark.parametrize("ratio", [0.77, 0.5, 0.3])
def test_settling_factor_known_ratio(ratio):
    t, v = settling_ring(ratio)
    assert osc.settling_factor(t, v, 0.0, t[-1]) == pytest.approx(ratio, rel=0.03)


def test_settling_factor_with_grid_noise():
    t, v = settling_ring(0.77, jitter=0.05e-12)
    assert osc.settling_factor(t, v, 0.0, t[-1]) == pytest.approx(0.77, rel=0.05)


def test_settling_factor_short_or_noisy_fails():
    t, v = settling_ring(0.77, cycles=4)
    with pytest.raises(osc.OscError, match="fewer than the 8"):
        osc.settling_factor(t, v, 0.0, t[-1])
    t, v = settling_ring(0.77, error=0.5e-12, jitter=1e-12)
    with pytest.raises(osc.SettlingUnresolved, match="clear of the time grid's noise"):
        osc.settling_factor(t, v, 0.0, t[-1])
    with pytest.raises(osc.OscError, match="outside"):
        osc.settling_factor(t, v, 0.0, t[-1] + 1e-9)


def test_settling_factor_growing_error_fails():
    t, v = settling_ring(1.2, error=1e-12, cycles=12)
    with pytest.raises(osc.OscError, match="does not fall"):
        osc.settling_factor(t, v, 0.0, t[-1])


def test_differential_swing():
    t = np.linspace(0, 10e-9, 2001)
    v = 0.2 * np.sin(2 * np.pi * 1e9 * t)
    assert osc.differential_swing(t, v, 2e-9, 8e-9) == pytest.approx(0.4, rel=1e-3)
    with pytest.raises(osc.OscError, match="fewer than two samples"):
        osc.differential_swing(t, v, 11e-9, 12e-9)
    with pytest.raises(osc.OscError, match="not finite"):
        osc.differential_swing(t, np.where(t > 5e-9, np.nan, v), 2e-9, 8e-9)
