"""Drift hand-off residuals from open-loop frequencies of the dco."""

from __future__ import annotations

import math
import numbers
from dataclasses import dataclass

import numpy as np

FINE_PER_CELL = 16
MIN_CYCLES = 20


class HandoffError(ValueError):
    pass


@dataclass(frozen=True)
class Code:
    """Fine code and whether the switching drift cell is set."""

    fine: int
    cell_set: bool


# The tracker trades one drift cell for sixteen fine units. Up: fine 36 to 20 and the next
# cell set. Down: fine 12 to 28 and the last cell cleared.
TRADES = {
    "up": (Code(36, False), Code(20, True)),
    "down": (Code(12, True), Code(28, False)),
}

# Eight-unit steps next to each trade give its local gain. More units are on at the first code.
GAIN_STEPS = {
    "up": (Code(36, False), Code(28, False)),
    "down": (Code(20, True), Code(12, True)),
}

CODES = sorted({code for pair in (*TRADES.values(), *GAIN_STEPS.values()) for code in pair},
               key=lambda code: (code.cell_set, -code.fine))


def window_frequency(t, v, start, stop, min_cycles=MIN_CYCLES) -> float:
    """Mean frequency from the rising zero crossings of v between start and stop (s)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 3:
        raise HandoffError("time and signal must be 1-D, equal in length and at least three samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise HandoffError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise HandoffError("time must rise strictly")
    if not start < stop:
        raise HandoffError(f"window start {start} must come before its stop {stop}")

    index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    times = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    times = times[(times >= start) & (times <= stop)]
    cycles = times.size - 1
    if cycles < min_cycles:
        raise HandoffError(f"{max(cycles, 0)} whole cycles from {start:.4g} s to {stop:.4g} s, "
                           f"at least {min_cycles} needed")
    return cycles / (times[-1] - times[0])


def _frequency(frequencies, code):
    if code not in frequencies:
        raise HandoffError(f"no frequency for fine {code.fine} with the cell {'set' if code.cell_set else 'clear'}")
    value = frequencies[code]
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise HandoffError(f"frequency {value!r} at {code} is not a positive number")
    return float(value)


def residual(frequencies, direction) -> float:
    """Drift cell less the sixteen fine units it trades, in fine units of the local gain.

    Positive when the cell switches more capacitance than the sixteen units, in either
    direction. frequencies maps a Code to its frequency (Hz).
    """
    if direction not in TRADES:
        raise HandoffError(f"direction must be one of {sorted(TRADES)}, got {direction!r}")
    before, after = TRADES[direction]
    more, fewer = GAIN_STEPS[direction]
    gain = (_frequency(frequencies, fewer) - _frequency(frequencies, more)) / (more.fine - fewer.fine)
    if not gain > 0:
        raise HandoffError(f"fine units do not lower the frequency near the {direction} trade (gain {gain:g} Hz)")
    if abs(after.fine - before.fine) != FINE_PER_CELL or after.cell_set == before.cell_set:
        raise HandoffError(f"the {direction} trade is not one cell against {FINE_PER_CELL} units")
    change = (_frequency(frequencies, after) - _frequency(frequencies, before)) / gain
    return -change if after.cell_set else change

