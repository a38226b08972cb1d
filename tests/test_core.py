from pathlib import Path

import pytest

from txpll import core, merge, structure
from txpll.merge import MergeError

ROOT = Path(__file__).resolve().parents[1]
SMALL = (ROOT / "tests" / "cases" / "flat_core_small.spice").read_text()
LEVEL = """\
.subckt top a b nbias fine_0 fine_1 fine_2 fine_3 vdd vss
xcore a b nbias fine_0 fine_1 fine_2 fine_3 vdd vss osc_core
cw_a a vss 6f
.ends top
"""
LINES = {"fine_0": "line_on", "fine_1": "line_on", "fine_2": "line_on"}
CORE_CELLS = ("osc_core", "osc_stage", "fine_unit")
DCO_CELLS = CORE_CELLS + ("band_array", "drift_cell", "unit_decode")


def _cells(names):
    return "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in names)


def _merged(netlist=SMALL):
    text, members = core.merge_level(LEVEL, "top", netlist, LINES, "top_merged")
    return netlist + text, members


def test_a_flat_core_is_read_as_it_is():
    flat = core.flat_core(SMALL)
    assert not flat.flattened
    assert len(flat.elements) == 25
    assert flat.unit_lines() == {0: "fine_0", 1: "fine_1", 2: "fine_2", 3: "fine_3"}


def test_units_own_their_lines_and_named_nets():
    found, owner = core.units(core.flat_core(SMALL))
    assert found[1].nets == {"fine_1", "xf1_sd_0"}
    assert [device.name for device in found[2].devices] == ["X7", "X8"]
    assert owner["xf3_sd_0"] == 3 and "a" not in owner
    assert found[0].signature() == found[1].signature()


def test_a_group_carries_the_sum_of_its_members_capacitors():
    merged, members = _merged()
    assert members["core"] == {0: [0, 1, 2]}
    body = merge.subckts(merged)["top_merged__core"][1]
    capacitors = {tuple(sorted(line.split()[1:3])): merge.spice_number(line.split()[3])
                  for line in body if line.startswith("C")}
    assert capacitors[("line_on", "vss")] == pytest.approx((0.9 + 1.3 + 1.7) * 1e-15)
    assert capacitors[("vss", "xf0_sd_0")] == pytest.approx((0.5 + 0.6 + 0.8) * 1e-15)
    # between two members: on the group's node; to the unit that stays alone: kept on it
    assert capacitors[("xf0_sd_0", "xf0_sd_0")] == pytest.approx(0.11e-15)
    assert capacitors[("line_on", "xf0_sd_0")] == pytest.approx(0.13e-15)
    assert capacitors[("xf0_sd_0", "xf3_sd_0")] == pytest.approx(0.17e-15)
    assert capacitors[("a", "fine_3")] == pytest.approx(0.19e-15)
    devices = [line for line in body if line.startswith("X")]
    assert sum("m=9 mult=9" in line for line in devices) == 1
    # the group's driver three times, and unit 3's capacitor as it was
    assert sum("m=3 mult=3" in line for line in devices) == 2


def test_the_merged_core_matches_the_whole_one_node_by_node():
    merged, _ = _merged()
    assert structure.compare(SMALL + LEVEL, "top", merged, "top_merged", LINES) == []
    assert merge.device_count(merged, "top_merged") == 7


def test_a_group_scaled_from_one_member_is_caught():
    """Deliberate test bug: the group's capacitors are the first member's times the count."""
    merged, _ = _merged()
    body = merge.subckts(merged)["top_merged__core"][1]
    line = next(line for line in body if line.startswith("C") and sorted(line.split()[1:3]) == ["line_on", "vss"])
    wrong = merged.replace(line, " ".join(line.split()[:3] + ["2.7e-15"]))
    differences = structure.compare(SMALL + LEVEL, "top", wrong, "top_merged", LINES)
    assert len(differences) == 1 and "capacitor" in differences[0]
    with pytest.raises(MergeError, match="differs"):
        structure.check(SMALL + LEVEL, "top", wrong, "top_merged", LINES)


def test_units_of_another_class_stay_apart():
    # unit 2's gate capacitor on the other ring net puts it in a class of its own
    other = SMALL.replace("X8 xf2_sd_0 a xf2_sd_0", "X8 xf2_sd_0 b xf2_sd_0")
    merged, members = _merged(other)
    assert members["core"] == {0: [0, 1]}
    assert structure.compare(other + LEVEL, "top", merged, "top_merged", LINES) == []


def test_a_device_on_two_units_is_refused():
    shared = SMALL.replace("X9 xf3_sd_0 fine_3 vss", "X9 xf3_sd_0 fine_3 xf2_sd_0")
    with pytest.raises(core.CoreError, match="units"):
        core.units(core.flat_core(shared))


def test_the_flat_form_of_the_schematic_core_has_the_extraction_names():
    flat = core.flat_core(_cells(CORE_CELLS))
    assert flat.flattened
    nets = {net for element in flat.elements for net in element.nets}
    assert {"xs1_tail", "xs3_midn", "xf5_sd_0", "xf47_n3_mid"} <= nets
    assert not any("." in net for net in nets)
    names = [element.name for element in flat.elements]
    assert names[:2] == ["X0", "X1"] and len(set(names)) == len(names)
    # the wire estimates are parasitic capacitors of the flat form
    assert sum(element.letter == "c" for element in flat.elements) == 3 * 5 + 48 * 5
    again = core.flat_core(flat.text())
    assert not again.flattened and again.elements == flat.elements


def test_each_unit_sits_on_its_own_line():
    found, _ = core.units(core.flat_core(_cells(CORE_CELLS)))
    assert sorted(found) == list(range(48))
    for number, unit in found.items():
        gates = {device.nets[1] for device in unit.devices if device.cell.endswith("nfet_01v8_lvt")}
        assert len(gates) == 2 and gates <= {"s1p", "s1n", "s2p", "s2n", "outp", "outn"}
        stage = ["s1", "s2", "out"][number % 3]
        assert all(gate.startswith(stage) for gate in gates)


def test_the_dco_on_the_flat_core_matches_the_dco_on_the_schematic_core():
    leaves = _cells(DCO_CELLS[1:])
    hierarchical = _cells(("osc_core",))
    flat = core.flat_text(hierarchical + leaves)
    dco = (ROOT / "cells" / "dco.spice").read_text()
    assert structure.compare(leaves + hierarchical + dco, "dco", leaves + flat + dco, "dco") == []
    lines = {f"fine_{k}": "line_on" if k < 20 else "line_off" for k in range(48) if k not in (20, 21)}
    for form in (hierarchical, flat):
        text, members = core.merge_level(dco, "dco", leaves + form, lines, "dco_merged")
        assert structure.compare(leaves + form + dco, "dco", leaves + form + text, "dco_merged", lines) == []
        # units 22 and 23 hold their groups on, as units 24 to 47 don't, so each stays alone
        assert sorted(len(group) for group in members["core"].values()) == [6, 7, 7, 8, 8, 8]


def test_the_flat_form_is_written_with_its_generator_named(tmp_path):
    out = tmp_path / "osc_core.flat.spice"
    paths = [ROOT / "cells" / f"{name}.spice" for name in CORE_CELLS]
    assert core.main([*map(str, paths), "--out", str(out)]) == 0
    assert out.read_text().startswith("* osc_core, flat form of the schematic, written by txpll.core")
    assert core.main([str(out), "--out", str(tmp_path / "again.spice")]) == 1


def test_the_lvs_schematic_leaves_out_the_wire_estimates():
    text = core.lvs_schematic(_cells(CORE_CELLS))
    cells = merge.subckts(text)
    assert set(cells) == {"osc_core", "osc_stage", "fine_unit"}
    for _, body in cells.values():
        assert all(line[0].lower() == "x" for line in body)
        assert not any("wiring" in line for line in body)
    flat = core.flat_core(text)
    assert sum(element.letter == "x" for element in flat.elements) == 3 * 7 + 48 * 28
    assert not any(element.letter in "cr" for element in flat.elements)
    assert merge.device_count(text, "osc_core") == merge.device_count(_cells(CORE_CELLS), "osc_core")


def test_the_lvs_schematic_refuses_an_unknown_call():
    broken = _cells(CORE_CELLS).replace("xwire bit sd_0", "xwire bit sd_0 sd_1 sd_2 sd_3 vss nocell\n* ", 1)
    with pytest.raises(core.CoreError, match="known cell"):
        core.lvs_schematic(broken)
