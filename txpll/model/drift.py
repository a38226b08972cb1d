"""Temperature drift runs: the drift tracker against the oscillator's frequency over temperature.

The free-running frequency at fine 24, drift mid, is fitted through the measured temperatures
as ln f(T) (a parabola through three points). A run starts locked at T0 with the drift array
at mid and the integral on the side that meets a hand-off first, and ramps 100 K in
RAMP_SECONDS, adding  drift[k] = ln f(T(k)) - ln f(T0)  to the oscillator. Every drift cell
steps by 16 units plus or minus the hand-off residual at 3 sigma, one sign a run. The run counts losses
of lock, and the spare share of the drift array is  (16 - most cells used one way) / 16.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from txpll.model import fixed, timedomain
from txpll.model.linear import ModelError

RANGE_C = (-40.0, 125.0)
CHANGE_K = 100.0
RAMP_SECONDS = 10e-3
HOLD_CYCLES = 2000
START_MARGIN_UNITS = 0.5


@dataclass(frozen=True)
class TemperatureCurve:
    temperatures: tuple
    log_frequency: tuple

    @classmethod
    def fit(cls, temperatures, frequencies):
        t = np.asarray(temperatures, dtype=float)
        f = np.asarray(frequencies, dtype=float)
        if t.size != f.size or t.size < 2:
            raise ModelError("the temperature curve needs two or more temperatures with a frequency each")
        if np.any(f <= 0) or not np.all(np.isfinite(f)) or not np.all(np.isfinite(t)):
            raise ModelError("temperature curve frequencies must be positive and finite")
        if np.unique(t).size != t.size:
            raise ModelError("a temperature appears twice in the curve")
        if t.min() > RANGE_C[0] or t.max() < RANGE_C[1]:
            raise ModelError(f"the curve spans {t.min()} to {t.max()} C, not the whole {RANGE_C} range")
        return cls(tuple(t), tuple(np.log(f / f[0])))

    def at(self, temperature):
        degree = min(2, len(self.temperatures) - 1)
        coefficients = np.polyfit(self.temperatures, self.log_frequency, degree)
        return np.polyval(coefficients, temperature)

    def ppm_per_k(self):
        """Mean slope over the range, ppm/K."""
        low, high = RANGE_C
        return 1e6 * (self.at(high) - self.at(low)) / (high - low)


def starts():
    """Start temperature and signed change of every run: both ends and the middle, each way."""
    low, high = RANGE_C
    up = np.linspace(low, high - CHANGE_K, 3)
    down = np.linspace(high, low + CHANGE_K, 3)
    return [(float(t), CHANGE_K) for t in up] + [(float(t), -CHANGE_K) for t in down]


@dataclass
class DriftRun:
    start_c: float
    change_k: float
    residual: float
    unlocks: int
    cells_used: int
    handoffs: int
    longest_run: int
    kp_low: int | None = None
    kp_high: int | None = None


def run_one(oscillator, kp, f_ref, curve, start_c, change_k, residual, sources, f0, pd_sigma, metastable, seed,
            ramp_seconds=RAMP_SECONDS, acquire_after_handoff=fixed.ACQUIRE_AFTER_HANDOFF, adapt=None, kp_start=None):
    ramp = int(round(ramp_seconds * f_ref))
    cycles = ramp + HOLD_CYCLES
    temperature = start_c + change_k * np.minimum(np.arange(cycles) / ramp, 1.0)
    drift = curve.at(temperature) - curve.at(start_c)

    # The integral starts half a unit inside the hand-off the drift heads for. A falling
    # frequency is met by a falling code.
    heading = np.sign(drift[-1]) if drift[-1] != 0 else 1.0
    integral = 24 + heading * (12 - START_MARGIN_UNITS)

    rng = np.random.default_rng(seed)
    noise = timedomain.frequency_noise(sources, f0, f_ref, cycles, rng)
    shifted = timedomain.Oscillator(
        tuple(np.asarray(oscillator.log_frequency) - np.interp(integral, np.arange(49), oscillator.log_frequency)),
        oscillator.gain_ppm, oscillator.drift_units)
    trace = timedomain.run(shifted, kp, f_ref, cycles, integral=integral, drift=drift, noise=noise,
                           pd_sigma=pd_sigma, metastable=metastable, residual=residual, seed=seed + 1,
                           acquire_after_handoff=acquire_after_handoff, adapt=adapt, kp_start=kp_start)
    used = int(np.max(np.abs(trace.cells.astype(int) - fixed.DRIFT_MID)))
    kp_span = (None, None) if trace.kp is None else (int(trace.kp.min()), int(trace.kp.max()))
    return DriftRun(start_c, change_k, residual, trace.unlocks, used, trace.handoffs, trace.longest_run, *kp_span)


def run_all(oscillator, kp, f_ref, curve, residual_3sigma, sources, f0, pd_sigma=0.0, metastable=0.0, seed=11,
            ramp_seconds=RAMP_SECONDS, acquire_after_handoff=fixed.ACQUIRE_AFTER_HANDOFF, adapt=None, kp_start=None):
    """Every start and direction, with each cell's step at 16 units plus and minus the 3 sigma residual.

    With adapt given, Kp adapts from kp_start in every run, kp being the calibrated word.
    """
    if not residual_3sigma >= 0:
        raise ModelError("the hand-off residual is given as its 3 sigma size, at least zero")
    runs = []
    for number, (start_c, change_k) in enumerate(starts()):
        for sign in (1, -1):
            residual = 16 + sign * residual_3sigma - oscillator.drift_units
            runs.append(run_one(oscillator, kp, f_ref, curve, start_c, change_k, residual,
                                sources, f0, pd_sigma, metastable, seed + 7 * number + (sign > 0),
                                ramp_seconds, acquire_after_handoff, adapt, kp_start))
    return runs


def run_measured(oscillator, kp, f_ref, curve, sources, f0, pd_sigma=0.0, metastable=0.0, seed=101,
                 ramp_seconds=RAMP_SECONDS, adapt=None, kp_start=None):
    """Every start and direction with each cell at its measured step alone, no residual added."""
    return [run_one(oscillator, kp, f_ref, curve, start_c, change_k, 0.0, sources, f0, pd_sigma, metastable,
                    seed + 7 * number, ramp_seconds, adapt=adapt, kp_start=kp_start)
            for number, (start_c, change_k) in enumerate(starts())]


def summary(runs):
    if not runs:
        raise ModelError("no drift run to summarise")
    unlocks = sum(run.unlocks for run in runs)
    used = max(run.cells_used for run in runs)
    spare = 100 * (fixed.DRIFT_MID - used) / fixed.DRIFT_MID
    return unlocks, spare
