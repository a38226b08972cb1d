"""Capacitance of a tuning unit from the charge it takes over a driven swing."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class UnitError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitance:
    """Mean large-signal capacitance over whole edges and over each half of the swing (F)."""

    full: float
    lower: float
    upper: float
    edges: int

    @property
    def half_change(self) -> float:
        """Upper half against lower half, as a fraction of the whole-swing value."""
        return (self.upper - self.lower) / self.full


def _check_trace(t, v, i):
    t, v, i = (np.asarray(x, dtype=float) for x in (t, v, i))
    if t.ndim != 1 or v.shape != t.shape or i.shape != t.shape:
        raise UnitError(f"time, voltage and current must be 1-D and equal in length, "
                        f"got {t.shape}, {v.shape}, {i.shape}")
    if t.size < 3:
        raise UnitError("a trace needs at least three points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise UnitError("trace holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise UnitError("time must rise strictly")
    return t, v, i


def _crossings(t, v, level):
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def edge_capacitance(t, v, i, low, high, start, stop) -> Capacitance:
    """Charge into a node over each edge between levels low and high, divided by the step.

    i is the current into the node (A). An edge counts when it runs from one level to the
    other inside [start, stop] without turning back. Rising and falling edges both count,
    so a capacitance that depends on direction shows up as a spread, not a bias.
    """
    t, v, i = _check_trace(t, v, i)
    if not low < high:
        raise UnitError(f"low level {low} must lie below high level {high}")
    if not start < stop:
        raise UnitError(f"window start {start} must come before its stop {stop}")
    middle = 0.5 * (low + high)

    charge = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))

    def charge_at(time):
        return np.interp(time, t, charge)

    # every crossing of the three levels, in time order
    marks = sorted(
        [(time, "low") for time in _crossings(t, v, low)]
        + [(time, "middle") for time in _crossings(t, v, middle)]
        + [(time, "high") for time in _crossings(t, v, high)]
    )
    marks = [mark for mark in marks if start <= mark[0] <= stop]

    full, lower, upper = [], [], []
    for first, second, third in zip(marks, marks[1:], marks[2:]):
        kinds = (first[1], second[1], third[1])
        if kinds == ("low", "middle", "high"):
            low_time, high_time = first[0], third[0]
        elif kinds == ("high", "middle", "low"):
            low_time, high_time = third[0], first[0]
        else:
            continue

        # On a falling edge both the charge and the step change sign, so one formula serves
        middle_time = second[0]
        full.append((charge_at(high_time) - charge_at(low_time)) / (high - low))
        lower.append((charge_at(middle_time) - charge_at(low_time)) / (middle - low))
        upper.append((charge_at(high_time) - charge_at(middle_time)) / (high - middle))

    if not full:
        raise UnitError(f"no whole edge between {low} V and {high} V from {start} s to {stop} s")
    return Capacitance(float(np.mean(full)), float(np.mean(lower)), float(np.mean(upper)), len(full))


def level_errors(t, v, windows, vdd) -> int:
    """Windows (start, stop, expected 0 or 1) in which v leaves the expected rail by over vdd/4."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size == 0:
        raise UnitError("time and voltage must be 1-D and equal in length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise UnitError("trace holds a value that is not finite")
    errors = 0
    for start, stop, expected in windows:
        if expected not in (0, 1):
            raise UnitError(f"expected level must be 0 or 1, got {expected!r}")
        inside = (t >= start) & (t <= stop)
        if not np.any(inside):
            raise UnitError(f"no sample between {start} s and {stop} s")
        target = vdd * expected
        if np.max(np.abs(v[inside] - target)) > vdd / 4:
            errors += 1
    return errors


def array_load(fine_off, fine_on, drift_off, drift_on, fine_units=48, drift_cells=32, stages=3,
               fine_preset=24, drift_preset=16) -> float:
    """Load that the fine and drift arrays put on one stage output at the preset codes.

    Takes the load of one output of a unit or cell that is fully off and of one fully on.
    """
    fine = (fine_preset * fine_on + (fine_units - fine_preset) * fine_off) / stages
    drift = (drift_preset * drift_on + (drift_cells - drift_preset) * drift_off) / stages
    return fine + drift


def worst(values) -> float:
    """The value farthest from zero, with its sign."""
    values = [float(value) for value in values]
    if not values:
        raise UnitError("no values to pick the worst of")
    if not all(np.isfinite(values)):
        raise UnitError("a value is not finite")
    return max(values, key=abs)
