import pytest

from txpll import merge
from txpll.merge import MergeError

LEAVES = """\
* a unit: gate capacitor, inverter and a wire
.subckt unit a b bit vdd vss
xn bit_b bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
xp bit_b bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1  $ twice the nmos
xc bit_b a bit_b vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
+ nf=1 m=3 mult=3
cw bit_b vss 0.8f
rw a b 200
.ends unit
"""

LEVEL = """\
.subckt top a b bit_0 bit_1 bit_2 bit_3 vdd vss
x0 a b bit_0 vdd vss unit
x1 a b bit_1 vdd vss unit
x2 a b bit_2 vdd vss unit
x3 b a bit_3 vdd vss unit
cw_a a vss 6f
.ends top
"""


def merged(nets):
    return merge.merge_level(LEVEL, "top", LEAVES, nets, "top_merged")


def test_group_of_three_scales_every_device():
    text, groups = merged({"bit_0": "held", "bit_1": "held", "bit_2": "held"})
    assert groups == {"x0": ["x0", "x1", "x2"], "x3": ["x3"]}
    cells = merge.subckts(text)
    body = cells["unit__x3"][1]
    assert any(line.startswith("xn ") and "m=3" in line and "mult=3" in line for line in body)
    assert any(line.startswith("xc ") and "m=9" in line and "mult=9" in line for line in body)
    capacitor = next(line for line in body if line.startswith("cw "))
    assert merge.spice_number(capacitor.split()[3]) == pytest.approx(2.4e-15)
    resistor = next(line for line in body if line.startswith("rw "))
    assert merge.spice_number(resistor.split()[3]) == pytest.approx(200 / 3)


def test_merged_level_ports_and_instances():
    text, _ = merged({"bit_0": "held", "bit_1": "held", "bit_2": "held"})
    assert merge.ports(text, "top_merged") == ["a", "b", "held", "bit_3", "vdd", "vss"]
    body = merge.subckts(text)["top_merged"][1]
    assert "x0 a b held vdd vss unit__x3" in body
    assert "x3 b a bit_3 vdd vss unit" in body
    assert "cw_a a vss 6f" in body


def test_swapped_outputs_stay_apart():
    # x3 sits on (b, a), so it can't join the (a, b) group even on the same line
    _, groups = merged({"bit_0": "held", "bit_1": "held", "bit_2": "held", "bit_3": "held"})
    assert groups["x0"] == ["x0", "x1", "x2"]
    assert groups["x3"] == ["x3"]


def test_no_mapping_keeps_every_instance():
    _, groups = merged({})
    assert sorted(groups) == ["x0", "x1", "x2", "x3"]


def test_device_count_counts_lines():
    text, _ = merged({"bit_0": "held", "bit_1": "held", "bit_2": "held"})
    assert merge.device_count(LEAVES + text, "top_merged") == 6
    assert merge.device_count(LEAVES + LEVEL, "top") == 12


def test_unknown_net_fails():
    with pytest.raises(MergeError, match="not in top"):
        merged({"bit_9": "held"})


def test_missing_cell_fails():
    with pytest.raises(MergeError, match="not defined"):
        merge.merge_level(LEVEL, "top", "", {}, "top_merged")


def test_project_subcircuit_inside_a_leaf_fails():
    nested = LEAVES.replace("cw bit_b vss 0.8f", "xinner bit_b vss other")
    with pytest.raises(MergeError, match="not a kit device"):
        merge.scaled_cell(nested, "unit", 2)


def test_garbled_count_fails():
    garbled = LEAVES.replace("m=3 mult=3", "m=3.5 mult=3")
    with pytest.raises(MergeError, match="whole count"):
        merge.scaled_cell(garbled, "unit", 2)


def test_unclosed_subcircuit_fails():
    with pytest.raises(MergeError, match="no .ends"):
        merge.subckts(".subckt unit a b\nxn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n")


def test_numbers_with_suffixes():
    assert merge.spice_number("6f") == pytest.approx(6e-15)
    assert merge.spice_number("1meg") == pytest.approx(1e6)
    assert merge.spice_number("2.5k") == pytest.approx(2500)
    with pytest.raises(MergeError):
        merge.spice_number("six")


def test_a_cell_may_come_twice_only_as_the_same_text():
    assert merge.subckts(LEAVES + LEAVES) == merge.subckts(LEAVES)
    with pytest.raises(MergeError, match="defined twice"):
        merge.subckts(LEAVES + LEAVES.replace("200", "300"))
