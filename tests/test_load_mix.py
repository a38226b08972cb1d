import pytest

from txpll import load_mix

STAGE = """\
.subckt osc_stage inp inn outp outn nbias vdd vss
xrhp vdd midp vss sky130_fd_pr__res_high_po w=2.85 l=2.2 m=2 mult=2
xrhn vdd midn vss sky130_fd_pr__res_high_po w=2.85 l=2.2 m=2 mult=2
xrxp midp outp vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.5 m=5 mult=5
xrxn midn outn vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.5 m=5 mult=5
cw_outp outp vss 4f
.ends osc_stage
"""


# One strip each, from an operating point of the kit's cards at tt with 1 mA through it
@pytest.mark.parametrize("model, width, length, ohms", [
    (load_mix.HIGH_PO, 2.85, 2.2, 393.81),
    (load_mix.HIGH_PO, 3.8, 2.2, 296.46),
    (load_mix.HIGH_PO, 3.8, 1.5, 236.67),
    (load_mix.XHIGH_PO, 5.73, 0.5, 206.48),
    (load_mix.XHIGH_PO, 7.64, 0.5, 157.17),
    (load_mix.XHIGH_PO, 7.64, 1.0, 288.94),
])
def test_strip_against_the_kit(model, width, length, ohms):
    assert load_mix.strip(model, width, length).ohms == pytest.approx(ohms, rel=0.015)


def test_parallel_strips_divide():
    one = load_mix.strip(load_mix.XHIGH_PO, 5.73, 0.5)
    five = load_mix.strip(load_mix.XHIGH_PO, 5.73, 0.5, 5)
    assert five.ohms == pytest.approx(one.ohms / 5, rel=1e-12)


def test_share_of_a_known_load():
    high = 325.0 * 2.447 / 2.849 + 345.8312 / (2.849 + 0.1558)
    xhigh_body = 2000.0 * 0.4408 / 5.674
    xhigh = xhigh_body + 2 * 188.2 / (5.674 + 1.41)
    expected = (xhigh_body / 5) / (high / 2 + xhigh / 5)
    assert load_mix.xhigh_body_share(STAGE) == pytest.approx(expected, rel=1e-6)
    assert 0.12 < expected < 0.14


def test_longer_xhigh_raises_the_share():
    longer = STAGE.replace("w=5.73 l=0.5", "w=5.73 l=1.0")
    assert load_mix.xhigh_body_share(longer) > 1.5 * load_mix.xhigh_body_share(STAGE)


@pytest.mark.parametrize("text, message", [
    (STAGE.replace("osc_stage", "other"), "no subcircuit"),
    (STAGE.replace("xrxn midn outn vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.5 m=5 mult=5\n", ""), "each side"),
    (STAGE.replace("xrxn midn outn vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.5", "xrxn midn outn vss "
                   "sky130_fd_pr__res_xhigh_po w=5.73 l=0.6"), "different mixes"),
    (STAGE.replace(" l=2.2 m=2", " m=2", 1), "no l"),
    (STAGE.replace("sky130_fd_pr__res_high_po w=2.85 l=2.2 m=2 mult=2\nxrhn",
                   "sky130_fd_pr__res_generic_nd w=2.85 l=2.2 m=2 mult=2\nxrhn"), "not a poly resistor"),
])
def test_garbled_loads_fail(text, message):
    with pytest.raises(load_mix.LoadMixError, match=message):
        load_mix.xhigh_body_share(text)


def test_empty_strip_fails():
    with pytest.raises(load_mix.LoadMixError):
        load_mix.strip(load_mix.HIGH_PO, 0.0, 2.2)
