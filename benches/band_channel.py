"""Channel resistance of the band devices: split band arrays against the drawn one, on merged dco decks."""

from __future__ import annotations

import argparse
import csv
import dataclasses
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from txpll import merge, osc, scripts, spice
from txpll.report import cpu_minutes, figure

OSC_BENCH = Path(__file__).with_name("osc.py")
BAND_CELL = "band_array"
KIT_NFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")

# A form cuts every gate capacitor into `pieces` devices in parallel, the longest to its
# length over pieces, which is a change of layout. It then cuts each piece of a device that
# is on at the deck's band into `segments`, in series to simulate its channel, or side by side
# with both ends on the drive line as the control that has the same short devices without
# the channel between them. Devices that are off have no channel, and splitting them only
# adds the overlap of the inner ends on floating nodes, so they stay whole.
FORMS = {
    "drawn": (1, 1, True),
    "series_2": (1, 2, True),
    "series_4": (1, 4, True),
    "series_8": (1, 8, True),
    "control_2": (1, 2, False),
    "control_4": (1, 4, False),
    "control_8": (1, 8, False),
    "cap19": (2, 1, True),
    "cap19_series_2": (2, 2, True),
    "cap19_control_2": (2, 2, False),
    "cap095": (4, 1, True),
    "cap095_series_2": (4, 2, True),
    "cap095_control_2": (4, 2, False),
}
SPLIT = "series_4"
CONTROL = "control_4"
CONVERGENCE = (("series_2", "control_2"), ("series_4", "control_4"), ("series_8", "control_8"))
CAPS = {"cap19": ("cap19_series_2", "cap19_control_2"), "cap095": ("cap095_series_2", "cap095_control_2")}

# (band, fine codes in order, forms) at each corner. The first entry gives the main figures
# at fine 24, and the others the reach codes of range_low (band 255, fine 48) and
# range_high (band 0, fine 0). Every band device is off at band 0, so only the capped
# arrays differ from the drawn one there.
CAPPED = ("cap19", "cap19_series_2", "cap19_control_2", "cap095", "cap095_series_2", "cap095_control_2")
PLAN = {
    "ss": [(80, (24,), tuple(FORMS)),
           (255, (48,), ("drawn", SPLIT, CONTROL, *CAPPED)),
           (0, (0,), ("drawn", "cap19", "cap095"))],
    "ff": [(255, (24, 48), ("drawn", SPLIT, CONTROL, *CAPPED))],
    "tt": [(80, (24,), ("drawn", SPLIT, CONTROL)),
           (255, (24, 48), ("drawn", SPLIT, CONTROL))],
}
MAIN_CODE = 24
LINE_CODES = (0, 24, 48)

# A ring whose differential swing stays under this in its window did not start, and one
# whose swing ends the window under DECAY of its start is dying out.
START_SWING = 0.1
DECAY = 0.9
EDGE_CYCLES = 5

COLUMNS = ("band", "code", "form", "frequency_hz", "swing_mv", "swing_start_mv", "swing_end_mv",
           "started", "points", "seconds", "megabytes")


class ChannelError(ValueError):
    pass


def load_osc_bench():
    return scripts.load(OSC_BENCH, "osc_bench")


# Derived band arrays

def _device(line):
    words = line.split()
    positional = [word for word in words if "=" not in word]
    parameters = {}
    order = []
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
            order.append(key.lower())
    return positional[0], positional[1:-1], positional[-1], parameters, order


def is_gate_capacitor(line):
    """A thin-oxide kit nfet with drain and source on one net, the way the band cells use it."""
    if line[0].lower() != "x":
        return False
    _, nets, cell, _, _ = _device(line)
    return cell.lower() in KIT_NFETS and len(nets) == 4 and nets[0] == nets[2]


def gate_lengths(netlist, cell=BAND_CELL):
    found = merge.subckts(netlist)
    if cell.lower() not in found:
        raise ChannelError(f"the netlist has no subcircuit {cell}")
    lengths = [merge.spice_number(_device(line)[3]["l"]) for line in found[cell.lower()][1]
               if is_gate_capacitor(line)]
    if not lengths:
        raise ChannelError(f"{cell} holds no gate capacitor")
    return lengths


def cut(length, piece_um, segment_um):
    """(pieces, segments) of a device: pieces no longer than piece_um, segments near segment_um."""
    pieces = max(1, math.ceil(length / piece_um - 1e-6))
    segments = max(1, round(length / pieces / segment_um))
    return pieces, segments


def split_device(line, pieces, segments, series=True):
    name, nets, cell, parameters, order = _device(line)
    drain, gate, _, bulk = nets
    length = merge.spice_number(parameters["l"]) / pieces / segments
    lines = []
    for piece in range(pieces):
        for segment in range(segments):
            first, last = segment == 0, segment == segments - 1
            left = drain if first or not series else f"{name}_{piece}_n{segment}"
            right = drain if last or not series else f"{name}_{piece}_n{segment + 1}"
            values = dict(parameters, l=f"{length:.6g}")
            # An inner end lies in the channel, so it has no diffusion area, perimeter or squares.
            if not first:
                values.update(ad="0", pd="0", nrd="0")
            if not last:
                values.update(**{"as": "0", "ps": "0", "nrs": "0"})
            keys = order + [key for key in values if key not in order]
            words = [f"{name}_{piece}_{segment}", left, gate, right, bulk, cell]
            lines.append(" ".join(words + [f"{key}={values[key]}" for key in keys]))
    return lines


def drive_on(net, band, bits=8):
    """Whether a drive line is low (its cells on) at a band code: drv_k follows band bit k and
    drv_tn is on from the n-th code of band[7:6]."""
    binary = re.fullmatch(r"drv_(\d+)", net)
    if binary:
        return bool(band >> int(binary.group(1)) & 1)
    unary = re.fullmatch(r"drv_t(\d+)", net)
    if unary:
        return band >> (bits - 2) >= int(unary.group(1))
    raise ChannelError(f"gate capacitors on {net} follow no band bit")


def form_cell(form, band):
    return BAND_CELL if form == "drawn" else f"{BAND_CELL}_{form}_b{band}"


def band_form(netlist, form, band, cell=BAND_CELL):
    """Subcircuit text of the band array in one form at one band code, derived from the
    netlist's own cell."""
    if form not in FORMS:
        raise ChannelError(f"unknown form {form!r}")
    pieces, segments, series = FORMS[form]
    longest = max(gate_lengths(netlist, cell))
    piece_um = longest / pieces
    segment_um = piece_um / segments
    ports, body = merge.subckts(netlist)[cell.lower()]
    name = form_cell(form, band)
    out = [f".subckt {name} {' '.join(ports)}"]
    for line in body:
        if is_gate_capacitor(line):
            _, nets, _, parameters, _ = _device(line)
            length = merge.spice_number(parameters["l"])
            count, parts = cut(length, piece_um, segment_um)
            out += split_device(line, count, parts if drive_on(nets[0], band) else 1, series)
        else:
            out.append(line)
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def with_band_cell(level_text, cell):
    """The dco level with every band array call taken to another cell."""
    out, count = [], 0
    for line in spice.joined_lines(level_text):
        words = line.split()
        positional = [word for word in words if "=" not in word]
        if words and words[0].lower().startswith("x") and positional[-1].lower() == BAND_CELL:
            words[words.index(positional[-1])] = cell
            count += 1
        out.append(" ".join(words))
    if count == 0:
        raise ChannelError(f"the dco calls no {BAND_CELL}")
    return "\n".join(out) + "\n"


# Measures

@dataclasses.dataclass
class Result:
    band: int
    code: int
    form: str
    frequency: float
    swing: float
    swing_start: float
    swing_end: float
    started: bool


def cycle_swings(t, v, edges):
    """Peak-to-peak of v in each period between consecutive edges."""
    swings = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = v[(t >= start) & (t <= stop)]
        swings.append(inside.max() - inside.min())
    return np.array(swings)


def window_result(t, v, window, cycles, band, code, form):
    start, stop = window
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise ChannelError(f"{form}, band {band}, fine {code}: the window holds no samples")
    if np.ptp(v[inside]) < START_SWING:
        return Result(band, code, form, math.nan, float(np.ptp(v[inside])), math.nan, math.nan, False)
    # a running ring that misses its window is a timing fault of the deck, so this raises
    edges = osc.window_edges(t, v, start, stop, cycles)
    swings = cycle_swings(t, v, edges)
    first, last = swings[:EDGE_CYCLES].mean(), swings[-EDGE_CYCLES:].mean()
    return Result(band, code, form, cycles / (edges[-1] - edges[0]), float(swings.mean()),
                  float(first), float(last), bool(last >= DECAY * first))


def ppm(frequency, reference):
    return (frequency / reference - 1) * 1e6


def convergence_ratio(f_drawn, frequencies):
    """Move of the last split over that of the first, for splits in increasing order."""
    first = frequencies[-2] - f_drawn
    if first == 0:
        raise ChannelError("the first split did not move the frequency")
    return abs(frequencies[-1] - frequencies[-2]) / abs(first)


# Runs

def decks(corner, bench, level, netlist_path):
    plan = PLAN.get(corner.name)
    if plan is None:
        raise ChannelError(f"no plan for corner {corner.name}; plans exist for {', '.join(PLAN)}")
    form_corner = dataclasses.replace(corner, netlist=netlist_path)
    found = []
    for band, codes, forms in plan:
        for form in forms:
            cell = form_cell(form, band)
            form_level = dataclasses.replace(level, text=with_band_cell(level.text, cell),
                                             leaves=netlist_path.read_text())
            segments = [(band, code, "mid", bench.GAIN_SETTLE, bench.GAIN_WINDOW) for code in codes]
            deck = bench.Deck(name=f"b{band:03d}_{form}", segments=segments, start=bench.GAIN_START,
                              line_codes=LINE_CODES, whole=False)
            found.append((deck, form, form_corner, form_level))
    return found


def measure_deck(deck, form, corner):
    data = spice.read_wrdata(corner.run_dir / deck.name / "wave.txt")
    t, v = data[:, 0], data[:, 1]
    return [window_result(t, v, (start * 1e-9, stop * 1e-9), cycles, band, code, form)
            for (band, code, _, _, cycles), (start, stop) in zip(deck.segments, deck.windows)]


def write_results(path, results, costs):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for result in results:
            points, seconds, megabytes = costs[f"b{result.band:03d}_{result.form}"]
            writer.writerow([result.band, result.code, result.form, f"{result.frequency:.9e}",
                             f"{result.swing * 1e3:.2f}", f"{result.swing_start * 1e3:.2f}",
                             f"{result.swing_end * 1e3:.2f}", int(result.started),
                             f"{points:.0f}", f"{seconds:.0f}", f"{megabytes:.0f}"])


def report(corner, results):
    """Print the figures, and return 1 if a ring did not start."""
    table = {(result.band, result.code, result.form): result for result in results}
    stopped = sorted({(result.band, result.form) for result in results if not result.started})
    figure("rings_stopped", len(stopped))
    for band, form in stopped:
        print(f"band {band}, {form}: the ring did not run", file=sys.stderr)

    def frequency(band, code, form):
        result = table[(band, code, form)]
        return result.frequency if result.started else math.nan

    def shift(band, code, form, reference):
        value = ppm(frequency(band, code, form), frequency(band, code, reference))
        return value if math.isfinite(value) else None

    def swing(band, code, form, reference):
        return (table[(band, code, form)].swing - table[(band, code, reference)].swing) * 1e3

    def show(name, value):
        if value is not None and math.isfinite(value):
            figure(name, value)

    band, _, forms = PLAN[corner.name][0]
    code = MAIN_CODE
    show("drawn_ghz", frequency(band, code, "drawn") / 1e9)
    show("drawn_swing_mv", table[(band, code, "drawn")].swing * 1e3)
    show("split_ppm", shift(band, code, SPLIT, "drawn"))
    show("split_swing_mv", swing(band, code, SPLIT, "drawn"))
    if CONTROL in forms:
        show("channel_ppm", shift(band, code, SPLIT, CONTROL))
        show("channel_swing_mv", swing(band, code, SPLIT, CONTROL))
        show("segment_model_ppm", shift(band, code, CONTROL, "drawn"))
    for unsplit, (split, control) in CAPS.items():
        if all(form in forms for form in (unsplit, split, control)):
            show(f"{unsplit}_ppm", shift(band, code, split, "drawn"))
            show(f"{unsplit}_swing_mv", swing(band, code, split, "drawn"))
            show(f"{unsplit}_channel_ppm", shift(band, code, split, control))
            show(f"{unsplit}_layout_ppm", shift(band, code, unsplit, "drawn"))
    if all(form in forms for pair in CONVERGENCE for form in pair):
        series = [frequency(band, code, split) for split, _ in CONVERGENCE]
        channel = [shift(band, code, split, control) for split, control in CONVERGENCE]
        if all(math.isfinite(value) for value in series) and None not in channel:
            for (split, _), value in zip(CONVERGENCE, channel):
                show(f"channel_ppm_{split}", value)
            show("convergence_ratio", convergence_ratio(frequency(band, code, "drawn"), series[1:]))
            show("channel_convergence_ratio", convergence_ratio(0.0, channel[1:]))

    # reach codes
    for band, codes, forms in PLAN[corner.name]:
        for code in codes:
            if code == MAIN_CODE:
                continue
            stem = f"reach_b{band}_f{code}"
            show(f"{stem}_ghz", frequency(band, code, "drawn") / 1e9)
            if SPLIT in forms:
                show(f"{stem}_split_ghz", frequency(band, code, SPLIT) / 1e9)
                show(f"{stem}_split_swing_mv", swing(band, code, SPLIT, "drawn"))
            if CONTROL in forms:
                show(f"{stem}_channel_ppm", shift(band, code, SPLIT, CONTROL))
            for unsplit, (split, control) in CAPS.items():
                form = split if split in forms else unsplit
                if form in forms:
                    show(f"{stem}_{unsplit}_ghz", frequency(band, code, form) / 1e9)
                if split in forms and control in forms:
                    show(f"{stem}_{unsplit}_channel_ppm", shift(band, code, split, control))
    return 1 if stopped else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    begin = time.monotonic()
    costs = {}
    try:
        corner = spice.Corner.from_env()
        bench = load_osc_bench()
        level = bench.read_level(corner)
        netlist = corner.netlist.read_text(errors="replace")

        # every form of the array beside the netlist's own cells
        corner.run_dir.mkdir(parents=True, exist_ok=True)
        netlist_path = corner.run_dir / "cells_band_forms.spice"
        if corner.name not in PLAN:
            raise ChannelError(f"no plan for corner {corner.name}; plans exist for {', '.join(PLAN)}")
        forms = [band_form(netlist, form, band) for band, _, names in PLAN[corner.name]
                 for form in names if form != "drawn"]
        netlist_path.write_text(netlist + "\n" + "".join(forms))

        plan = decks(corner, bench, level, netlist_path)
        jobs = [(bench.build(deck, form_corner, form_level), deck.name, (), False)
                for deck, _, form_corner, form_level in plan]
        spice.run_many(jobs, corner.run_dir)
        results = []
        for deck, form, form_corner, _ in plan:
            costs[deck.name] = bench.cost(deck, form_corner)
            results += measure_deck(deck, form, form_corner)
        write_results(corner.run_dir / "band_channel.csv", results, costs)
    except (spice.SpiceError, osc.OscError, merge.MergeError, ChannelError, ValueError, OSError) as error:
        print(f"band channel bench failed: {error}", file=sys.stderr)
        return 1

    for result in results:
        state = "runs" if result.started else "does not run"
        print(f"band {result.band:3d}, fine {result.code:2d}, {result.form:16s}: "
              f"{result.frequency / 1e9:.7f} GHz, swing {result.swing * 1e3:.1f} mV "
              f"({result.swing_start * 1e3:.1f} to {result.swing_end * 1e3:.1f}), {state}", file=sys.stderr)
    for name, (points, seconds, megabytes) in costs.items():
        print(f"{name}: {points:.0f} points, {seconds:.0f} s, {megabytes:.0f} MB", file=sys.stderr)
    spent = cpu_minutes()
    print(f"{(time.monotonic() - begin) / 60:.1f} minutes, {spent:.1f} CPU-minutes", file=sys.stderr)

    status = report(corner, results)
    figure("cpu_minutes", spent)
    return status


if __name__ == "__main__":
    sys.exit(main())
