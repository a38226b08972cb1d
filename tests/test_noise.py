import math

import numpy as np
import pytest

from txpll import noise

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


LEAVES = """
.subckt stage inp inn outp outn nbias vdd vss
xr vdd outp vss sky130_fd_pr__res_high_po w=1 l=2
xm outp inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2
xt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends stage
.subckt unit outp outn bit vdd vss
xi drv bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcp drv outp drv vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=2 mult=2
xcn drv outn drv vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=2 mult=2
cw outp vss 1f
.ends unit
"""

LEVEL = """
.subckt dco outp outn nbias b0 b1 vdd vss
xs1 outn outp ap an nbias vdd vss stage
xs2 ap an outp outn nbias vdd vss stage
xu0 ap an b0 vdd vss unit
xu1 ap an b1 vdd vss unit
xu2 outp outn b0 vdd vss unit
cw ap vss 2f
cx b0 vss 1f
.ends dco
"""


def test_collapse_ring_merges_alike_devices():
    assert noise.ring_nets(LEVEL, "stage") == ["outn", "outp", "ap", "an"]
    probes = noise.ring_probes(LEVEL, LEAVES, "stage")
    assert probes == ["xu0.drv", "xu1.drv", "xu2.drv"]

    text, lines = noise.collapse_ring(LEVEL, LEAVES, {"xu0.drv": 0.0004, "xu1.drv": 0.0, "xu2.drv": 1.8}, stage="stage")
    assert lines == 4
    assert "m=4 mult=4" in text and "m=2 mult=2" in text
    assert "vhold_0 hold_0 vss 0.0000" in text and "vhold_1 hold_1 vss 1.8000" in text
    assert "xi" not in text and "cx" not in text
    assert "c_xu0_w ap vss 1f" in text and "cw ap vss 2f" in text
    assert text.startswith(".subckt dco_ring outn outp ap an nbias vdd vss")

    # unequal holds stay apart
    text, lines = noise.collapse_ring(LEVEL, LEAVES, {"xu0.drv": 1.8, "xu1.drv": 0.0, "xu2.drv": 1.8}, stage="stage")
    assert lines == 6


def test_collapse_ring_fails_on_missing_or_bad_levels():
    with pytest.raises(noise.NoiseError):
        noise.collapse_ring(LEVEL, LEAVES, {"xu0.drv": 0.0}, stage="stage")
    with pytest.raises(noise.NoiseError):
        noise.collapse_ring(LEVEL, LEAVES, {"xu0.drv": 0.0, "xu1.drv": math.nan, "xu2.drv": 1.8}, stage="stage")
    with pytest.raises(noise.NoiseError):
        noise.ring_nets(LEVEL.replace("stage", "other"), "stage")


def test_stage_roles_and_probed_cell():
    assert noise.stage_roles(LEAVES, "stage") == {"xr": "load", "xm": "pair", "xt": "tail"}
    text, devices = noise.probed_cell(LEAVES, "stage", "stage_probed", {"xr": 250.0})
    assert "itest_xm outp tail dc 0" in text
    assert "itest_xt tail vss dc 0" in text
    assert "fnoise_xr vdd outp vnoise_xr 1" in text and "rnoise_xr nz_xr vss 250" in text
    assert set(devices) == {"xr", "xm", "xt"}
    with pytest.raises(noise.NoiseError):
        noise.probed_cell(LEAVES, "stage", "stage_probed", {"xq": 1.0})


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
    ring, _ = noise.collapse_ring(LEVEL, LEAVES, {"xu0.drv": 0.0, "xu1.drv": 0.0, "xu2.drv": 1.8}, stage="stage")
    nets = noise.ring_nets(LEVEL, "stage")
    kicks = [("s1p", 10e-9), ("s1n", 13e-9), ("s1p", 16e-9)]
    deck = noise.ring_deck(corner, ring, nets, 5e-12, 20e-9, kicks, twin=True)
    kick_lines = [line for line in deck.splitlines() if line.startswith("ikick_")]
    assert [line.split()[:3] for line in kick_lines] == [["ikick_s1n", "0", "s1n"], ["ikick_s1p", "0", "s1p"]]
    # triangle of 4 fC over 10 ps: peak 0.8 mA
    assert "10.000000n 0.0008" in kick_lines[1] and "16.000000n 0.0008" in kick_lines[1]
    assert "xring_twin twin_outn twin_outp twin_ap twin_an nbias_twin vdd 0 dco_ring" in deck
    assert "wrdata wave.txt v(outn) v(outp) v(ap) v(an) v(twin_s1p) v(twin_s1n)" in deck
    assert "tran 5.0000p 20.0000n" in deck
    assert "@" not in deck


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
