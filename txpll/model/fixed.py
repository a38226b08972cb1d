"""The logic's fixed-point loop arithmetic, cycle by cycle.

PI filter in fine units with 16 fractional bits, as in the RTL:
    y[k] = sat(I[k] + Kp e[k]),   I[k+1] = sat(I[k] + Ki e[k]),   Ki = Kp >> INTEGRAL_SHIFT,
with Kp << 2 and Ki << 4 in acquisition gear, Kp << HOLD_SHIFT in acquisition gear while Ki is off
(the sequencer's hold), and both words saturating at 0 and 48 units.
First-order sigma-delta:  s = y + r + d[k] - d[k-1],  code = s >> 16,  r' = s mod 2^16, held at
code 0 or 48 where s leaves 0 to 49 units. The dither d[k] is the sum of two fresh 16-bit words of
an LFSR (x^23 + x^18 + 1, sixteen steps a word), triangular over 0 to 2 units, in tracking gear
with Ki on, as the logic runs it, and 0 otherwise.
Drift tracker on the integral:  I >= 36  ->  one cell set, I -= 16, y -= 16;
I <= 12  ->  one cell cleared, I += 16, y += 16, each in the cycle it is seen.
Kp adaptation in tracking gear: over each window of 2^ADAPT_WINDOW_BITS decisions the sums
S1 of e[k] e[k - 1] and S2 of e[k] e[k - 2] are formed, and Kp steps by Kp >> rate, up when
128 S2 > target S1 with S1 > 0 and down when 128 S2 < target S1 or S1 <= 0, held within three
quarters and twice the calibrated Kp. A window whose decisions lean by more than
an eighth of its decisions one way (a temperature ramp) leaves Kp as it is.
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

DITHER_SEED = 0x5A5A5A
DITHER_STEPS = 16
DITHER_TERMS = 2
TOP_SUM = 49 * ONE

DRIFT_CELLS = 32
DRIFT_MID = 16
HANDOFF_HIGH = 36 * ONE
HANDOFF_LOW = 12 * ONE
HANDOFF_STEP = 16 * ONE
ACQUIRE_AFTER_HANDOFF = 64

ADAPT_LAGS = (1, 2)
ADAPT_FILL = max(ADAPT_LAGS)
ADAPT_WINDOW_BITS = 12
ADAPT_TARGET_BITS = 8
ADAPT_LEAN_SHIFT = 3
ADAPT_LEAN_LIMIT = 1 << (ADAPT_WINDOW_BITS - ADAPT_LEAN_SHIFT)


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


def lfsr_steps(state: int, steps: int) -> int:
    """The dither's LFSR, x^23 + x^18 + 1, stepped `steps` times."""
    for _ in range(steps):
        state = ((state << 1) | (((state >> 22) ^ (state >> 17)) & 1)) & ((1 << 23) - 1)
    return state


@dataclass
class LoopState:
    """Registers of the filter, modulator and drift tracker."""

    integral: int = MID_SCALE
    residue: int = 0
    code: int = 24
    cells: int = DRIFT_MID
    acquire_left: int = 0
    acquire_after_handoff: int = ACQUIRE_AFTER_HANDOFF
    tracking: bool = False
    lfsr: int = DITHER_SEED
    dither: int = 0
    level: int = MID_SCALE

    def step(self, early: bool, kp: int, track: bool, integral_on: bool = True, tracker_on: bool = True) -> int:
        """One reference edge: the decision in, the registered fine code out.

        Returns +1 or -1 when the tracker set or cleared a cell on this edge, else 0.
        """
        in_track = track and self.acquire_left == 0
        self.tracking = in_track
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

        dither = 0
        if in_track and integral_on:
            for _ in range(DITHER_TERMS):
                self.lfsr = lfsr_steps(self.lfsr, DITHER_STEPS)
                dither += self.lfsr & (ONE - 1)
        total = y + self.residue + dither - self.dither
        self.dither = dither
        self.level = y
        if total < 0:
            self.code, self.residue = 0, 0
        elif total >= TOP_SUM:
            self.code, self.residue = 48, ONE - 1
        else:
            self.code = total >> FRACTION_BITS
            self.residue = total & (ONE - 1)
        self.integral = integral
        return handoff


@dataclass(frozen=True)
class AdaptSettings:
    """The adaptation's register fields: on, target (signed, the ratio S2/S1 in 1/128), rate."""

    on: bool = True
    target: int = 0
    rate: int = 6

    def __post_init__(self):
        limit = 1 << (ADAPT_TARGET_BITS - 1)
        if not -limit <= self.target < limit:
            raise ValueError(f"target {self.target} does not fit {ADAPT_TARGET_BITS} signed bits")
        if not 0 <= self.rate < 16:
            raise ValueError(f"rate {self.rate} does not fit four bits")

    @property
    def word(self) -> int:
        """The register word: target in bits 15 to 8, rate in 7 to 4, on in bit 0."""
        return ((self.target & 0xFF) << 8) | (self.rate << 4) | int(self.on)

    @classmethod
    def from_word(cls, word: int) -> AdaptSettings:
        target = (word >> 8) & 0xFF
        return cls(bool(word & 1), target - 256 if target & 0x80 else target, (word >> 4) & 0xF)


def adapt_bounds(kp_calibrated: int) -> tuple[int, int]:
    low = 1 if kp_calibrated < 2 else kp_calibrated - (kp_calibrated >> 2)
    return low, min(kp_calibrated << 1, (1 << KP_BITS) - 1)


@dataclass
class KpAdapter:
    """Registers of the Kp adaptation, stepped on the same edges as LoopState."""

    kp: int
    settings: AdaptSettings = AdaptSettings()
    history: int = 0
    filled: int = 0
    near: int = 0
    far: int = 0
    lean: int = 0
    count: int = 0
    updates: int = 0
    held: int = 0

    def clear(self) -> None:
        self.history = self.filled = self.near = self.far = self.lean = self.count = 0

    def step(self, early: bool, kp_calibrated: int, running: bool, tracking: bool) -> int:
        """One reference edge: returns the Kp in use from the next edge on.

        Off, or with the sequencer not running the loop, Kp follows the calibrated word. Outside
        tracking gear it holds and the window starts again.
        """
        settings = self.settings
        if not (settings.on and running):
            self.kp = kp_calibrated
            self.clear()
            return self.kp
        if not tracking:
            self.clear()
            return self.kp

        bit = int(early)
        if self.filled >= ADAPT_FILL:
            self.near += 1 if bit == self.history & 1 else -1
            self.far += 1 if bit == (self.history >> 1) & 1 else -1
            self.lean += 1 if early else -1
            self.count += 1
            if self.count == 1 << ADAPT_WINDOW_BITS:
                low, high = adapt_bounds(kp_calibrated)
                step = self.kp >> settings.rate
                far, near = self.far << 7, self.near * settings.target
                if abs(self.lean) > ADAPT_LEAN_LIMIT:
                    self.held += 1
                elif self.near > 0 and far > near:
                    self.kp = min(self.kp + step, high)
                elif self.near <= 0 or far < near:
                    self.kp = max(self.kp - step, low)
                self.updates += 1
                self.near = self.far = self.lean = self.count = 0
        self.history = ((self.history << 1) | bit) & 0b11
        self.filled = min(self.filled + 1, ADAPT_FILL)
        return self.kp


# Reset values of the adaptation's register
ADAPT_RESET = AdaptSettings(True, 74, 8)
