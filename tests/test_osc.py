import math
import re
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
    gains = osc.local_gains(64, "plus9", frequencies)
    assert [gain.code for gain in gains] == [0, 12, 24, 36, 47]
    assert [gain.ppm for gain in gains] == pytest.approx([300, 300, 300, 600, 300], rel=1e-6)
    del frequencies[13]
    with pytest.raises(osc.OscError, match="fine 12 or 13"):
        osc.local_gains(64, "plus9", frequencies)


def test_gain_extremes_in_either_order():
    first = osc.LocalGain(0, "mid", 0, 310.0)
    second = osc.LocalGain(255, "plus9", 47, 240.0)
    third = osc.LocalGain(192, "minus9", 12, 520.0)
    for order in ([first, second, third], [third, second, first]):
        low, high = osc.gain_extremes(order)
        assert (low.band, low.drift, high.band, high.code) == (255, "plus9", 192, 12)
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
    osc.write_gains(path, [osc.LocalGain(63, "plus9", 47, 251.25)])
    assert path.read_text().splitlines() == ["band,drift,fine_from,fine_to,gain_ppm", "63,plus9,47,48,251.250"]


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
        f".subckt {cell} a b\n.ends {cell}\n" for cell in ("osc_stage", "bias", "band_array", "unit_decode",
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
    for drift, count, groups in (("mid", 16, 6), ("plus9", 25, 9), ("minus9", 7, 9)):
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
    deck = bench.gain_deck(63, "plus9", level, False, (1.0e9, 0.98e9))
    text = bench.build(deck, corner, level)
    starts = [0.0] + [window[1] for window in deck.windows[:-1]]
    # fine_line_12 rises when the code goes from 12 to 13, the fourth segment
    source = next(line for line in text.splitlines() if line.startswith("vfine_line_12 "))
    assert f"{starts[3]:.4f}n 0 " in source and f"{starts[3] + 0.1:.4f}n 1.8" in source
    assert source.count(" 1.8") == 1
    # the eleven units 1 to 11 share one line behind 1 kohm / 11
    assert re.search(r"^rfine_line_1 fine_line_1_src fine_line_1 90\.9091$", text, re.MULTILINE)
    set_lines = [line for line in text.splitlines() if line.startswith(".ic v(xdco.xd") and "state)=1.8" in line]
    assert sorted(re.search(r"xd(\d+)", line).group(1) for line in set_lines) == sorted(["0", "1", "2", "16", "17", "18"])
    # windows hold 20 measured periods with the margin, and open after the settling cycles
    # 21 periods of the +9 state, 144 units of (1 / 0.98) ** (1 / 48) each, with the margin
    assert deck.windows[0][1] - deck.windows[0][0] == pytest.approx(21 * 1.03 / 0.98 ** 3, rel=1e-9)


def test_curve_deck_can_not_set_codes_its_lines_lack(tmp_path):
    bench = _bench()
    corner = _corner(tmp_path)
    level = bench.read_level(corner)
    deck = bench.Deck("bad", "mid", [(0, 13, 2, 4)], 5, bench.curve_lines(level), False)
    with pytest.raises(osc.OscError, match="codes \\[13\\]"):
        bench.build(deck, corner, level)


def test_deck_cost_from_its_log(tmp_path):
    bench = _bench()
    corner = _corner(tmp_path)
    deck = bench.Deck("gain_063_plus9", "plus9", [], 0, (0, 48), False)
    folder = corner.run_dir / deck.name
    folder.mkdir(parents=True)
    (folder / f"{deck.name}.log").write_text("No. of Data Rows : 11294\nTotal analysis time (seconds) = 388.701\n"
                                             "Maximum ngspice program size = 1214.742 MB.\n")
    assert bench.cost(deck, corner) == (11294, 388.701, 1214.742)
    (folder / f"{deck.name}.log").write_text("No. of Data Rows : 11294\n")
    assert math.isnan(bench.cost(deck, corner)[1])
