"""The logic's fixed-point loop arithmetic, cycle by cycle.

PI filter in fine units with 16 fractional bits, as in the RTL:
    y[k] = sat(I[k] + Kp e[k]),   I[k+1] = sat(I[k] + Ki e[k]),   Ki = Kp >> INTEGRAL_SHIFT,
with Kp << 2 and Ki << 4 in acquisition gear, Kp << HOLD_SHIFT in acquisition gear while Ki is off
(the sequencer's hold), and both words saturating at 0 and 48 units.
First-order sigma-delta:  s = y + r,  code = s >> 16,  r' = s mod 2^16.
Drift tracker on the integral:  I >= 36  ->  one cell set, I -= 16, y -= 16;
I <= 12  ->  one cell cleared, I += 16, y += 16, each in the cycle it is seen.
"""

from __future__ import annotations

from dataclasses import dataclass

FRACTION_BITS = 16
ONE = 1 << FRACTION_BITS
FULL_SCALE = 48 * ONE
MID_SCALE = 24 * ONE
KP_BITS = 16
INTEGRAL_SHIFT = 6
HOLD_SHIFT = 4

DRIFT_CELLS = 32
DRIFT_MID = 16
HANDOFF_HIGH = 36 * ONE
HANDOFF_LOW = 12 * ONE
HANDOFF_STEP = 16 * ONE
ACQUIRE_AFTER_HANDOFF = 64


def saturate(value: int) -> int:
    return min(max(value, 0), FULL_SCALE)


def word(units: float) -> int:
    """Fixed-point word of a level in fine units, rounded as the presets are."""
    value = round(units * ONE)
    if not 0 <= value <= FULL_SCALE:
        raise ValueError(f"{units} units is outside 0 to 48")
    return value


def gear_steps(kp: int, track: bool, integral_on: bool = True) -> tuple[int, int]:
    """Proportional and integral steps of one decision, in 2^-16 units."""
    if not 0 < kp < (1 << KP_BITS):
        raise ValueError(f"Kp word {kp} does not fit {KP_BITS} bits or is zero")
    ki = kp >> INTEGRAL_SHIFT
    if track:
        return kp, ki if integral_on else 0
    if not integral_on:
        return kp << HOLD_SHIFT, 0
    return kp << 2, ki << 4


@dataclass
class LoopState:
    """Registers of the filter, modulator and drift tracker."""

    integral: int = MID_SCALE
    residue: int = 0
    code: int = 24
    cells: int = DRIFT_MID
    acquire_left: int = 0
    acquire_after_handoff: int = ACQUIRE_AFTER_HANDOFF

    def step(self, early: bool, kp: int, track: bool, integral_on: bool = True, tracker_on: bool = True) -> int:
        """One reference edge: the decision in, the registered fine code out.

        Returns +1 or -1 when the tracker set or cleared a cell on this edge, else 0.
        """
        in_track = track and self.acquire_left == 0
        kp_step, ki_step = gear_steps(kp, in_track, integral_on)
        sign = 1 if early else -1

        handoff = 0
        if tracker_on:
            if self.integral >= HANDOFF_HIGH and self.cells < DRIFT_CELLS:
                handoff = 1
            elif self.integral <= HANDOFF_LOW and self.cells > 0:
                handoff = -1
        shifted = self.integral - handoff * HANDOFF_STEP
        y = saturate(shifted + sign * kp_step)
        integral = saturate(shifted + sign * ki_step)
        if handoff:
            self.cells += handoff
            self.acquire_left = self.acquire_after_handoff
        elif self.acquire_left:
            self.acquire_left -= 1

        total = y + self.residue
        self.code = total >> FRACTION_BITS
        self.residue = total & (ONE - 1)
        self.integral = integral
        return handoff
