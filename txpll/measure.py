"""Edge, frequency and phase measurements on simulated waveforms."""

from __future__ import annotations

import math
import numbers

import numpy as np

EDGES = ("rise", "fall", "both")


def _number(name, value) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _series(name, values, minimum=1) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _increasing(name, values, minimum=1) -> np.ndarray:
    array = _series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return array


def _waveform(t, v):
    t = _increasing("time", t, minimum=2)
    v = _series("signal", v, minimum=2)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples but the signal has {v.size}")
    return t, v


def crossings(t, v, level, edge="rise") -> np.ndarray:
    t, v = _waveform(t, v)
    level = _number("level", level)
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")

    # Samples at or above the level count as high and a crossing is any change
    # of that state, so rises and falls always alternate.
    high = v >= level
    rising = ~high[:-1] & high[1:]
    falling = high[:-1] & ~high[1:]
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[edge]

    index = np.flatnonzero(chosen)
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, skip=0) -> float:
    """Mean frequency in Hz between the rising crossings left after skip."""
    if isinstance(skip, bool) or not isinstance(skip, numbers.Integral) or skip < 0:
        raise ValueError(f"skip must be a non-negative integer, got {skip!r}")
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < 2:
        raise ValueError(
            f"need two rising crossings of {level} after skipping {skip}, found {edges.size}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level) -> float:
    """High fraction from the first to the last rising crossing."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise ValueError(f"need two rising crossings of {level} for a whole period, found {rises.size}")

    falls = falls[falls >= rises[0]][:rises.size - 1]
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def divider_miscounts(clk_edges, div_edges, ratio) -> int:
    """Divided periods that do not hold exactly ratio clock edges."""
    if isinstance(ratio, bool) or not isinstance(ratio, numbers.Integral) or ratio < 1:
        raise ValueError(f"ratio must be a positive integer, got {ratio!r}")
    clk = _increasing("clock edges", clk_edges)
    div = _increasing("divided edges", div_edges, minimum=2)
    if clk[0] > div[0] or clk[-1] < div[-1]:
        raise ValueError("the clock edges do not span the divided edges, so the end periods can't be counted")

    # Each divided period holds the clock edges from its start up to, not including, its end.
    counts = np.diff(np.searchsorted(clk, div, side="left"))
    return int(np.count_nonzero(counts != ratio))


def phase_errors(ref_edges, div_edges) -> np.ndarray:
    """Nearest divided edge minus each reference edge, positive when div is late."""
    ref = _increasing("reference edges", ref_edges)
    div = _increasing("divided edges", div_edges)

    after = np.clip(np.searchsorted(div, ref), 1, max(div.size - 1, 1))
    before = after - 1
    if div.size == 1:
        nearest = np.zeros(ref.size, dtype=int)
    else:
        late = np.abs(div[after] - ref) < np.abs(ref - div[before])
        nearest = np.where(late, after, before)

    # A divided edge claimed twice means one went missing, and the pairing is meaningless.
    claimed, counts = np.unique(nearest, return_counts=True)
    if np.any(counts > 1):
        twice = int(claimed[counts > 1][0])
        raise ValueError(f"divided edge at {div[twice]:.6g} is the nearest to more than one reference edge")
    return div[nearest] - ref
