"""Oscillator bench: reach, overlap and local fine gain of the dco, on merged decks that
each run checks against the whole dco.

CI counts the band curve on 14 bands, and the local gains at the quarter ends with the lowest
and the highest mean gain, at drift mid and 13 cells off mid on the side that moves each
extreme outward. --all counts every band, and the local gains at every quarter end in all
three drift states. Each deck holds one band, and simulates the channel of every band gate
capacitor that is on there.
"""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from txpll import channel, merge, osc, report, spice
from txpll.report import figure

TEMPLATE = Path(__file__).parent / "osc" / "band_curve.sp"

LEAVES = ("osc_core", "bias", "band_array", "drift_cell", "unit_decode", "cml2cmos")
POWER_GHZ = 1.1
LINE_OHMS = 1000.0

# Period at fine 0 for bands 0 and 255 (ns), about the reach of the arrays rebuilt for the
# channel. It sizes the time step and the windows of the first and last band's decks only,
# whose counts size the rest, and a window holds a margin for a slower ring.
PERIOD_NS = {"tt": (0.64, 1.66), "ss": (0.80, 2.1), "ff": (0.50, 1.28)}
UNKNOWN_CORNER_NS = (0.80, 2.25)
FINE_SPAN = 0.02
WINDOW_MARGIN = 1.12
# A gain deck takes its periods from the curve's count at its band, so it needs less
MEASURED_MARGIN = 1.03
STEPS_PER_PERIOD = 50
EDGE_NS = 0.1

# Drift states, as the number of cells set from cell 0 up. The model's drift runs reach 13
# cells either side of mid code. A cell is sixteen fine units, which only sizes the windows
# of the states off mid code.
DRIFT_OFFSET = 13
PLUS = f"plus{DRIFT_OFFSET}"
MINUS = f"minus{DRIFT_OFFSET}"
DRIFT_NAMES = ("mid", PLUS, MINUS)
DRIFT_SHIFT = {"mid": 0, PLUS: DRIFT_OFFSET, MINUS: -DRIFT_OFFSET}
CELL_UNITS = 16

# Curve decks
# From a start at the operating point the period creeps for about 20 cycles (0.17% at
# cycle 3, 0.01% at cycle 14 on band 0, tt), so the band waits longer than the fine step.
CURVE_START = 12
CURVE_BAND_SETTLE = 4
CURVE_FINE_SETTLE = 2
CURVE_WINDOW = 4

# Gain decks
# Three-cycle windows misread the gain by 20%. The time step beats with the period over
# about nine cycles, by 0.05 ps a cycle, so every window holds at least 20 cycles.
# At ff, 1.71 V, 125 C with the low passives the ring's amplitude settles slowly, its
# period error falling to 0.77 of itself each cycle (a tenth each cycle at tt and ff), so
# the start and the first window after the drift write wait for it.
GAIN_START = 30
GAIN_SETTLE = 3
GAIN_WINDOW = 20
DRIFT_SETTLE = 24

# Drift write, one strobe a row of cells with row and columns set up half a nanosecond ahead
WRITE_SETUP_NS = 0.5
WRITE_STROBE_NS = 1.0
WRITE_ROW_NS = 2.5

# A running ring swings several hundred millivolts across its outputs, so one that swings
# less than this in a window has stopped
STOPPED_SWING = 0.1

# Screening
# The same bands counted on decks with different time steps gave mean gains within 0.2%, so
# quarter ends within 0.5% of the extreme are counted as well.
SCREEN_TIE_PCT = 0.5

# Two decks at a time unless TXPLL_WORKERS asks for fewer. A whole sign-off run sets one, so
# that three corners beside the lock and loop benches stay in memory without swap.
WORKERS = 2

# Whole-deck check
# Its decks count the same segments from the same start on one time grid, so the creep
# after the start and the grid's bias on a short window are common to all three, and ten
# cycles from the fifth compare them to well under the limit.
CHECK_BAND = 128
CHECK_CODE = 24
CHECK_START = 5
CHECK_WINDOW = 10
CHECK_PPM = 100.0


@dataclass(frozen=True)
class Level:
    """The dco's structure, read from its level file and the leaf netlist."""
    text: str
    ports: list
    bands: int
    units: int
    drift: dict   # cell number -> instance name
    columns: int
    row_index: int
    col_index: int
    leaves: str
    # leaves then hold the band array's form at each band (txpll.channel)
    channel: bool = False

    @property
    def cells(self):
        return len(self.drift)


@dataclass
class Deck:
    name: str
    segments: list          # (band, code, drift, settle cycles, window cycles)
    start: int
    line_codes: tuple       # codes that set the fine line groups
    whole: bool
    measured: tuple = None  # (f at fine 0, f at the last code) from the curve, in Hz
    target: str = None      # drift state the deck writes to, which sets its moving cells
    windows: list = field(default_factory=list)
    write_at: float = None
    watched: list = field(default_factory=list)
    written: int = 0
    ends: tuple = None      # periods at fine 0 of the first and last band in ns, in place of the table
    starts: list = field(default_factory=list)  # segment start times in ns
    creep: list = field(default_factory=list)  # period creep across each window in ppm

    def period_ns(self, band, code, drift, corner_name, level):
        if self.measured is None:
            return period_ns(band, code, corner_name, 1 << level.bands, level.units, self.ends), WINDOW_MARGIN
        low, high = self.measured
        units = code + CELL_UNITS * DRIFT_SHIFT[drift]
        return 1e9 / low * (low / high) ** (units / level.units), MEASURED_MARGIN


def read_level(corner):
    leaves = corner.netlist.read_text(errors="replace")
    missing = [cell for cell in LEAVES
               if not re.search(rf"^\s*\.subckt\s+{cell}\b", leaves, re.IGNORECASE | re.MULTILINE)]
    if missing:
        raise spice.SpiceError(f"the netlist lacks the leaf cells {', '.join(missing)}")
    check_latch(leaves)
    text = corner.cell_path("dco").read_text()
    ports = osc.subckt_ports(text, "dco")
    drift, row_index, col_index = osc.drift_cells(text, leaves)
    return Level(text, ports, osc.indexed_ports(ports, "band"), osc.indexed_ports(ports, "fine"),
                 drift, osc.indexed_ports(ports, "drift_col"), row_index, col_index, leaves)


def check_latch(leaves):
    # ngspice drops an .ic on a missing node with only a warning, and the latches would then
    # settle anywhere, so we fail instead.
    body = re.search(r"^\s*\.subckt\s+drift_cell\b.*?^\s*\.ends", leaves, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None or not all(re.search(rf"\s{node}\s", body.group(0)) for node in ("state", "store")):
        raise spice.SpiceError("drift_cell has no state and store nodes for the preset")


def set_cells(level, drift):
    if drift not in DRIFT_SHIFT:
        raise osc.OscError(f"unknown drift state {drift!r}")
    count = level.cells // 2 + DRIFT_SHIFT[drift]
    if not 0 <= count <= level.cells:
        raise osc.OscError(f"drift state {drift} needs {count} of {level.cells} cells set")
    return set(range(count))


def period_ns(band, code, corner_name, bands=256, units=48, ends=None):
    fastest, slowest = ends or PERIOD_NS.get(corner_name, UNKNOWN_CORNER_NS)
    return (fastest + (slowest - fastest) * band / (bands - 1)) * (1 + FINE_SPAN * code / units)


# Deck text

def fine_lines(level, codes):
    """{fine port: line net} and {line net: unit count} for the line groups of these codes."""
    nets, counts = {}, {}
    for first, last in osc.line_groups(codes, level.units):
        line = f"fine_line_{first}"
        counts[line] = last - first + 1
        for unit in range(first, last + 1):
            nets[f"fine_{unit}"] = line
    return nets, counts


def dco_call(ports):
    return f"xdco {' '.join('0' if port == 'vss' else port for port in ports)} " + "{cell}"


def pwl(levels, starts, vdd):
    """A PWL that holds levels[i] from starts[i], with EDGE_NS ramps between."""
    return spice.held_pwl(levels, starts, vdd, EDGE_NS)


def moving_cells(deck, level):
    if deck.target is None:
        return set()
    return set_cells(level, deck.segments[0][2]) ^ set_cells(level, deck.target)


def write_rows(deck, level, moving):
    """{row line: [column lines]} that select the moving cells, one strobe a row."""
    if not moving:
        return {}
    if not deck.whole:
        return {osc.MOVING_LINES[0]: [osc.MOVING_LINES[1]]}
    rows = {}
    for cell in sorted(moving):
        row, column = divmod(cell, level.columns)
        rows.setdefault(f"drift_row_{row}", []).append(f"drift_col_{column}")
    return rows


def timeline(deck, corner_name, level, rows=1):
    """Segment start times, measuring windows and the drift write's start in ns, and the stop time."""
    band, code, drift = deck.segments[0][:3]
    now = deck.start * deck.period_ns(band, code, drift, corner_name, level)[0]
    starts, windows, write_at = [], [], None
    for index, (band, code, drift, settle, window) in enumerate(deck.segments):
        if index and drift != deck.segments[index - 1][2]:
            if write_at is not None or drift != deck.target:
                raise osc.OscError(f"{deck.name}: the deck can only write the drift array once, to {deck.target}")
            write_at = now
            now += WRITE_ROW_NS * rows + WRITE_SETUP_NS
        period, margin = deck.period_ns(band, code, drift, corner_name, level)
        starts.append(0.0 if not starts else now)
        open_at = now + settle * period
        # one more period, because the first rising edge can come up to a period late
        close_at = open_at + (window + 1) * period * margin
        windows.append((open_at, close_at))
        now = close_at
    return starts, windows, write_at, now + EDGE_NS


def pulses(intervals, vdd):
    """A PWL that is high inside each (on, off) interval in ns."""
    starts = [0.0] + [time for interval in intervals for time in interval]
    return pwl([0] + [1, 0] * len(intervals), starts, vdd)


def write_sources(deck, rows, data, vdd):
    """Sources that write the moving cells row by row at deck.write_at, and the drift lines they drive."""
    if deck.write_at is None:
        return [], set()
    selects, strobes = {}, []
    for number, (row, columns) in enumerate(rows.items()):
        on = deck.write_at + WRITE_ROW_NS * number
        strobe_on = on + WRITE_SETUP_NS
        strobe_off = strobe_on + WRITE_STROBE_NS
        strobes.append((strobe_on, strobe_off))
        for line in (row, *columns):
            selects.setdefault(line, []).append((on, strobe_off + WRITE_SETUP_NS))
    selects["drift_strobe"] = strobes
    lines = []
    for line, intervals in selects.items():
        lines.append(f"v{line} {line}_src 0 {pulses(intervals, vdd)}")
        lines.append(f"r{line} {line}_src {line} {LINE_OHMS:g}")
    if data:
        lines.append(f"vdrift_data drift_data_src 0 {pulses([(deck.write_at, 1e6)], vdd)}")
        lines.append(f"rdrift_data drift_data_src drift_data {LINE_OHMS:g}")
    driven = set(selects) | {"drift_data"} if data else set(selects)
    return lines, driven


def build(deck, corner, level):
    vdd = corner.vdd
    text = level.text
    if level.channel:
        bands = sorted({segment[0] for segment in deck.segments})
        if len(bands) != 1:
            raise osc.OscError(f"{deck.name}: a deck that simulates the band channel holds one band, not {bands}")
        text = channel.with_band_cell(text, bands[0])
    nets, counts = fine_lines(level, deck.line_codes)
    unreachable = sorted({code for _, code, *_ in deck.segments} - {0, level.units, *deck.line_codes})
    if unreachable:
        raise osc.OscError(f"{deck.name}: the fine lines can't set codes {unreachable}")
    on = set_cells(level, deck.segments[0][2])
    moving = moving_cells(deck, level)
    rows = write_rows(deck, level, moving)
    starts, windows, deck.write_at, stop = timeline(deck, corner.name, level, len(rows))
    deck.windows = windows
    deck.starts = starts

    lines = []
    for bit in range(level.bands):
        levels = [(segment[0] >> bit) & 1 for segment in deck.segments]
        lines.append(f"vband{bit} band_src_{bit} 0 {pwl(levels, starts, vdd)}")
        lines.append(f"rband{bit} band_src_{bit} band_{bit} {LINE_OHMS:g}")
    for line, count in counts.items():
        first = int(line.rsplit("_", 1)[1])
        levels = [1 if segment[1] > first else 0 for segment in deck.segments]
        lines.append(f"v{line} {line}_src 0 {pwl(levels, starts, vdd)}")
        if deck.whole:
            lines += [f"r{port} {line}_src {port} {LINE_OHMS:g}" for port, net in nets.items() if net == line]
        else:
            # one resistor for the group, as its units' own resistors in parallel
            lines.append(f"r{line} {line}_src {line} {LINE_OHMS / count:g}")

    if deck.whole:
        dco_text = text
        ports = level.ports
        call = dco_call(ports).format(cell="dco")
        latches = {name: cell in on for cell, name in level.drift.items()}
    else:
        dco_text, ports, latches = osc.merged_dco(text, level.leaves, on, nets, moving=moving, tie_held=True)
        call = dco_call(ports).format(cell="dco_merged")

    # every moving cell goes the same way, because each drift state sets cells from 0 up
    setting = bool(moving) and min(moving) in set_cells(level, deck.target)
    writes, driven = write_sources(deck, rows, setting, vdd)
    cell_of = {name: cell for cell, name in level.drift.items()}
    deck.watched = sorted(name for name in latches if cell_of[name] in moving) if deck.write_at is not None else []
    deck.written = int(setting)
    holds = [f"r_{port} {port} 0 {LINE_OHMS:g}" for port in ports if port.startswith("drift_") and port not in driven]
    initial = [f".ic v(xdco.{name}.state)={vdd if state else 0} v(xdco.{name}.store)={0 if state else vdd}"
               for name, state in sorted(latches.items())]
    initial.append(f".ic v(xdco.s1p)={vdd} v(xdco.s1n)={vdd - 0.6:g}")

    fastest = min(deck.period_ns(band, code, drift, corner.name, level)[0]
                  for band, code, drift, _, _ in deck.segments)
    step_ps = fastest * 1000 / STEPS_PER_PERIOD
    drifts = "drift " + " then ".join(dict.fromkeys(segment[2] for segment in deck.segments))
    return spice.fill(TEMPLATE.read_text(), {
        "TITLE": f"{deck.name}, {drifts}, {'whole' if deck.whole else 'merged'} dco",
        "INCLUDES": corner.includes().rstrip("\n"),
        "DCO": dco_text.rstrip("\n"),
        "VDD": vdd,
        "DCO_CALL": call,
        "SOURCES": "\n".join(lines),
        "HOLDS": "\n".join(writes + holds),
        "INITIAL": "\n".join(initial),
        "STEP": f"{step_ps:.2f}p",
        "STOP": f"{stop:.4f}n",
        "STOP_NS": f"{stop:.4f}",
        "WAVE": "wave.txt",
        "WATCH": "".join(f" v(xdco.{name}.state)" for name in deck.watched),
    })


# Plans

def curve_lines(level):
    # The preset ties split the array at its middle anyway, so a line there costs nothing
    # and lets the check count fine 24 on the curve decks' groups.
    return (0, level.units // 2, level.units)


def curve_decks(bands, level, whole, ends=None):
    return [Deck(f"curve_{band:03d}", [(band, 0, "mid", CURVE_BAND_SETTLE, CURVE_WINDOW),
                                       (band, level.units, "mid", CURVE_FINE_SETTLE, CURVE_WINDOW)],
                 CURVE_START, curve_lines(level), whole, ends=ends) for band in bands]


def gain_codes(level):
    return [code for step in osc.local_codes(level.units) for code in step]


def gain_deck(band, drifts, level, whole, measured=None):
    """Local steps at one band in one or two drift states. The deck writes the drift array
    once between the two, and counts the second state's codes in reverse, so the write
    happens at the last code of the first."""
    codes = gain_codes(level)
    segments = []
    for number, drift in enumerate(drifts):
        for index, code in enumerate(codes if number % 2 == 0 else codes[::-1]):
            settle = DRIFT_SETTLE if number and not index else GAIN_SETTLE
            segments.append((band, code, drift, settle, GAIN_WINDOW))
    target = drifts[-1] if len(drifts) > 1 else None
    return Deck(f"gain_{band:03d}_{drifts[-1]}", segments, GAIN_START, tuple(codes), whole, measured, target)


def check_decks(level, ends=None):
    segment = [(CHECK_BAND, CHECK_CODE, "mid", CHECK_START, CHECK_WINDOW)]
    return [Deck("check_whole", segment, 0, tuple(gain_codes(level)), True, ends=ends),
            Deck("check_gain_lines", segment, 0, tuple(gain_codes(level)), False, target=PLUS, ends=ends),
            Deck("check_curve_lines", segment, 0, curve_lines(level), False, ends=ends)]


def frequencies(deck, corner):
    data = spice.read_wrdata(corner.run_dir / deck.name / "wave.txt")
    if data.ndim != 2 or data.shape[1] < 3 + len(deck.watched):
        raise osc.OscError(f"{deck.name}/wave.txt lacks the supply current or latch state columns")
    t, v = data[:, 0], data[:, 1]
    for column, name in enumerate(deck.watched, 3):
        level = data[-1, column] / corner.vdd
        if abs(level - deck.written) > 0.1:
            raise osc.OscError(f"{deck.name}: drift group {name} ends at {level:.2f} vdd after its write, "
                               f"not at {deck.written}")
    found = []
    for (band, code, drift, _, cycles), (start, stop) in zip(deck.segments, deck.windows):
        if not osc.ring_runs(t, v, start * 1e-9, stop * 1e-9, STOPPED_SWING):
            found.append((band, code, drift, math.nan, math.nan))
            continue
        edges = osc.window_edges(t, v, start * 1e-9, stop * 1e-9, cycles)
        deck.creep.append(osc.period_creep_ppm(edges))
        frequency = cycles / (edges[-1] - edges[0])
        current = osc.cycle_mean(t, v, data[:, 2], edges[0], edges[-1])
        found.append((band, code, drift, frequency, -current * corner.vdd * 1e3))
    return found


def slow_band(deck, corner):
    """Swing over the last counted window of a deck, and the settling factor after its last code
    step, or after its start where the step's error sinks into the time grid's noise too soon."""
    data = spice.read_wrdata(corner.run_dir / deck.name / "wave.txt")
    t, v = data[:, 0], data[:, 1]
    start, stop = deck.windows[-1]
    swing = osc.differential_swing(t, v, start * 1e-9, stop * 1e-9)
    step = deck.starts[-1]
    if step:
        try:
            return swing, osc.settling_factor(t, v, (step + EDGE_NS) * 1e-9, t[-1]), f"the step at {step:.2f} ns"
        except osc.SettlingUnresolved as error:
            print(f"{deck.name}: {error}, so the settling is fitted from the deck's start", file=sys.stderr)
    end = step * 1e-9 if step else t[-1]
    return swing, osc.settling_factor(t, v, t[0], end), "the start"


def cost(deck, corner):
    """(time points, analysis seconds, peak MB) from a deck's log."""
    log = (corner.run_dir / deck.name / f"{deck.name}.log").read_text(errors="replace")
    found = []
    for pattern in (r"No\. of Data Rows\s*:\s*(\d+)", r"Total analysis time \(seconds\)\s*=\s*([\d.]+)",
                    r"Maximum ngspice program size\s*=\s*([\d.]+)\s*MB"):
        match = re.search(pattern, log)
        found.append(float(match.group(1)) if match else math.nan)
    return tuple(found)


def run(decks, corner, level, costs, workers=None):
    texts = [build(deck, corner, level) for deck in decks]
    jobs = [(text, deck.name, (), deck.whole) for text, deck in zip(texts, decks)]
    if workers is None:
        spice.run_many(jobs, corner.run_dir, workers=WORKERS)
    else:
        # a run made alone outside signoff, which may take the whole machine
        spice.run_many(jobs, corner.run_dir, workers=workers, share=1)
    for deck in decks:
        costs[deck.name] = cost(deck, corner)
    return {deck.name: frequencies(deck, corner) for deck in decks}


def stopped_codes(decks, results):
    """(deck, band, fine code) of every window in which the ring did not run."""
    return [(deck.name, band, code) for deck in decks
            for band, code, _, frequency, _ in results[deck.name] if not math.isfinite(frequency)]


def print_costs(costs):
    """Print each deck's cost and return the CPU-minutes of every ngspice run so far."""
    for name, (points, seconds, megabytes) in costs.items():
        print(f"{name}: {points:.0f} points, {seconds:.0f} s, {megabytes:.0f} MB", file=sys.stderr)
    return report.cpu_minutes()


def ring_stopped(stopped, results, costs, begin):
    """Print what the curve and check decks counted, and fail, because a ring that does not run
    leaves the reach and the screen undefined."""
    for name, found in results.items():
        for band, code, _, frequency, _ in found:
            if math.isfinite(frequency):
                print(f"{name}: band {band:3d}, fine {code:2d}: {frequency / 1e9:.5f} GHz", file=sys.stderr)
    for name, band, code in stopped:
        print(f"{name}: band {band:3d}, fine {code:2d}: the ring does not run", file=sys.stderr)
    cpu_minutes = print_costs(costs)
    print(f"osc bench failed: the ring does not run at {len(stopped)} codes with the band channel simulated; "
          f"{(time.monotonic() - begin) / 60:.1f} minutes, {cpu_minutes:.1f} CPU-minutes", file=sys.stderr)
    figure("rings_stopped", len(stopped))
    figure("cpu_minutes", cpu_minutes)
    return 1


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--all", action="store_true",
                        help="every band in the curve, local gains at every quarter end and drift state")
    parser.add_argument("--workers", type=int, metavar="N",
                        help="decks at a time for a run made alone outside signoff (default 2, within a "
                             "third of the machine); TXPLL_WORKERS still caps it")
    args = parser.parse_args(argv)
    if args.workers is not None and args.workers < 1:
        parser.error("--workers must be at least 1")

    begin = time.monotonic()
    try:
        corner = spice.Corner.from_env()
        level = read_level(corner)
        whole = corner.seed is not None
        bands_total = 1 << level.bands
        bands = list(range(bands_total)) if args.all else osc.ci_bands()
        ends = osc.quarter_ends(bands_total)

        # band channel
        # The kit's cards are quasi-static and leave out the channel of a long gate capacitor,
        # so each deck runs the band array's form at its band from the run folder's netlist.
        corner, leaves, on = channel.channel_corner(corner, {*bands, *ends, CHECK_BAND}, level.bands)
        level = replace(level, leaves=leaves, channel=True)
        devices = sorted({device for device, _ in channel.gate_capacitors(leaves).values()})
        print(f"reach, gain and check decks simulate the channel: {channel.SWITCH} on the band_array gate "
              f"capacitors ({', '.join(devices)}) that are on at the deck's band, {len(on[0])} lines at band 0 "
              f"and {len(on[bands_total - 1])} at band {bands_total - 1}", file=sys.stderr)

        # curve and check
        # The first and last band go first, and their periods size every other deck. The
        # whole-dco check then leads, because it is the longest deck before the screen.
        edges = curve_decks([bands[0], bands[-1]], level, whole)
        costs = {}
        results = run(edges, corner, level, costs, args.workers)
        stopped = stopped_codes(edges, results)
        if stopped:
            return ring_stopped(stopped, results, costs, begin)
        periods = tuple(1e9 / results[deck.name][0][3] for deck in edges)
        slow_swing, slow_settle, settle_from = slow_band(edges[-1], corner)
        rest = ([] if whole else check_decks(level, periods)) + curve_decks(bands[1:-1], level, whole, periods)
        results.update(run(rest, corner, level, costs, args.workers))
        first = edges + rest
        stopped = stopped_codes(first, results)
        if stopped:
            return ring_stopped(stopped, results, costs, begin)
        check = None
        if not whole:
            reference = results["check_whole"][0][3]
            check = {name: (results[name][0][3] / reference - 1) * 1e6
                     for name in ("check_gain_lines", "check_curve_lines")}
            print(f"whole dco at band {CHECK_BAND}, fine {CHECK_CODE}: {reference / 1e9:.7f} GHz, merged "
                  + ", ".join(f"{name} {ppm:+.1f} ppm" for name, ppm in check.items()), file=sys.stderr)

        found = {}
        for deck in first:
            if deck.name.startswith("curve_"):
                for band, code, _, frequency, power in results[deck.name]:
                    found[(band, code)] = (frequency, power)
        f_fine0 = [found[(band, 0)][0] for band in bands]
        f_fine48 = [found[(band, level.units)][0] for band in bands]
        osc.write_curve(corner.run_dir / "band_curve.csv", bands, f_fine0, f_fine48)
        summary = osc.summarise(f_fine0, f_fine48, bands)
        nearest = min(found.items(), key=lambda item: abs(item[1][0] / 1e9 - POWER_GHZ))
        (power_band, power_code), (power_hz, core_mw) = nearest
        if not (math.isfinite(core_mw) and core_mw > 0):
            raise osc.OscError(f"core supply power {core_mw} mW is not a positive number")

        # local gains
        # Cells set add capacitance and lower the gain, cells cleared raise it, so the lowest
        # band goes on to +13 and the highest to -13 in the same deck.
        if args.all:
            plan = [(band, drifts) for band in ends for drifts in (("mid", PLUS), (MINUS,))]
        else:
            low_bands, high_bands = osc.screen(bands, f_fine0, f_fine48, ends, near_pct=SCREEN_TIE_PCT)
            plan = [(band, ("mid", PLUS)) for band in low_bands]
            plan += [(band, (MINUS,) if band in low_bands else ("mid", MINUS)) for band in high_bands]
        gain_decks = [gain_deck(band, drifts, level, whole, (found[(band, 0)][0], found[(band, level.units)][0]))
                      for band, drifts in plan]
        measured = run(gain_decks, corner, level, costs, args.workers)
        gains = []
        for deck in gain_decks:
            for drift in dict.fromkeys(segment[2] for segment in deck.segments):
                frequencies_by_code = {code: frequency for _, code, state, frequency, _ in measured[deck.name]
                                       if state == drift}
                gains += osc.local_gains(deck.segments[0][0], drift, frequencies_by_code, level.units)
        osc.write_gains(corner.run_dir / "local_gain.csv", gains)
    except (spice.SpiceError, osc.OscError, merge.MergeError, channel.ChannelError, ValueError, OSError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        return 1
    minutes = (time.monotonic() - begin) / 60

    mean_gains = osc.fine_gain_ppm(np.array(f_fine0), np.array(f_fine48))
    for band, low, high, gain in zip(bands, f_fine0, f_fine48, mean_gains):
        print(f"band {band:3d}: {low / 1e9:.5f} GHz at fine 0, {high / 1e9:.5f} GHz at fine {level.units}, "
              f"{gain:.1f} ppm a unit on average", file=sys.stderr)
    for gain in gains:
        print(f"band {gain.band:3d}, drift {gain.drift:6s}: fine {gain.code:2d} to {gain.code + 1:2d} "
              f"{gain.ppm:.1f} ppm", file=sys.stderr)
    print(f"band {bands[-1]}, fine {level.units}: {slow_swing * 1e3:.1f} mV peak to peak across the outputs, "
          f"period error falling to {slow_settle:.3f} of itself a cycle after {settle_from}", file=sys.stderr)
    print(f"core power {core_mw:.3f} mW at band {power_band}, fine {power_code} ({power_hz / 1e9:.4f} GHz)",
          file=sys.stderr)
    for kind in ("curve", "gain"):
        creep = [value for deck in first + gain_decks if deck.name.startswith(kind) for value in deck.creep]
        print(f"{kind} windows: the period moves by {max(creep, key=abs):+.0f} ppm at most from the first "
              "half of a window to the second", file=sys.stderr)
    cpu_minutes = print_costs(costs)
    print(f"dco form: {'whole (mismatch sample)' if whole else 'merged, checked against the whole dco'}; "
          f"{minutes:.1f} minutes, {cpu_minutes:.1f} CPU-minutes", file=sys.stderr)

    failed = False
    if check is not None:
        worst = max(check.values(), key=abs)
        figure("merge_check_ppm", worst)
        if abs(worst) > CHECK_PPM:
            print(f"osc bench failed: a merged dco runs {worst:+.1f} ppm from the whole dco, "
                  f"more than {CHECK_PPM:g} ppm", file=sys.stderr)
            failed = True

    figure("fmin_ghz", summary.fmin_ghz)
    figure("fmax_ghz", summary.fmax_ghz)
    figure("overlap_min_steps", summary.overlap_min_steps)
    lowest, highest = osc.gain_extremes(gains)
    figure("fine_ppm_min", lowest.ppm)
    figure("fine_ppm_max", highest.ppm)
    for drift in DRIFT_NAMES:
        subset = [gain for gain in gains if gain.drift == drift]
        if subset:
            low, high = osc.gain_extremes(subset)
            figure(f"fine_ppm_min_{drift}", low.ppm)
            figure(f"fine_ppm_max_{drift}", high.ppm)
    figure("fine_mean_ppm_min", summary.fine_ppm_min)
    figure("fine_mean_ppm_max", summary.fine_ppm_max)
    figure("core_mw", core_mw)
    figure("slow_swing_mv", slow_swing * 1e3)
    figure("slow_settle_factor", slow_settle)
    figure("f_band0_ghz", f_fine0[0] / 1e9)
    figure("band_step_max_pct", summary.band_step_max_pct)
    figure("cpu_minutes", cpu_minutes)
    print(f"worst overlap after band {summary.overlap_worst_band}; lowest local gain at band {lowest.band}, "
          f"drift {lowest.drift}, fine {lowest.code}; highest at band {highest.band}, drift {highest.drift}, "
          f"fine {highest.code}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
