"""Analysis of the lock bench: oscillator fit, start alignment, settling test and correction signs."""

from __future__ import annotations

import math

import numpy as np

from txpll.spice import read_wrdata

# Settling test, fixed before any run. A cycle is in lock when its phase error at the
# detector is within the specification's static phase error (20 ps) plus 10 ps for the
# bang-bang limit cycle, and lock must hold for the last HOLD_CYCLES cycles with no run of
# equal decisions longer than the lock detector allows.
SETTLE_TOLERANCE = 30e-12
HOLD_CYCLES = 200
LONGEST_RUN = 16

# Cycles whose phase error is inside the specification's static phase error may be
# decided either way by a sound detector, so their correction is not judged.
JUDGE_MARGIN = 20e-12

DRIFT_CELLS = 32
DRIFT_SET = 16
FRACTION_BITS = 16


def _array(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def bits_to_int(levels, vdd):
    """Integer from bridged logic levels, most significant bit first."""
    levels = _array("bit levels", levels)
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    fraction = levels / vdd
    if np.any((fraction > 0.1) & (fraction < 0.9)):
        raise ValueError(f"a bit sits between the rails: {np.round(fraction, 3).tolist()}")
    value = 0
    for bit in fraction > 0.5:
        value = 2 * value + int(bit)
    return value


def longest_run(decisions):
    decisions = _array("decisions", decisions)
    longest = current = 1
    for before, after in zip(decisions[:-1], decisions[1:]):
        current = current + 1 if after == before else 1
        longest = max(longest, current)
    return longest


def settle_cycle(phase, tolerance=SETTLE_TOLERANCE):
    """First cycle from which every phase error stays within the tolerance, or None."""
    phase = _array("phase errors", phase)
    outside = np.flatnonzero(np.abs(phase) > tolerance)
    if outside.size == 0:
        return 0
    first = int(outside[-1]) + 1
    return first if first < phase.size else None


def settled(phase, decisions, hold=HOLD_CYCLES, tolerance=SETTLE_TOLERANCE, longest=LONGEST_RUN):
    """Whether the loop reached lock and held it for the last `hold` cycles.

    phase and decisions are per reference cycle from the closing of the loop on.
    """
    phase = _array("phase errors", phase)
    decisions = _array("decisions", decisions)
    if phase.size != decisions.size:
        raise ValueError(f"{phase.size} phase errors but {decisions.size} decisions")
    if phase.size < hold:
        raise ValueError(f"the run has {phase.size} cycles, fewer than the {hold} that lock must hold")
    start = settle_cycle(phase, tolerance)
    if start is None or phase.size - start < hold:
        return False
    return longest_run(decisions[-hold:]) <= longest


def drift_written(states):
    """Whether the drift latches hold mid code: cells 0 to 15 set and 16 to 31 cleared."""
    states = _array("drift states", states)
    if states.size != DRIFT_CELLS:
        raise ValueError(f"expected {DRIFT_CELLS} drift states, got {states.size}")
    if np.any((states > 0.1) & (states < 0.9)):
        raise ValueError(f"a drift latch sits between the rails: {np.round(states, 3).tolist()}")
    wanted = np.arange(DRIFT_CELLS) < DRIFT_SET
    return bool(np.all((states > 0.5) == wanted))


def fine_gain(codes, frequencies):
    """Mean fine gain in ppm a unit over the measured span (positive when code up slows the ring)."""
    codes = _array("codes", codes, minimum=2)
    frequencies = _array("frequencies", frequencies, minimum=2)
    if codes.size != frequencies.size:
        raise ValueError(f"{codes.size} codes but {frequencies.size} frequencies")
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    low, high = np.argmin(codes), np.argmax(codes)
    span = codes[high] - codes[low]
    if span <= 0:
        raise ValueError("the codes span no range")
    return 1e6 * ((frequencies[low] / frequencies[high]) ** (1 / span) - 1)


def drift_units(codes, frequencies, f_before, f_after):
    """Frequency step of one drift cell, in fine units of the measured span."""
    codes = _array("codes", codes, minimum=2)
    frequencies = _array("frequencies", frequencies, minimum=2)
    if min(f_before, f_after) <= 0:
        raise ValueError("drift frequencies must be positive")
    per_unit = math.log1p(fine_gain(codes, frequencies) / 1e6)
    if per_unit <= 0:
        raise ValueError("the fine array does not lower the frequency as the code rises")
    return math.log(f_before / f_after) / per_unit


def oscillator_table(codes, frequencies, drift_step, reach=DRIFT_CELLS):
    """Control points (fine units, drift folded in) and frequencies for the behavioural oscillator.

    Inside the measured codes the frequency is interpolated on a log scale. Outside them it
    follows the end gains, far enough for every drift cell to be set or cleared.
    """
    codes = _array("codes", codes, minimum=2)
    frequencies = _array("frequencies", frequencies, minimum=2)
    if codes.size != frequencies.size:
        raise ValueError(f"{codes.size} codes but {frequencies.size} frequencies")
    if np.any(np.diff(codes) <= 0):
        raise ValueError("codes must be strictly increasing")
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    if drift_step <= 0:
        raise ValueError(f"the drift step must be positive, got {drift_step}")

    logs = np.log(frequencies)
    low_slope = (logs[1] - logs[0]) / (codes[1] - codes[0])
    high_slope = (logs[-1] - logs[-2]) / (codes[-1] - codes[-2])
    margin = reach * drift_step + 4
    inner = np.arange(codes[0], codes[-1] + 1e-9, 2.0)
    control = np.concatenate(([codes[0] - margin], inner, [codes[-1] + margin]))
    log_f = np.interp(control, codes, logs)
    log_f[0] = logs[0] - low_slope * margin
    log_f[-1] = logs[-1] + high_slope * margin
    return control, np.exp(log_f)


def table_code(control, frequencies, f_target):
    """Control value at which the oscillator table gives the target frequency."""
    control = _array("control points", control, minimum=2)
    frequencies = _array("frequencies", frequencies, minimum=2)
    if control.size != frequencies.size:
        raise ValueError(f"{control.size} control points but {frequencies.size} frequencies")
    if np.any(np.diff(frequencies) >= 0):
        raise ValueError("the table's frequency must fall as the control rises")
    if not frequencies[-1] <= f_target <= frequencies[0]:
        raise ValueError(f"{f_target:.6g} Hz is outside the table's {frequencies[-1]:.6g} to {frequencies[0]:.6g} Hz")
    return float(np.interp(math.log(f_target), np.log(frequencies[::-1]), control[::-1]))


def fixed_point(value, bits=22):
    """Unsigned fixed-point word with FRACTION_BITS fractional bits."""
    word = round(value * (1 << FRACTION_BITS))
    if not 0 <= word < (1 << bits):
        raise ValueError(f"{value} does not fit {bits} bits with {FRACTION_BITS} fractional")
    return word


def divider_shift(phase_now, phase_wanted, f_dco, ratio):
    """Divider start count and output delay that move the divided edge to the wanted phase.

    A start count of k makes the divided clock k oscillator cycles early, and the delay
    then moves it late by less than one cycle. The result is exact to within the drift of
    the oscillator over one divided period away from N times the reference.
    """
    if f_dco <= 0 or ratio < 1:
        raise ValueError("the oscillator frequency and the ratio must be positive")
    later = ((phase_wanted - phase_now) * f_dco) % ratio
    whole = math.floor(later)
    count = (ratio - whole) % ratio
    delay = (later - whole) / f_dco
    return count, delay


def wrong_corrections(phase, responses, codes, periods, margin=JUDGE_MARGIN, open_slope=None):
    """Cycles whose correction has the wrong sign, and the number of cycles judged.

    phase[k] is the phase error at the detector (divided clock minus reference, positive
    when the divided clock is late) at reference edge k. responses[k] is the change of the
    filter output y (before the sigma-delta) registered on edge k + 1, whose sign is the
    direction the loop took. codes[j] and periods[j] are the applied fine code and the
    measured mean oscillator period of each divided period, which give the sign of the
    oscillator's response. A sigma-delta step moves the code but not y, so dither
    can't flip a verdict.

    When y stays inside one code through the run, the applied code never changes and the
    oscillator's sign is taken from open_slope, the period's slope against the code in
    open-loop counts of the same deck. Without it such a run can't be judged.
    """
    phase = _array("phase errors", phase)
    responses = _array("responses", responses)
    codes = _array("codes", codes, minimum=2)
    periods = _array("periods", periods, minimum=2)
    if phase.size != responses.size:
        raise ValueError(f"{phase.size} phase errors but {responses.size} responses")
    if codes.size != periods.size:
        raise ValueError(f"{codes.size} codes but {periods.size} periods")
    if np.ptp(codes) > 0:
        slope = np.polyfit(codes, periods, 1)[0]
    elif open_slope is not None and math.isfinite(open_slope) and open_slope != 0:
        slope = open_slope
    else:
        raise ValueError("the applied code never changed, so the oscillator's response can't be judged")

    direction = np.sign(responses) * np.sign(slope)
    judged = np.abs(phase) >= margin
    if not np.any(judged):
        raise ValueError(f"no cycle has a phase error beyond {margin * 1e12:g} ps, so no correction can be judged")

    # Early (negative phase) calls for a longer period
    wrong = judged & (direction != -np.sign(phase))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(judged))


def read_waves(path):
    """Columns of a wrdata file with the time points that an XSPICE event repeats merged.

    ngspice writes a time point twice where a digital event lands on it, the second row
    holding the values after the event, so we keep the last row of each repeated time.
    """
    data = read_wrdata(path)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"time runs backwards in {path}")
    keep = np.append(np.diff(time) > 0, True)
    return data[keep]


def bracket_code(codes, frequencies, f_target):
    """Fine code at the target, between two counted codes that bracket it, on a log scale."""
    codes = _array("codes", codes, minimum=2)
    frequencies = _array("frequencies", frequencies, minimum=2)
    if codes.size != 2 or frequencies.size != 2:
        raise ValueError(f"need exactly two codes and two frequencies, got {codes.size} and {frequencies.size}")
    if codes[1] <= codes[0]:
        raise ValueError(f"the second code must be the higher, got {codes.tolist()}")
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    if not frequencies[1] < f_target < frequencies[0]:
        raise ValueError(f"counts of {frequencies[0]:.9g} and {frequencies[1]:.9g} Hz at codes "
                         f"{codes[0]:g} and {codes[1]:g} do not bracket {f_target:.9g} Hz")
    share = math.log(frequencies[0] / f_target) / math.log(frequencies[0] / frequencies[1])
    return float(codes[0] + share * (codes[1] - codes[0]))


def ring_periods(divided, ratio):
    """Mean ring period of each divided period, from the divided edges alone.

    A divided period holds exactly `ratio` ring cycles, so its length over the ratio is the
    mean of whole ring cycles. Averaging the ring edges inside it instead leaves one interval
    unpaired, which biases every period when the ring periods alternate.
    """
    divided = _array("divided edges", divided, minimum=2)
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise ValueError(f"ratio must be a whole number of at least 1, got {ratio!r}")
    lengths = np.diff(divided)
    if np.any(lengths <= 0):
        raise ValueError("divided edges must rise in time")
    return lengths / ratio


def held_means(times, values, edges):
    """Time-weighted mean of a held signal over each interval between successive edges.

    values[i] holds from times[i] until times[i + 1], and the last value holds on. A divided
    period that starts before a code change holds the earlier code for part of its length,
    and the mean over the period is the code that its ring cycles saw.
    """
    times = _array("times", times, minimum=2)
    values = _array("values", values, minimum=2)
    edges = _array("edges", edges, minimum=2)
    if times.size != values.size:
        raise ValueError(f"{times.size} times but {values.size} values")
    if np.any(np.diff(times) <= 0) or np.any(np.diff(edges) <= 0):
        raise ValueError("times and edges must rise")
    if edges[0] < times[0]:
        raise ValueError(f"the first edge {edges[0]:.6g} s comes before the signal's first time {times[0]:.6g} s")
    area = np.concatenate(([0.0], np.cumsum(values[:-1] * np.diff(times))))
    held = np.searchsorted(times, edges, side="right") - 1
    integral = area[held] + values[held] * (edges - times[held])
    return np.diff(integral) / np.diff(edges)


# Below this spread of the periods' codes the run can't give its own slope. A run that
# applied one code has only the part of a period that held the code before (0.07 unit at ss),
# and a slope fitted on it is mostly period noise.
SLOPE_SPREAD = 0.5


def preset_offset(codes, periods, preset, f_target, open_gain=None):
    """The ring's frequency offset at the preset code in ppm, from a closed run's own periods.

    codes[j] and periods[j] are the code the ring cycles of divided period j saw (a
    time-weighted mean where the code changed inside the period) and their mean ring
    period. The log frequency is fitted against the code, so the dither around the preset
    is averaged out. When the codes span less than SLOPE_SPREAD, each period is carried to
    the preset with open_gain, the log frequency's slope against the code in open-loop
    counts, and the mean is taken.
    """
    codes = _array("codes", codes, minimum=2)
    periods = _array("periods", periods, minimum=2)
    if codes.size != periods.size:
        raise ValueError(f"{codes.size} codes but {periods.size} periods")
    if np.any(periods <= 0) or f_target <= 0:
        raise ValueError("periods and the target must be positive")
    if not codes.min() - 1 <= preset <= codes.max() + 1:
        raise ValueError(f"the preset {preset:g} lies more than a unit outside the applied codes "
                         f"{codes.min():g} to {codes.max():g}")
    logs = -np.log(periods)
    spread = np.ptp(codes)
    if spread == 0 or (spread < SLOPE_SPREAD and open_gain is not None):
        at_preset = float(np.mean(logs + (open_gain or 0.0) * (preset - codes)))
    else:
        slope, offset = np.polyfit(codes, logs, 1)
        at_preset = float(offset + slope * preset)
    return 1e6 * (math.exp(at_preset) / f_target - 1)


def high_cycles(duty, ratio):
    """Input cycles a behavioural divider stays high for a measured duty."""
    if not 0 < duty < 1:
        raise ValueError(f"the divider's duty must lie between 0 and 1, got {duty}")
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 2:
        raise ValueError(f"ratio must be a whole number of at least 2, got {ratio!r}")
    return min(ratio - 1, max(1, round(duty * ratio)))
