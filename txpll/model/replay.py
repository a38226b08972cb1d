"""Replay of the transistor loop's ten reference cycles on the model's own parameters.

The oscillator is the ring's gain g as a block simulation of the dco measured it, at the same
steps a cycle, around the preset code p with the preset's measured frequency error eps:
    ln f(c)/f_target = ln(1 + eps) - g (c - p).
Kp comes from the model's own gain calibration on that oscillator, never from the transistor
deck, which gives only the start phase and eps. The correction is theta[0] - theta[n], and
    model error = |correction_model - correction_transistor| / |correction_transistor|.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from txpll.model import calibration, fixed, timedomain
from txpll.model.linear import ModelError

CYCLES = 10


@dataclass(frozen=True)
class Replay:
    phases: np.ndarray
    codes: np.ndarray
    correction: float
    kp: int
    gain_ppm: float
    calibrated_gain_ppm: float
    calibrated_kp: int

    @property
    def kp_units(self) -> float:
        return self.kp / fixed.ONE


def _number(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def frequency_function(model, f_target):
    """The ring's frequency at any code, interpolated on the model's table of ln f."""
    codes = np.arange(len(model.log_frequency), dtype=float)
    return lambda code: f_target * math.exp(np.interp(code, codes, model.log_frequency))


def oscillator(gain_ppm, preset, offset_ppm):
    codes = np.arange(49, dtype=float)
    table = math.log1p(offset_ppm * 1e-6) - gain_ppm * 1e-6 * (codes - preset)
    return timedomain.Oscillator(tuple(table), float(gain_ppm), 16.0)


def replay(start_phase, offset_ppm, gain_ppm, preset, f_ref, ratio, *, first_code=24, first_decision=None,
           cycles=CYCLES, track=False, kp=None) -> Replay:
    """The model's phase at each reference edge from the transistor run's start.

    The code over the first cycle is first_code, or, when first_decision is given (True for
    early), the code that the logic registers on the first edge from the decision it already
    holds, as in a deck that hands the fine lines to the logic just before that edge. kp is the
    Kp word written to the logic, part of its start state; without it the replay runs on the
    word that its own calibration gives.
    """
    for name, value in (("start phase", start_phase), ("preset offset", offset_ppm), ("gain", gain_ppm),
                        ("preset", preset), ("reference frequency", f_ref)):
        _number(name, value)
    if gain_ppm <= 0:
        raise ModelError(f"the ring gain must be positive, got {gain_ppm}")
    if f_ref <= 0 or isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise ModelError(f"the reference ({f_ref!r}) and the ratio ({ratio!r}) must be positive")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 2:
        raise ModelError(f"the replay needs two or more cycles, got {cycles!r}")
    if first_decision is not None and not isinstance(first_decision, bool):
        raise ModelError(f"the first decision must be True (early), False (late) or None, got {first_decision!r}")
    if not 0 <= preset <= 48:
        raise ModelError(f"the preset {preset} lies outside the fine array's 0 to 48")

    model = oscillator(gain_ppm, preset, offset_ppm)
    f_target = ratio * f_ref
    cal = calibration.calibrate(frequency_function(model, f_target), ratio, f_ref)
    if kp is None:
        kp = cal.kp
    elif isinstance(kp, bool) or not isinstance(kp, (int, np.integer)) or not 0 < kp < 1 << fixed.KP_BITS:
        raise ModelError(f"the Kp word {kp!r} must be a whole number from 1 to 65535")
    kp = int(kp)

    # Filter and modulator with the logic's arithmetic, no tracker in ten cycles
    state = fixed.LoopState(integral=fixed.word(preset))
    if first_decision is None:
        code = int(first_code)
    else:
        state.step(first_decision, kp, track, True, False)
        code = state.code

    period = 1 / f_ref
    theta = float(start_phase)
    phases = [theta]
    codes = []
    for _ in range(cycles - 1):
        state.step(theta < 0, kp, track, True, False)
        theta += period * (math.exp(-model.log_frequency[code]) - 1)
        codes.append(code)
        code = state.code
        phases.append(theta)
    phases = np.array(phases)
    return Replay(phases, np.array(codes), float(phases[0] - phases[-1]), kp, float(gain_ppm), cal.gain_ppm, cal.kp)


def model_error_pct(model_correction, transistor_correction):
    model_correction = _number("the model's correction", model_correction)
    transistor_correction = _number("the transistor run's correction", transistor_correction)
    if transistor_correction == 0:
        raise ModelError("the transistor run made no correction to compare with")
    return 100 * abs(model_correction - transistor_correction) / abs(transistor_correction)
