"""Replay of the transistor loop's ten reference cycles on the model's own parameters.

The oscillator is the ring's gain g as the loop bench measured it, at the same steps a cycle,
around the preset code p with the preset's measured frequency error eps:
    ln f(c)/f_target = ln(1 + eps) - g (c - p).
Kp comes from the model's own gain calibration on that oscillator, never from the transistor
deck, which gives only the start phase and eps. The correction is theta[0] - theta[n], and
    model error = |correction_model - correction_transistor| / |correction_transistor|.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from txpll.model import calibration, timedomain
from txpll.model.linear import ModelError

CYCLES = 10


@dataclass(frozen=True)
class Replay:
    phases: np.ndarray
    correction: float
    kp: int
    gain_ppm: float
    calibrated_gain_ppm: float


def oscillator(gain_ppm, preset, offset_ppm):
    codes = np.arange(49, dtype=float)
    table = math.log1p(offset_ppm * 1e-6) - gain_ppm * 1e-6 * (codes - preset)
    return timedomain.Oscillator(tuple(table), float(gain_ppm), 16.0)


def replay(start_phase, offset_ppm, gain_ppm, preset, f_ref, ratio, *, first_code=24, cycles=CYCLES,
           track=False) -> Replay:
    """The model's phase at each reference edge from the transistor run's start."""
    for name, value in (("start phase", start_phase), ("preset offset", offset_ppm), ("gain", gain_ppm),
                        ("preset", preset)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} must be a finite number, got {value!r}")
    if gain_ppm <= 0:
        raise ModelError(f"the ring gain must be positive, got {gain_ppm}")
    model = oscillator(gain_ppm, preset, offset_ppm)
    f_target = ratio * f_ref
    cal = calibration.calibrate(lambda code: f_target * math.exp(np.interp(code, np.arange(49), model.log_frequency)),
                                ratio, f_ref)
    trace = timedomain.run(model, cal.kp, f_ref, cycles, theta0=start_phase, integral=preset, code=first_code,
                           track=track, tracker_on=False)
    phases = trace.theta[:cycles]
    return Replay(phases, float(phases[0] - phases[-1]), cal.kp, float(gain_ppm), cal.gain_ppm)


def model_error_pct(model_correction, transistor_correction):
    if not math.isfinite(model_correction) or not math.isfinite(transistor_correction):
        raise ModelError("corrections must be finite")
    if transistor_correction == 0:
        raise ModelError("the transistor run made no correction to compare with")
    return 100 * abs(model_correction - transistor_correction) / abs(transistor_correction)
