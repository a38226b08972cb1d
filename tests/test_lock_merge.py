"""Lock bench: its merged decks of the analog top against the whole one, structurally."""

import importlib.util
import re
import sys
from pathlib import Path

import pytest

from txpll import core, merge, spice, structure
from txpll.merge import MergeError

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["osc_core", "osc_stage", "bias", "band_array", "fine_unit", "drift_cell", "unit_decode", "cml2cmos", "out_buf",
          "mmd_cell_tspc", "mmd_cell", "mmd_retime", "bbpd", "ref_buf"]
# Every scaled value in these decks is written in full, so the totals agree to rounding
TOLERANCE = 1e-9


def load_bench():
    path = ROOT / "benches" / "lock.py"
    spec = importlib.util.spec_from_file_location("lock_bench_merge", path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in LEAVES))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    corner = spice.Corner("tt", "tt", 1.8, 27.0, None, header, netlist, tmp_path / "run", ROOT)
    load_bench().snapshot_levels(corner)
    return corner


def whole_top_nets(corner, nets):
    """Each top net of the whole deck labelled by the net that drives its dco port in the merged deck."""
    bench = load_bench()
    level = bench.level_path(corner, "dco").read_text()
    analog = merge.subckts(bench.level_path(corner, "txpll_analog").read_text())["txpll_analog"][1]
    call = [line for line in analog if line.split()[0].lower() == "xdco"][0]
    words = [word for word in call.split() if "=" not in word]
    driven = {}
    renamed = {}
    for port, net in zip(merge.ports(level, "dco"), words[1:-1]):
        renamed[net] = driven.setdefault(nets.get(port, port), net)
    return renamed


def deck_text(netlist):
    """The deck with its includes read back in."""
    parts = re.findall(r'^\.include "([^"]+)"$', netlist.text, re.MULTILINE)
    inline = re.sub(r'^\.include "[^"]+"$', "", netlist.text, flags=re.MULTILINE)
    return "\n".join(Path(part).read_text() for part in parts) + "\n" + inline


def decks(corner, nets, tag):
    bench = load_bench()
    return bench.whole_netlist(corner), bench.merged_netlist(corner, nets, tag)


def check(corner, whole, merged, nets):
    """Kit devices compared, or MergeError where the merged deck departs from the whole top merged by `nets`."""
    return structure.check(deck_text(whole), whole.top, deck_text(merged), merged.top,
                           whole_top_nets(corner, nets), tolerance=TOLERANCE)


def assert_counts_alike(netlist):
    # The kit's subcircuit takes mult for its own model and m for the count, so the two must agree
    elements, _ = structure.flatten(deck_text(netlist), netlist.top)
    unequal = [element for element in elements
               if element.kind[0] == "x" and element.weights[0] != element.weights[1]]
    assert not unequal, unequal[:3]


def loop_deck_units(f24):
    return load_bench().count_plan({"f24": f24})["lone"]


# The band search's deck, the loop decks of rings 1% slow, on target and 1% fast at fine 24,
# and the widest lone range
@pytest.mark.parametrize("lone, tag", [((24, 24), "ring"), (loop_deck_units(0.99e9), "loop"),
                                       (loop_deck_units(1.0e9), "loop"), (loop_deck_units(1.01e9), "loop"),
                                       ((0, 48), "loop")])
def test_merged_deck_holds_the_whole_top(corner, lone, tag):
    nets = load_bench().loop_nets(*lone)
    whole, merged = decks(corner, nets, tag)
    assert check(corner, whole, merged, nets) > 1000
    assert_counts_alike(whole)
    assert_counts_alike(merged)
    # The drift cells merge even where every fine unit stays alone
    assert merged.devices < whole.devices


def test_structural_check_finds_a_group_scaled_wrong(corner, monkeypatch):
    nets = load_bench().loop_nets(16, 33)
    whole, merged = decks(corner, nets, "loop")
    check(corner, whole, merged, nets)

    # Every member of a merged group of fine units counted twice
    original = core.Element.count
    monkeypatch.setattr(core.Element, "count", lambda self, key: 2 * original(self, key))
    _, wrong = decks(corner, nets, "loop")
    with pytest.raises(MergeError, match="differs"):
        check(corner, whole, wrong, nets)


def test_structural_check_finds_a_line_on_the_wrong_group(corner):
    nets = load_bench().loop_nets(16, 33)
    whole, merged = decks(corner, nets, "loop")
    check(corner, whole, merged, nets)

    # Unit 20 merged with the units held on, so its gate would hang on fine_0's line
    _, wrong = decks(corner, dict(nets, fine_20="fine_on"), "loop")
    with pytest.raises(MergeError, match="differs"):
        check(corner, whole, wrong, nets)
