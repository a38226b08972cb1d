"""Band-curve and local fine-gain reductions for the oscillator bench."""

from __future__ import annotations

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from txpll import core, measure, merge, spice

FINE_UNITS = 48
CSV_COLUMNS = ("band", "f_fine0_hz", "f_fine48_hz")


class OscError(ValueError):
    pass


class SettlingUnresolved(OscError):
    """Too few periods stand clear of the time grid's noise for a settling fit."""


def _frequencies(name, values) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise OscError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise OscError(f"{name} must be a non-empty list of frequencies")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise OscError(f"{name} holds a frequency that is not a positive number")
    return array


def _curve(f_fine0, f_fine48):
    low = _frequencies("fine 0 frequencies", f_fine0)
    high = _frequencies("fine 48 frequencies", f_fine48)
    if low.size != high.size:
        raise OscError(f"{low.size} bands at fine 0 but {high.size} at fine 48")
    return low, high


def ci_bands():
    """Bands where the band curve's figures have their extremes: both ends of every band[7:6]
    quarter, and both sides of the band[5] and band[4] carries in quarter 0.

    Each quarter has about one band step more overlap than the one before, so the carries of
    quarters 1 to 3 can't hold the smallest overlap."""
    bands = {0, 15, 16, 31, 32, 47, 48}
    for quarter in range(4):
        bands |= {64 * quarter, 64 * quarter + 63}
    return sorted(bands)


def fine_gain_ppm(f_fine0, f_fine48, units=FINE_UNITS):
    """Gain of one fine unit in ppm, positive when the code lowers the frequency."""
    low, high = _curve(np.atleast_1d(f_fine0), np.atleast_1d(f_fine48))
    gain = ((low / high) ** (1.0 / units) - 1.0) * 1e6
    return float(gain[0]) if np.ndim(f_fine0) == 0 else gain


def band_steps(f_fine0, f_fine48) -> np.ndarray:
    """Frequency drop from band b to b + 1 at the same fine code, averaged over the two codes."""
    low, high = _curve(f_fine0, f_fine48)
    if low.size < 2:
        raise OscError("a band step needs at least two bands")
    return 0.5 * ((low[:-1] - low[1:]) + (high[:-1] - high[1:]))


def overlaps(f_fine0, f_fine48) -> np.ndarray:
    """Overlap of the fine ranges of bands b and b + 1, in band steps. A gap is negative."""
    low, high = _curve(f_fine0, f_fine48)
    steps = band_steps(low, high)
    falling = np.flatnonzero(steps <= 0)
    if falling.size:
        band = int(falling[0])
        raise OscError(f"band {band + 1} is not slower than band {band}, so the band step is undefined")

    top = np.maximum(low, high)
    bottom = np.minimum(low, high)
    shared = np.minimum(top[:-1], top[1:]) - np.maximum(bottom[:-1], bottom[1:])
    return shared / steps


def _band_codes(bands, count) -> np.ndarray:
    try:
        codes = np.asarray(bands)
    except (TypeError, ValueError):
        raise OscError("band codes are not integers") from None
    if codes.ndim != 1 or codes.size != count:
        raise OscError(f"{codes.size} band codes for {count} bands")
    if codes.dtype.kind not in "iu":
        raise OscError("band codes are not integers")
    if np.any(np.diff(codes) <= 0):
        raise OscError("band codes must be strictly increasing")
    return codes.astype(int)


def pair_overlaps(bands, f_fine0, f_fine48):
    """Overlaps of every measured adjacent pair (b, b + 1), as (first bands, overlaps in band steps)."""
    low, high = _curve(f_fine0, f_fine48)
    codes = _band_codes(bands, low.size)
    first = np.flatnonzero(np.diff(codes) == 1)
    if first.size == 0:
        raise OscError("no two adjacent band codes were measured, so no overlap can be found")
    found = []
    for index in first:
        pair = slice(index, index + 2)
        try:
            found.append(overlaps(low[pair], high[pair])[0])
        except OscError:
            raise OscError(f"band {codes[index] + 1} is not slower than band {codes[index]}, "
                           "so the band step is undefined") from None
    return codes[first], np.array(found)


@dataclass(frozen=True)
class Summary:
    fmin_ghz: float
    fmax_ghz: float
    overlap_min_steps: float
    overlap_worst_band: int
    fine_ppm_min: float
    fine_ppm_min_band: int
    fine_ppm_max: float
    fine_ppm_max_band: int
    band_step_max_pct: float


def summarise(f_fine0, f_fine48, bands=None) -> Summary:
    """Reach, fine gain and overlap of a band curve. Without band codes the bands are 0, 1, 2 and so on."""
    low, high = _curve(f_fine0, f_fine48)
    codes = np.arange(low.size) if bands is None else _band_codes(bands, low.size)
    gain = fine_gain_ppm(low, high)
    pair_bands, overlap = pair_overlaps(codes, low, high)
    first = np.searchsorted(codes, pair_bands)
    steps = 0.5 * ((low[first] - low[first + 1]) + (high[first] - high[first + 1]))
    step_pct = steps / (0.5 * (low[first] + high[first])) * 100
    both = np.concatenate([low, high])
    return Summary(
        fmin_ghz=float(both.min() / 1e9),
        fmax_ghz=float(both.max() / 1e9),
        overlap_min_steps=float(overlap.min()),
        overlap_worst_band=int(pair_bands[np.argmin(overlap)]),
        fine_ppm_min=float(gain.min()),
        fine_ppm_min_band=int(codes[np.argmin(gain)]),
        fine_ppm_max=float(gain.max()),
        fine_ppm_max_band=int(codes[np.argmax(gain)]),
        band_step_max_pct=float(step_pct.max()),
    )


def window_frequencies(t, v, windows, min_periods=1) -> np.ndarray:
    """Frequency from the rising zero crossings of a differential signal inside each (start, stop) window."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = measure.crossings(t, v, 0.0, "rise")
    found = []
    for number, (start, stop) in enumerate(windows):
        if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
            raise OscError(f"window {number} ({start}, {stop}) is not an interval")
        if stop > t[-1] or start < t[0]:
            raise OscError(f"window {number} ({start:.4g}, {stop:.4g}) lies outside the waveform")
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < min_periods + 1:
            raise OscError(
                f"window {number} ({start:.4g}, {stop:.4g}) holds {inside.size} rising crossings, "
                f"fewer than the {min_periods + 1} needed")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(found)


def ring_runs(t, v, start, stop, swing) -> bool:
    """Whether v swings by at least swing peak to peak inside (start, stop)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise OscError(f"({start:.4g}, {stop:.4g}) holds no samples")
    if not np.all(np.isfinite(v[inside])):
        raise OscError("the ring's signal holds a value that is not finite")
    return bool(np.ptp(v[inside]) >= swing)


def window_edges(t, v, start, stop, cycles) -> np.ndarray:
    """The first cycles + 1 rising zero crossings at or after start, all before stop."""
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise OscError(f"cycles must be a positive integer, got {cycles!r}")
    t = np.asarray(t, dtype=float)
    if not (math.isfinite(start) and math.isfinite(stop) and t[0] <= start < stop <= t[-1]):
        raise OscError(f"window ({start:.4g}, {stop:.4g}) lies outside the waveform")
    edges = measure.crossings(t, np.asarray(v, dtype=float), 0.0, "rise")
    inside = edges[edges >= start][:cycles + 1]
    if inside.size < cycles + 1 or inside[-1] > stop:
        raise OscError(f"({start:.4g}, {stop:.4g}) holds fewer than {cycles} whole periods")
    return inside


def period_creep_ppm(edges) -> float:
    """How far the mean period of the last half of a window lies from that of the first half, in ppm."""
    periods = np.diff(np.asarray(edges, dtype=float))
    if periods.size < 2 or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise OscError("a period creep needs at least three rising crossings in increasing order")
    half = periods.size // 2
    return float((periods[-half:].mean() / periods[:half].mean() - 1) * 1e6)


def cycle_mean(t, v, y, start, stop) -> float:
    """Mean of y over the whole periods of v (rising zero crossings) that lie inside (start, stop)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    y = np.asarray(y, dtype=float)
    if y.shape != t.shape:
        raise OscError(f"{y.size} samples to average against {t.size} time points")
    if not np.all(np.isfinite(y)):
        raise OscError("the signal to average holds a value that is not finite")
    edges = measure.crossings(t, v, 0.0, "rise")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise OscError(f"({start:.4g}, {stop:.4g}) holds {inside.size} rising crossings, fewer than one period")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))])
    first, last = np.interp([inside[0], inside[-1]], t, area)
    return float((last - first) / (inside[-1] - inside[0]))


def write_curve(path, bands, f_fine0, f_fine48) -> None:
    low, high = _curve(f_fine0, f_fine48)
    bands = [int(band) for band in bands]
    if len(bands) != low.size:
        raise OscError(f"{len(bands)} band codes for {low.size} bands")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for band, f0, f48 in zip(bands, low, high):
            writer.writerow([band, f"{f0:.9e}", f"{f48:.9e}"])


def read_curve(path):
    """(bands, f_fine0, f_fine48) from a band-curve CSV."""
    path = Path(path)
    if not path.is_file():
        raise OscError(f"band curve {path} does not exist")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != CSV_COLUMNS:
        raise OscError(f"{path} does not start with the header {','.join(CSV_COLUMNS)}")
    bands, low, high = [], [], []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 3:
            raise OscError(f"{path} line {number} has {len(row)} fields, expected 3")
        try:
            bands.append(int(row[0]))
            low.append(float(row[1]))
            high.append(float(row[2]))
        except ValueError:
            raise OscError(f"{path} line {number} is not numeric: {row}") from None
    if not bands:
        raise OscError(f"{path} holds no bands")
    low, high = _curve(low, high)
    return np.array(bands), low, high


# Local gain

def local_codes(units=FINE_UNITS):
    """Fine codes of the local steps: one unit up from 0, a quarter, half and three quarters
    of the array, and the last unit (47 to 48 for 48 units)."""
    if isinstance(units, bool) or not isinstance(units, int) or units < 4:
        raise OscError(f"a fine array of {units!r} units has no quarter points")
    starts = [0, units // 4, units // 2, 3 * units // 4, units - 1]
    return [(start, start + 1) for start in starts]


def line_groups(codes, units=FINE_UNITS):
    """Fine units that can share one control line, as (first, last) ranges.

    Unit k is on when the code exceeds k, so every code's set of units is a union of these
    ranges when the ranges break at every code used.
    """
    cuts = set()
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= units:
            raise OscError(f"fine code {code!r} lies outside 0 to {units}")
        if 0 < code < units:
            cuts.add(int(code))
    edges = [0, *sorted(cuts), units]
    return [(first, last - 1) for first, last in zip(edges[:-1], edges[1:])]


def local_gain_ppm(f_before, f_after):
    """Gain of one unit step in ppm, positive when the higher code lowers the frequency."""
    before = _frequencies("frequency before the step", np.atleast_1d(f_before))
    after = _frequencies("frequency after the step", np.atleast_1d(f_after))
    if before.size != after.size:
        raise OscError(f"{before.size} frequencies before the steps but {after.size} after")
    gain = (before / after - 1.0) * 1e6
    return float(gain[0]) if np.ndim(f_before) == 0 else gain


@dataclass(frozen=True)
class LocalGain:
    band: int
    drift: str
    code: int
    ppm: float


def local_gains(band, drift, frequencies, units=FINE_UNITS):
    """Local gains of one band and drift state from {fine code: frequency}."""
    found = []
    for before, after in local_codes(units):
        if before not in frequencies or after not in frequencies:
            raise OscError(f"band {band}, drift {drift}: fine {before} or {after} was not measured")
        found.append(LocalGain(int(band), drift, before,
                               local_gain_ppm(frequencies[before], frequencies[after])))
    return found


def gain_extremes(gains):
    """(lowest, highest) LocalGain of a list."""
    gains = list(gains)
    if not gains:
        raise OscError("no local gain was measured")
    if not all(math.isfinite(gain.ppm) for gain in gains):
        raise OscError("a local gain is not a number")
    return min(gains, key=lambda gain: gain.ppm), max(gains, key=lambda gain: gain.ppm)


def quarter_ends(bands=256, quarters=4):
    """First and last band of every band[7:6] quarter."""
    size = bands // quarters
    return sorted({size * quarter for quarter in range(quarters)}
                  | {size * quarter + size - 1 for quarter in range(quarters)})


def screen(bands, f_fine0, f_fine48, candidates, near_pct=3.0):
    """Bands among the candidates with the lowest and the highest mean gain over the array.

    A candidate whose mean gain lies within near_pct of the extreme is kept as well, because
    the local gain can differ from the mean by a few percent. Returns (low bands, high bands).
    """
    low, high = _curve(f_fine0, f_fine48)
    codes = _band_codes(bands, low.size)
    gain = fine_gain_ppm(low, high)
    index = {int(band): number for number, band in enumerate(codes)}
    missing = [band for band in candidates if band not in index]
    if missing:
        raise OscError(f"the curve lacks the candidate bands {missing}")
    means = {band: float(gain[index[band]]) for band in candidates}
    lowest = min(means.values())
    highest = max(means.values())
    low_bands = sorted(band for band, value in means.items() if value <= lowest * (1 + near_pct / 100))
    high_bands = sorted(band for band, value in means.items() if value >= highest * (1 - near_pct / 100))
    return low_bands, high_bands


# Level structure

def subckt_ports(text, name):
    """Port names of one subcircuit, from its .subckt line and its continuations."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise OscError(f"no subcircuit {name}")


def indexed_ports(ports, stem):
    """Indices of ports named stem_<k>, which must run 0 to n - 1."""
    found = sorted(int(match.group(1)) for port in ports
                   if (match := re.fullmatch(rf"{stem}_(\d+)", port)))
    if not found or found != list(range(len(found))):
        raise OscError(f"the ports {stem}_k are {found}, not 0 to n - 1")
    return len(found)


GAIN_COLUMNS = ("band", "drift", "fine_from", "fine_to", "gain_ppm")


def write_gains(path, gains) -> None:
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(GAIN_COLUMNS)
        for gain in gains:
            writer.writerow([gain.band, gain.drift, gain.code, gain.code + 1, f"{gain.ppm:.3f}"])


def drift_cells(level_text, leaves):
    """Drift cells of a dco level as ({cell number: instance}, row pin index, column pin index).

    Cell i answers row i / columns and column i mod columns, read from its row and column nets.
    """
    level_ports = subckt_ports(level_text, "dco")
    rows = indexed_ports(level_ports, "drift_row")
    columns = indexed_ports(level_ports, "drift_col")
    cell_ports = [port.lower() for port in subckt_ports(leaves, "drift_cell")]
    for port in ("row", "col"):
        if port not in cell_ports:
            raise OscError(f"drift_cell has no {port} port")
    row_index, col_index = cell_ports.index("row"), cell_ports.index("col")
    found = {}
    for line in spice.joined_lines(level_text):
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 3 or not words[0].lower().startswith("x") or words[-1].lower() != "drift_cell":
            continue
        nets = words[1:-1]
        if len(nets) != len(cell_ports):
            raise OscError(f"drift cell {words[0]} has {len(nets)} nets for {len(cell_ports)} ports")
        row = re.fullmatch(r"drift_row_(\d+)", nets[row_index])
        column = re.fullmatch(r"drift_col_(\d+)", nets[col_index])
        if row is None or column is None:
            raise OscError(f"drift cell {words[0]} is not on a drift_row_k and drift_col_k line")
        cell = columns * int(row.group(1)) + int(column.group(1))
        if cell in found:
            raise OscError(f"drift cells {found[cell]} and {words[0]} share row and column")
        found[cell] = words[0]
    if sorted(found) != list(range(rows * columns)):
        raise OscError(f"the dco holds drift cells {sorted(found)}, not 0 to {rows * columns - 1}")
    return found, row_index, col_index


# A merged deck moves the drift cells it writes during the transient onto this row and column
MOVING_LINES = ("drift_row_1", "drift_col_2")


def merged_dco(level_text, leaves, on, fine_nets, name="dco_merged", moving=frozenset(), tie_held=False):
    """A dco whose fine units and drift cells that hold one state are merged.

    Every drift cell is moved onto one of two held row and column pairs by its state (set when
    its number is in on), so cells in one state on one stage merge. The cells in moving go
    onto MOVING_LINES instead, so a deck can write them all with one strobe. The drift lines
    must be held low in the deck, except where it writes, and then this changes nothing in
    the circuit. With tie_held, the held groups keep only their drivers and gate capacitors,
    with the state node tied to its rail (see tied_drift_cell). Returns the text, the merged
    ports and {drift group instance: set} for every group that still holds a latch.
    """
    drift, row_index, col_index = drift_cells(level_text, leaves)
    held = {True: ("drift_row_0", "drift_col_0"), False: ("drift_row_0", "drift_col_1")}
    unknown = sorted(set(moving) - set(drift))
    if unknown:
        raise OscError(f"the dco has no drift cells {unknown}")
    cell_of = {instance: cell for cell, instance in drift.items()}
    out = []
    for line in spice.joined_lines(level_text):
        words = line.split()
        if words and words[0] in cell_of:
            cell = cell_of[words[0]]
            positional = [word for word in words if "=" not in word]
            nets = positional[1:-1]
            nets[row_index], nets[col_index] = MOVING_LINES if cell in moving else held[cell in on]
            words = [positional[0], *nets, positional[-1]] + [word for word in words if "=" in word]
        out.append(" ".join(words))
    text, members = core.merge_level("\n".join(out) + "\n", "dco", leaves, fine_nets, name)

    latches = {}
    for instance, group in members.items():
        if instance in cell_of:
            states = {(cell_of[member] in on, cell_of[member] in moving) for member in group}
            if len(states) != 1:
                raise OscError(f"merged drift group {instance} mixes set and cleared or held and moving cells")
            latches[instance] = states.pop()[0]
    covered = sorted(cell_of[member] for instance in latches for member in members[instance])
    if covered != sorted(drift):
        raise OscError("the merged dco does not hold every drift cell exactly once")
    if tie_held:
        held_groups = {instance for instance in latches if cell_of[instance] not in moving}
        text = _tie_groups(text, leaves, held_groups, latches, name)
        latches = {instance: state for instance, state in latches.items() if instance not in held_groups}
    return text, merge.ports(text, name), latches


RAILS = ("vdd", "vss")


def tied_drift_cell(body, state_rail, cell_ports):
    """The lines of a drift cell body that a held cell needs: the gate capacitors on the ring
    and the devices channel-connected to their drive nets, with the state node on its rail.

    A held latch never switches, so its receivers, write enable and latch only add devices
    to every time point. Fails if a kept device takes its gate from a dropped node other than
    the state node.
    """
    if not any("state" in line.split() for line in body):
        raise OscError("the drift cell has no state node to tie")
    devices = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0].lower() not in "xc":
            continue
        nets = words[1:5] if words[0][0].lower() == "x" else words[1:3]
        channel = [nets[0], nets[2]] if len(nets) == 4 else nets
        devices.append((line, nets, channel))

    kept = set()
    for _, nets, channel in devices:
        if {"outp", "outn"} & set(nets):
            kept |= {net for net in channel if net not in RAILS and net not in ("outp", "outn")}
    growing = True
    while growing:
        growing = False
        for _, nets, channel in devices:
            if len(nets) == 4 and kept & set(channel):
                new = {net for net in channel if net not in RAILS and net not in kept}
                if new:
                    kept |= new
                    growing = True

    out = []
    for line, nets, channel in devices:
        if not (kept & set(channel) or {"outp", "outn"} & set(nets)):
            continue
        for net in nets:
            if net not in kept and net not in cell_ports and net != "state" and net not in RAILS:
                raise OscError(f"a held drift cell keeps {line.split()[0]}, which needs the dropped node {net}")
        words = line.split()
        out.append(" ".join(state_rail if word == "state" else word for word in words))
    return out


def _tie_groups(text, leaves, groups, latches, name):
    """Point the held drift groups of a merged level at tied copies of their cells."""
    cells = merge.subckts(text)
    cells.update({key: value for key, value in merge.subckts(leaves).items() if key not in cells})
    made = {}
    out = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        if inside and words and words[0] in groups:
            positional = [word for word in words if "=" not in word]
            cell = positional[-1].lower()
            state = latches[words[0]]
            tied = f"{cell}__{'set' if state else 'clear'}"
            if tied not in made:
                ports, body = cells[cell]
                kept = tied_drift_cell(body, RAILS[0] if state else RAILS[1], set(ports))
                made[tied] = f".subckt {tied} {' '.join(ports)}\n" + "\n".join(kept) + f"\n.ends {tied}\n"
            at = len(positional) - 1
            words = [tied if index == at else word for index, word in enumerate(words)]
            line = " ".join(words)
        out.append(line)
    return "".join(made.values()) + "\n".join(out) + "\n"


# Swing and settling at a band

# An error counts as clear of the time grid's noise at this many times its rms, and a fit
# needs this many such periods
SETTLE_CLEAR_SIGMAS = 3.0
SETTLE_CLEAR_PERIODS = 3
SETTLE_MIN_PERIODS = 8
# An exact record has no residual at all, so the noise is taken as at least this share of the period
SETTLE_NOISE_FLOOR = 1e-7
DECAY_RATIOS = np.linspace(0.01, 0.99, 99)


def differential_swing(t, v, start, stop) -> float:
    """Peak to peak of v inside (start, stop)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise OscError(f"({start:.4g}, {stop:.4g}) holds fewer than two samples")
    if not np.all(np.isfinite(v[inside])):
        raise OscError("the ring's signal holds a value that is not finite")
    return float(np.ptp(v[inside]))


def decay_fit(values):
    """(settled, first error, ratio, rms residual) of values[k] = settled + error * ratio**k."""
    values = np.asarray(values, dtype=float)
    steps = np.arange(values.size)

    def solve(ratio):
        basis = np.column_stack([np.ones(values.size), ratio ** steps])
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        residual = values - basis @ coefficients
        return float(residual @ residual), coefficients

    grid = DECAY_RATIOS
    costs = [solve(ratio)[0] for ratio in grid]
    best = int(np.argmin(costs))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]

    # golden section inside the grid's best bracket
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if solve(left)[0] < solve(right)[0]:
            high = right
        else:
            low = left
    ratio = (low + high) / 2
    cost, (settled, error) = solve(ratio)
    spare = max(values.size - 3, 1)
    return float(settled), float(error), float(ratio), math.sqrt(cost / spare)


def settling_factor(t, v, start, stop) -> float:
    """Ratio by which the period error falls each cycle after a disturbance at start.

    Periods run from every zero crossing of v to the next one of the same sense, so one is taken
    each half cycle, and the first (which holds the disturbance) is dropped. The settled period
    comes from an exponential fit over all of them, and the ratio from the errors that stand
    clear of the fit's residual, the time grid's noise.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (math.isfinite(start) and math.isfinite(stop) and t[0] <= start < stop <= t[-1]):
        raise OscError(f"settling window ({start:.4g}, {stop:.4g}) lies outside the waveform")
    if not np.all(np.isfinite(v)):
        raise OscError("the ring's signal holds a value that is not finite")
    crossings = measure.crossings(t, v, 0.0, "both")
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    periods = (crossings[2:] - crossings[:-2])[1:]
    if periods.size < SETTLE_MIN_PERIODS:
        raise OscError(f"({start:.4g}, {stop:.4g}) holds {periods.size} periods after the disturbance, "
                       f"fewer than the {SETTLE_MIN_PERIODS} a settling fit needs")

    settled, _, ratio, residual = decay_fit(periods)
    if ratio > DECAY_RATIOS[-1] - 1e-6:
        raise OscError(f"the period error does not fall inside ({start:.4g}, {stop:.4g})")
    noise = max(residual, SETTLE_NOISE_FLOOR * settled)
    errors = periods - settled
    clear = np.abs(errors) >= SETTLE_CLEAR_SIGMAS * noise
    count = int(np.argmin(clear)) if not clear.all() else clear.size
    if count < SETTLE_CLEAR_PERIODS:
        raise SettlingUnresolved(f"only {count} periods after the disturbance stand clear of the time grid's "
                                 f"noise ({noise * 1e12:.3f} ps rms), fewer than the {SETTLE_CLEAR_PERIODS} a "
                                 "settling fit needs")
    if len({np.sign(error) for error in errors[:count]}) != 1:
        raise OscError("the period error changes sign while it stands clear of the noise")
    slope = np.polyfit(np.arange(count), np.log(np.abs(errors[:count])), 1)[0]
    factor = math.exp(2 * slope)
    if not factor < 1:
        raise OscError(f"the period error grows by {factor:.3f} a cycle")
    return factor
