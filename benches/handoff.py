"""Hand-off bench: one drift cell against the sixteen fine units it trades, in fine units."""

from __future__ import annotations

import argparse
import math
import re
import resource
import sys
import time
from pathlib import Path

from txpll import merge, osc, spice
from txpll.handoff import CODES, TRADES, HandoffError, agreement_ppm, residual, window_frequency
from txpll.report import figure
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
            "tran 2p 7.7n 0 5p",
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

CHECK_BAND = BANDS[0]
CHECK_PPM = 100.0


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
        unit = re.fullmatch(r"fine_(\d+)", port)
        if port.startswith("band_"):
            value = f"{vdd * ((band >> int(port[5:])) & 1):g}"
        elif port in FINE_LINES:
            units = FINE_LINES[port]
            value = pwl([line_level(units, code) for code in codes], starts, vdd)
            # one resistor for the line, as its units' own resistors in parallel
            ohms = LINE_OHMS / len(units)
        elif unit:
            value = pwl([1 if int(unit.group(1)) < code.fine else 0 for code in codes], starts, vdd)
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
        "TITLE": f"band {band}, {'whole' if cell == 'dco' else 'merged'} dco",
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


def segment_frequencies(path, segments) -> dict:
    data = spice.read_wrdata(path)
    if data.ndim != 2 or data.shape[1] != 2:
        raise HandoffError(f"{path} must hold time and the differential output")
    return {code: window_frequency(data[:, 0], data[:, 1], measure * 1e-9, stop * 1e-9)
            for code, _, measure, stop in segments}


def frequency_form(corner: spice.Corner, check_whole: bool):
    """Trades by quarter and direction on nominal devices, and the merged deck against the whole dco."""
    leaves = corner.netlist.read_text(errors="replace")
    level_path = corner.cell_path("dco")
    level = level_path.read_text()
    includes = f'.include "{nominal_header(corner)}"\n.include "{corner.netlist}"'
    text, ports, latches = merged_dco(level, leaves)
    merged_path = corner.run_dir / "dco_merged.spice"
    merged_path.write_text(text)
    devices = merge.device_count(leaves + text, "dco_merged")
    print(f"merged dco: {devices} kit device lines", file=sys.stderr)

    dco_text = f'.include "{merged_path}"'
    plans = {band: schedule(band, corner.name) for band in BANDS}
    jobs = [(frequency_deck(corner, includes, dco_text, "dco_merged", ports, latches, band, plan,
                            osc.MOVING_LINES), f"band_{band}")
            for band, plan in plans.items()]

    # The whole dco runs the first window of the first band, and goes first because it is the longest deck.
    if check_whole:
        drift, _, _ = osc.drift_cells(level, leaves)
        whole_latches = {name: cell in SET_CELLS for cell, name in drift.items()}
        row, column = divmod(SWITCHING_CELL, 8)
        deck = frequency_deck(corner, includes, f'.include "{level_path}"', "dco", merge.ports(level, "dco"),
                              whole_latches, CHECK_BAND, plans[CHECK_BAND][:1],
                              (f"drift_row_{row}", f"drift_col_{column}"))
        jobs.insert(0, (deck, "whole", (), True))

    # A mismatch sample runs its decks one at a time, because signoff runs the samples side by side.
    results = spice.run_many(jobs, corner.run_dir, workers=1 if corner.seed is not None else None)
    for job, result in zip(jobs, results):
        if result.get("points", 0) < 1000:
            raise HandoffError(f"{job[1]} wrote too few points")
        points, seconds, megabytes = deck_cost(corner.run_dir, job[1])
        print(f"{job[1]}: {points:.0f} points, {seconds:.0f} s, {megabytes:.0f} MB", file=sys.stderr)

    frequencies = {band: segment_frequencies(corner.run_dir / f"band_{band}" / "wave.txt", plan)
                   for band, plan in plans.items()}
    residuals = {(band, direction): residual(frequencies[band], direction)
                 for band in BANDS for direction in TRADES}
    for band in BANDS:
        print(f"band {band}: " + ", ".join(f"fine {code.fine} cell {'set' if code.cell_set else 'clear'} "
                                           f"{frequency / 1e9:.7f} GHz"
                                           for code, frequency in frequencies[band].items()), file=sys.stderr)

    agreement = None
    if check_whole:
        first = plans[CHECK_BAND][:1]
        whole = segment_frequencies(corner.run_dir / "whole" / "wave.txt", first)
        code = first[0][0]
        agreement = agreement_ppm(frequencies[CHECK_BAND][code], whole[code])
        print(f"whole dco at band {CHECK_BAND}, fine {code.fine}: {whole[code] / 1e9:.7f} GHz, merged "
              f"{agreement:+.2f} ppm", file=sys.stderr)
    return residuals, agreement


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    begin = time.monotonic()
    try:
        corner = spice.Corner.from_env()
        capacitance = capacitance_form(corner)
        # A mismatch sample has no whole deck of its own to agree with, so only the
        # corner runs compare the merged deck with the whole one.
        frequency, agreement = frequency_form(corner, check_whole=corner.seed is None)
    except ERRORS as error:
        print(f"handoff bench failed: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"frequency form on nominal devices, capacitance form "
          f"{'without mismatch' if corner.seed is None else f'with the mismatch of seed {corner.seed}'}; "
          f"{(time.monotonic() - begin) / 60:.1f} minutes", file=sys.stderr)

    figure("residual_cap_units", worst(capacitance))
    for quarter, value in zip(QUARTERS, capacitance):
        figure(f"residual_cap_q{quarter}_units", value)
    figure("residual_freq_units", worst(frequency.values()))
    for quarter, band in enumerate(BANDS):
        for direction in TRADES:
            figure(f"residual_freq_q{quarter}_{direction}_units", frequency[band, direction])
    # each trade with its own quarter's capacitance residual
    figure("residual_units", worst(frequency[band, direction] + capacitance[quarter]
                                   for quarter, band in enumerate(BANDS) for direction in TRADES))
    failed = False
    if agreement is not None:
        figure("merge_check_ppm", agreement)
        if abs(agreement) > CHECK_PPM:
            print(f"handoff bench failed: the merged dco runs {agreement:+.1f} ppm from the whole dco, "
                  f"more than {CHECK_PPM:g} ppm", file=sys.stderr)
            failed = True
    figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
