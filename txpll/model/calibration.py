"""Gain calibration as the sequencer does it.

Counts of divided edges over M = 16384 reference cycles at fine codes 12 and 36,
    n(c) = floor(M f(c) / (N f_ref)) + count error (one count either way),
give delta = n12 - n36, which must lie in 59 to 294 (150 to 750 ppm). Then
    Kp word = floor(target KP_SCALE / delta),  KP_SCALE = round(24 M 2^16 / 1e6) = 25770,
so Kp g = target with g = delta / (24 M). The integral preset is where the count line meets M,
    c0 = 12 + floor(|n12 - M| 24 2^16 / delta) / 2^16,  above 12 when n12 > M and below it otherwise,
clamped as the sequencer clamps it.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

from txpll.model import fixed

M_CYCLES = 16384
LOW_CODE = 12
HIGH_CODE = 36
KP_TARGET_PPM = 44
KP_SCALE = 25770
DELTA_RANGE = (59, 294)
OFFSET_CLAMP = 2047


class CalibrationError(ValueError):
    pass


@dataclass(frozen=True)
class Calibration:
    count_low: int
    count_high: int
    gain_ppm: float
    kp: int
    preset: float

    @property
    def kp_units(self) -> float:
        return self.kp / fixed.ONE


def count(frequency: float, ratio: int, f_ref: float, cycles: int = M_CYCLES, error: int = 0) -> int:
    """Divided edges in `cycles` reference cycles, with `error` counts added (0 or +-1)."""
    if not (frequency > 0 and ratio >= 1 and f_ref > 0):
        raise CalibrationError("frequency, ratio and reference must be positive")
    return math.floor(cycles * frequency / (ratio * f_ref)) + error


def from_counts(count_low: int, count_high: int, target_ppm: int | None = None) -> Calibration:
    if target_ppm is None:
        target_ppm = KP_TARGET_PPM
    delta = count_low - count_high
    if not DELTA_RANGE[0] <= delta <= DELTA_RANGE[1]:
        raise CalibrationError(f"counts {count_low} at fine 12 and {count_high} at fine 36 differ by {delta}, "
                               f"outside {DELTA_RANGE[0]} to {DELTA_RANGE[1]}")
    kp = min(target_ppm * KP_SCALE // delta, 0xFFFF)

    offset = min(abs(count_low - M_CYCLES), OFFSET_CLAMP)
    quotient = offset * 24 * fixed.ONE // delta
    low = LOW_CODE * fixed.ONE
    if count_low > M_CYCLES:
        preset = 48 * fixed.ONE if quotient > HIGH_CODE * fixed.ONE else low + quotient
    else:
        preset = 0 if quotient > low else low - quotient
    gain_ppm = 1e6 * delta / ((HIGH_CODE - LOW_CODE) * M_CYCLES)
    return Calibration(count_low, count_high, gain_ppm, kp, preset / fixed.ONE)


def calibrate(frequency_at, ratio: int, f_ref: float, errors=(0, 0), target_ppm: int | None = None) -> Calibration:
    """Calibration on an oscillator given as frequency_at(code), with count errors at 12 and 36."""
    low = count(frequency_at(LOW_CODE), ratio, f_ref, M_CYCLES, errors[0])
    high = count(frequency_at(HIGH_CODE), ratio, f_ref, M_CYCLES, errors[1])
    return from_counts(low, high, target_ppm)


def worst_counts():
    """Count errors that push the measured gain lowest and highest."""
    return ((-1, 1), (1, -1))
