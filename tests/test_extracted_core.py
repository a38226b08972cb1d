from pathlib import Path

import pytest

from txpll import core, merge, noise, scripts, spice, structure
from txpll.merge import MergeError

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = (ROOT / "tests" / "cases" / "extracted_core_small.spice").read_text()
UNNAMED = "net_41_285_12_07"
PORTS = "s1p s1n s2p s2n outp outn nbias fine_3 fine_2 fine_1 fine_0 vdd vss"
LEVEL = f"""\
.subckt top {PORTS}
xcore {PORTS} osc_core
.ends top
"""
LINES = {f"fine_{unit}": "line_on" for unit in range(4)}

BAND = """
.subckt band outp outn bit vdd vss
xi drv bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcp drv outp drv vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=2 mult=2
.ends band
"""
DCO = f"""
.subckt dco outp outn nbias b0 fine_0 fine_1 fine_2 fine_3 vdd vss
xcore s1p s1n s2p s2n outp outn nbias fine_3 fine_2 fine_1 fine_0 vdd vss osc_core
xb1 s1p s1n b0 vdd vss band
.ends dco
"""


def _merged(netlist=EXTRACTED):
    text, members = core.merge_level(LEVEL, "top", netlist, LINES, "top_merged")
    return netlist + text, members


def _capacitors(text, cell):
    found = {}
    for line in merge.subckts(text)[cell][1]:
        if line[0].lower() == "c":
            key = tuple(sorted(line.split()[1:3]))
            found[key] = found.get(key, 0.0) + merge.spice_number(line.split()[3])
    return found


# Reading

def test_the_extraction_is_read_as_a_flat_core():
    flat = core.flat_core(EXTRACTED)
    assert not flat.flattened
    assert sum(element.letter == "x" for element in flat.elements) == 56
    assert sum(element.letter == "c" for element in flat.elements) == 21
    assert flat.unit_lines() == {3: "fine_3", 2: "fine_2", 1: "fine_1", 0: "fine_0"}
    resistor = next(element for element in flat.elements if element.name == "X7")
    assert resistor.cell == "sky130_fd_pr__res_xhigh_po_5p73" and resistor.parameters == (("l", "1.13"),)


def test_a_unit_owns_the_net_that_the_match_left_unnamed():
    found, owner = core.units(core.flat_core(EXTRACTED))
    assert owner[UNNAMED] == 2
    assert [device.name for device in found[2].devices] == ["X51", "X52", "X53", "X54", "X55"]
    assert found[2].role(UNNAMED) == f"?{UNNAMED}"
    # fingers in place of m leave alike units alike, and the unnamed net sets its unit apart
    assert found[0].signature() == found[3].signature()
    assert found[2].signature() != found[0].signature()


def test_a_stage_device_on_an_unnamed_unit_net_is_refused():
    joined = EXTRACTED.replace("X4 xs1_tail nbias vss vss", f"X4 xs1_tail nbias {UNNAMED} vss")
    with pytest.raises(core.CoreError, match="unnamed net of unit 2"):
        core.units(core.flat_core(joined))


# Merged decks

def test_fingers_merge_and_capacitors_are_summed():
    merged, members = _merged()
    # units 0 and 3 share stage 1; unit 1 is on another stage and unit 2 has its own class
    assert members["core"] == {0: [0, 3]}
    body = merge.subckts(merged)["top_merged__core"][1]
    counts = {line.split()[0]: line.split()[-2:] for line in body if line.startswith("X")}
    # alike fingers are one line, and the junction that Magic dealt out to a different finger
    # in each unit stays with the finger that has it
    assert counts["X36"] == ["m=2", "mult=2"] and counts["X39"] == ["m=4", "mult=4"]
    assert counts["X37"] == counts["X38"] == ["m=2", "mult=2"]
    assert "as=0.2436 ps=2.84" in next(line for line in body if line.startswith("X37 "))
    assert not any(line.split()[0] in ("X40", "X41", "X42", "X43", "X44", "X45") for line in body)
    # the stages' alike fingers are one line as well, and fingers with their ends swapped stay apart
    assert counts["X2"] == counts["X10"] == ["m=2", "mult=2"]
    assert "X3" not in counts and "X11" not in counts
    assert counts["X0"] == counts["X1"] == ["w=2", "l=0.15"]
    assert counts["X7"] == counts["X8"] == ["sky130_fd_pr__res_xhigh_po_5p73", "l=1.13"]

    capacitors = _capacitors(merged, "top_merged__core")
    assert capacitors[("line_on", "vss")] == pytest.approx((0.91 + 1.72 + 1.3 + 1.1) * 1e-15)
    assert capacitors[("vss", "xf0_sd_0")] == pytest.approx((0.52 + 0.61) * 1e-15)
    assert capacitors[("xf0_sd_0", "xf0_sd_0")] == pytest.approx(0.011e-15)
    assert capacitors[(UNNAMED, "xf0_sd_0")] == pytest.approx(0.008e-15)
    assert capacitors[("line_on", "xf1_sd_0")] == pytest.approx(0.013e-15)
    assert structure.compare(EXTRACTED + LEVEL, "top", merged, "top_merged", LINES) == []


def test_a_merged_group_one_finger_short_is_caught():
    merged, _ = _merged()
    short = merged.replace("X39 xf0_sd_0 s1n xf0_sd_0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 "
                           "as=0.1218 ps=1.42 w=0.42 l=0.235 m=4 mult=4",
                           "X39 xf0_sd_0 s1n xf0_sd_0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 "
                           "as=0.1218 ps=1.42 w=0.42 l=0.235 m=3 mult=3")
    assert short != merged
    differences = structure.compare(EXTRACTED + LEVEL, "top", short, "top_merged", LINES)
    assert differences and "nfet_01v8_lvt" in differences[0]


def test_a_junction_lost_in_the_merge_is_caught():
    merged, _ = _merged()
    line = next(line for line in merge.subckts(merged)["top_merged__core"][1] if line.startswith("X37 "))
    lost = merged.replace(line, line.replace("as=0.2436 ps=2.84", "as=0 ps=0"))
    assert lost != merged
    differences = structure.compare(EXTRACTED + LEVEL, "top", lost, "top_merged", LINES)
    assert len(differences) == 1 and "as 0.4872" in differences[0]


# Noise ring

def test_ring_roles_on_the_extraction():
    ring = noise.ring_roles(core.flat_core(EXTRACTED))
    roles = [device.role for device in ring.devices]
    assert (roles.count("pair"), roles.count("tail"), roles.count("load")) == (12, 6, 18)
    labels = {device.element.name: device.label for device in ring.devices}
    # fingers share a label whichever way round Magic wrote their ends
    assert labels["X0"] == labels["X1"] == "xs1_tail_pair_s1n"
    assert labels["X16"] == labels["X17"] == "xs2_tail_tail_vss"
    assert labels["X7"] == labels["X8"] == "xs1_tail_load_s1p_xs1_midp"
    assert labels["X6"] == "xs1_tail_load_vdd_xs1_midp"
    assert ring.own["xs2_midn"] == "xs2_tail"


def test_a_fixed_width_xhigh_po_is_a_behavioural_resistor():
    assert noise.is_behavioural("sky130_fd_pr__res_xhigh_po")
    assert noise.is_behavioural("sky130_fd_pr__res_xhigh_po_5p73")
    assert not noise.is_behavioural("sky130_fd_pr__res_high_po_5p73")
    assert not noise.is_behavioural("sky130_fd_pr__res_high_po")

    ring = noise.level_ring(DCO, EXTRACTED + BAND)
    kinds, devices = noise._ring_resistors(ring)
    assert kinds == [("ring.0", "sky130_fd_pr__res_xhigh_po_5p73", ["l=1.13"])]
    assert len(devices) == 12


def test_the_collapsed_ring_of_the_extraction():
    ring = noise.level_ring(DCO, EXTRACTED + BAND)
    assert f"xcore.{UNNAMED}" in ring.probes and "xcore.xf0_sd_0" in ring.probes
    held = {probe: 0.0 for probe in ring.probes}
    text, _ = noise.collapse_ring(ring, held)
    body = text.splitlines()
    # the gate capacitor fingers on s1p of the units held at 0 V are one line a junction size
    lines = [line for line in body if line.startswith("xa") and " s1p " in line and "l=0.235" in line]
    assert [line.split()[-2:] for line in lines] == [["m=2", "mult=2"], ["m=2", "mult=2"]]
    assert "Cw13 s1p hold_0 2.1e-16" in body
    assert sum(line.startswith("X") for line in body) == 36


# Core bench

def _core_bench():
    return scripts.load(ROOT / "benches" / "core.py", "core_bench")


def test_the_core_bench_checks_its_merged_core_node_by_node():
    bench = _core_bench()
    merged, _ = _merged()
    devices, capacitors = bench.check_core(merged, EXTRACTED, LINES)
    assert (devices, capacitors) == (56, 21)

    wrong = merged.replace("Cw14 vss xf0_sd_0 1.13e-15", "Cw14 vss xf0_sd_0 1.04e-15")
    assert wrong != merged
    with pytest.raises(MergeError, match="capacitor"):
        bench.check_core(wrong, EXTRACTED, LINES)


def test_the_core_bench_takes_the_cells_around_the_core_from_the_cell_files(tmp_path):
    bench = _core_bench()
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "bias.spice").write_text(".subckt bias nbias vdd vss\n.ends bias\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    corner = spice.Corner("tt", "tt", 1.8, 27.0, None, tmp_path / "header.spice", netlist, tmp_path / "run", tmp_path)
    copy = bench.cell_netlist(corner, ("bias",))
    assert set(merge.subckts(copy.netlist.read_text())) == {"osc_core", "bias"}

    netlist.write_text(EXTRACTED + "\n.subckt bias nbias vdd vss\n.ends bias\n")
    with pytest.raises(bench.CoreError, match="holds bias"):
        bench.cell_netlist(corner, ("bias",))
    netlist.write_text(".subckt other a\n.ends other\n")
    with pytest.raises(bench.CoreError, match="holds no osc_core"):
        bench.cell_netlist(corner, ("bias",))


def test_the_core_bench_window_holds_a_ring_at_the_slowest_extracted_speed():
    bench = _core_bench()
    deck = bench.CoreDeck("reach", [(0, 0, "mid", bench.SETTLE, bench.WINDOW)], bench.START, (0,), False)
    level = type("Level", (), {"bands": 8, "units": 48})()
    period, margin = deck.period_ns(0, 0, "mid", "tt", level)
    plain, plain_margin = bench.bench.Deck("plain", deck.segments, deck.start, (0,), False).period_ns(
        0, 0, "mid", "tt", level)
    assert period == plain and margin == pytest.approx(plain_margin / bench.SLOWEST)


def test_a_missing_bench_script_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        scripts.load(tmp_path / "none.py", "none_bench")
