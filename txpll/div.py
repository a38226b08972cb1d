"""Divider bench measurements: periods that miss the ratio, converter duty and block power."""

from __future__ import annotations

import numpy as np

from txpll import measure


class DivError(ValueError):
    pass


def corner_value(table, corner_name, what):
    """The table's entry for a corner. A corner missing from the table is an error, never a default."""
    try:
        return table[corner_name]
    except (KeyError, TypeError):
        raise DivError(
            f"no {what} known for corner {corner_name!r} (known: {', '.join(table)})") from None


def _window(t, settle):
    t = np.asarray(t, dtype=float)
    if not np.isfinite(settle) or settle < 0:
        raise DivError(f"settling time must be a non-negative number, got {settle!r}")
    if t.size < 2 or settle >= t[-1]:
        raise DivError(f"the run ends at {t[-1] if t.size else 0:g} s, before the settling time {settle:g} s")
    return t >= settle


def count(t, vin, vdiv, vdd, ratio, settle_cycles=3, minimum=4):
    """Divided periods that do not hold exactly ratio input cycles.

    Input cycles are the rising zero crossings of the differential source, so an
    edge dropped by the converter counts as well as one dropped by the divider.
    Divided edges in the first settle_cycles input cycles are start-up and ignored.
    Returns (miscounts, periods counted).
    """
    try:
        cycles = measure.crossings(t, vin, 0.0, "rise")
        divided = measure.crossings(t, vdiv, vdd / 2, "rise")
    except ValueError as error:
        raise DivError(f"waveform not usable: {error}") from None
    if cycles.size <= settle_cycles:
        raise DivError(f"only {cycles.size} input cycles, fewer than the {settle_cycles} of start-up")
    # A divided edge after the last input crossing ends no countable period.
    divided = divided[(divided > cycles[settle_cycles]) & (divided <= cycles[-1])]
    if divided.size < minimum + 1:
        raise DivError(
            f"only {max(divided.size - 1, 0)} divided periods after start-up at N = {ratio}, "
            f"{minimum} needed")
    return measure.divider_miscounts(cycles, divided, ratio), int(divided.size - 1)


def edges_after(t, v, vdd, settle, minimum=2):
    """Rising mid-supply crossings after the settling time."""
    try:
        edges = measure.crossings(t, v, vdd / 2, "rise")
    except ValueError as error:
        raise DivError(f"waveform not usable: {error}") from None
    edges = edges[edges > settle]
    if edges.size < minimum:
        raise DivError(f"only {edges.size} rising edges after {settle:g} s, {minimum} needed")
    return edges


def duty_pct(t, v, vdd, settle):
    """Duty of v in percent over whole periods after the settling time."""
    keep = _window(t, settle)
    try:
        return 100.0 * measure.duty(np.asarray(t)[keep], np.asarray(v)[keep], vdd / 2)
    except ValueError as error:
        raise DivError(f"duty not measurable: {error}") from None


def worst_duty(values):
    """The duty furthest from 50%."""
    values = [float(value) for value in values]
    if not values:
        raise DivError("no duty values to compare")
    return max(values, key=lambda value: abs(value - 50.0))


def power_mw(t, current, vdd, start, stop):
    """Mean power in mW drawn from a supply source between start and stop.

    ngspice gives a source's current as flowing into its positive node, so a
    supply that delivers power shows a negative current.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.size != current.size:
        raise DivError(f"time has {t.size} samples but the current has {current.size}")
    if not (t[0] <= start < stop <= t[-1]):
        raise DivError(f"window {start:g} to {stop:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise DivError("fewer than two samples in the power window")
    tw, iw = t[keep], current[keep]
    charge = np.sum(np.diff(tw) * (iw[1:] + iw[:-1]) / 2)
    power = -vdd * charge / (tw[-1] - tw[0]) * 1e3
    if not power > 0:
        raise DivError(f"supply delivers no power ({power:g} mW), so the probe is wrong")
    return power
