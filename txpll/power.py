"""Reductions for the power bench."""

from __future__ import annotations

import math
import re

import numpy as np

from txpll import measure
from txpll.spice import joined_lines

FINE_UNITS = 48
DRIFT_CELLS = 32
DRIFT_COLUMNS = 8


class PowerError(ValueError):
    pass


def _positive(name, value) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise PowerError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise PowerError(f"{name} must be a positive number, got {value!r}")
    return value


def fine_code(target, code_a, f_a, code_b, f_b, units=FINE_UNITS):
    """Fine code that brings the ring closest to target, from two codes measured at one band.

    Each unit adds a fixed capacitance, so the period is interpolated linearly in the code.
    Returns the rounded code and the unrounded one.
    """
    target = _positive("target frequency", target)
    f_a = _positive(f"frequency at fine {code_a}", f_a)
    f_b = _positive(f"frequency at fine {code_b}", f_b)
    if code_a == code_b:
        raise PowerError(f"both frequencies are at fine {code_a}, so nothing can be interpolated")
    if (f_b - f_a) * (code_b - code_a) >= 0:
        raise PowerError(
            f"fine {code_a} gives {f_a / 1e9:.5f} GHz and fine {code_b} gives {f_b / 1e9:.5f} GHz, "
            "but a higher fine code must lower the frequency")

    slope = (1 / f_b - 1 / f_a) / (code_b - code_a)
    exact = code_a + (1 / target - 1 / f_a) / slope
    code = int(round(exact))
    if not 0 <= code <= units:
        raise PowerError(
            f"{target / 1e9:.4f} GHz needs fine code {exact:.1f}, outside 0 to {units} at this band")
    return code, exact


def reference_window(t, v_ref, level, start, cycles):
    """(start, stop) spanning whole reference cycles, from the first rising edge at or after start."""
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise PowerError(f"cycles must be a positive integer, got {cycles!r}")
    try:
        rises = measure.crossings(t, v_ref, level, "rise")
    except ValueError as error:
        raise PowerError(f"reference edges not measurable: {error}") from None
    rises = rises[rises >= start]
    if rises.size < cycles + 1:
        raise PowerError(
            f"{cycles} reference cycles need {cycles + 1} rising edges after {start:.4g} s, "
            f"found {rises.size}")
    return float(rises[0]), float(rises[cycles])


def mean_power_mw(t, current, vdd, start, stop):
    """Mean power in mW that a supply source delivers from start to stop.

    ngspice gives a source's current as flowing into its positive node, so a supply
    delivering power shows a negative current. The ends are interpolated, so the
    window need not fall on time points.
    """
    vdd = _positive("vdd", vdd)
    try:
        t = np.asarray(t, dtype=float)
        current = np.asarray(current, dtype=float)
    except (TypeError, ValueError):
        raise PowerError("time or current is not numeric") from None
    if t.ndim != 1 or current.ndim != 1 or t.size != current.size:
        raise PowerError(f"time has shape {t.shape} but the current has shape {current.shape}")
    if t.size < 2 or not np.all(np.isfinite(t)) or not np.all(np.isfinite(current)):
        raise PowerError("time and current need at least two finite samples")
    if np.any(np.diff(t) <= 0):
        raise PowerError("time must be strictly increasing")
    if not (math.isfinite(start) and math.isfinite(stop) and t[0] <= start < stop <= t[-1]):
        raise PowerError(f"window {start:g} to {stop:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
    charge = float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))
    power = -vdd * charge / (stop - start) * 1e3
    if not power > 0:
        raise PowerError(f"the supply delivers no power ({power:g} mW), so the probe is wrong")
    return power


def drift_instances(dco_text):
    """Drift cell instances of the dco, {cell number: instance name}, from their row and column lines."""
    found = {}
    for line in joined_lines(dco_text):
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if len(words) < 5 or not words[0].lower().startswith("x") or words[-1].lower() != "drift_cell":
            continue
        row = re.fullmatch(r"drift_row_(\d+)", words[3])
        column = re.fullmatch(r"drift_col_(\d+)", words[4])
        if row is None or column is None:
            raise PowerError(
                f"drift cell {words[0]} has {words[3]} and {words[4]} where drift_row_k and drift_col_k belong")
        cell = DRIFT_COLUMNS * int(row.group(1)) + int(column.group(1))
        if cell in found:
            raise PowerError(f"drift cells {found[cell]} and {words[0]} share row and column")
        found[cell] = words[0]
    if set(found) != set(range(DRIFT_CELLS)):
        raise PowerError(f"the dco holds drift cells {sorted(found)}, not 0 to {DRIFT_CELLS - 1}")
    return found
