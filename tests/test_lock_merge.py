"""Lock bench: its merged decks of the analog top against the whole one, structurally."""

import importlib.util
import re
import sys
from collections import Counter
from pathlib import Path

import pytest

from txpll import merge, spice

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["osc_stage", "bias", "band_array", "fine_unit", "drift_cell", "unit_decode", "cml2cmos", "out_buf",
          "mmd_cell_tspc", "mmd_cell", "mmd_retime", "bbpd", "ref_buf"]
SCALED = re.compile(r"__x\d+$")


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


def flat_weights(text, top, top_nets, aliases=None):
    """Every kit device, capacitor and resistor under `top`, with its total weight.

    A device counts its m (with mult equal to it), a capacitor its value and a resistor its conductance. Nets
    of `top` are renamed by `top_nets`, and a net inside an instance is named by the cells
    on its path (a scaled copy named as its cell, and the cells of `aliases` by their alias)
    and its own name, so that alike instances merged into one give the same keys as the
    instances themselves.
    """
    aliases = aliases or {}
    cells = merge.subckts(text)
    weights = Counter()

    def expand(cell, nets, path):
        ports, body = cells[cell]

        def net(name):
            if name in nets:
                return nets[name]
            return name if name in ("0", "vdd", "vss") else (path, name)

        for line in body:
            words = line.split()
            letter = line[0].lower()
            if letter == "x":
                _, instance_nets, called, parameters = merge._instance(line)
                called = called.lower()
                if called.startswith(merge.KIT_PREFIX):
                    values = dict(parameter.lower().split("=", 1) for parameter in parameters)
                    # The kit's subcircuit takes mult for its own model and m for the count
                    count = merge.spice_number(values.pop("m", "1"))
                    assert merge.spice_number(values.pop("mult", str(count))) == count, line
                    weights[(called, tuple(sorted(values.items())), tuple(net(name) for name in instance_nets))] \
                        += count
                else:
                    child_ports = cells[called][0]
                    assert len(child_ports) == len(instance_nets), line
                    expand(called, dict(zip(child_ports, (net(name) for name in instance_nets))),
                           path + (aliases.get(called, SCALED.sub("", called)),))
            elif letter == "c":
                weights[("c", tuple(sorted(map(str, (net(words[1]), net(words[2]))))))] \
                    += merge.spice_number(words[3])
            elif letter == "r":
                weights[("r", tuple(sorted(map(str, (net(words[1]), net(words[2]))))))] \
                    += 1 / merge.spice_number(words[3])
            else:
                raise AssertionError(f"{cell}: unexpected line {line!r}")

    expand(top.lower(), {name: top_nets.get(name, name) for name in cells[top.lower()][0]}, ())
    return weights


def whole_top_nets(corner, nets):
    """Each top net of the whole deck named as the merged deck drives the dco port it feeds."""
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


def compare(corner, nets, tag):
    bench = load_bench()
    whole = bench.whole_netlist(corner)
    merged = bench.merged_netlist(corner, nets, tag)

    def text(netlist):
        # the deck's includes, read back
        parts = re.findall(r'^\.include "([^"]+)"$', netlist.text, re.MULTILINE)
        inline = re.sub(r'^\.include "[^"]+"$', "", netlist.text, flags=re.MULTILINE)
        return "\n".join(Path(part).read_text() for part in parts) + "\n" + inline

    expected = flat_weights(text(whole), whole.top, whole_top_nets(corner, nets))
    got = flat_weights(text(merged), merged.top, {}, {f"dco_{tag}": "dco"})
    return expected, got, whole, merged


def assert_same(expected, got):
    assert set(got) == set(expected), sorted(set(got) ^ set(expected), key=str)[:5]
    for key, value in expected.items():
        assert got[key] == pytest.approx(value, rel=1e-9), key


def loop_deck_units(f24):
    return load_bench().count_plan({"f24": f24})["lone"]


# The band search's deck, the loop decks of rings 1% slow, on target and 1% fast at fine 24,
# and the widest lone range
@pytest.mark.parametrize("lone, tag", [((24, 24), "ring"), (loop_deck_units(0.99e9), "loop"),
                                       (loop_deck_units(1.0e9), "loop"), (loop_deck_units(1.01e9), "loop"),
                                       ((0, 48), "loop")])
def test_merged_deck_holds_the_whole_top(corner, lone, tag):
    bench = load_bench()
    expected, got, whole, merged = compare(corner, bench.loop_nets(*lone), tag)
    assert_same(expected, got)
    # The drift cells merge even where every fine unit stays alone
    assert merged.devices < whole.devices
    assert sum(expected.values()) > 1000


def test_structural_check_finds_a_group_scaled_wrong(corner, monkeypatch):
    bench = load_bench()
    nets = bench.loop_nets(16, 33)
    expected, got, _, _ = compare(corner, nets, "loop")

    # One unit too many in each merged group of fine units
    original = merge.scaled_cell

    def scaled(leaves, cell, factor, name=None):
        return original(leaves, cell, factor + 1 if cell == "fine_unit" else factor, name)

    monkeypatch.setattr(merge, "scaled_cell", scaled)
    _, wrong, _, _ = compare(corner, nets, "loop")
    with pytest.raises(AssertionError):
        assert_same(expected, wrong)


def test_structural_check_finds_a_line_on_the_wrong_group(corner):
    bench = load_bench()
    nets = bench.loop_nets(16, 33)
    expected, _, _, _ = compare(corner, nets, "loop")

    # Unit 20 merged with the units held on, so its gate would hang on fine_0's line
    _, wrong, _, _ = compare(corner, dict(nets, fine_20="fine_on"), "loop")
    with pytest.raises(AssertionError):
        assert_same(expected, wrong)
