"""The loop cycle by cycle, with the logic's arithmetic and seeded oscillator noise.

Detector input at edge k:  x[k] = theta[k] + n_pd[k]. The detector samples the divided clock,
which is high for a share D of its period, so x wraps into -D T_ref to (1 - D) T_ref and is
early when below 0, a coin toss inside the metastable window around the rising edge. The falling
edge gets no window, because only a slip crosses it. The code registered on edge k+1 runs the
oscillator over cycle k+1:
    ln f[k]/f_target = ln f(code, cells) + drift[k] + y_noise[k]
    theta[k+1] = theta[k] + T_ref (1 / (1 + delta[k]) - 1),   delta = f/f_target - 1.
The oscillator noise y_noise is fractional frequency averaged over a reference cycle, with
one-sided spectrum 2 f^2 L(f) / f0^2. The loop starts locked unless told otherwise. Lock drops
when a run of equal decisions reaches 512 outside the 64 cycles after a hand-off, or on a cycle
slip (theta leaving -D T_ref to (1 - D) T_ref), and the loop then runs in acquisition gear until
four windows of 256 cycles in a row hold no run longer than 16. The lock detector's
frequency-count test is taken as passed. With the adaptation on, Kp follows fixed.KpAdapter from
the calibrated word, and a reference phase modulation r[k] (seconds, late positive) moves the
detector's input to x[k] = theta[k] - r[k] + n_pd[k].
"""

from __future__ import annotations

import math
import numbers
from dataclasses import dataclass, field

import numpy as np

from txpll.model import fixed
from txpll.model.linear import ModelError

RUN_LIMIT = 512
ACQUIRE_RUN = 16
ACQUIRE_WINDOW = 256
ACQUIRE_WINDOWS = 4


@dataclass(frozen=True)
class Oscillator:
    """ln f / f_target against fine code (integer codes 0 to 48) and one drift cell in fine units."""

    log_frequency: tuple
    gain_ppm: float
    drift_units: float

    @classmethod
    def from_table(cls, codes, frequencies, f_target, drift_units, offset=0.0):
        codes = np.asarray(codes, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
        if codes.size < 2 or codes.size != frequencies.size or np.any(np.diff(codes) <= 0):
            raise ModelError("the oscillator table needs two or more increasing codes with a frequency each")
        if np.any(frequencies <= 0) or f_target <= 0:
            raise ModelError("frequencies must be positive")
        if not drift_units > 0:
            raise ModelError(f"a drift cell of {drift_units} units is not a step")
        logs = np.log(frequencies / f_target)
        slopes = np.diff(logs) / np.diff(codes)
        if np.any(slopes >= 0):
            raise ModelError("the frequency must fall as the fine code rises")
        grid = np.arange(49, dtype=float)
        table = np.interp(grid, codes, logs)
        table[grid < codes[0]] = logs[0] + slopes[0] * (grid[grid < codes[0]] - codes[0])
        table[grid > codes[-1]] = logs[-1] + slopes[-1] * (grid[grid > codes[-1]] - codes[-1])
        gain = -1e6 * (logs[-1] - logs[0]) / (codes[-1] - codes[0])
        return cls(tuple(table + offset), gain, float(drift_units))

    @classmethod
    def linear(cls, gain_ppm, drift_units, lock_code=24.0):
        """A constant-gain oscillator that sits on target at lock_code, drift at mid."""
        codes = np.arange(49, dtype=float)
        return cls(tuple(-gain_ppm * 1e-6 * (codes - lock_code)), float(gain_ppm), float(drift_units))

    def cell_log_step(self, residual=0.0):
        return self.gain_ppm * 1e-6 * (self.drift_units + residual)


def frequency_noise(sources, f0, f_ref, cycles, rng):
    """Cycle-averaged fractional frequency noise of the oscillator, seeded."""
    length = 1 << max(4, math.ceil(math.log2(max(cycles, 2))))
    f = np.fft.rfftfreq(length, 1 / f_ref)
    psd = np.zeros_like(f)
    for source in sources:
        psd[1:] += 2 * source.level(f[1:]) * f[1:] ** 2 / f0**2
    white = rng.standard_normal(length)
    shaped = np.fft.irfft(np.fft.rfft(white) * np.sqrt(psd * f_ref / 2), length)
    return shaped[:cycles]


@dataclass
class Trace:
    theta: np.ndarray
    decisions: np.ndarray
    codes: np.ndarray
    cells: np.ndarray
    integral: np.ndarray
    handoffs: int = 0
    unlocks: int = 0
    slips: int = 0
    longest_run: int = 0
    locked: bool = True
    events: list = field(default_factory=list)
    kp: np.ndarray | None = None


def run(oscillator: Oscillator, kp: int, f_ref: float, cycles: int, *, theta0=0.0, integral=24.0,
        code=None, cells=fixed.DRIFT_MID, track=True, drift=None, noise=None, pd_sigma=0.0,
        metastable=0.0, residual=0.0, seed=1, integral_on=True, tracker_on=True,
        acquire_after_handoff=fixed.ACQUIRE_AFTER_HANDOFF, duty=0.5, hold=0, locked=True, adapt=None,
        reference=None, kp_start=None) -> Trace:
    """Closed loop for a fixed count of reference cycles.

    drift and noise are per-cycle additions to ln f (arrays of `cycles` values or None), and
    residual is added to every drift cell's step, in fine units. duty is the divided clock's
    high share. For the first `hold` cycles the integral path, the drift tracker and the lock
    detector stay idle and acquisition gear runs the hold's Kp, as while the sequencer holds Ki
    at 0. A theta0 outside the duty's
    window is wrapped into it without counting a slip. adapt (fixed.AdaptSettings) turns the Kp
    adaptation on, with kp as the calibrated word and kp_start as the adapted word it starts
    from (kp if None), and reference is the reference phase modulation per cycle.
    """
    if cycles < 1:
        raise ModelError("the run needs at least one cycle")
    if isinstance(duty, bool) or not isinstance(duty, numbers.Real) or not 0 < duty < 1:
        raise ModelError(f"the divided clock's duty must lie strictly between 0 and 1, got {duty!r}")
    if isinstance(hold, bool) or not isinstance(hold, numbers.Integral) or hold < 0:
        raise ModelError(f"the hold must be a whole number of cycles, got {hold!r}")
    if isinstance(theta0, bool) or not isinstance(theta0, numbers.Real) or not math.isfinite(theta0):
        raise ModelError(f"the start phase must be a finite number, got {theta0!r}")
    for name, series in (("drift", drift), ("noise", noise), ("reference", reference)):
        if series is not None and len(series) < cycles:
            raise ModelError(f"{name} holds {len(series)} values for {cycles} cycles")
    rng = np.random.default_rng(seed)
    period = 1 / f_ref
    table = oscillator.log_frequency
    cell_step = oscillator.cell_log_step(residual)
    pd_noise = rng.standard_normal(cycles) * pd_sigma if pd_sigma > 0 else np.zeros(cycles)
    coins = rng.random(cycles) < 0.5
    drift = np.zeros(cycles) if drift is None else np.asarray(drift, dtype=float)
    noise = np.zeros(cycles) if noise is None else np.asarray(noise, dtype=float)

    # Plain lists index several times faster than arrays in the cycle loop
    pd_noise, coins = pd_noise.tolist(), coins.tolist()
    drift, noise = drift[:cycles].tolist(), noise[:cycles].tolist()
    reference = [0.0] * cycles if reference is None else np.asarray(reference, dtype=float)[:cycles].tolist()
    half_window = metastable / 2
    early_span = duty * period
    late_span = period - early_span

    def outside(value):
        return value < -early_span or value > late_span

    def turns(value):
        """Whole periods that take value back into -early_span to late_span."""
        return math.floor((value + early_span) / period)

    state = fixed.LoopState(integral=fixed.word(integral), cells=cells, acquire_after_handoff=acquire_after_handoff)
    adapter = None
    kp_now = kp
    if adapt is not None:
        fixed.gear_steps(kp, True)
        adapter = fixed.KpAdapter(kp if kp_start is None else int(kp_start), adapt)
        kp_now = adapter.kp
        fixed.gear_steps(kp_now, True)
    applied_code = int(round(integral)) if code is None else int(code)
    applied_cells = cells
    locked = bool(locked)
    theta = float(theta0)
    if outside(theta):
        theta -= period * turns(theta)

    thetas = np.empty(cycles + 1)
    decisions = np.empty(cycles, dtype=np.int8)
    codes = np.empty(cycles, dtype=np.int16)
    cell_trace = np.empty(cycles, dtype=np.int16)
    integrals = np.empty(cycles)
    trace = Trace(thetas, decisions, codes, cell_trace, integrals)
    if adapter is not None:
        trace.kp = np.empty(cycles, dtype=np.int32)
    run_length = 0
    last = None
    blank = 0
    window_cycle = 0
    window_long = False
    good_windows = 0
    thetas[0] = theta

    for k in range(cycles):
        x = theta - reference[k] + pd_noise[k]
        if outside(x):
            x -= period * turns(x)
        early = coins[k] if abs(x) < half_window else x < 0
        holding = k < hold
        handoff = state.step(early, kp_now, track and locked, integral_on and not holding,
                             tracker_on and not holding)
        if adapter is not None:
            kp_now = adapter.step(early, kp, not holding, state.tracking)
            trace.kp[k] = kp_now

        # Run length, blanked after a hand-off
        if holding:
            run_length = 0
        elif handoff:
            trace.handoffs += 1
            blank = acquire_after_handoff
            run_length = 0
        elif blank:
            blank -= 1
            run_length = 0
        else:
            run_length = run_length + 1 if early == last else 1
            trace.longest_run = max(trace.longest_run, run_length)
        last = early

        # Lock detector
        if holding:
            pass
        elif locked:
            if run_length >= RUN_LIMIT:
                locked = False
                trace.unlocks += 1
                trace.events.append((k, "run"))
                window_cycle, window_long, good_windows = 0, False, 0
        else:
            window_long = window_long or run_length > ACQUIRE_RUN
            window_cycle += 1
            if window_cycle == ACQUIRE_WINDOW:
                good_windows = 0 if window_long else good_windows + 1
                window_cycle, window_long = 0, False
                if good_windows >= ACQUIRE_WINDOWS:
                    locked = True
                    trace.events.append((k, "lock"))

        # Oscillator over the cycle, on the code registered at this edge's start
        log_f = table[applied_code] - (applied_cells - fixed.DRIFT_MID) * cell_step + drift[k] + noise[k]
        theta += period * (math.exp(-log_f) - 1)
        if outside(theta):
            slipped = turns(theta)
            trace.slips += abs(slipped)
            trace.events.append((k, "slip"))
            theta -= slipped * period
            if locked:
                locked = False
                trace.unlocks += 1
                window_cycle, window_long, good_windows = 0, False, 0

        applied_code, applied_cells = state.code, state.cells
        thetas[k + 1] = theta
        decisions[k] = 1 if early else -1
        codes[k] = applied_code
        cell_trace[k] = applied_cells
        integrals[k] = state.integral / fixed.ONE
    trace.locked = locked
    return trace


def acquisition_lock(decisions, longest=ACQUIRE_RUN, window=ACQUIRE_WINDOW, windows=ACQUIRE_WINDOWS):
    """First cycle at which four whole windows in a row held no run longer than `longest`, or None."""
    decisions = np.asarray(decisions)
    good = 0
    for start in range(0, decisions.size - window + 1, window):
        block = decisions[start:start + window]
        changes = np.flatnonzero(np.diff(block) != 0)
        edges = np.concatenate(([-1], changes, [block.size - 1]))
        good = good + 1 if np.max(np.diff(edges)) <= longest else 0
        if good == windows:
            return start + window
    return None
