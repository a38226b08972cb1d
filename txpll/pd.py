"""Reduction of the detector bench: the skew bisection and the zero-skew runs."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass

# A level within this share of a rail counts as a logic level
RAIL_MARGIN = 0.1

# The bisection must close to this pin skew, or the figure means little
RESOLUTION = 1e-12

STEP_FIELDS = ("skew", "pin", "outa", "outb", "early")
ZERO_FIELDS = ("clk1", "clk2", "div2", "early1", "early2", "early_fast",
               "kick_start", "kick_max", "kick_min", "idd_peak", "idd_charge")
ZERO_PASSES = 2


class PdError(RuntimeError):
    pass


@dataclass(frozen=True)
class Trial:
    skew: float
    pin: float
    outa: float
    outb: float
    early: float


def _value(results, key):
    if key not in results:
        raise PdError(f"the deck printed no {key}")
    value = results[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PdError(f"{key} is not a finite number: {value!r}")
    return float(value)


def _check_vdd(vdd):
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
        raise PdError(f"supply must be a positive number, got {vdd!r}")
    return float(vdd)


def _level(name, value, vdd):
    if value >= (1 - RAIL_MARGIN) * vdd:
        return True
    if value <= RAIL_MARGIN * vdd:
        return False
    raise PdError(f"{name} sits at {value:.3g} V, not a logic level of a {vdd:.3g} V supply")


def trials_from(results) -> list[Trial]:
    """The bisection trials, step0_* upwards, in the order they ran."""
    pattern = re.compile(r"^step(\d+)_(\w+)$")
    steps = set()
    for key in results:
        match = pattern.match(key)
        if match:
            if match.group(2) not in STEP_FIELDS:
                raise PdError(f"unknown trial field {key}")
            steps.add(int(match.group(1)))
    if not steps:
        raise PdError("the deck printed no bisection trial")
    if steps != set(range(len(steps))):
        missing = sorted(set(range(max(steps) + 1)) - steps)
        raise PdError(f"bisection trials {missing} are missing")
    return [Trial(*(_value(results, f"step{index}_{field}") for field in STEP_FIELDS))
            for index in range(len(steps))]


def decided_early(trial: Trial, vdd) -> bool:
    """True when the trial decided that div came first.

    The latch outputs must have split to opposite rails and the SR latch must agree
    with them. A half-resolved latch is an error, never a guess.
    """
    vdd = _check_vdd(vdd)
    outa_high = _level("latch output a", trial.outa, vdd)
    outb_high = _level("latch output b", trial.outb, vdd)
    if outa_high == outb_high:
        raise PdError(f"latch outputs did not split at skew {trial.skew:.4g} s "
                      f"(a {trial.outa:.3g} V, b {trial.outb:.3g} V)")
    early = not outa_high
    if _level("early", trial.early, vdd) != early:
        raise PdError(f"early disagrees with the latch at skew {trial.skew:.4g} s")
    return early


def balance_skew(trials, vdd) -> float:
    """Pin skew (div minus clk, seconds) at which early and late are equally likely.

    The first trial is the low end of the range and must come out early, the second the
    high end and must come out late. Every later trial must lie inside the bracket left by
    the ones before it. The answer is the mean pin skew of the final bracket.
    """
    trials = list(trials)
    if len(trials) < 3:
        raise PdError(f"a bisection needs at least three trials, got {len(trials)}")
    low, high = trials[0], trials[1]
    if not low.skew < high.skew:
        raise PdError("the first trial must be the low end of the range and the second the high end")
    if not decided_early(low, vdd):
        raise PdError(f"late even at the low end of the range ({low.pin * 1e12:.1f} ps): "
                      "the balance point lies below it")
    if decided_early(high, vdd):
        raise PdError(f"early even at the high end of the range ({high.pin * 1e12:.1f} ps): "
                      "the balance point lies above it")

    for trial in trials[2:]:
        if not low.skew < trial.skew < high.skew:
            raise PdError(f"trial at {trial.skew:.4g} s lies outside the bracket "
                          f"{low.skew:.4g} to {high.skew:.4g} s")
        if decided_early(trial, vdd):
            low = trial
        else:
            high = trial

    if not low.pin < high.pin:
        raise PdError("the pin skew does not grow with the source skew")
    if high.pin - low.pin > RESOLUTION:
        raise PdError(f"the bisection stopped {(high.pin - low.pin) * 1e12:.3g} ps wide, "
                      f"wider than {RESOLUTION * 1e12:g} ps")
    return (low.pin + high.pin) / 2


@dataclass(frozen=True)
class ZeroSkew:
    early: bool
    decision: float
    kickback: float
    supply_peak: float
    supply_charge: float


def zero_skew(results, vdd) -> ZeroSkew:
    """Figures of the two zero-skew runs, the detector preset late and then early.

    Both runs must take the same decision at the second edge, and hold it from 1.5 ns
    after that edge until the falling edge. Exactly one of them moves early, and that one
    gives the decision delay. Kickback is the largest excursion of the charge through the
    div pin after the first edge, where div sits still. The supply figures are the worse
    of the two runs.
    """
    vdd = _check_vdd(vdd)
    passes = [{field: _value(results, f"zero{index}_{field}") for field in ZERO_FIELDS}
              for index in range(ZERO_PASSES)]

    for index, preset in enumerate((False, True)):
        held = _level(f"early after the first edge of zero-skew run {index}",
                      passes[index]["early1"], vdd)
        if held != preset:
            raise PdError(f"zero-skew run {index} did not preset early to {int(preset)}")

    decisions = [_level(f"early at the end of zero-skew run {index}", run["early2"], vdd)
                 for index, run in enumerate(passes)]
    if decisions[0] != decisions[1]:
        raise PdError("the zero-skew decision depends on the previous one")
    for index, run in enumerate(passes):
        if _level(f"early soon after the edge in zero-skew run {index}", run["early_fast"], vdd) \
                != decisions[index]:
            raise PdError(f"zero-skew run {index} had not settled 1.5 ns after the edge")

    moved = [index for index in range(ZERO_PASSES) if f"zero{index}_decided" in results]
    expected = 0 if decisions[0] else 1
    if moved != [expected]:
        raise PdError(f"expected only zero-skew run {expected} to move early, "
                      f"found a timed edge in runs {moved}")
    run = passes[expected]
    decision = _value(results, f"zero{expected}_decided") - run["clk2"]
    if decision <= 0:
        raise PdError(f"early moved {decision * 1e12:.1f} ps after the clock edge, before it")

    kickback = max(max(abs(run["kick_max"] - run["kick_start"]), abs(run["kick_min"] - run["kick_start"]))
                   for run in passes)
    return ZeroSkew(
        early=decisions[0],
        decision=decision,
        kickback=kickback,
        supply_peak=max(run["idd_peak"] for run in passes),
        supply_charge=max(run["idd_charge"] for run in passes),
    )
