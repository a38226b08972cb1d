"""Pull-in from the sequencer's closing, from every start phase of the divided clock."""

from __future__ import annotations

import argparse
import math
import numbers
import sys
from dataclasses import dataclass

import numpy as np

from txpll.model import calibration, fixed, replay, timedomain
from txpll.model.linear import ModelError

F_REF = 50e6
HOLD_CYCLES = 8192
BOUND_CYCLES = 16384
PHASES = 64
LOCK_CODE = 24.0
# Error-free counts, then one count either way at each code. Equal errors move the preset by
# a whole count, opposite ones move the measured gain and so Kp.
COUNT_ERRORS = ((0, 0), (-1, -1), (1, 1), (-1, 1), (1, -1))


@dataclass(frozen=True)
class Start:
    """One run: where it started and what it did, cycles counted from the loop closing."""

    phase: float
    count_errors: tuple
    preset_error_ppm: float
    kp: int
    slips: int
    pull_in_cycles: int | None
    lock_cycles: int | None
    locked: bool


@dataclass(frozen=True)
class PullIn:
    duty: float
    gain_ppm: float
    ratio: int
    preset_error_ppm: float
    hold: int
    bound: int
    runs: tuple

    @property
    def slips(self) -> int:
        return sum(run.slips for run in self.runs)

    @property
    def slipped(self) -> int:
        return sum(1 for run in self.runs if run.slips)

    @property
    def failures(self) -> int:
        """Runs not in lock at the bound, whether they never locked or lost it again."""
        return sum(1 for run in self.runs if run.lock_cycles is None or not run.locked)

    @property
    def worst_lock_cycles(self) -> int | None:
        if not self.runs or any(run.lock_cycles is None for run in self.runs):
            return None
        return max(run.lock_cycles for run in self.runs)

    @property
    def worst_pull_in_cycles(self) -> int | None:
        if not self.runs or any(run.pull_in_cycles is None for run in self.runs):
            return None
        return max(run.pull_in_cycles for run in self.runs)

    def figures(self) -> dict:
        """Figures for a bench, -1 standing for a run that never got there."""
        def cycles(value):
            return -1 if value is None else value
        return {
            "pullin_runs": len(self.runs),
            "pullin_slips": self.slips,
            "pullin_slipped_runs": self.slipped,
            "pullin_failures": self.failures,
            "pullin_worst_pull_in_cycles": cycles(self.worst_pull_in_cycles),
            "pullin_worst_lock_cycles": cycles(self.worst_lock_cycles),
        }


def _count(name, value, low):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral) or value < low:
        raise ModelError(f"{name} must be a whole number of at least {low}, got {value!r}")
    return int(value)


def start_phases(duty, period, phases=PHASES):
    """Start phases spread evenly over one reference period, half a step clear of the divided clock's edges."""
    return -duty * period + (np.arange(phases) + 0.5) * period / phases


def pull_in_cycle(theta, period):
    """First edge at which the phase has crossed the divided clock's rising edge, or None.

    A jump of half a period or more is a wrap at the falling edge, not a crossing.
    """
    late = theta >= 0
    crossed = (late[1:] != late[:-1]) & (np.abs(np.diff(theta)) < period / 2)
    hits = np.flatnonzero(crossed)
    return int(hits[0]) + 1 if hits.size else None


def pull_in(duty, gain_ppm, ratio, preset_error_ppm, *, f_ref=F_REF, phases=PHASES, count_errors=None,
            target_ppm=None, hold=HOLD_CYCLES, bound=BOUND_CYCLES) -> PullIn:
    """Pull-in of the noiseless loop from `phases` start phases over one reference period.

    The ring has the fine gain gain_ppm and runs preset_error_ppm off target (positive fast)
    at the preset that error-free counts give. Each pair of count errors, at fine 12 and 36,
    then gives its own Kp and preset, as the sequencer's calibration would. The loop closes with
    Ki held at 0 and Kp in the hold gear (fixed.HOLD_SHIFT) for `hold` cycles, goes on in
    acquisition gear and runs `bound` cycles in all.
    """
    duty = replay._number("the divided clock's duty", duty)
    if not 0 < duty < 1:
        raise ModelError(f"the divided clock's duty must lie strictly between 0 and 1, got {duty}")
    gain_ppm = replay._number("the fine gain", gain_ppm)
    if gain_ppm <= 0:
        raise ModelError(f"the fine gain must be positive, got {gain_ppm}")
    preset_error_ppm = replay._number("the preset error", preset_error_ppm)
    if preset_error_ppm <= -1e6:
        raise ModelError(f"a preset error of {preset_error_ppm} ppm stops the ring")
    f_ref = replay._number("the reference frequency", f_ref)
    if f_ref <= 0:
        raise ModelError(f"the reference frequency must be positive, got {f_ref}")
    ratio = _count("the ratio", ratio, 1)
    phases = _count("the count of start phases", phases, 1)
    hold = _count("the hold", hold, 0)
    bound = _count("the bound", bound, 1)
    if count_errors is None:
        count_errors = COUNT_ERRORS
    if target_ppm is None:
        target_ppm = calibration.KP_TARGET_PPM

    # Calibration on the ring as counted
    period = 1 / f_ref
    f_target = ratio * f_ref
    counted = replay.oscillator(gain_ppm, LOCK_CODE, 0.0)
    grid = np.arange(len(counted.log_frequency), dtype=float)
    frequency_at = replay.frequency_function(counted, f_target)

    exact = calibration.calibrate(frequency_at, ratio, f_ref, (0, 0), target_ppm)
    ring = replay.oscillator(gain_ppm, exact.preset, preset_error_ppm)

    runs = []
    for errors in count_errors:
        cal = calibration.calibrate(frequency_at, ratio, f_ref, tuple(errors), target_ppm)
        error_ppm = 1e6 * math.expm1(np.interp(cal.preset, grid, ring.log_frequency))
        for phase in start_phases(duty, period, phases):
            trace = timedomain.run(ring, cal.kp, f_ref, bound, theta0=float(phase), integral=cal.preset,
                                   duty=duty, hold=hold, locked=False)
            locks = [cycle for cycle, kind in trace.events if kind == "lock"]
            runs.append(Start(float(phase), tuple(errors), error_ppm, cal.kp, trace.slips,
                              pull_in_cycle(trace.theta, period), locks[0] + 1 if locks else None, trace.locked))
    return PullIn(duty, gain_ppm, ratio, preset_error_ppm, hold, bound, tuple(runs))


def main(argv):
    parser = argparse.ArgumentParser(description="Pull-in table of the model, one row a duty and preset error.")
    parser.add_argument("--duties", default="0.3,0.4,0.5,0.6,0.7")
    parser.add_argument("--errors", default="-120,-60,0,60,120", help="preset errors in ppm, positive fast")
    parser.add_argument("--gain", type=float, default=378.8, help="fine gain in ppm a unit")
    parser.add_argument("--ratio", type=int, default=20)
    parser.add_argument("--hold", type=int, default=HOLD_CYCLES)
    parser.add_argument("--bound", type=int, default=BOUND_CYCLES)
    parser.add_argument("--target", type=int, default=None, help="Kp target in ppm, the calibration's own if left out")
    arguments = parser.parse_args(argv)
    duties = [float(value) for value in arguments.duties.split(",")]
    errors = [float(value) for value in arguments.errors.split(",")]

    target = calibration.KP_TARGET_PPM if arguments.target is None else arguments.target
    print("duty,preset_error_ppm,gain_ppm,ratio,hold,kp_target_ppm,kp,ki,runs,slips,slipped_runs,failures,"
          "worst_pull_in_cycles,worst_lock_cycles,preset_error_span_ppm")
    for duty in duties:
        for error in errors:
            result = pull_in(duty, arguments.gain, arguments.ratio, error, hold=arguments.hold, bound=arguments.bound,
                             target_ppm=arguments.target)
            figures = result.figures()
            span = sorted({round(run.preset_error_ppm, 1) for run in result.runs})
            kp = result.runs[0].kp
            print(f"{duty:g},{error:g},{arguments.gain:g},{arguments.ratio},{arguments.hold},{target},"
                  f"{kp},{fixed.gear_steps(kp, True)[1]},"
                  f"{figures['pullin_runs']},{figures['pullin_slips']},{figures['pullin_slipped_runs']},"
                  f"{figures['pullin_failures']},{figures['pullin_worst_pull_in_cycles']},"
                  f"{figures['pullin_worst_lock_cycles']},{span[0]:g} to {span[-1]:g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
