"""Hand-off bench: one drift cell against the sixteen fine units it trades, in fine units."""

from __future__ import annotations

import argparse
import re
import sys
import time
from pathlib import Path

from txpll import merge, spice
from txpll.handoff import CODES, TRADES, HandoffError, agreement_ppm, residual, window_frequency
from txpll.report import figure
from txpll.unit import UnitError, edge_capacitance, worst

FOLDER = Path(__file__).with_name("handoff")
ERRORS = (spice.SpiceError, merge.MergeError, HandoffError, ValueError, OSError)

# Capacitance form

SWING = 0.5
LEVEL_MARGIN = 0.02
BEFORE = (1.8e-9, 4.95e-9)
AFTER = (6.3e-9, 10.15e-9)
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
            "tran 2p 10.2n 0 5p",
            f"wrdata q{quarter}.txt {' '.join(VECTORS)}",
            "let points = length(time)",
            f'echo "RESULT points_q{quarter} $&points"',
        ]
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
    return [capacitance_residual(corner.run_dir / "handoff" / f"q{quarter}.txt", corner.vdd)
            for quarter in QUARTERS]


# Frequency form

FINE_UNITS = 48
SWITCHING_CELL = 16
SET_CELLS = 16
TRADING = range(12, 36)
# last band of every band[7:6] quarter, two bands a deck so each deck's step suits both
DECKS = ((63, 127), (191, 255))

# Period at fine 24 for bands 0 and 255 (ns), from the schematic's band curve. It sizes the
# windows and the step, and a guess more than 13% short fails the cycle count.
PERIOD_NS = {"tt": (0.72, 1.66), "ss": (0.82, 2.0), "ff": (0.58, 1.32)}
UNKNOWN_CORNER_NS = (0.85, 2.1)

STARTUP_NS = 3.0
SETTLE_BAND_PERIODS = 8
SETTLE_PERIODS = 4
WINDOW_PERIODS = 23
STEPS_PER_PERIOD = 50
EDGE_NS = 0.1
# The strobe pulses after the data line has settled, then the ring settles for SETTLE_PERIODS.
STROBE_NS = (0.3, 1.3)


def period_ns(band, corner_name):
    fastest, slowest = PERIOD_NS.get(corner_name, UNKNOWN_CORNER_NS)
    return fastest + (slowest - fastest) * band / 255


def held_nets() -> dict[str, str]:
    """Control lines that hold through the run, onto shared nets. The trading units' bits,
    the switching cell's row and column, data and strobe keep their own lines."""
    nets = {f"fine_{unit}": "fine_set" for unit in range(TRADING.start)}
    nets.update({f"fine_{unit}": "fine_clear" for unit in range(TRADING.stop, FINE_UNITS)})
    row, column = divmod(SWITCHING_CELL, 8)
    nets.update({f"drift_row_{other}": "drift_idle" for other in range(4) if other != row})
    nets.update({f"drift_col_{other}": "drift_idle" for other in range(8) if other != column})
    return nets


def schedule(bands, corner_name):
    """Segments (band, code, start, measure start, stop) in ns. The codes run forward in even
    bands and backward in odd ones, so the cell switches once a band and never with the band."""
    segments = []
    now = STARTUP_NS
    for index, band in enumerate(bands):
        period = period_ns(band, corner_name)
        codes = CODES if index % 2 == 0 else CODES[::-1]
        for position, code in enumerate(codes):
            settle = (SETTLE_BAND_PERIODS if position == 0 else SETTLE_PERIODS) * period
            start = 0.0 if not segments else now
            measure = now + settle
            stop = measure + WINDOW_PERIODS * period
            segments.append((band, code, start, measure, stop))
            now = stop
    return segments


def pwl(levels, starts, vdd, delay=0.0):
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], starts[1:]):
        if level != points[-1][1]:
            points.append((start + delay, points[-1][1]))
            points.append((start + delay + EDGE_NS, level))
    return "pwl(" + " ".join(f"{t:.4f}n {vdd * value:g}" for t, value in points) + ")"


def strobe_pwl(segments, vdd):
    points = [(0.0, 0.0)]
    for previous, segment in zip(segments, segments[1:]):
        if segment[1].cell_set != previous[1].cell_set:
            rise, fall = segment[2] + STROBE_NS[0], segment[2] + STROBE_NS[1]
            points += [(rise, 0.0), (rise + EDGE_NS, vdd), (fall, vdd), (fall + EDGE_NS, 0.0)]
    return "pwl(" + " ".join(f"{t:.4f}n {value:g}" for t, value in points) + ")"


def sources(ports, segments, vdd) -> list[str]:
    starts = [segment[2] for segment in segments]
    row, column = divmod(SWITCHING_CELL, 8)
    lines = []
    for port in dict.fromkeys(ports):
        if port in ("outp", "outn", "nbias", "vdd", "vss"):
            continue
        match = re.fullmatch(r"(band|fine)_(\d+)", port)
        if match and match.group(1) == "band":
            bit = int(match.group(2))
            value = pwl([(segment[0] >> bit) & 1 for segment in segments], starts, vdd)
        elif match:
            unit = int(match.group(2))
            if unit not in TRADING:
                raise HandoffError(f"fine_{unit} holds in this bench and must be on a shared net")
            value = pwl([1 if unit < segment[1].fine else 0 for segment in segments], starts, vdd)
        elif port == "fine_set" or port in (f"drift_row_{row}", f"drift_col_{column}"):
            value = f"{vdd}"
        elif port in ("fine_clear", "drift_idle"):
            value = "0"
        elif port == "drift_data":
            value = pwl([1 if segment[1].cell_set else 0 for segment in segments], starts, vdd)
        elif port == "drift_strobe":
            value = strobe_pwl(segments, vdd)
        else:
            raise HandoffError(f"the dco port {port} has no source in this bench")
        lines.append(f"v_{port} {port}_src 0 {value}")
        lines.append(f"r_{port} {port}_src {port} 1k")
    return lines


def latch_initial(groups, first_set, vdd) -> list[str]:
    """.ic lines for every drift instance, which must hold cells of one state."""
    lines = []
    for name, members in groups.items():
        cells = [int(member[2:]) for member in members if re.fullmatch(r"xd\d+", member)]
        if not cells:
            continue
        states = {(cell < SET_CELLS) if cell != SWITCHING_CELL else first_set for cell in cells}
        if len(states) != 1 or len(cells) != len(members):
            raise HandoffError(f"{name} merges drift cells {cells} that start in different states")
        level = vdd if states.pop() else 0.0
        lines.append(f".ic v(xdco.{name}.state)={level:g} v(xdco.{name}.store)={vdd - level:g}")
    return lines


def frequency_deck(corner, dco_path, cell, ports, groups, segments, wave):
    vdd = corner.vdd
    fastest = min(period_ns(segment[0], corner.name) for segment in segments)
    step_ps = fastest * 1000 / STEPS_PER_PERIOD
    stop = segments[-1][4] + EDGE_NS
    connections = ["0" if port == "vss" else port for port in ports]
    initial = latch_initial(groups, segments[0][1].cell_set, vdd)
    initial.append(f".ic v(xdco.s1p)={vdd} v(xdco.s1n)={vdd - 0.6:g}")
    return spice.fill((FOLDER / "frequency.sp").read_text(), {
        "INCLUDES": corner.includes().rstrip("\n"),
        "DCO": dco_path,
        "VDD": vdd,
        "PORTS": " ".join(connections),
        "CELL": cell,
        "SOURCES": "\n".join(sources(ports, segments, vdd)),
        "INITIAL": "\n".join(initial),
        "STEP": f"{step_ps:.2f}p",
        "STOP": f"{stop:.4f}n",
        "WAVE": wave,
    })


def check_trading_instances(groups):
    alone = [f"xf{unit}" for unit in TRADING] + [f"xd{SWITCHING_CELL}"]
    merged = [name for name in alone if groups.get(name) != [name]]
    if merged:
        raise HandoffError(f"{', '.join(merged)} must keep their own instances")


def segment_frequencies(path, segments) -> dict:
    data = spice.read_wrdata(path)
    if data.ndim != 2 or data.shape[1] != 2:
        raise HandoffError(f"{path} must hold time and the differential output")
    found = {}
    for band, code, _, measure, stop in segments:
        found[band, code] = window_frequency(data[:, 0], data[:, 1], measure * 1e-9, stop * 1e-9)
    return found


def frequency_form(corner: spice.Corner, check_whole: bool):
    leaves = corner.netlist.read_text(errors="replace")
    level_path = corner.cell_path("dco")
    level = level_path.read_text()
    nets = held_nets()
    text, groups = merge.merge_level(level, "dco", leaves, nets, "dco_merged")
    check_trading_instances(groups)
    merged_path = corner.run_dir / "dco_merged.spice"
    merged_path.write_text(text)
    merged_ports = merge.ports(text, "dco_merged")

    plans = [schedule(bands, corner.name) for bands in DECKS]
    jobs = [(frequency_deck(corner, merged_path, "dco_merged", merged_ports, groups, plan, "wave.txt"),
             f"frequency_{number}") for number, plan in enumerate(plans)]

    # The whole deck runs the first segment of the first deck, whose band sets the same step.
    if check_whole:
        whole_ports = [nets.get(port, port) for port in merge.ports(level, "dco")]
        whole_groups = {name: [name] for name in (f"xd{cell}" for cell in range(32))}
        first = plans[0][:1]
        deck = frequency_deck(corner, level_path, "dco", whole_ports, whole_groups, first, "wave.txt")
        jobs.append((deck, "whole"))

    # A mismatch sample runs its decks one at a time, because signoff runs the samples side by side.
    results = spice.run_many(jobs, corner.run_dir, workers=1 if corner.seed is not None else None)
    for (_, name), result in zip(jobs, results):
        if result.get("points", 0) < 1000:
            raise HandoffError(f"{name} wrote too few points")

    frequencies = {}
    for (_, name), plan in zip(jobs, plans):
        frequencies.update(segment_frequencies(corner.run_dir / name / "wave.txt", plan))
    residuals = {(band, direction): residual({code: frequencies[band, code] for code in CODES}, direction)
                 for bands in DECKS for band in bands for direction in TRADES}

    agreement = None
    if check_whole:
        whole = segment_frequencies(corner.run_dir / "whole" / "wave.txt", plans[0][:1])
        key = next(iter(whole))
        agreement = agreement_ppm(frequencies[key], whole[key])
    return residuals, agreement


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--form", choices=("both", "capacitance"), default="both")
    args = parser.parse_args(argv)

    begin = time.monotonic()
    try:
        corner = spice.Corner.from_env()
        capacitance = capacitance_form(corner)
        if args.form == "both":
            # A mismatch sample has no whole deck of its own to agree with, so only the
            # corner runs compare the merged deck with the whole one.
            frequency, agreement = frequency_form(corner, check_whole=corner.seed is None)
    except ERRORS as error:
        print(f"handoff bench failed: {error}", file=sys.stderr)
        return 1

    figure("residual_cap_units", worst(capacitance))
    for quarter, value in zip(QUARTERS, capacitance):
        figure(f"residual_cap_q{quarter}_units", value)
    if args.form == "both":
        bands = [band for pair in DECKS for band in pair]
        figure("residual_freq_units", worst(frequency.values()))
        for quarter, band in enumerate(bands):
            for direction in TRADES:
                figure(f"residual_freq_q{quarter}_{direction}_units", frequency[band, direction])
        # each trade with its own quarter's capacitance sample
        figure("residual_units", worst(frequency[band, direction] + capacitance[quarter]
                                       for quarter, band in enumerate(bands) for direction in TRADES))
        if agreement is not None:
            figure("merge_check_ppm", agreement)
    else:
        figure("residual_units", worst(capacitance))
    print(f"run time: {(time.monotonic() - begin) / 60:.1f} minutes", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
