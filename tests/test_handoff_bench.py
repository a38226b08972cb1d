import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from txpll import merge, spice
from txpll.handoff import CODES, MIN_CYCLES, TRADES, Code, HandoffError

ROOT = Path(__file__).parents[1]
LEAVES = ("osc_core", "osc_stage", "bias", "band_array", "fine_unit", "drift_cell", "unit_decode", "cml2cmos")


def _bench():
    spec = importlib.util.spec_from_file_location("handoff_bench", ROOT / "benches" / "handoff.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = _bench()


def _corner(tmp_path, header="* tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n", name="tt", seed=3):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in LEAVES))
    (tmp_path / "run").mkdir(exist_ok=True)
    return spice.Corner(name, name, 1.8, 27.0, seed, tmp_path / "header.spice", tmp_path / "cells.spice",
                        tmp_path / "run", ROOT)


# Schedule

@pytest.mark.parametrize("corner_name", ["tt", "ss", "ff", "other"])
@pytest.mark.parametrize("band", bench.BANDS)
def test_windows_hold_enough_cycles(band, corner_name):
    segments = bench.schedule(band, corner_name)
    assert [segment[0] for segment in segments] == CODES
    period = bench.period_ns(band, corner_name)
    for code, start, measure, stop in segments:
        assert start < measure < stop
        # a ring 5% slower than the guess still gives MIN_CYCLES whole cycles
        assert (stop - measure) / (1.05 * period) >= MIN_CYCLES + 1
    assert segments[0][2] >= bench.STARTUP_NS + bench.START_PERIODS * period - 1e-9
    for previous, segment in zip(segments, segments[1:]):
        assert segment[1] == previous[3]


def test_the_cell_switches_once_a_deck():
    segments = bench.schedule(63, "tt")
    strobe = bench.strobe_pwl(segments, 1.8)
    assert strobe.count(" 1.8") == 2
    write = next(segment for previous, segment in zip(segments, segments[1:])
                 if segment[0].cell_set != previous[0].cell_set)
    assert f"{write[1] + bench.STROBE_NS[0]:.4f}n" in strobe


def test_line_levels_at_the_visited_codes():
    levels = {line: [bench.line_level(units, code) for code in CODES] for line, units in bench.FINE_LINES.items()}
    # codes 36, 28, 20 and 12
    assert levels == {"fine_set": [1, 1, 1, 1], "fine_low": [1, 1, 1, 0], "fine_mid": [1, 1, 0, 0],
                      "fine_high": [1, 0, 0, 0], "fine_clear": [0, 0, 0, 0]}
    with pytest.raises(HandoffError, match="splits"):
        bench.line_level(range(12, 20), Code(16, False))


# Decks

def test_nominal_header_switches_mismatch_off(tmp_path):
    corner = _corner(tmp_path)
    text = bench.nominal_header(corner).read_text()
    assert ".param MC_MM_SWITCH=0" in text and "MC_MM_SWITCH=1" not in text
    assert ".param MC_PR_SWITCH=0" in text


@pytest.mark.parametrize("header", ["* tt\n", "* tt\n.param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=1\n"])
def test_header_without_one_switch_fails(tmp_path, header):
    with pytest.raises(HandoffError, match="MC_MM_SWITCH"):
        bench.nominal_header(_corner(tmp_path, header))


def test_merged_dco_keeps_one_latch_and_lines_of_one_kind(tmp_path):
    corner = _corner(tmp_path)
    leaves = corner.netlist.read_text()
    level = (ROOT / "cells" / "dco.spice").read_text()
    text, ports, latches = bench.merged_dco(level, leaves)
    assert latches == {"xd16": False}
    assert set(bench.FINE_LINES) <= set(ports)
    assert not any(port.startswith("fine_") and port[5:].isdigit() for port in ports)
    assert merge.device_count(leaves + text, "dco_merged") < merge.device_count(leaves + level, "dco") / 2


def test_every_port_gets_a_source():
    ports = ["outp", "outn", "band_7", "band_0", "fine_low", "drift_row_1", "drift_col_5",
             "drift_data", "drift_strobe", "vdd", "vss"]
    lines = bench.sources(ports, 127, bench.schedule(127, "tt"), 1.8, ("drift_row_1", "drift_col_2"))
    named = {line.split()[0] for line in lines}
    assert named == {f"{kind}_{port}" for port in ports[2:-2] for kind in ("v", "r")}
    assert "v_band_7 band_7_src 0 0" in lines and "v_band_0 band_0_src 0 1.8" in lines
    assert "v_drift_row_1 drift_row_1_src 0 1.8" in lines and "v_drift_col_5 drift_col_5_src 0 0" in lines
    assert "r_fine_low fine_low_src fine_low 125" in lines
    # the merged dco has no single fine unit left
    for port in ("clock", "fine_30"):
        with pytest.raises(HandoffError, match="no source"):
            bench.sources([port], 127, bench.schedule(127, "tt"), 1.8, ())


# Reading the decks

def _wave(path, segments, frequencies, points=60):
    """A sine whose frequency follows the segments, written as wrdata."""
    t, v = [0.0], [0.0]
    phase = 0.0
    for code, start, _, stop in segments:
        period = 1 / frequencies[code]
        times = np.arange(1, round((stop - start) * 1e-9 * points / period) + 1) * period / points
        for step in np.diff(np.concatenate(([0.0], times))):
            phase += 2 * math.pi * step / period
            t.append(t[-1] + step)
            v.append(math.sin(phase))
    np.savetxt(path, np.column_stack([t, v]))


@pytest.mark.parametrize("cell_units, expected", [(16.0, 0.0), (16.3, 0.3), (15.8, -0.2)])
def test_residual_from_a_known_wave(tmp_path, cell_units, expected):
    segments = bench.schedule(191, "tt")
    period = bench.period_ns(191, "tt") * 1e-9
    frequencies = {code: 1 / period * (1 - 320e-6 * (code.fine + cell_units * code.cell_set)) for code in CODES}
    _wave(tmp_path / "wave.txt", segments, frequencies)
    found = bench.segment_frequencies(tmp_path / "wave.txt", segments)
    for code in CODES:
        assert found[code] == pytest.approx(frequencies[code], rel=2e-6)
    for direction in TRADES:
        assert bench.residual(found, direction) == pytest.approx(expected, abs=0.01)


def test_garbled_wave_fails(tmp_path):
    segments = bench.schedule(63, "tt")
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([np.linspace(0, 1e-7, 50), np.zeros(50), np.zeros(50)]))
    with pytest.raises(HandoffError, match="time and the differential output"):
        bench.segment_frequencies(path, segments)
    path.write_text("0 0\n1e-12 0.1\n2e-12 x.5\n")
    with pytest.raises(spice.SpiceError):
        bench.segment_frequencies(path, segments)


def test_a_wave_that_stops_early_fails(tmp_path):
    segments = bench.schedule(63, "tt")
    period = bench.period_ns(63, "tt") * 1e-9
    frequencies = {code: 1 / period for code in CODES}
    _wave(tmp_path / "wave.txt", segments[:2], frequencies)
    with pytest.raises(HandoffError, match="cycles"):
        bench.segment_frequencies(tmp_path / "wave.txt", segments)


# Capacitance form

def _edges(vdd, step=1e-12, stop=7.7e-9):
    """The deck's ring drive: 150 ps edges between vdd - 0.5 V and vdd, period 1 ns."""
    t = np.arange(0, stop, step)
    phase = np.mod(t - 0.2e-9, 1e-9)
    rising = np.clip(phase / 150e-12, 0, 1)
    falling = np.clip((phase - 0.5e-9) / 150e-12, 0, 1)
    level = np.where(t < 0.2e-9, 0.0, rising - falling)
    return t, vdd - 0.5 + 0.5 * level


def _capacitance_wave(path, vdd, fine_units, cell_units, unit=1e-15):
    t, v = _edges(vdd)
    slope = np.gradient(v, t)
    switch = 4.5e-9
    fine = np.where(t < switch, 5 * unit + fine_units * unit, 5 * unit)
    cell = np.where(t < switch, 3 * unit, 3 * unit + cell_units * unit)
    # each source's current flows out of its node, as ngspice reports it
    columns = [t]
    for capacitance in (fine, fine, cell, cell):
        columns += [v, -capacitance * slope]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("cell_units, expected", [(16.0, 0.0), (16.4, 0.4), (15.8, -0.2)])
def test_capacitance_residual_of_linear_loads(tmp_path, cell_units, expected):
    _capacitance_wave(tmp_path / "q0.txt", 1.8, 16, cell_units)
    assert bench.capacitance_residual(tmp_path / "q0.txt", 1.8) == pytest.approx(expected, abs=1e-3)


def test_garbled_capacitance_wave_fails(tmp_path):
    _capacitance_wave(tmp_path / "q0.txt", 1.8, 16, 16)
    data = np.loadtxt(tmp_path / "q0.txt")
    np.savetxt(tmp_path / "short.txt", data[:, :7])
    with pytest.raises(bench.UnitError, match="columns"):
        bench.capacitance_residual(tmp_path / "short.txt", 1.8)
    # units that take more charge after they switch off
    _capacitance_wave(tmp_path / "swapped.txt", 1.8, -2, 16)
    with pytest.raises(bench.UnitError, match="not positive"):
        bench.capacitance_residual(tmp_path / "swapped.txt", 1.8)


# Runs

def _environment(monkeypatch, tmp_path, seed):
    card = ROOT / "tests" / "cases" / "xhigh_po_card.spice"
    corner = _corner(tmp_path, f"* tt\n.param MC_MM_SWITCH=1\n.include {card}\n", seed=seed)
    for key, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_VDD", "1.8"),
                       ("SIGNOFF_TEMP", "27"), ("SIGNOFF_HEADER", str(corner.header)),
                       ("SIGNOFF_NETLIST", str(corner.netlist)), ("SIGNOFF_DIR", str(corner.run_dir))):
        monkeypatch.setenv(key, value)
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", str(seed))


def _refuse(message):
    def refuse(corner):
        raise AssertionError(message)
    return refuse


def _figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("quarters, expected", [([0.01, -0.03, 0.02, 0.0], -0.03), ([0.01, 0.03, -0.02, 0.0], 0.03)])
def test_a_sample_runs_the_capacitance_form_alone(monkeypatch, tmp_path, capsys, quarters, expected):
    _environment(monkeypatch, tmp_path, 7)
    monkeypatch.setattr(bench, "capacitance_form", lambda corner: quarters)
    monkeypatch.setattr(bench, "frequency_form", _refuse("a sample ran the frequency decks"))
    assert bench.main([]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["residual_units"] == pytest.approx(expected)
    assert figures["residual_cap_q1_units"] == pytest.approx(quarters[1])
    assert not any(name.startswith("residual_freq") for name in figures)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_corner_run_prints_the_worst_trade_with_its_sign(monkeypatch, tmp_path, capsys, sign):
    _environment(monkeypatch, tmp_path, None)
    trades = {(band, direction): 0.01 for band in bench.BANDS for direction in TRADES}
    trades[bench.BANDS[2], "down"] = 0.06 * sign
    trades[bench.BANDS[1], "up"] = -0.05 * sign
    monkeypatch.setattr(bench, "frequency_form", lambda corner: trades)
    monkeypatch.setattr(bench, "capacitance_form", _refuse("a corner run ran the capacitance form"))
    assert bench.main([]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["residual_freq_units"] == pytest.approx(0.06 * sign)
    assert figures["residual_freq_q2_down_units"] == pytest.approx(0.06 * sign)
    assert "residual_units" not in figures


def test_a_failed_form_fails_the_run(monkeypatch, tmp_path, capsys):
    _environment(monkeypatch, tmp_path, 3)

    def failed(corner):
        raise spice.SpiceError("ngspice exited with 1")

    monkeypatch.setattr(bench, "capacitance_form", failed)
    assert bench.main([]) == 1
    assert "residual_units" not in capsys.readouterr().out


# Structural check of the merged dco

def test_drive_labels_follow_the_deck_sources():
    ports = ["fine_0", "fine_23", "fine_24", "fine_47", "drift_row_2", "drift_col_0", "drift_col_1", "band_3"]
    labels = bench.drive_labels(ports, ("drift_row_2", "drift_col_0"))
    assert labels == {"fine_0": "fine_set", "fine_23": "fine_mid", "fine_24": "fine_mid", "fine_47": "fine_clear",
                      "drift_row_2": "drift_high", "drift_col_0": "drift_high", "drift_col_1": "drift_low"}


def test_held_cells_are_tied_on_their_own_and_the_switching_cell_is_whole(tmp_path):
    corner = _corner(tmp_path)
    leaves = corner.netlist.read_text()
    level = (ROOT / "cells" / "dco.spice").read_text()
    text = bench.tied_dco(level, leaves)
    body = merge.subckts(text)["dco"][1]
    calls = [line.split()[-1] for line in body if line.startswith("xd")]
    assert calls.count("drift_cell__set") == len(bench.SET_CELLS)
    assert calls.count("drift_cell") == 1
    assert bench.switching_lines(level, leaves) == ("drift_row_2", "drift_col_0")
