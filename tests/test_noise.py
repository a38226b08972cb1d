import math
from pathlib import Path

import numpy as np
import pytest

from txpll import core, noise

PERIOD = 1e-9


def synthetic_kicks(isf, kicks=24, spacing=4, phase_offset=0.1):
    """Crossings of an oscillator whose phase steps by isf(phase) at each kick.

    The phase of a kick is the oscillator's own, so it includes the earlier steps.
    """
    cycles = kicks * spacing + 8
    kick_times = (2 + np.arange(kicks) * spacing + (np.arange(kicks) + phase_offset) / kicks) * PERIOD
    steps = []
    phases = []
    for time in kick_times:
        phase = np.mod(2 * np.pi * time / PERIOD + sum(steps), 2 * np.pi)
        phases.append(phase)
        steps.append(isf(phase))
    crossings = []
    for cycle in range(cycles):
        advance = sum(step for step, time in zip(steps, kick_times) if time < cycle * PERIOD)
        crossings.append((cycle - advance / (2 * np.pi)) * PERIOD)
    return np.array(crossings), kick_times, np.array(phases)


def test_kick_response_recovers_a_known_isf():
    def isf(phase):
        return 0.01 * np.sin(phase) + 0.002

    crossings, kicks, phases = synthetic_kicks(isf)
    period, found, steps, residual = noise.kick_response(crossings, kicks, 1.5 * PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert found == pytest.approx(phases, abs=1e-6)
    assert steps == pytest.approx(isf(phases), abs=1e-9)
    assert residual < 1e-18


def test_kick_response_sign_follows_the_edge():
    # a kick that delays the edges is a negative phase step
    crossings, kicks, _ = synthetic_kicks(lambda phase: -0.005)
    _, _, steps, _ = noise.kick_response(crossings, kicks, 1.5 * PERIOD)
    assert np.all(steps == pytest.approx(-0.005, abs=1e-9))


def test_kick_response_needs_settled_crossings():
    crossings, kicks, _ = synthetic_kicks(lambda phase: 0.0, spacing=2)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(crossings, kicks, 1.9 * PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(crossings[::-1], kicks, 0.5 * PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(crossings, [], 0.5 * PERIOD)


def test_fourier_fit_round_trip_and_irregular_phases():
    phases = np.sort(np.random.default_rng(3).uniform(0, 2 * np.pi, 30))
    values = 0.3 - 0.7 * np.cos(phases) + 0.2 * np.sin(3 * phases)
    coefficients = noise.fourier_fit(phases, values, 4)
    assert coefficients[:3] == pytest.approx([0.3, -0.7, 0.0], abs=1e-12)
    assert coefficients[6] == pytest.approx(0.2, abs=1e-12)
    assert noise.fourier_eval(coefficients, [0.0, np.pi]) == pytest.approx([-0.4, 1.0], abs=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(phases[:5], values[:5], 4)


def test_hajimiri_white_known_case():
    # Gamma_rms 0.5, q_max 100 fC, 1e-24 A^2/Hz at 1 MHz: -125.0 dBc/Hz
    level = noise.hajimiri_white(0.5, 1e-13, 1e-24, 1e6)
    expected = 0.25 * 1e-24 / (2 * 1e-26 * (2 * math.pi * 1e6) ** 2)
    assert level == pytest.approx(expected, rel=1e-12)
    assert noise.dbc(level) == pytest.approx(-124.995, abs=0.01)
    # 1/f^2: a decade further out is 20 dB lower
    assert noise.dbc(noise.hajimiri_white(0.5, 1e-13, 1e-24, 1e7)) == pytest.approx(-144.995, abs=0.01)


def test_flicker_corner_scales_with_the_isf_ratio():
    assert noise.flicker_corner(0.5, 0.05, 1e6) == pytest.approx(1e4)
    assert noise.flicker_corner(0.5, 0.5, 1e6) == pytest.approx(1e6)


def test_sideband_sum_is_parseval_for_white_noise():
    points = 24
    phases = 2 * np.pi * np.arange(points) / points
    psi = 0.2 + np.cos(phases) - 0.5 * np.sin(2 * phases)
    density = 3.0
    baseband = (psi ** 2 * density)[:, None] * np.ones((1, 2))
    harmonic = (psi ** 2 * density)[:, None] * np.ones((1, 11))
    drive = noise.sideband_sum(np.sign(psi), baseband, harmonic, phases)
    assert drive == pytest.approx(np.mean(psi ** 2) * density * np.ones(2), rel=1e-9)

    # without its harmonics, only the mean of the ISF is left, as for flicker
    drive = noise.sideband_sum(np.sign(psi), baseband, np.zeros((points, 11)), phases)
    assert drive == pytest.approx(0.2 ** 2 * density * np.ones(2), rel=1e-9)

    # a lost sign turns the mean into the mean magnitude, far larger
    wrong = noise.sideband_sum(np.ones(points), baseband, np.zeros((points, 11)), phases)
    assert wrong[0] > 10 * drive[0]


def test_sideband_sum_rejects_bad_input():
    phases = 2 * np.pi * np.arange(8) / 8
    with pytest.raises(noise.NoiseError):
        noise.sideband_sum(np.ones(8), -np.ones((8, 1)), np.zeros((8, 2)), phases)
    with pytest.raises(noise.NoiseError):
        noise.sideband_sum(np.ones(7), np.ones((8, 1)), np.zeros((8, 2)), phases)
    with pytest.raises(noise.NoiseError):
        noise.sideband_sum(np.ones(8), np.ones((8, 1)), np.zeros((8, 4)), phases)


def test_source_noise_coefficients():
    offsets = np.array([1e5, 1e6, 1e7])
    a, b = 1e3, 1e8
    source = noise.SourceNoise("pair", offsets, a / offsets ** 2, b / offsets ** 3)
    assert source.white_a == pytest.approx(a)
    assert source.flicker_b == pytest.approx(b)
    assert source.corner_hz == pytest.approx(1e5)
    assert source.l_1mhz_dbc == pytest.approx(10 * math.log10(a / 1e12 + b / 1e18))
    with pytest.raises(noise.NoiseError):
        source.at(1e8)


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_ring_check_limits_in_both_directions(order):
    low, high = order
    assert noise.RingCheck(1e9, 1e9 * (1 + 0.004 * (high - low)), 0.6, 0.6).ok
    assert not noise.RingCheck(1e9, 1e9 * (1 + 0.006 * (high - low)), 0.6, 0.6).ok
    assert not noise.RingCheck(1e9, 1e9, 0.6, 0.6 * (1 + 0.06 * (high - low))).ok


def test_generators_attribute_devices_and_injectors():
    vectors = {
        "frequency": np.array([1e6]),
        "onoise.m.xring.xs1.xm1.msky130_fd_pr__nfet_01v8_lvt.id": np.array([2.0]),
        "onoise.m.xring.xs1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf": np.array([5.0]),
        "onoise.m.xring.xs1.xm1.msky130_fd_pr__nfet_01v8_lvt": np.array([7.0]),
        "onoise_r.xring.xs1.xrxp.rend1_thermal": np.array([1.0]),
        "onoise_r.xring.xs1.rnoise_xrxp_thermal": np.array([3.0]),
        "onoise_r.xconv.xr.rbody_thermal": np.array([0.5]),
        "onoise_spectrum": np.array([99.0]),
    }
    devices = {"xring.xs1.xm1": "xs1_xm1", "xring.xs1.xrxp": "xs1_xrxp", "xring.xs1.rnoise_xrxp": "xs1_xrxp"}
    found = noise.generators(vectors, devices)
    assert found[("xs1_xm1", "id")] == pytest.approx([2.0])
    assert found[("xs1_xm1", "1overf")] == pytest.approx([5.0])
    assert found[("xs1_xrxp", "thermal")] == pytest.approx([4.0])
    assert found[("other:xconv.xr.rbody", "thermal")] == pytest.approx([0.5])
    assert noise.is_flicker("1overf") and not noise.is_flicker("id")
    with pytest.raises(noise.NoiseError):
        noise.generators({"onoise_spectrum": np.array([1.0])}, devices)


ROOT = Path(__file__).resolve().parents[1]
SMALL = (ROOT / "tests" / "cases" / "flat_ring_small.spice").read_text()

BAND = """
.subckt band outp outn bit vdd vss
xi drv bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcp drv outp drv vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=2 mult=2
xcn drv outn drv vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=2 mult=2
cw outp vss 1f
.ends band
"""

LEAVES = SMALL + BAND

LEVEL = """
.subckt dco outp outn nbias b0 fine_0 fine_1 fine_2 vdd vss
xcore s1p s1n s2p s2n outp outn nbias fine_0 fine_1 fine_2 vdd vss osc_core
xb1 s1p s1n b0 vdd vss band
xb3 outp outn b0 vdd vss band
cw s2p vss 2f
cx b0 vss 1f
.ends dco
"""

HELD = {"xcore.xf0_sd_0": 0.0004, "xcore.xf1_sd_0": 1.8, "xcore.xf2_sd_0": 0.0, "xb1.drv": 1.8, "xb3.drv": 0.0}
NETS = ["s1p", "s1n", "s2p", "s2n", "outp", "outn"]


def test_ring_roles_by_net_name():
    ring = noise.ring_roles(core.flat_core(SMALL))
    roles = {device.element.name: device.role for device in ring.devices}
    assert roles == {"X1": "pair", "X3": "pair", "X8": "pair", "X9": "pair", "X13": "pair", "X14": "pair",
                     "X2": "tail", "X7": "tail", "X10": "tail", "X15": "tail",
                     "X4": "load", "X5": "load", "X6": "load", "X11": "load", "X12": "load", "X16": "load",
                     "X17": "load"}
    assert ring.nets == NETS
    assert ring.stages == ["xs1_tail", "xs2_tail", "xs3_tail"]
    assert ring.own == {"xs1_tail": "xs1_tail", "xs2_tail": "xs2_tail", "xs3_tail": "xs3_tail",
                        "xs1_midp": "xs1_tail"}

    # drain and source read either way round, and fingers of one device share a label
    labels = {device.element.name: device.label for device in ring.devices}
    assert labels["X8"] == "xs2_tail_pair_s2p" and labels["X10"] == "xs2_tail_tail_vss"
    assert labels["X2"] == labels["X15"] == "xs3_tail_tail_vss"
    assert labels["X4"] == "xs1_tail_load_vdd_xs1_midp" and labels["X5"] == "xs1_tail_load_s1p_xs1_midp"
    assert labels["X11"] == "xs2_tail_load_s2p_vdd"
    # the units' own capacitors stay with the units
    assert [element.name for element in ring.capacitors] == ["C0", "C1", "C2", "C3", "C4", "C5", "C6", "C9"]


def test_collapsed_ring_and_its_probes():
    ring = noise.level_ring(LEVEL, LEAVES)
    assert ring.nets == NETS
    assert ring.probes == ["xcore.xf0_sd_0", "xcore.xf1_sd_0", "xcore.xf2_sd_0", "xb1.drv", "xb3.drv"]

    text, lines = noise.collapse_ring(ring, HELD)
    body = text.splitlines()
    assert body[0] == ".subckt dco_ring s1p s1n s2p s2n outp outn nbias vdd vss"
    assert "X8 xs2_tail s1n s2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4 mult=4" in body
    assert "C4 s1p hold_0 0.21f" in body and "C6 nbias vss 5f" in body
    # units 0 and 2 are held alike, unit 1 apart, and the units' drivers are left out
    assert lines == 8
    assert "xa0 hold_0 s1p hold_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 m=6 mult=6" in body
    assert "xa2 hold_1 s2p hold_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 m=3 mult=3" in body
    assert "c_xb1_w s1p vss 1f" in body and "cw s2p vss 2f" in body
    assert body[-3:] == ["vhold_0 hold_0 vss 0.0000", "vhold_1 hold_1 vss 1.8000", ".ends dco_ring"]
    for absent in ("X18 ", "X21 ", "C7 ", "C8 ", "cx ", "xi "):
        assert not any(line.startswith(absent) for line in body)

    with pytest.raises(noise.NoiseError):
        noise.collapse_ring(ring, {**HELD, "xb3.drv": math.nan})
    with pytest.raises(noise.NoiseError):
        noise.collapse_ring(ring, {probe: HELD[probe] for probe in list(HELD)[1:]})


def test_probed_ring_and_its_sources():
    ring = noise.level_ring(LEVEL, LEAVES)
    text, _ = noise.collapse_ring(ring, HELD, probed=True, injectors={"X5": 250.0})
    body = text.splitlines()
    assert "itest_xs2_tail_pair_s2p s2p xs2_tail dc 0" in body
    assert sum(line.startswith("itest_xs3_tail_tail_vss ") for line in body) == 1
    assert "rnoise_x5 nz_x5 vss 250" in body and "fnoise_x5 s1p xs1_midp vnoise_x5 1" in body
    assert sum(line.startswith("itest_") for line in body) == 16

    tests, paths, roles = ring.sources()
    assert tests["xs1_tail_pair_s1n"] == "i.xring.itest_xs1_tail_pair_s1n"
    assert paths["xring.x5"] == paths["xring.rnoise_x5"] == "xs1_tail_load_s1p_xs1_midp"
    assert paths["xring.x2"] == paths["xring.x15"] == "xs3_tail_tail_vss"
    assert sorted(set(roles.values())) == ["load", "pair", "tail"]
    assert set(tests) == set(roles)

    with pytest.raises(noise.NoiseError):
        noise.collapse_ring(ring, HELD, probed=True, injectors={"X99": 1.0})


@pytest.mark.parametrize("change, message", [
    ("X99 s1p vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15", "X99 .*fits no role"),
    ("X98 xs1_midp vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", "X98 touches the load middle"),
    ("R0 s1p vss 1k", "R0 .*fits no role"),
])
def test_ring_roles_refuse_a_device_that_fits_no_role(change, message):
    netlist = SMALL.replace(".ends osc_core", f"{change}\n.ends osc_core")
    with pytest.raises(noise.NoiseError, match=message):
        noise.ring_roles(core.flat_core(netlist))


def test_ring_roles_refuse_two_stages_on_one_tail():
    with pytest.raises(noise.NoiseError, match="drives 4 ring nets"):
        noise.ring_roles(core.flat_core(SMALL.replace("xs2_tail", "xs1_tail")))
    untailed = SMALL.replace(" nbias vss vss", " vdd vss vss").replace("vss nbias xs2_tail", "vss vdd xs2_tail")
    with pytest.raises(noise.NoiseError, match="no tail"):
        noise.ring_roles(core.flat_core(untailed))


def test_ring_roles_refuse_a_ring_of_two_stages():
    pair = "sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15"
    load = "sky130_fd_pr__res_high_po w=4.05 l=1.89"
    netlist = "\n".join([
        ".subckt osc_core s1p s1n outp outn nbias fine_0 vdd vss",
        f"X0 s1n outn xs1_tail vss {pair}", f"X1 s1p outp xs1_tail vss {pair}",
        f"X2 outp s1n xs2_tail vss {pair}", f"X3 outn s1p xs2_tail vss {pair}",
        "X4 xs1_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5",
        "X5 xs2_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5",
        *(f"X{6 + k} vdd {net} vss {load}" for k, net in enumerate(("s1p", "s1n", "outp", "outn"))),
        "X10 xf0_sd_0 fine_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        ".ends osc_core"])
    with pytest.raises(noise.NoiseError, match="2 stages"):
        noise.ring_roles(core.flat_core(netlist))


def test_both_forms_of_the_core_give_one_ring():
    cells = "".join((ROOT / "cells" / f"{name}.spice").read_text()
                    for name in ("osc_core", "osc_stage", "fine_unit"))
    arrays = "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in ("band_array", "drift_cell"))
    level = (ROOT / "cells" / "dco.spice").read_text()
    schematic = noise.level_ring(level, cells + arrays)
    flat = noise.level_ring(level, core.flat_text(cells) + arrays)

    assert schematic.roles.stages == ["xs1_tail", "xs2_tail", "xs3_tail"]
    assert [device.role for device in schematic.roles.devices].count("pair") == 6
    assert len(schematic.roles.devices) == 21
    assert schematic.nets == flat.nets == NETS
    assert [(device.label, device.role) for device in schematic.roles.devices] == \
        [(device.label, device.role) for device in flat.roles.devices]

    # the held nets differ only by the path inside the core
    assert "xcore.xf5.sd_0" in schematic.probes and "xcore.xf5_sd_0" in flat.probes
    flat_name = {probe: "xcore." + probe[6:].replace(".", "_") if probe.startswith("xcore.") else probe
                 for probe in schematic.probes}
    assert [flat_name[probe] for probe in schematic.probes] == flat.probes
    levels = {probe: 1.8 * (number % 2) for number, probe in enumerate(schematic.probes)}
    text, lines = noise.collapse_ring(schematic, levels)
    assert (text, lines) == noise.collapse_ring(flat, {flat_name[probe]: value for probe, value in levels.items()})
    assert schematic.sources() == flat.sources()


MIRROR = """
.subckt mirror nbias vdd vss
xr vdd nbias vss sky130_fd_pr__res_xhigh_po w=1 l=2
xm nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 mult=2
.ends mirror
"""


def test_probed_cell():
    text, devices = noise.probed_cell(MIRROR, "mirror", "mirror_probed", {"xr": 250.0})
    assert "itest_xm nbias vss dc 0" in text
    assert "fnoise_xr vdd nbias vnoise_xr 1" in text and "rnoise_xr nz_xr vss 250" in text
    assert set(devices) == {"xr", "xm"}
    with pytest.raises(noise.NoiseError):
        noise.probed_cell(MIRROR, "mirror", "mirror_probed", {"xq": 1.0})


def test_read_raw(tmp_path):
    good = tmp_path / "good.raw"
    good.write_text(
        "Title: x\nPlotname: Noise\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
        "\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage^2-density\nValues:\n"
        " 0\t1e6\n\t2e-20\n\n 1\t1e7\n\t3e-21\n")
    vectors = noise.read_raw(good)
    assert vectors["frequency"] == pytest.approx([1e6, 1e7])
    assert vectors["onoise_spectrum"] == pytest.approx([2e-20, 3e-21])

    garbled = tmp_path / "garbled.raw"
    garbled.write_text(good.read_text().replace("3e-21", "nan-ish"))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(garbled)
    short = tmp_path / "short.raw"
    short.write_text(good.read_text().replace("\t3e-21\n", ""))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(short)
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "missing.raw")


def test_kick_response_removes_the_error_shared_with_the_reference():
    def isf(phase):
        return 0.01 * np.cos(phase)

    crossings, kicks, phases = synthetic_kicks(isf)
    # an integration error that grows after each kick, as the breakpoints shorten the steps
    drift = 20e-15 * np.searchsorted(kicks, crossings) + 5e-15 * np.sin(np.arange(crossings.size))
    nominal = np.arange(crossings.size) * PERIOD
    _, _, biased, _ = noise.kick_response(crossings + drift, kicks, 1.5 * PERIOD)
    assert np.mean(biased - isf(phases)) < -1e-4
    period, found, steps, _ = noise.kick_response(crossings + drift, kicks, 1.5 * PERIOD, nominal + drift)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert steps == pytest.approx(isf(phases), rel=1e-4, abs=1e-8)
    assert found == pytest.approx(phases, abs=5e-3)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(crossings, kicks, 1.5 * PERIOD, nominal[:-1])
    with pytest.raises(noise.NoiseError):
        noise.kick_response(crossings, kicks, 1.5 * PERIOD, nominal + PERIOD / 2)


def fake_corner(tmp_path, level=LEVEL):
    from txpll import spice

    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "dco.spice").write_text(level)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LEAVES)
    return spice.Corner(name="tt", process="tt", vdd=1.8, temp=27.0, seed=None, header=header,
                        netlist=netlist, run_dir=tmp_path / "run", root=tmp_path)


def test_ring_deck_kicks_and_twin(tmp_path):
    corner = fake_corner(tmp_path)
    ring, _ = noise.collapse_ring(noise.level_ring(LEVEL, LEAVES), HELD)
    nets = NETS
    kicks = [("s1p", 10e-9), ("s1n", 13e-9), ("s1p", 16e-9)]
    deck = noise.ring_deck(corner, ring, nets, 5e-12, 20e-9, kicks, twin=True)
    kick_lines = [line for line in deck.splitlines() if line.startswith("ikick_")]
    assert [line.split()[:3] for line in kick_lines] == [["ikick_s1n", "0", "s1n"], ["ikick_s1p", "0", "s1p"]]
    # triangle of 4 fC over 10 ps: peak 0.8 mA
    assert "10.000000n 0.0008" in kick_lines[1] and "16.000000n 0.0008" in kick_lines[1]
    assert "xring_twin twin_s1p twin_s1n twin_s2p twin_s2n twin_outp twin_outn nbias_twin vdd 0 dco_ring" in deck
    assert "wrdata wave.txt v(s1p) v(s1n) v(s2p) v(s2n) v(outp) v(outn) v(twin_s1p) v(twin_s1n)" in deck
    assert "tran 5.0000p 20.0000n" in deck
    assert "@" not in deck


def test_whole_deck_probes_inside_the_dco(tmp_path):
    corner = fake_corner(tmp_path)
    probes = noise.level_ring(LEVEL, LEAVES).probes + ["b0"]
    deck = noise.whole_deck(corner, LEVEL, 80, 24, 16, 5e-12, 20e-9, probes)
    assert ("wrdata probe_000.txt v(xdco.xcore.xf0_sd_0) v(xdco.xcore.xf1_sd_0) v(xdco.xcore.xf2_sd_0) "
            "v(xdco.xb1.drv) v(xdco.xb3.drv) v(b0)") in deck


def test_node_isfs_shift_by_delay():
    phases = 2 * np.pi * np.arange(24) / 24
    fits = {"s1p": (phases, 2.0 + np.cos(phases)), "s1n": (phases, -np.cos(phases))}
    period = 1e-9
    delays = {"s1p": 0.0, "s1n": 0.5e-9, "s2p": 0.25e-9, "s2n": 0.75e-9}
    psi = noise.node_isfs(fits, delays, period)
    assert psi("s2p", [np.pi / 2]) == pytest.approx([2.0 + np.cos(0.0)], abs=1e-9)
    assert psi("s2n", [np.pi]) == pytest.approx([-np.cos(np.pi / 2)], abs=1e-9)
    assert psi("s1p", [0.0]) == pytest.approx([3.0], abs=1e-9)
    with pytest.raises(noise.NoiseError):
        psi("out", [0.0])


@pytest.mark.parametrize("pair_density, tail_density", [(4.0, 1.0), (1.0, 4.0)])
def test_combine_keeps_unequal_sources_apart(pair_density, tail_density):
    points = 24
    phases = 2 * np.pi * np.arange(points) / points
    frequencies = np.array([1e5, 1e6, 1e7])
    offsets = np.array([1e6])
    psi = np.cos(phases)

    def spectra(density, sizes):
        return (psi ** 2 * density)[:, None] * np.ones((1, sizes))

    pair = spectra(pair_density, 3)
    tail = spectra(tail_density, 3)
    base = [{("p", "id"): pair[k], ("t", "1overf"): tail[k], ("q", "id"): np.full(3, 0.25)}
            for k in range(points)]
    harmonic = [{("p", "id"): spectra(pair_density, 11)[k], ("t", "1overf"): np.zeros(11),
                 ("q", "id"): np.full(11, 0.25)} for k in range(points)]
    signs = {"p": np.sign(psi), "t": np.sign(psi)}
    sources, total = noise.combine(base, harmonic, frequencies, signs, {"p": "pair", "t": "tail"},
                                   phases, offsets)

    scale = 2 * (2 * np.pi * 1e6) ** 2
    # white through the whole ISF: mean(psi^2) = 1/2
    assert sources["pair"].white == pytest.approx([0.5 * pair_density / scale], rel=1e-9)
    # flicker of the tail only sees the ISF's mean, zero for a cosine
    assert sources["tail"].flicker == pytest.approx([0.0], abs=1e-12 * tail_density / scale)
    assert sources["tail"].white == pytest.approx([0.0])
    # an owner without signs is other, with its full magnitude
    assert sources["other"].white == pytest.approx([(0.25 + 2 * 11 * 0.0) / scale], rel=1e-9)
    assert sources["bias"].white == pytest.approx([0.0])
    assert total.white == pytest.approx(sources["pair"].white + sources["other"].white)
    with pytest.raises(noise.NoiseError):
        noise.combine(base[:-1], harmonic, frequencies, signs, {}, phases, offsets)


def test_dco_phase_noise_refuses_bad_requests(tmp_path):
    import dataclasses

    corner = fake_corner(tmp_path)
    with pytest.raises(noise.NoiseError):
        noise.dco_phase_noise(dataclasses.replace(corner, seed=3), tmp_path / "work", 80, 24, 16, [1e6])
    with pytest.raises(noise.NoiseError):
        noise.dco_phase_noise(corner, tmp_path / "work", 256, 24, 16, [1e6])
    with pytest.raises(noise.NoiseError):
        noise.dco_phase_noise(corner, tmp_path / "work", 80, 24, 16, [1e9])
    # the fake netlist has no bias cell
    with pytest.raises(noise.NoiseError):
        noise.dco_phase_noise(corner, tmp_path / "work", 80, 24, 16, [1e6])
