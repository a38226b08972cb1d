"""Checks of the drift start-up writes on the event log of tb_drift."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from typing import NamedTuple

ROWS = 4
COLUMNS = 8
CELLS = ROWS * COLUMNS
SET_CELLS = 16  # cells 0 to 15 are written with 1, the rest with 0
DONE_MARKER = "drift test done"

TIME = re.compile(r"\d+(\.\d+)?")
FLAG_KINDS = ("strobe", "closed", "reset")
EDGE_KINDS = ("rise", "fall")

# Times are printed in whole picoseconds
TIME_TOLERANCE = 1e-6


class LogError(ValueError):
    pass


class Event(NamedTuple):
    time: float
    kind: str
    value: object


@dataclass
class DriftLog:
    rises: list
    events: list


@dataclass(frozen=True)
class Violation:
    time: float
    kind: str
    detail: str

    def __str__(self):
        return f"{self.time:.3f} ns, {self.kind}: {self.detail}"


def _bits(field, width, line):
    if len(field) != width or set(field) - {"0", "1"}:
        raise LogError(f"expected {width} binary digits in line: {line!r}")
    return int(field, 2)


def _event(fields, line):
    time, kind = float(fields[0]), fields[1]
    if kind in EDGE_KINDS:
        if len(fields) != 2:
            raise LogError(f"garbled line: {line!r}")
        return Event(time, kind, None)
    if kind == "address":
        if len(fields) != 5:
            raise LogError(f"garbled line: {line!r}")
        value = (_bits(fields[2], ROWS, line), _bits(fields[3], COLUMNS, line),
                 _bits(fields[4], 1, line))
        return Event(time, kind, value)
    if kind in FLAG_KINDS:
        if len(fields) != 3 or fields[2] not in ("0", "1"):
            raise LogError(f"garbled line: {line!r}")
        return Event(time, kind, int(fields[2]))
    if kind == "code":
        if len(fields) != 3 or not fields[2].isdigit():
            raise LogError(f"garbled line: {line!r}")
        return Event(time, kind, int(fields[2]))
    raise LogError(f"unknown event in line: {line!r}")


def parse_drift_log(text):
    """Clock edges and events of tb_drift, in the order printed.

    Lines that do not start with a digit (the simulator's own messages) are
    skipped, and every line that does must be a complete event.
    """
    if not isinstance(text, str):
        raise LogError(f"log must be text, got {type(text).__name__}")
    rises = []
    events = []
    done = False
    last_time = -math.inf
    for line in text.splitlines():
        stripped = line.strip()
        if stripped == DONE_MARKER:
            done = True
            continue
        if not stripped[:1].isdigit():
            continue
        fields = stripped.split()
        if len(fields) < 2 or not TIME.fullmatch(fields[0]):
            raise LogError(f"garbled line: {line!r}")
        event = _event(fields, line)
        if event.time < last_time:
            raise LogError(f"time runs backwards in line: {line!r}")
        last_time = event.time
        if event.kind == "rise":
            rises.append(event.time)
        elif event.kind != "fall":
            events.append(event)

    if not done:
        raise LogError(f"log ends before '{DONE_MARKER}', so it is truncated")
    if len(rises) < 2:
        raise LogError("log holds fewer than two rising edges of ref_clk")
    if not any(kind == "reset" and value == 1 for _, kind, value in events):
        raise LogError("rst_n is never released in the log")
    return DriftLog(rises, events)


def reference_period(log):
    periods = [later - earlier for earlier, later in zip(log.rises, log.rises[1:])]
    period = periods[0]
    if period <= 0 or any(abs(other - period) > TIME_TOLERANCE for other in periods):
        raise LogError("ref_clk rising edges are not evenly spaced")
    return period


def split_by_reset(events):
    """Events of each stretch from a release of rst_n to the next assertion.

    Each stretch is a (events, cut) pair, where cut tells whether a reset
    ended it rather than the end of the log.
    """
    stretches = []
    current = None
    for event in events:
        if event.kind == "reset":
            if event.value == 1 and current is None:
                current = []
            elif event.value == 0 and current is not None:
                stretches.append((current, True))
                current = None
            continue
        if current is not None:
            current.append(event)
    if current is not None:
        stretches.append((current, False))
    return stretches


def strobe_pulses(events):
    """(rise, fall) times of the strobe, fall is inf for a pulse still high at the end."""
    pulses = []
    start = None
    for time, kind, value in events:
        if kind != "strobe":
            continue
        if value == 1 and start is None:
            start = time
        elif value == 0 and start is not None:
            pulses.append((start, time))
            start = None
    if start is not None:
        pulses.append((start, math.inf))
    return pulses


def _one_hot(word):
    return word != 0 and word & (word - 1) == 0


def _write_violations(log):
    violations = []

    # Strobes outside a stretch fire while the latches should be idle
    released = False
    for time, kind, value in log.events:
        if kind == "reset":
            released = value == 1
        elif kind == "strobe" and value == 1 and not released:
            violations.append(Violation(time, "write", "strobe rose while rst_n is low"))

    for events, cut in split_by_reset(log.events):
        address = (0, 0, 0)
        closed = False
        writes = {}
        for time, kind, value in events:
            if kind == "address":
                address = value
            elif kind == "closed":
                closed = closed or value == 1
            elif kind == "strobe" and value == 1:
                row, col, data = address
                if not (_one_hot(row) and _one_hot(col)):
                    violations.append(Violation(
                        time, "one-hot", f"strobe with row {row:04b} and column {col:08b}"))
                    continue
                cell = COLUMNS * (row.bit_length() - 1) + col.bit_length() - 1
                if closed:
                    violations.append(Violation(time, "write", f"cell {cell} written after the loop closed"))
                    continue
                if cell in writes:
                    violations.append(Violation(
                        time, "write", f"cell {cell} written again, first at {writes[cell]:.3f} ns"))
                else:
                    writes[cell] = time
                expected = int(cell < SET_CELLS)
                if data != expected:
                    violations.append(Violation(time, "data", f"cell {cell} written with {data}"))

        # A reset before the loop closes restarts the writes, so that stretch may stop short
        if closed or not cut:
            end = events[-1].time if events else 0.0
            for cell in sorted(set(range(CELLS)) - set(writes)):
                violations.append(Violation(end, "write", f"cell {cell} never written"))
    return violations


def line_timing_violations(events, half_cycle):
    """Changes of row, column or data within half a cycle of a strobe edge.

    A change at the instant rst_n falls is allowed, because a reset clears the
    lines and the strobe together.
    """
    pulses = strobe_pulses(events)
    reset_edges = {time for time, kind, value in events if kind == "reset" and value == 0}

    violations = []
    for time, kind, _ in events:
        if kind != "address" or time in reset_edges:
            continue
        for start, end in pulses:
            if start <= time:
                margin = time - end
                if time < end:
                    detail = f"row, column or data changed while the strobe was high from {start:.3f} ns"
                else:
                    detail = f"row, column or data changed {margin:.3f} ns after the strobe fell"
            else:
                margin = start - time
                detail = f"row, column or data changed {margin:.3f} ns before the strobe rose"
            if margin < half_cycle - TIME_TOLERANCE:
                violations.append(Violation(time, "timing", detail))
                break
    return violations


def _timing_violations(log):
    return line_timing_violations(log.events, reference_period(log) / 2)


def drift_violations(log):
    """Every hazard of the start-up writes found in a parsed log, in time order."""
    violations = _write_violations(log) + _timing_violations(log)
    return sorted(violations, key=lambda violation: violation.time)


# Closed-loop log of tb_logic

LOGIC_DONE = "logic test done"
LOGIC_FLAGS = ("closed", "ki", "lock", "cal_fail", "track", "strobe")
LOGIC_NUMBERS = ("state", "band", "preset", "integral")
STEP_FIELDS = ("code_before", "code_after", "integral_before", "integral_after", "level")
FRACTION = 1 << 16
HANDOFF_UNITS = 16
CELL_UNITS_TOLERANCE = 0.1


class Step(NamedTuple):
    time: float
    code_before: int
    code_after: int
    integral_before: int
    integral_after: int
    level: int


@dataclass
class LogicLog:
    events: list
    writes: list
    steps: list
    model: dict
    registers: dict

    def times(self, kind, value=None):
        return [time for time, name, level in self.events
                if name == kind and (value is None or level == value)]

    def first(self, kind, value):
        times = self.times(kind, value)
        if not times:
            raise LogError(f"no {kind} {value} in the log")
        return times[0]

    def states(self):
        return [value for _, kind, value in self.events if kind == "state"]


def _integer(field, line):
    if not re.fullmatch(r"-?\d+", field):
        raise LogError(f"garbled line: {line!r}")
    return int(field)


def _number(field, line):
    try:
        value = float(field)
    except ValueError:
        raise LogError(f"garbled line: {line!r}") from None
    if not math.isfinite(value):
        raise LogError(f"garbled line: {line!r}")
    return value


def parse_logic_log(text):
    """Events, hand-off steps, model figures and final registers of tb_logic."""
    if not isinstance(text, str):
        raise LogError(f"log must be text, got {type(text).__name__}")
    events, writes, steps = [], [], []
    model, registers = {}, {}
    done = False
    last_time = -math.inf
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if line.strip() == LOGIC_DONE:
            done = True
            continue
        if fields[0] == "model":
            if len(fields) == 4 and fields[1] == "band":
                model.setdefault("band", {})[_integer(fields[2], line)] = _number(fields[3], line)
            elif len(fields) == 3 and fields[1] in ("code", "gain", "cells"):
                model[fields[1]] = _number(fields[2], line)
            else:
                raise LogError(f"garbled line: {line!r}")
            continue
        if fields[0] == "register":
            if len(fields) != 3:
                raise LogError(f"garbled line: {line!r}")
            registers[_integer(fields[1], line)] = _integer(fields[2], line)
            continue
        if not line[:1].isdigit():
            continue
        if len(fields) < 3 or not TIME.fullmatch(fields[0]):
            raise LogError(f"garbled line: {line!r}")
        time, kind = float(fields[0]), fields[1]
        if time < last_time:
            raise LogError(f"time runs backwards in line: {line!r}")
        last_time = time
        if kind in LOGIC_FLAGS:
            if len(fields) != 3 or fields[2] not in ("0", "1"):
                raise LogError(f"garbled line: {line!r}")
            events.append(Event(time, kind, int(fields[2])))
        elif kind in LOGIC_NUMBERS:
            if len(fields) != 3:
                raise LogError(f"garbled line: {line!r}")
            events.append(Event(time, kind, _integer(fields[2], line)))
        elif kind == "address":
            events.append(_event(fields, line))
        elif kind == "write":
            if len(fields) != 4:
                raise LogError(f"garbled line: {line!r}")
            writes.append((time, _integer(fields[2], line), _integer(fields[3], line)))
        elif kind == "step":
            if len(fields) != 7:
                raise LogError(f"garbled line: {line!r}")
            steps.append(Step(time, *(_integer(field, line) for field in fields[2:])))
        else:
            raise LogError(f"unknown event in line: {line!r}")
    if not done:
        raise LogError(f"log ends before '{LOGIC_DONE}', so it is truncated")
    if not events:
        raise LogError("log holds no events")
    return LogicLog(events, writes, steps, model, registers)


def handoff_violations(log, half_cycle):
    """Faults of the tracker's hand-offs in a parsed tb_logic log, in time order.

    Every hand-off strobe after the loop closed must come with a step of exactly
    16 units of the integral (give or take one integral step), a fine code that
    moves by about 16 on the same edge, the drift level moving by one, and the
    cell at the drift level being addressed with the right data.
    """
    violations = line_timing_violations(log.events, half_cycle)
    steps = {step.time: step for step in log.steps}
    closed = False
    address = (0, 0, 0)
    for time, kind, value in log.events:
        if kind == "closed":
            closed = value == 1
        elif kind == "address":
            address = value
        elif kind == "strobe" and value == 1 and closed:
            step = steps.get(time)
            if step is None:
                violations.append(Violation(time, "step", "strobe with no step of the fine code"))
                continue
            moved = (step.integral_after - step.integral_before) / FRACTION
            sign = -1 if moved < 0 else 1
            if abs(abs(moved) - HANDOFF_UNITS) > CELL_UNITS_TOLERANCE:
                violations.append(Violation(time, "step", f"integral moved by {moved:.4f} units"))
            code_moved = step.code_after - step.code_before
            if code_moved * sign <= 0 or abs(abs(code_moved) - HANDOFF_UNITS) > 3:
                violations.append(Violation(time, "step", f"fine code moved by {code_moved}"))
            row, col, data = address
            if not (_one_hot(row) and _one_hot(col)):
                violations.append(Violation(time, "one-hot", f"strobe with row {row:04b} and column {col:08b}"))
                continue
            cell = COLUMNS * (row.bit_length() - 1) + col.bit_length() - 1
            expected_cell = step.level - 1 if sign < 0 else step.level
            if cell != expected_cell or data != int(sign < 0):
                violations.append(Violation(
                    time, "cell", f"cell {cell} written with {data} at drift level {step.level}"))
    for step in log.steps:
        if not any(time == step.time and kind == "strobe" and value == 1
                   for time, kind, value in log.events):
            violations.append(Violation(step.time, "step", "step with no strobe"))
    return sorted(violations, key=lambda violation: violation.time)
