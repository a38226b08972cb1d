import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from txpll import merge

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def load_bench():
    specification = importlib.util.spec_from_file_location("band_channel_bench", ROOT / "benches" / "band_channel.py")
    module = importlib.util.module_from_spec(specification)
    sys.modules[specification.name] = module
    specification.loader.exec_module(module)
    return module


bench = load_bench()
ARRAY = (CASES / "band_channel_array.spice").read_text()


def devices(text, cell):
    ports, body = merge.subckts(text)[cell]
    return [bench._device(line) for line in body if line[0].lower() == "x"]


def gate_area(text, cell):
    """Gate area on each (gate, drive line) pair, counting m."""
    area = {}
    for line in merge.subckts(text)[cell][1]:
        if not line.lower().startswith("x"):
            continue
        name, nets, model, parameters, _ = bench._device(line)
        if model not in bench.KIT_NFETS:
            continue
        w, l = merge.spice_number(parameters["w"]), merge.spice_number(parameters["l"])
        key = (nets[1], name.split("_")[0])
        area[key] = area.get(key, 0.0) + w * l * int(parameters.get("m", "1"))
    return area


def chains(text, cell):
    """{original device: [(left, right) of each segment]} for split gate capacitors."""
    found = {}
    for name, nets, model, parameters, _ in devices(text, cell):
        if model in bench.KIT_NFETS and "_" in name:
            found.setdefault(name.split("_")[0], []).append((nets[0], nets[2]))
    return found


def test_drawn_form_keeps_every_line():
    drawn = merge.subckts(bench.band_form(ARRAY, "drawn", 3))["band_array"][1]
    original = merge.subckts(ARRAY)["band_array"][1]
    assert len(drawn) == len(original)
    for new, old in zip(drawn, original):
        assert new.split()[1:6] == old.split()[1:6]
        assert sorted(new.split()[6:]) == sorted(old.split()[6:])


@pytest.mark.parametrize("form", list(bench.FORMS))
def test_every_form_keeps_gate_area(form):
    text = bench.band_form(ARRAY, form, 3)
    assert gate_area(text, bench.form_cell(form, 3)) == pytest.approx(gate_area(ARRAY, "band_array"))


def test_series_form_chains_the_long_device_between_its_drive_line():
    text = bench.band_form(ARRAY, "series_4", 3)
    found = chains(text, "band_array_series_4_b3")
    long_chain = found["xcl"]
    assert len(long_chain) == 4
    assert long_chain[0][0] == "drv_1" and long_chain[-1][1] == "drv_1"
    for (_, right), (left, _) in zip(long_chain[:-1], long_chain[1:]):
        assert right == left and right != "drv_1"
    # the half-length device takes the same segment length
    assert len(found["xcs"]) == 2


def test_inner_ends_have_no_diffusion():
    for name, nets, model, parameters, _ in devices(bench.band_form(ARRAY, "series_4", 3), "band_array_series_4_b3"):
        if model not in bench.KIT_NFETS or "_" not in name:
            continue
        assert (parameters["ad"] == "0") == (nets[0] != "drv_1" and nets[0] != "drv_0")
        assert (parameters["as"] == "0") == (nets[2] != "drv_1" and nets[2] != "drv_0")


def test_capped_form_keeps_both_ends_on_the_drive_line():
    text = bench.band_form(ARRAY, "cap19", 3)
    found = chains(text, "band_array_cap19_b3")
    assert found["xcl"] == [("drv_1", "drv_1"), ("drv_1", "drv_1")]
    assert found["xcs"] == [("drv_0", "drv_0")]
    lengths = {name: parameters["l"] for name, _, _, parameters, _ in devices(text, "band_array_cap19_b3")}
    assert lengths["xcl_0_0"] == "1.9" and lengths["xcs_0_0"] == "1.9"


def test_control_form_has_the_split_segments_side_by_side():
    text = bench.band_form(ARRAY, "control_4", 3)
    found = chains(text, "band_array_control_4_b3")
    assert found["xcl"] == [("drv_1", "drv_1")] * 4
    assert found["xcs"] == [("drv_0", "drv_0")] * 2


def test_devices_that_are_off_stay_whole():
    # band 2 sets bit 1 only, so the long device is on and the short one off
    text = bench.band_form(ARRAY, "cap19_series_2", 2)
    found = chains(text, "band_array_cap19_series_2_b2")
    assert len(found["xcl"]) == 4 and len(found["xcs"]) == 1
    off = bench.band_form(ARRAY, "series_8", 0)
    assert len(chains(off, "band_array_series_8_b0")["xcl"]) == 1


@pytest.mark.parametrize("net, band, on", [
    ("drv_0", 1, True), ("drv_0", 2, False), ("drv_5", 32, True), ("drv_5", 31, False),
    ("drv_t1", 63, False), ("drv_t1", 64, True), ("drv_t2", 127, False), ("drv_t2", 128, True),
    ("drv_t3", 191, False), ("drv_t3", 192, True), ("drv_t3", 255, True)])
def test_drive_lines_follow_the_band_code(net, band, on):
    assert bench.drive_on(net, band) is on


def test_unknown_drive_line_fails():
    with pytest.raises(bench.ChannelError, match="no band bit"):
        bench.drive_on("drv_x", 3)


def test_switches_and_wires_are_untouched():
    text = bench.band_form(ARRAY, "cap19_series_2", 3)
    body = merge.subckts(text)["band_array_cap19_series_2_b3"][1]
    assert "xmd1n drv_1 en_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1" in body
    assert "cw_outp outp vss 12f" in body


@pytest.mark.parametrize("model, found", [("sky130_fd_pr__nfet_01v8", True), ("sky130_fd_pr__nfet_01v8_lvt", True),
                                          ("sky130_fd_pr__pfet_01v8", False), ("sky130_fd_pr__nfet_g5v0d10v5", False)])
def test_gate_capacitors_of_both_thin_oxide_nfets(model, found):
    line = f"xc drv_0 outp drv_0 vss {model} w=1.5 l=0.8 m=2"
    assert bench.is_gate_capacitor(line) is found
    assert not bench.is_gate_capacitor(f"xm drv_0 outp vss vss {model} w=1.5 l=0.8 m=2")


def test_lvt_array_splits_its_lvt_devices():
    lvt = "\n".join(line.replace("nfet_01v8 ", "nfet_01v8_lvt ") if line.startswith("xc") else line
                    for line in ARRAY.splitlines())
    assert bench.gate_lengths(lvt) == pytest.approx([1.9, 3.8])
    body = merge.subckts(bench.band_form(lvt, "series_2", 3))["band_array_series_2_b3"][1]
    # the 1.9 um device stays whole and the 3.8 um one is cut in two
    assert sum("nfet_01v8_lvt" in line for line in body) == 3


def test_cuts():
    assert bench.cut(3.8, 3.8, 0.95) == (1, 4)
    assert bench.cut(1.9, 3.8, 0.95) == (1, 2)
    assert bench.cut(3.8, 1.9, 0.95) == (2, 2)
    assert bench.cut(1.9, 1.9, 1.9) == (1, 1)


def test_missing_cell_and_unknown_form_fail():
    with pytest.raises(bench.ChannelError, match="no subcircuit"):
        bench.band_form(".subckt other a b\n.ends other\n", "series_4", 3)
    with pytest.raises(bench.ChannelError, match="unknown form"):
        bench.band_form(ARRAY, "series_3", 3)


def test_dco_calls_are_renamed():
    level = ".subckt dco a b vdd vss\nxb1 a b vdd vss band_array\nxs1 a b vdd vss osc_stage\n.ends dco\n"
    text = bench.with_band_cell(level, "band_array_series_4")
    assert "xb1 a b vdd vss band_array_series_4" in text
    assert "xs1 a b vdd vss osc_stage" in text
    with pytest.raises(bench.ChannelError):
        bench.with_band_cell(".subckt dco a\n.ends dco\n", "band_array_series_4")


def sine(frequency, amplitude, cycles=30, points=50):
    t = np.arange(cycles * points + 1) / (points * frequency)
    return t, amplitude(t) * np.sin(2 * math.pi * frequency * t + 0.3)


def test_window_of_a_steady_ring():
    t, v = sine(1.0e9, lambda t: 0.4 + 0 * t)
    result = bench.window_result(t, v, (2e-9, 28e-9), 20, 80, 24, "drawn")
    assert result.started
    assert result.frequency == pytest.approx(1.0e9, rel=1e-4)
    assert result.swing == pytest.approx(0.8, rel=2e-3)


def test_window_of_a_dying_ring():
    t, v = sine(1.0e9, lambda t: 0.4 * np.exp(-t / 10e-9))
    result = bench.window_result(t, v, (2e-9, 28e-9), 20, 80, 24, "drawn")
    assert not result.started


def test_window_of_a_ring_that_never_ran():
    t = np.linspace(0, 30e-9, 1501)
    result = bench.window_result(t, 1e-3 * np.sin(t * 1e9), (2e-9, 28e-9), 20, 80, 24, "drawn")
    assert not result.started and math.isnan(result.frequency)


def test_running_ring_that_misses_its_window_fails():
    t, v = sine(0.5e9, lambda t: 0.4 + 0 * t, cycles=15)
    with pytest.raises(ValueError):
        bench.window_result(t, v, (2e-9, 28e-9), 20, 80, 24, "drawn")


def test_convergence_ratio():
    assert bench.convergence_ratio(1.0e9, [1.008e9, 1.010e9, 1.0105e9]) == pytest.approx(0.05, rel=1e-6)
    assert bench.convergence_ratio(1.0e9, [1.010e9, 1.011e9]) == pytest.approx(0.1, rel=1e-6)
    with pytest.raises(bench.ChannelError):
        bench.convergence_ratio(1.0e9, [1.0e9, 1.01e9])


def plan_results(corner, stopped=()):
    results = []
    for band, codes, forms in bench.PLAN[corner]:
        for code in codes:
            for number, form in enumerate(forms):
                started = (band, form) not in stopped
                results.append(bench.Result(band, code, form, 1.0e9 * (1 + 1e-3 * number) if started else math.nan,
                                            0.5, 0.5, 0.5, started))
    return results


@pytest.mark.parametrize("corner", list(bench.PLAN))
def test_report_prints_every_figure(corner, capsys):
    status = bench.report(type("Corner", (), {"name": corner}), plan_results(corner))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert status == 0
    assert printed["rings_stopped"] == "0"
    assert float(printed["split_ppm"]) == pytest.approx(1e3 * bench.PLAN[corner][0][2].index("series_4"), rel=1e-6)
    if corner == "ss":
        assert "convergence_ratio" in printed and "channel_convergence_ratio" in printed
        assert "reach_b0_f0_cap19_ghz" in printed
        assert "reach_b255_f48_split_ghz" in printed


def test_report_fails_on_a_ring_that_stopped(capsys):
    status = bench.report(type("Corner", (), {"name": "ff"}), plan_results("ff", {(255, "series_4")}))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert status == 1
    assert printed["rings_stopped"] == "1"
    assert "split_ppm" not in printed and "drawn_ghz" in printed
