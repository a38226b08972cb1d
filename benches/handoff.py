"""Hand-off bench: one drift cell against the sixteen fine units it trades, in fine units."""

from __future__ import annotations

import argparse
import math
import re
import sys
import time
from pathlib import Path

from txpll import merge, osc, spice, structure
from txpll.handoff import CODES, TRADES, HandoffError, residual, window_frequency
from txpll.report import cpu_minutes, figure
from txpll.unit import UnitError, edge_capacitance, worst

FOLDER = Path(__file__).with_name("handoff")
ERRORS = (spice.SpiceError, merge.MergeError, osc.OscError, HandoffError, ValueError, OSError)


def deck_cost(folder, name):
    """Time points of every analysis, analysis seconds and peak MB from a deck's log."""
    log = (folder / name / f"{name}.log").read_text(errors="replace")
    points = sum(int(value) for value in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log))

    def last(pattern):
        values = re.findall(pattern, log)
        return float(values[-1]) if values else math.nan

    return (points, last(r"Total analysis time \(seconds\)\s*=\s*([\d.]+)"),
            last(r"Maximum ngspice program size\s*=\s*([\d.]+)\s*MB"))


# Capacitance form

SWING = 0.5
LEVEL_MARGIN = 0.02
# two rising and two falling edges each
BEFORE = (1.8e-9, 3.95e-9)
AFTER = (5.3e-9, 7.65e-9)
QUARTERS = range(4)

# an up hand-off takes the fine code from 36 to 20, so units 20 to 35 switch off
FIRST_UNIT = 20
UNITS = 16
PRESET_CODE = 24

VECTORS = ["v(p1)", "i(vsp1)", "v(n1)", "i(vsn1)", "v(p2)", "i(vsp2)", "v(n2)", "i(vsn2)"]


def fine_units() -> str:
    lines = []
    for unit in range(FIRST_UNIT, FIRST_UNIT + UNITS):
        lines.append(f"rbit{unit} bit_src bit_{unit} 1k")
        if unit < PRESET_CODE:
            lines.append(f"xfine{unit} p1 n1 bit_{unit} vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit")
        else:
            lines.append(f"xfine{unit} p1 n1 bit_{unit} therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit")
    return "\n".join(lines)


def capacitance_deck(corner: spice.Corner) -> str:
    runs = []
    for quarter in QUARTERS:
        runs += [
            f"alterparam quarter={quarter}",
            "reset",
            "tran 2p 7.7n 0 10p",
            f"wrdata q{quarter}.txt {' '.join(VECTORS)}",
            "let points = length(time)",
            f'echo "RESULT points_q{quarter} $&points"',
        ]
    runs.append("rusage")
    return spice.fill((FOLDER / "handoff.sp").read_text(), {
        "INCLUDES": corner.includes(), "FINE_UNITS": fine_units(), "RUNS": "\n".join(runs)})


def capacitance_residual(path: Path, vdd: float) -> float:
    """Drift cell's switched capacitance less the sixteen units', in units of their mean."""
    data = spice.read_wrdata(path)
    if data.shape[1] != 1 + len(VECTORS):
        raise UnitError(f"{path} has {data.shape[1]} columns, expected {1 + len(VECTORS)}")
    time_s = data[:, 0]
    low = vdd - SWING + LEVEL_MARGIN
    high = vdd - LEVEL_MARGIN

    def switched(first_column, on_window, off_window):
        total = 0.0
        for column in (first_column, first_column + 2):
            voltage, current = data[:, column], -data[:, column + 1]
            on = edge_capacitance(time_s, voltage, current, low, high, *on_window)
            off = edge_capacitance(time_s, voltage, current, low, high, *off_window)
            total += on.full - off.full
        return total / 2

    fine = switched(1, BEFORE, AFTER)
    drift = switched(5, AFTER, BEFORE)
    if fine <= 0:
        raise UnitError(f"the sixteen fine units switched {fine:.3g} F, which is not positive")
    return (drift - fine) / (fine / UNITS)


def capacitance_form(corner: spice.Corner) -> list[float]:
    results = spice.run(capacitance_deck(corner), "handoff", corner.run_dir)
    for quarter in QUARTERS:
        if results.get(f"points_q{quarter}", 0) < 1000:
            raise UnitError(f"quarter {quarter} wrote too few points")
    points, seconds, megabytes = deck_cost(corner.run_dir, "handoff")
    print(f"capacitance: {points:.0f} points, {seconds:.0f} s, {megabytes:.0f} MB", file=sys.stderr)
    return [capacitance_residual(corner.run_dir / "handoff" / f"q{quarter}.txt", corner.vdd)
            for quarter in QUARTERS]


# Frequency form

# last band of every band[7:6] quarter, one deck each so that each gets its own time step
BANDS = (63, 127, 191, 255)
SWITCHING_CELL = 16
SET_CELLS = frozenset(range(16))
# Each line's units are all on or all off at every visited code, so they merge.
FINE_LINES = {"fine_set": range(0, 12), "fine_low": range(12, 20), "fine_mid": range(20, 28),
              "fine_high": range(28, 36), "fine_clear": range(36, 48)}
LINE_OHMS = 1000.0

# Period at fine 24 for bands 0 and 255 (ns), a straight line through this bench's counts at
# bands 63 and 255 (ff 63 and 127), which lies within 0.1% of the others. It sizes the windows
# and the step, and a guess more than about 9% short fails the cycle count.
PERIOD_NS = {"tt": (0.715, 1.641), "ss": (0.897, 2.039), "ff": (0.560, 1.278)}
UNKNOWN_CORNER_NS = (0.95, 2.2)

# nbias is held at the diode's level until the ring has started
STARTUP_NS = 3.0
START_PERIODS = 12
SETTLE_PERIODS = 4
WRITE_PERIODS = 6
WINDOW_PERIODS = 23
# Half a step over 50 a period, because at a whole number the crossings drift slowly across
# the time grid and a window no longer averages out the interpolation error. At exactly 50
# one trade at band 255, tt, read 0.09 units away from its value at 49.4 steps a period.
STEPS_PER_PERIOD = 50.5
EDGE_NS = 0.1
# The strobe pulses after the data line has settled.
STROBE_NS = (0.3, 1.3)


def period_ns(band, corner_name):
    fastest, slowest = PERIOD_NS.get(corner_name, UNKNOWN_CORNER_NS)
    return fastest + (slowest - fastest) * band / 255


def schedule(band, corner_name):
    """Segments (code, start, measure start, stop) in ns, one for each code in CODES order."""
    period = period_ns(band, corner_name)
    segments = []
    now = STARTUP_NS
    for index, code in enumerate(CODES):
        if index == 0:
            settle = START_PERIODS
        elif code.cell_set != CODES[index - 1].cell_set:
            settle = WRITE_PERIODS
        else:
            settle = SETTLE_PERIODS
        start = 0.0 if index == 0 else now
        measure = now + settle * period
        stop = measure + WINDOW_PERIODS * period
        segments.append((code, start, measure, stop))
        now = stop
    return segments


def line_level(units, code):
    if code.fine >= units.stop:
        return 1
    if code.fine <= units.start:
        return 0
    raise HandoffError(f"fine {code.fine} splits units {units.start} to {units.stop - 1}")


def pwl(levels, starts, vdd):
    return spice.held_pwl(levels, starts, vdd, EDGE_NS)


def strobe_pwl(segments, vdd):
    levels, starts = [0], [0.0]
    for previous, segment in zip(segments, segments[1:]):
        if segment[0].cell_set != previous[0].cell_set:
            levels += [1, 0]
            starts += [segment[1] + STROBE_NS[0], segment[1] + STROBE_NS[1]]
    return pwl(levels, starts, vdd)


def sources(ports, band, segments, vdd, cell_lines) -> list[str]:
    starts = [segment[1] for segment in segments]
    codes = [segment[0] for segment in segments]
    lines = []
    for port in dict.fromkeys(ports):
        if port in ("outp", "outn", "nbias", "vdd", "vss"):
            continue
        ohms = LINE_OHMS
        if port.startswith("band_"):
            value = f"{vdd * ((band >> int(port[5:])) & 1):g}"
        elif port in FINE_LINES:
            units = FINE_LINES[port]
            value = pwl([line_level(units, code) for code in codes], starts, vdd)
            # one resistor for the line, as its units' own resistors in parallel
            ohms = LINE_OHMS / len(units)
        elif port in cell_lines:
            value = f"{vdd:g}"
        elif port.startswith(("drift_row_", "drift_col_")):
            value = "0"
        elif port == "drift_data":
            value = pwl([1 if code.cell_set else 0 for code in codes], starts, vdd)
        elif port == "drift_strobe":
            value = strobe_pwl(segments, vdd)
        else:
            raise HandoffError(f"the dco port {port} has no source in this bench")
        lines.append(f"v_{port} {port}_src 0 {value}")
        lines.append(f"r_{port} {port}_src {port} {ohms:g}")
    return lines


def frequency_deck(corner, includes, dco_text, cell, ports, latches, band, segments, cell_lines):
    vdd = corner.vdd
    step_ps = period_ns(band, corner.name) * 1000 / STEPS_PER_PERIOD
    connections = ["0" if port == "vss" else port for port in ports]
    initial = [f".ic v(xdco.{name}.state)={vdd if state else 0:g} v(xdco.{name}.store)={0 if state else vdd:g}"
               for name, state in sorted(latches.items())]
    initial.append(f".ic v(xdco.s1p)={vdd} v(xdco.s1n)={vdd - 0.6:g}")
    return spice.fill((FOLDER / "frequency.sp").read_text(), {
        "TITLE": f"band {band}, merged dco",
        "INCLUDES": includes,
        "DCO": dco_text,
        "VDD": vdd,
        "PORTS": " ".join(connections),
        "CELL": cell,
        "SOURCES": "\n".join(sources(ports, band, segments, vdd, cell_lines)),
        "RELEASE": f"{STARTUP_NS:.4f}n",
        "RELEASED": f"{STARTUP_NS + EDGE_NS:.4f}n",
        "INITIAL": "\n".join(initial),
        "STEP": f"{step_ps:.2f}p",
        "STOP": f"{segments[-1][3] + EDGE_NS:.4f}n",
        "WAVE": "wave.txt",
    })


def nominal_header(corner) -> Path:
    """The corner's header with the kit's mismatch switched off."""
    text = corner.header.read_text()
    switch = re.compile(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)
    if len(switch.findall(text)) != 1:
        raise HandoffError(f"{corner.header} must set MC_MM_SWITCH exactly once")
    path = corner.run_dir / "nominal_header.spice"
    path.write_text(switch.sub(".param MC_MM_SWITCH=0", text))
    return path


def merged_dco(level, leaves):
    """The dco with every line's units merged and the held drift groups tied, and its latches."""
    nets = {f"fine_{unit}": line for line, units in FINE_LINES.items() for unit in units}
    text, ports, latches = osc.merged_dco(level, leaves, SET_CELLS, nets, moving={SWITCHING_CELL}, tie_held=True)
    drift, _, _ = osc.drift_cells(level, leaves)
    if latches != {drift[SWITCHING_CELL]: False}:
        raise HandoffError(f"the merged dco keeps latches {sorted(latches)}, not cell {SWITCHING_CELL} alone")
    return text, ports, latches


def switching_lines(level, leaves):
    """The row and column lines of the switching cell in the whole dco."""
    drift, row_index, col_index = osc.drift_cells(level, leaves)
    for line in spice.joined_lines(level):
        positional = [word for word in line.split() if "=" not in word]
        if positional and positional[0] == drift[SWITCHING_CELL]:
            nets = positional[1:-1]
            return nets[row_index], nets[col_index]
    raise HandoffError(f"the dco has no instance line for drift cell {SWITCHING_CELL}")


def drive_labels(ports, selected):
    """Control nets onto what drives them in these decks: a fine unit onto its line, and a
    drift row or column onto the held high or low level."""
    lines = {f"fine_{unit}": line for line, units in FINE_LINES.items() for unit in units}
    labels = {}
    for port in ports:
        if port in lines:
            labels[port] = lines[port]
        elif port.startswith(("drift_row_", "drift_col_")):
            labels[port] = "drift_high" if port in selected else "drift_low"
    return labels


def tied_dco(level, leaves):
    """The whole dco with every held drift cell tied on its own, as merged_dco ties their groups."""
    drift, _, _ = osc.drift_cells(level, leaves)
    cells = merge.subckts(leaves)
    if "drift_cell" not in cells:
        raise HandoffError("the netlist holds no drift_cell")
    ports, body = cells["drift_cell"]
    text = ""
    for state in (True, False):
        name = f"drift_cell__{'set' if state else 'clear'}"
        kept = osc.tied_drift_cell(body, osc.RAILS[0] if state else osc.RAILS[1], set(ports))
        text += f".subckt {name} {' '.join(ports)}\n" + "\n".join(kept) + f"\n.ends {name}\n"
    held = {instance: cell in SET_CELLS for cell, instance in drift.items() if cell != SWITCHING_CELL}
    lines = []
    for line in spice.joined_lines(level):
        words = line.split()
        if words and words[0] in held:
            suffix = "set" if held[words[0]] else "clear"
            words = [f"drift_cell__{suffix}" if word.lower() == "drift_cell" else word for word in words]
        lines.append(" ".join(words))
    return text + "\n".join(lines) + "\n"


def check_merge(level, leaves, merged_text):
    """The merged dco against the whole one with its held cells tied, node by node.

    Returns the kit devices compared (m counted). The tie itself is checked in frequency
    by the osc bench, whose merged decks tie their held groups in the same way.
    """
    whole = tied_dco(level, leaves)
    return structure.check(leaves + whole, "dco", leaves + merged_text, "dco_merged",
                           drive_labels(merge.ports(level, "dco"), switching_lines(level, leaves)),
                           drive_labels(merge.ports(merged_text, "dco_merged"), osc.MOVING_LINES))


def segment_frequencies(path, segments) -> dict:
    data = spice.read_wrdata(path)
    if data.ndim != 2 or data.shape[1] != 2:
        raise HandoffError(f"{path} must hold time and the differential output")
    return {code: window_frequency(data[:, 0], data[:, 1], measure * 1e-9, stop * 1e-9)
            for code, _, measure, stop in segments}


def frequency_form(corner: spice.Corner):
    """Trades by quarter and direction on nominal devices, on the merged dco."""
    leaves = corner.netlist.read_text(errors="replace")
    level = corner.cell_path("dco").read_text()
    includes = f'.include "{nominal_header(corner)}"\n.include "{corner.netlist}"'
    text, ports, latches = merged_dco(level, leaves)
    devices = check_merge(level, leaves, text)
    merged_path = corner.run_dir / "dco_merged.spice"
    merged_path.write_text(text)
    print(f"merged dco: {merge.device_count(leaves + text, 'dco_merged')} kit device lines, "
          f"the same {devices} devices a node as the whole dco", file=sys.stderr)

    dco_text = f'.include "{merged_path}"'
    plans = {band: schedule(band, corner.name) for band in BANDS}
    jobs = [(frequency_deck(corner, includes, dco_text, "dco_merged", ports, latches, band, plan,
                            osc.MOVING_LINES), f"band_{band}")
            for band, plan in plans.items()]
    results = spice.run_many(jobs, corner.run_dir)
    for job, result in zip(jobs, results):
        if result.get("points", 0) < 1000:
            raise HandoffError(f"{job[1]} wrote too few points")
        points, seconds, megabytes = deck_cost(corner.run_dir, job[1])
        print(f"{job[1]}: {points:.0f} points, {seconds:.0f} s, {megabytes:.0f} MB", file=sys.stderr)

    frequencies = {band: segment_frequencies(corner.run_dir / f"band_{band}" / "wave.txt", plan)
                   for band, plan in plans.items()}
    for band in BANDS:
        print(f"band {band}: " + ", ".join(f"fine {code.fine} cell {'set' if code.cell_set else 'clear'} "
                                           f"{frequency / 1e9:.7f} GHz"
                                           for code, frequency in frequencies[band].items()), file=sys.stderr)
    return {(band, direction): residual(frequencies[band], direction) for band in BANDS for direction in TRADES}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    begin = time.monotonic()
    try:
        corner = spice.Corner.from_env()
        # A corner run holds the systematic part and a mismatch sample the random part, so a
        # sample never repeats the nominal frequency decks.
        if corner.seed is None:
            frequency = frequency_form(corner)
        else:
            capacitance = capacitance_form(corner)
    except ERRORS as error:
        print(f"handoff bench failed: {error}", file=sys.stderr)
        return 1
    spent = cpu_minutes()
    print(f"{'frequency form on nominal devices' if corner.seed is None else f'capacitance form with the mismatch of seed {corner.seed}'}; "
          f"{(time.monotonic() - begin) / 60:.1f} minutes", file=sys.stderr)

    if corner.seed is None:
        figure("residual_freq_units", worst(frequency.values()))
        for quarter, band in enumerate(BANDS):
            for direction in TRADES:
                figure(f"residual_freq_q{quarter}_{direction}_units", frequency[band, direction])
    else:
        figure("residual_units", worst(capacitance))
        for quarter, value in zip(QUARTERS, capacitance):
            figure(f"residual_cap_q{quarter}_units", value)
    figure("cpu_minutes", spent)
    return 0


if __name__ == "__main__":
    sys.exit(main())
