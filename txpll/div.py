"""Divider bench measurements: periods that miss the ratio, start states, converter duty and block power."""

from __future__ import annotations

import random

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


def count(t, vin, vdiv, vdd, ratio, settle_cycles=3, minimum=4, skip_periods=0):
    """Divided periods that do not hold exactly ratio input cycles.

    Input cycles are the rising zero crossings of the differential source, so an
    edge dropped by the converter counts as well as one dropped by the divider.
    Divided edges in the first settle_cycles input cycles are start-up and ignored,
    and so are the first skip_periods divided periods after them.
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
    divided = divided[(divided > cycles[settle_cycles]) & (divided <= cycles[-1])][skip_periods:]
    if divided.size < minimum + 1:
        raise DivError(
            f"only {max(divided.size - 1, 0)} divided periods after start-up and {skip_periods} "
            f"ignored periods at N = {ratio}, "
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


# Storage nodes of the divider, each with the node that holds its complement where there is one
STORAGE = tuple(
    [(f"xcell0.{node}", None) for node in ("fo_x", "fo_y", "fo_z", "mod_x", "mod_y", "mod_z")]
    + [(f"xcell{k}.{node}", f"xcell{k}.{complement}") for k in (1, 2, 3)
       for node, complement in (("fo_m1", "fo_m2"), ("fo_s1", "fo_s"),
                                ("mod_m1", "mod_m2"), ("mod_s1", "mod_sb"))]
    + [(f"xretime.{node}", None) for node in ("h_x", "h_y", "h_z", "a_x", "a_y", "a_z")]
)


def start_state(seed, instance="xdiv"):
    """Logic levels (0 or 1) for every storage node, drawn from a fixed seed.

    A latch node and its complement always get opposite levels, so the state is
    one the cell could hold. The dynamic nodes of the TSPC stages are drawn on
    their own, because they can power up in any combination.
    """
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise DivError(f"seed must be an integer, got {seed!r}")
    draw = random.Random(seed)
    levels = {}
    for node, complement in STORAGE:
        bit = draw.randrange(2)
        levels[f"{instance}.{node}"] = bit
        if complement is not None:
            levels[f"{instance}.{complement}"] = 1 - bit
    return levels


def ic_lines(levels):
    """.ic lines holding each node at 0 or vdd for the operating point."""
    if not levels:
        raise DivError("no start levels given")
    lines = []
    for node, bit in levels.items():
        if bit not in (0, 1):
            raise DivError(f"level of {node} must be 0 or 1, got {bit!r}")
        lines.append(f".ic v({node})={{vdd}}" if bit else f".ic v({node})=0")
    return "\n".join(lines) + "\n"


def check_start(levels, measured, vdd, tolerance=0.1):
    """Raise unless every node started within tolerance * vdd of its level."""
    for node, bit in levels.items():
        if node not in measured:
            raise DivError(f"no start voltage read for {node}")
        value = float(measured[node])
        if not np.isfinite(value) or abs(value - bit * vdd) > tolerance * vdd:
            raise DivError(f"{node} started at {value:g} V, not at its level {bit * vdd:g} V")
