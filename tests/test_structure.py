import importlib.util
from pathlib import Path

import pytest

from txpll import core, merge, structure
from txpll.merge import MergeError
from tests.test_merge import LEAVES, LEVEL

ROOT = Path(__file__).parents[1]

HELD = {"bit_0": "held", "bit_1": "held", "bit_2": "held"}


def _merged():
    text, _ = merge.merge_level(LEVEL, "top", LEAVES, HELD, "top_merged")
    return LEAVES + text


def _compare(merged, whole_labels=HELD):
    return structure.compare(LEAVES + LEVEL, "top", merged, "top_merged", whole_labels)


def test_a_merge_matches_its_whole_deck():
    assert _compare(_merged()) == []
    # x0 to x2 with m 1 each and x3, scaled devices counted by m
    assert structure.check(LEAVES + LEVEL, "top", _merged(), "top_merged", HELD) == 4 * (1 + 1 + 3)


def test_nets_at_one_drive_need_their_labels():
    assert _compare(_merged(), whole_labels={}) != []


# Planted bad merges. Each is a deliberate test bug applied to a copy of the merged text.

def _wrong_count(text):
    """Deliberate test bug: one group's gate capacitor scaled by 2 instead of 3."""
    assert "m=9 mult=9" in text
    return text.replace("m=9 mult=9", "m=6 mult=6")


def _moved_device(text):
    """Deliberate test bug: the group's gate capacitor moved from node a to node b."""
    scaled = text.index(".subckt unit__x3")
    line = "xc bit_b a bit_b vss"
    assert line in text[scaled:]
    return text[:scaled] + text[scaled:].replace(line, "xc bit_b b bit_b vss", 1)


def _mult_left(text):
    """Deliberate test bug: m scaled and the kit's mult left at the unit's."""
    return text.replace("m=9 mult=9", "m=9 mult=3")


def _wire_left(text):
    """Deliberate test bug: the group's wire capacitor not scaled."""
    assert "cw bit_b vss 2.4e-15" in text
    return text.replace("cw bit_b vss 2.4e-15", "cw bit_b vss 0.8f")


def _group_on_other_node(text):
    """Deliberate test bug: the merged group placed on the swapped outputs."""
    return text.replace("x0 a b held vdd vss unit__x3", "x0 b a held vdd vss unit__x3")


@pytest.mark.parametrize("bug, words", [
    (_wrong_count, "whole m 9, mult 9, merged m 6, mult 6"),
    (_moved_device, "sky130_fd_pr__nfet_01v8"),
    (_mult_left, "merged m 9, mult 3"),
    (_wire_left, "capacitor"),
    (_group_on_other_node, "whole"),
])
def test_a_bad_merge_fails(bug, words):
    differences = _compare(bug(_merged()))
    assert differences
    assert any(words in line for line in differences)
    with pytest.raises(MergeError, match="differs"):
        structure.check(LEAVES + LEVEL, "top", bug(_merged()), "top_merged", HELD)


def test_a_moved_device_shows_on_both_nodes():
    differences = _compare(_moved_device(_merged()))
    shown = " ".join(differences)
    assert "on held_b" not in shown
    assert any(", a, " in line for line in differences) and any(", b, " in line for line in differences)


def test_a_tighter_tolerance_catches_a_small_capacitance_step():
    merged = _merged()
    assert "cw_a a vss 6f" in merged
    stepped = merged.replace("cw_a a vss 6f", "cw_a a vss 6.00001f")
    assert _compare(stepped) == []
    differences = structure.compare(LEAVES + LEVEL, "top", stepped, "top_merged", HELD, tolerance=1e-9)
    assert "capacitor on vss, a: whole 6 fF, merged 6.00001 fF" in differences
    with pytest.raises(MergeError, match="differs"):
        structure.check(LEAVES + LEVEL, "top", stepped, "top_merged", HELD, tolerance=1e-9)


@pytest.mark.parametrize("extra", ["cx a vss 1f\n", "xextra a b bit_3 vdd vss unit\n"])
def test_an_extra_element_fails_on_either_side(extra):
    merged = _merged().replace(".ends top_merged", extra + ".ends top_merged")
    assert _compare(merged) != []
    whole = LEVEL.replace(".ends top", extra + ".ends top")
    assert structure.compare(LEAVES + whole, "top", _merged(), "top_merged", HELD) != []


# Bad input

@pytest.mark.parametrize("text, words", [
    (LEAVES, "no subcircuit"),
    (LEAVES.replace("m=1", "m=x", 1) + LEVEL, "not a number"),
    (LEAVES + LEVEL.replace("cw_a a vss 6f", "va a vss 1"), "can't compare"),
    (LEAVES + LEVEL.replace("x3 b a bit_3 vdd vss unit", "x3 b a bit_3 vdd vss unit k=2"), "parameters"),
    (LEAVES + LEVEL.replace("x3 b a bit_3 vdd vss unit", "x3 b a bit_3 vdd unit"), "ports"),
    (LEAVES + LEVEL.replace("x3 b a bit_3 vdd vss unit", "x3 b a bit_3 vdd vss nocell"), "not defined"),
    (LEAVES.replace("0.8f", "{wire}") + LEVEL, "not a plain number"),
])
def test_garbled_input_fails(text, words):
    with pytest.raises(MergeError, match=words):
        structure.compare(text, "top", _merged(), "top_merged", HELD)


def test_a_missing_merged_top_fails():
    with pytest.raises(MergeError, match="no subcircuit"):
        structure.compare(LEAVES + LEVEL, "top", _merged(), "top_other", HELD)


# The benches' merged decks on the committed cells

DCO_LEAVES = ("osc_core", "osc_stage", "bias", "band_array", "fine_unit", "drift_cell", "unit_decode", "cml2cmos")


def _load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def cells():
    leaves = "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in DCO_LEAVES)
    return leaves, (ROOT / "cells" / "dco.spice").read_text()


@pytest.fixture(scope="module")
def handoff():
    return _load("handoff")


def test_handoff_merged_dco_matches_the_whole_one(cells, handoff):
    leaves, level = cells
    text, _, _ = handoff.merged_dco(level, leaves)
    assert handoff.check_merge(level, leaves, text) > merge.device_count(leaves + level, "dco")


def test_handoff_check_catches_a_planted_bad_merge(cells, handoff):
    leaves, level = cells
    text, _, _ = handoff.merged_dco(level, leaves)

    def wrong_count(merged):
        """Deliberate test bug: one merged fine group one unit short."""
        body = merged[merged.index(".subckt dco_merged__core"):merged.index(".ends dco_merged__core")]
        line = next(line for line in body.splitlines()
                    if "nfet_01v8_lvt" in line and " m=3 " not in line and " m=1 " not in line
                    and "w=0.42" in line and "l=0.235" in line)
        devices = int(line.split(" m=", 1)[1].split()[0])
        short = line.replace(f"m={devices} mult={devices}", f"m={devices - 3} mult={devices - 3}")
        assert short != line
        return merged.replace(line, short)

    def moved_group(merged):
        """Deliberate test bug: one merged fine group's capacitors moved from stage 1 to stage 2."""
        body = merged[merged.index(".subckt dco_merged__core"):merged.index(".ends dco_merged__core")]
        lines = [line for line in body.splitlines()
                 if "nfet_01v8_lvt" in line and " m=3 " not in line and " m=1 " not in line and " s1p " in line]
        assert lines
        return "\n".join(line.replace(" s1p ", " s2p ") if line in lines else line for line in merged.splitlines())

    for bug in (wrong_count, moved_group):
        with pytest.raises(MergeError, match="differs"):
            handoff.check_merge(level, leaves, bug(text))


def test_power_search_dco_matches_the_whole_one(cells):
    leaves, level = cells
    assert _load("power").check_merge(level, leaves) > merge.device_count(leaves + level, "dco")


def test_loop_merged_dco_matches_the_whole_one(cells):
    leaves, level = cells
    nets = _load("loop").merge_map()
    text, _ = core.merge_level(level, "dco", leaves, nets, "dco_merged")
    assert structure.compare(leaves + level, "dco", leaves + text, "dco_merged", nets) == []
