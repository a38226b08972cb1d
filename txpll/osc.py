"""Band-curve reductions for the oscillator bench."""

from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from txpll import measure

FINE_UNITS = 48
CSV_COLUMNS = ("band", "f_fine0_hz", "f_fine48_hz")


class OscError(ValueError):
    pass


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
    quarter, and both sides of every band[5] and band[4] carry."""
    bands = set()
    for quarter in range(4):
        base = 64 * quarter
        bands |= {base, base + 63}
        for carry in (16, 32, 48):
            bands |= {base + carry - 1, base + carry}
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
