"""Cases of the cocotb bench: the logic's loops closed around the plant, each counting its own misses."""

from __future__ import annotations

import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.triggers import RisingEdge, Timer

import plant as plantlib
from plant import CORNERS, F_REF, Plant, PlantError, Ring
from txpll.model import adaptation, calibration, fixed, linear, timedomain

# Registers
CONTROL, RATIO = 0x00, 0x01
MANUAL_BAND, MANUAL_KP, MANUAL_I_HIGH, MANUAL_I_LOW = 0x08, 0x09, 0x0A, 0x0B
KP_ADAPT = 0x0D
STATUS, BAND_STATUS, FINE_STATUS, DRIFT_STATUS = 0x10, 0x11, 0x12, 0x13
COUNT_LOW, COUNT_HIGH, KP_STATUS = 0x14, 0x15, 0x16
RESET_KP = 0x3000

# Sequencer states
WRITE, BAND, FINE, CLOSE, HOLD, RUN, MANUAL, FAIL = 1, 2, 4, 9, 10, 11, 12, 13
SEQUENCE = list(range(12))

HOLD_CYCLES = 8192
LOCK_WINDOWS = 4 * 256
COUNT_PPM = 1e6 / 1024
WRITTEN_CELLS = 0x0000FFFF
KP_TARGET_PPM = calibration.KP_TARGET_PPM
FREQ_WINDOW = 2
RUN_TRACK = 512
BOOST_CYCLES = 64


@dataclass
class Strobe:
    cycle: int
    state: int
    closed: int
    cells_before: int
    cells_after: int
    integral_before: int
    integral_after: int
    code_before: int
    code_after: int
    level_after: int


@dataclass
class Record:
    """What the checks need, gathered cycle by cycle."""

    states: list = field(default_factory=list)
    events: list = field(default_factory=list)
    strobes: list = field(default_factory=list)
    counts: list = field(default_factory=list)
    drops: list = field(default_factory=list)
    flags: dict = field(default_factory=dict)
    code_low: int = 48
    code_high: int = 0
    locked_cycles: int = 0
    run: int = 0
    longest_run: int = 0
    long_runs: int = 0
    last_early: int = -1
    error_low: float = 0.0
    error_high: float = 0.0
    previous: dict | None = None
    kp_changes: list = field(default_factory=list)
    untracked: int = 0

    def first(self, name, value, after=0):
        return next((cycle for cycle, kind, flag in self.events if kind == name and flag == value
                     and cycle >= after), None)

    def times(self, name, value, after=0):
        return [cycle for cycle, kind, flag in self.events if kind == name and flag == value and cycle >= after]

    def states_after(self, cycle):
        """States from the first clear at or after `cycle`, the one in force then included."""
        current = [state for when, state in self.states if when <= cycle][-1:]
        states = current + [state for when, state in self.states if when > cycle]
        return states[states.index(0):] if 0 in states else states

    def restart(self, cycle):
        """Cycle of the first clear at or after `cycle`."""
        current = [when for when, state in self.states if when <= cycle][-1:]
        whens = current + [when for when, state in self.states if when > cycle]
        states = [state for when, state in self.states if when <= cycle][-1:] + \
                 [state for when, state in self.states if when > cycle]
        return next((when for when, state in zip(whens, states) if state == 0), cycle)


class Case:
    """One case: the harness, the plant and a tally of checks."""

    def __init__(self, dut, name, ring, seed, noise=None, duty=0.68):
        self.dut = dut
        self.name = name
        self.plant = Plant(ring, seed, duty=duty)
        self.plant.noise = noise
        self.record = Record()
        self.checks = 0
        self.misses = []
        self.broken = None
        self.edge = RisingEdge(dut.sample)
        self.slots = [getattr(dut, f"slot{slot}") for slot in range(plantlib.SLOTS)]
        self.start_cells = self.plant.cells
        self.preset = {}

    def check(self, condition, reason):
        self.checks += 1
        if not condition:
            self.misses.append(reason)
            cocotb.log.warning("%s: miss: %s", self.name, reason)
        return bool(condition)

    @property
    def cycle(self):
        return self.plant.cycle

    async def start(self):
        """Reference clock running, the logic held in reset for four cycles and out of it for three,
        so that the register port takes writes."""
        self.dut.rst_n.value = Immediate(0)
        self.dut.reg_we.value = Immediate(0)
        self.clock = Clock(self.dut.ref_clk, 20, unit="ns")
        self.clock.start()
        await Timer(1, unit="ns")
        await self.run(4)
        self.dut.rst_n.value = Immediate(1)
        await self.run(3)

    async def run(self, cycles, drift=None, stop=None):
        """Steps the plant once a reference cycle. drift(cycle) adds to ln f; stop(view) ends early."""
        if self.broken:
            return
        plant = self.plant
        record = self.record
        view_handle = self.dut.view
        pd_handle = self.dut.pd_next
        slots = self.slots
        edge = self.edge
        unpack = plantlib.unpack
        for _ in range(cycles):
            await edge
            try:
                view = unpack(view_handle.value.to_unsigned())
            except ValueError:
                self.broken = f"unknown logic output at cycle {plant.cycle}"
                break
            if drift is not None:
                plant.drift = drift(plant.cycle)
            cells_before = plant.cells
            try:
                words, early = plant.step(view)
            except PlantError as error:
                self.broken = f"cycle {plant.cycle}: {error}"
                break
            for slot, word in zip(slots, words):
                slot.value = Immediate(word)
            pd_handle.value = Immediate(early)
            self.observe(view, cells_before, early)
            if stop is not None and stop(view):
                break
        if self.broken:
            self.check(False, self.broken)

    def observe(self, view, cells_before, early):
        record = self.record
        cycle = self.plant.cycle
        previous = record.previous or view
        state = view["state"]
        if not record.states or record.states[-1][1] != state:
            record.states.append((cycle, state))
        flags = record.flags
        for name in ("lock", "cal_fail", "closed", "ki", "track"):
            value = view[name]
            if flags.get(name) != value:
                record.events.append((cycle, name, value))
                if name == "lock" and not value and flags.get(name):
                    record.drops.append((cycle, record.run, record.counts[-1] if record.counts else None))
                flags[name] = value
        if view["strobe"]:
            record.strobes.append(Strobe(cycle, state, view["closed"], cells_before, self.plant.cells,
                                         previous["integral"], view["integral"], previous["code"], view["code"],
                                         view["level"]))
        if view["count_done"]:
            record.counts.append((cycle, state, view["count"]))
        if view["lock"]:
            record.locked_cycles += 1
            code = view["code"]
            if code < record.code_low:
                record.code_low = code
            if code > record.code_high:
                record.code_high = code

        # Runs of equal decisions with the loop closed, outside the blanking after a hand-off
        if view["closed"] and view["track"] and not view["boost"]:
            record.run = record.run + 1 if early == record.last_early else 1
            if record.run > record.longest_run:
                record.longest_run = record.run
            if record.run == 48:
                record.long_runs += 1
        else:
            record.run = 0
        record.last_early = early

        # Kp changes, each with the cycles since the loop last left tracking gear
        if previous is not view and view["kp"] != previous["kp"]:
            record.kp_changes.append((cycle, previous["kp"], view["kp"], cycle - record.untracked, view["boost"]))
        if not (view["track"] and view["closed"]):
            record.untracked = cycle
        record.previous = view
        error = self.plant.phase_error
        if error < record.error_low:
            record.error_low = error
        elif error > record.error_high:
            record.error_high = error

    def mark(self):
        """Starts the span that check_locked judges, from this cycle."""
        record = self.record
        record.error_low = record.error_high = self.plant.phase_error
        record.code_low, record.code_high = 48, 0
        return self.cycle

    async def write(self, address, data):
        dut = self.dut
        dut.reg_addr.value = Immediate(address)
        dut.reg_wdata.value = Immediate(data)
        dut.reg_we.value = Immediate(1)
        await self.run(1)
        dut.reg_we.value = Immediate(0)

    async def read(self, address):
        self.dut.reg_addr.value = Immediate(address)
        await self.run(1)
        value = self.dut.reg_rdata.value
        if not value.is_resolvable:
            self.check(False, f"register {address:#04x} reads unknown")
            return -1
        return value.to_unsigned()

    async def wait_for(self, what, limit, condition):
        """Runs until condition(view) holds, a miss if it does not within limit cycles."""
        start = self.cycle
        seen = []

        def stop(view):
            if condition(view):
                seen.append(self.cycle)
                return True
            return False

        await self.run(limit, stop=stop)
        last = self.record.previous or {}
        self.check(bool(seen), f"{what} not reached within {limit} cycles (from cycle {start}; then state "
                               f"{last.get('state')}, fine code {last.get('code')}, last count "
                               f"{self.record.counts[-1][2] if self.record.counts else None})")
        return bool(seen)

    async def manual_lock(self, ratio, gear=0, kp_scale=1.0, wait=True):
        """Closes the loop at once from the band, Kp and integral that the model's calibration
        gives on this ring, Kp scaled by kp_scale, then waits for lock if told to."""
        ring = self.plant.ring
        target = (16 + ratio) * F_REF
        band = ring.best_band(target, WRITTEN_CELLS)
        cal = calibration.calibrate(lambda code: ring.frequency(band, code, WRITTEN_CELLS), 16 + ratio, F_REF)
        integral = fixed.word(min(max(ring.lock_units(band, target, WRITTEN_CELLS), 0), 48))
        self.plant.cells = WRITTEN_CELLS
        if ratio != 4:
            await self.write(RATIO, ratio)
        await self.write(MANUAL_BAND, band)
        await self.write(MANUAL_KP, round(cal.kp * kp_scale))
        await self.write(MANUAL_I_HIGH, integral >> 16)
        await self.write(MANUAL_I_LOW, integral & 0xFFFF)

        await self.write(CONTROL, 0b11 | gear << 2)

        # Manual mode closes the loop with Ki on at once, so it must start near phase lock. From
        # a phase error of a few ns the integral winds far past the lock code while the
        # proportional path slews the phase, and the loop never settles (seen here at tt).
        await self.wait_for("manual close", 20, lambda view: view["state"] == CLOSE)
        self.plant.align(-40e-12)
        locked = await self.wait_for("lock in manual mode", 20000, lambda view: view["lock"]) if wait else True
        return band, cal, locked

    def finish(self):
        directory = Path(os.environ["LOGIC_RESULTS"])
        result = {"case": self.name, "checks": self.checks, "misses": self.misses, "cycles": self.plant.cycle}
        (directory / f"{self.name}.json").write_text(json.dumps(result, indent=1))
        cocotb.log.info("%s: %d checks, %d misses, %d cycles, states %s", self.name, self.checks,
                        len(self.misses), self.plant.cycle, self.record.states[:40])


# Checks shared by cases

def check_writes(case, after):
    """All 32 cells written before the band search, 0 to 15 set and 16 to 31 cleared."""
    record = case.record
    after = record.restart(after)
    search = next((cycle for cycle, state in record.states if state == BAND and cycle > after), None)
    writes = [strobe for strobe in record.strobes if strobe.state == WRITE and strobe.cycle >= after]
    case.check(len(writes) == 32, f"{len(writes)} drift writes after cycle {after}, expected 32")
    if search is not None:
        cells = next((strobe.cells_after for strobe in reversed(writes)), case.start_cells)
        case.check(cells == WRITTEN_CELLS, f"drift cells {cells:08x} after the writes, expected {WRITTEN_CELLS:08x}")


def check_calibration(case, target, count_low, count_high, kp, band, fine_found, preset):
    """Band, fine search, gain and preset against the ring and the model's calibration."""
    ring = case.plant.ring
    goal = math.log(target)
    errors = {offset: 1e6 * (ring.log_frequency(band + offset, 24, WRITTEN_CELLS) - goal)
              for offset in (-1, 0, 1) if 0 <= band + offset < plantlib.BANDS}
    best = ring.best_band(target, WRITTEN_CELLS)
    best_error = abs(1e6 * (ring.log_frequency(best, 24, WRITTEN_CELLS) - goal))
    case.check(abs(errors[0]) <= best_error + COUNT_PPM,
               f"band {band} is {errors[0]:.0f} ppm off at fine 24, band {best} is {best_error:.0f} ppm off")
    code = ring.lock_units(band, target, WRITTEN_CELLS)
    case.check(2 <= code <= 46, f"band {band} puts the lock at fine {code:.2f}, at the edge of the range")
    case.check(abs(fine_found - code) <= 4, f"fine search found {fine_found}, the ring locks at {code:.2f}")

    true_gain = 1e6 * (ring.log_frequency(band, 12, WRITTEN_CELLS) - ring.log_frequency(band, 36, WRITTEN_CELLS)) / 24
    measured = 1e6 * (count_low - count_high) / (24 * calibration.M_CYCLES)
    case.check(abs(measured / true_gain - 1) <= 0.03,
               f"counted gain {measured:.1f} ppm against the ring's {true_gain:.1f} ppm")
    model = calibration.from_counts(count_low, count_high, KP_TARGET_PPM)
    case.check(kp == model.kp, f"Kp word {kp:#06x}, the model's calibration gives {model.kp:#06x}")
    case.check(abs(kp / fixed.ONE * true_gain / KP_TARGET_PPM - 1) <= 0.05,
               f"Kp times the gain is {kp / fixed.ONE * true_gain:.1f} ppm, not near {KP_TARGET_PPM}")
    case.check(preset == round(model.preset * fixed.ONE),
               f"integral preset {preset / fixed.ONE:.4f}, the model's calibration gives {model.preset:.4f}")
    case.check(abs(preset / fixed.ONE - code) <= 1.0,
               f"integral preset {preset / fixed.ONE:.2f} units, the ring locks at {code:.2f}")


def check_locked(case, since, ratio):
    """Lock held since `since`: no drop, counts in their window, no cycle slip, code inside the range."""
    record = case.record
    drops = [(cycle - since, run, count) for cycle, run, count in record.drops if cycle >= since]
    case.check(not drops, f"lock dropped {len(drops)} times; cycle after the start, run of equal decisions "
                          f"and last count (cycle, state, count) at the first: {drops[:3]}")
    counts = [count for cycle, state, count in record.counts if cycle > since and state in (RUN, MANUAL)]
    outside = [count for count in counts if abs(count - 1024) > FREQ_WINDOW]
    case.check(counts and not outside, f"frequency counts outside the window in lock: {outside[:5]}"
               if counts else "no frequency count in lock")
    case.check(1 <= record.code_low and record.code_high <= 47,
               f"fine code reached {record.code_low} to {record.code_high} in lock")
    span = record.error_high - record.error_low
    case.check(span < 0.5, f"divided phase moved over {span:.2f} periods in lock, a cycle slip")
    cocotb.log.info("%s: phase in lock within %.1f ps, fine code %d to %d", case.name,
                    1e12 * span / F_REF, record.code_low, record.code_high)


async def sequence_lock(case, ratio, after):
    """From a restart at `after` through the whole sequence to lock, with every check on the way."""
    record = case.record
    ok = await case.wait_for("lock after the sequence", 90000,
                             lambda view: view["lock"] or view["cal_fail"])
    states = record.states_after(after)
    case.check([state for state in states if state != FAIL] == SEQUENCE and FAIL not in states,
               f"states {states}, expected {SEQUENCE}")
    case.check(not record.times("cal_fail", 1, after), "cal_fail set")
    if not ok:
        return False
    check_writes(case, after)

    closed = record.first("closed", 1, after)
    ki = record.first("ki", 1, after)
    lock = record.first("lock", 1, after)
    case.check(closed is not None and ki is not None and abs(ki - closed - HOLD_CYCLES) <= 1,
               f"Ki enabled {None if ki is None or closed is None else ki - closed} cycles after the loop closed")
    case.check(lock is not None and ki is not None and LOCK_WINDOWS <= lock - ki <= LOCK_WINDOWS + 2048,
               f"lock {None if lock is None or ki is None else lock - ki} cycles after Ki")

    count_low = await case.read(COUNT_LOW)
    count_high = await case.read(COUNT_HIGH)
    kp = await case.read(KP_STATUS)
    band = await case.read(BAND_STATUS)
    fine_found = (await case.read(FINE_STATUS)) >> 8
    preset = case.preset.get(after)
    case.check(preset is not None, "no integral preset seen when the loop closed")
    check_calibration(case, (16 + ratio) * F_REF, count_low, count_high, kp, band, fine_found,
                      preset if preset is not None else -1)
    return True


# Cases

def corner_ring(corner, seed, gain_scale=1.0):
    return Ring(CORNERS[corner], seed, gain_scale)


async def reset_to_lock(dut, name, corner, ratio, seed, flicker_corner_hz=100e3):
    case = Case(dut, name, corner_ring(corner, seed), seed + 100,
                noise=plantlib.ring_noise(200000, (16 + ratio) * F_REF, seed, flicker_corner_hz=flicker_corner_hz))
    await case.start()
    case.check(case.start_cells != WRITTEN_CELLS, "latches started in the written pattern")
    after = case.cycle
    if ratio != 4:
        await case.write(RATIO, ratio)
        after = case.cycle
    await closing_preset(case, after)
    if await sequence_lock(case, ratio, after):
        since = case.mark()
        await case.run(8192)
        check_locked(case, since, ratio)
    case.finish()


async def closing_preset(case, after):
    """Runs until the loop closes, and keeps the integral it closed with."""
    await case.wait_for("loop closed", 90000, lambda view: view["closed"] or view["cal_fail"])
    if case.record.previous and case.record.previous["closed"]:
        case.preset[after] = case.record.previous["integral"]


@cocotb.test()
async def reset_lock_tt(dut):
    await reset_to_lock(dut, "reset_lock_tt_n20", "tt", 4, 11)


@cocotb.test()
async def reset_lock_tt_flicker(dut):
    # The same ring with three times the flicker corner, where the band search stopped one
    # band too slow
    await reset_to_lock(dut, "reset_lock_tt_n20_flicker", "tt", 4, 11, flicker_corner_hz=300e3)


@cocotb.test()
async def reset_lock_ss(dut):
    await reset_to_lock(dut, "reset_lock_ss_n22", "ss", 6, 12)


@cocotb.test()
async def reset_lock_ff(dut):
    await reset_to_lock(dut, "reset_lock_ff_n16", "ff", 0, 13)


@cocotb.test()
async def locked_million(dut):
    cycles = 1_000_000
    ratio = 4
    case = Case(dut, "locked_million_ss", corner_ring("ss", 21), 121,
                noise=plantlib.ring_noise(cycles + 30000, (16 + ratio) * F_REF, 21))
    await case.start()
    band, cal, locked = await case.manual_lock(ratio)
    if locked:
        since = case.mark()
        record = case.record
        await case.run(cycles)
        check_locked(case, since, ratio)
        handoffs = [strobe for strobe in record.strobes if strobe.cycle > since]
        case.check(len(handoffs) <= 4, f"{len(handoffs)} hand-offs in a million cycles without drift")
        close = [b.cycle - a.cycle for a, b in zip(handoffs, handoffs[1:]) if b.cycle - a.cycle < 20000]
        case.check(not close, f"hand-offs {close[:5]} cycles apart")
        case.check(record.longest_run < RUN_TRACK, f"run of {record.longest_run} equal decisions in lock")
        cocotb.log.info("%s: band %d, Kp %#06x, longest run %d, runs of 48 %d, codes %d to %d, hand-offs %d",
                        case.name, band, cal.kp, record.longest_run, record.long_runs, record.code_low,
                        record.code_high, len(handoffs))
    case.finish()


def check_handoffs(case, strobes, kp):
    """Each hand-off moves the integral by exactly 16 units, with one drift cell on the same edge."""
    ki_acquire = (kp >> fixed.INTEGRAL_SHIFT) << 4
    kp_units = ((kp << 2) + kp) / fixed.ONE
    for strobe in strobes:
        up = strobe.cells_after & ~strobe.cells_before
        down = strobe.cells_before & ~strobe.cells_after
        level_before = strobe.level_after - (1 if up else -1)
        if up:
            expected = -16 * fixed.ONE
            case.check(up == 1 << level_before and not down,
                       f"cycle {strobe.cycle}: set cells {up:08x}, expected cell {level_before}")
            case.check(strobe.integral_before >= fixed.HANDOFF_HIGH,
                       f"cycle {strobe.cycle}: set at integral {strobe.integral_before / fixed.ONE:.2f}")
        else:
            expected = 16 * fixed.ONE
            case.check(down == 1 << (level_before - 1) and not up,
                       f"cycle {strobe.cycle}: cleared cells {down:08x}, expected cell {level_before - 1}")
            case.check(strobe.integral_before <= fixed.HANDOFF_LOW,
                       f"cycle {strobe.cycle}: cleared at integral {strobe.integral_before / fixed.ONE:.2f}")
        move = strobe.integral_after - strobe.integral_before
        case.check(abs(move - expected) <= ki_acquire,
                   f"cycle {strobe.cycle}: integral moved {move / fixed.ONE:.4f} units at a hand-off")
        # Beside the proportional step, the modulator's quantisation moves the code by under a
        # unit and its dither d[k] - d[k-1] by under two more
        step = strobe.code_after - strobe.code_before
        case.check(abs(step - expected / fixed.ONE) <= kp_units + 3,
                   f"cycle {strobe.cycle}: fine code stepped {step} on the hand-off edge")


@cocotb.test()
async def temperature_ramp(dut):
    # Up by 4500 ppm and down to -1500 ppm at 0.1 ppm a cycle, about the slope of 100 K in
    # 10 ms, so that the lock code of this ring meets a hand-off each way
    high_ppm, low_ppm, slope_ppm, start = 4500.0, -1500.0, 0.1, 2000
    up, down, back = (round(high_ppm / slope_ppm), round((high_ppm - low_ppm) / slope_ppm),
                      round(-low_ppm / slope_ppm))
    ratio = 4
    case = Case(dut, "temperature_ramp_tt", corner_ring("tt", 31), 131,
                noise=plantlib.ring_noise(up + down + back + 30000, (16 + ratio) * F_REF, 31))
    await case.start()
    band, cal, locked = await case.manual_lock(ratio)
    if locked:
        since = case.mark()
        first = since + start

        def drift(cycle):
            position = cycle - first
            if position <= 0 or position >= up + down + back:
                return 0.0
            if position < up:
                return 1e-6 * slope_ppm * position
            if position < up + down:
                return 1e-6 * (high_ppm - slope_ppm * (position - up))
            return 1e-6 * (low_ppm + slope_ppm * (position - up - down))

        await case.run(start + up + down + back + 4000, drift=drift)
        record = case.record
        strobes = [strobe for strobe in record.strobes if strobe.cycle > since]
        sets = [strobe for strobe in strobes if strobe.cells_after & ~strobe.cells_before]
        clears = [strobe for strobe in strobes if strobe.cells_before & ~strobe.cells_after]
        case.check(sets and clears, f"{len(sets)} cells set and {len(clears)} cleared")
        case.check(len(sets) + len(clears) == len(strobes), "a strobe changed no cell")
        check_handoffs(case, strobes, cal.kp)
        check_locked(case, since, ratio)
        level = await case.read(DRIFT_STATUS)
        case.check(case.plant.cells == (1 << level) - 1,
                   f"drift cells {case.plant.cells:08x} with the drift level at {level}")
        cocotb.log.info("%s: hand-offs at %s", case.name, [(s.cycle - since, s.level_after) for s in strobes])
    case.finish()


@cocotb.test()
async def reset_while_tracking(dut):
    # Cells past 15 set by a ramp, then a reset: every cell is written again and the loop relocks
    ratio = 4
    case = Case(dut, "reset_while_tracking_ff", corner_ring("ff", 41), 141,
                noise=plantlib.ring_noise(200000, (16 + ratio) * F_REF, 41))
    await case.start()
    band, cal, locked = await case.manual_lock(ratio)
    if locked:
        first = case.cycle + 1000
        await case.run(61000, drift=lambda cycle: 1e-6 * 0.15 * max(0, cycle - first))
        level = await case.read(DRIFT_STATUS)
        case.check(level >= 17, f"drift level {level} before the reset, expected a cell past 15 set")
        # The ring stays where the ramp left it, as part of the ring for the checks
        case.plant.ring.offset = case.plant.drift
        case.plant.drift = 0.0
        case.dut.rst_n.value = Immediate(0)
        await case.run(3)
        case.dut.rst_n.value = Immediate(1)
        after = case.cycle
        case.check(case.plant.cells != WRITTEN_CELLS, "the cells set by the tracker are gone before the writes")
        await closing_preset(case, after)
        if await sequence_lock(case, ratio, after):
            since = case.mark()
            await case.run(4096)
            check_locked(case, since, ratio)
    case.finish()


@cocotb.test()
async def ratio_change(dut):
    case = Case(dut, "ratio_change_tt_n20_n21", corner_ring("tt", 51), 151,
                noise=plantlib.ring_noise(200000, 21 * F_REF, 51))
    await case.start()
    band, cal, locked = await case.manual_lock(4)
    if locked:
        await case.run(2000)
        await case.write(CONTROL, 0)
        await case.write(RATIO, 5)
        written = case.cycle
        record = case.record
        await case.run(3)
        drops = record.times("lock", 0, written - 1)
        opens = record.times("closed", 0, written - 1)
        case.check(drops and drops[0] - written <= 2, f"lock cleared at {drops[:1]} after the write at {written}")
        case.check(opens and opens[0] - written <= 2, f"loop opened at {opens[:1]} after the write at {written}")
        await closing_preset(case, written)
        if await sequence_lock(case, 5, written):
            new_band = await case.read(BAND_STATUS)
            case.check(new_band < band, f"band {band} at N = 20, {new_band} at N = 21")
            since = case.mark()
            await case.run(4096)
            check_locked(case, since, 5)
    case.finish()


async def calibration_failure(dut, name, ring, ratio, seed, failing_state):
    case = Case(dut, name, ring, seed)
    await case.start()
    if ratio != 4:
        await case.write(RATIO, ratio)
    failed = await case.wait_for("cal_fail", 90000, lambda view: view["cal_fail"])
    if failed:
        record = case.record
        fail = record.first("cal_fail", 1)
        states = [state for _, state in record.states]
        case.check(states[-2:] == [failing_state, FAIL], f"states {states}, failing from {failing_state}")
        await case.run(4000)
        case.check(not record.times("closed", 1), "the loop closed")
        case.check(not record.times("lock", 1), "lock asserted")
        case.check(not record.times("cal_fail", 0, fail), "cal_fail cleared by itself")
        case.check(not [strobe for strobe in record.strobes if strobe.cycle > fail], "drift strobe after cal_fail")
        case.check(case.plant.cells == WRITTEN_CELLS, f"drift cells {case.plant.cells:08x} after cal_fail")
        case.check(record.previous["code"] == 24 and record.previous["integral"] == fixed.MID_SCALE,
                   f"fine code {record.previous['code']} with the loop open after cal_fail, expected 24")
        status = await case.read(STATUS)
        kp = await case.read(KP_STATUS)
        case.check(status & 0b111 == 0b010, f"status {status:#06x}: lock, cal_fail, closed should read 0, 1, 0")
        case.check(kp == RESET_KP, f"Kp {kp:#06x} after cal_fail, half-written from {RESET_KP:#06x}")
    case.finish()
    return case


@cocotb.test()
async def cal_fail_gain(dut):
    # Fine gain about 900 ppm, far above 750
    await calibration_failure(dut, "cal_fail_gain_900ppm", corner_ring("tt", 61, gain_scale=900 / 300), 4, 161,
                              7)


@cocotb.test()
async def cal_fail_reach(dut):
    # N = 22 (1.1 GHz) asked of a ring whose fastest band runs near 1.0 GHz
    slow = plantlib.Corner("slow", 1.0e9, 0.45e9, 300.0, 250.0)
    await calibration_failure(dut, "cal_fail_reach_n22", Ring(slow, 71), 6, 171, 3)


# Kp adaptation

# Ring noise at 1 MHz of each corner, from the loop bench's phase noise at the target band
# (schematic, the last runs at each corner), with the plant's flicker corner
CORNER_NOISE_DBC = {"tt": -97.6, "ss": -94.9, "ff": -99.6}
# A faster rate than after reset, so that a case settles in tens of windows. Kp stays within
# three quarters and one and a half times the written word, so the two starts lie a fifth
# either side of the calibrated word, where each can still reach the other's.
CASE_RATE = 5
SETTLE_WINDOWS = 36
SPAN_WINDOWS = 24
FAR_LOW, FAR_HIGH = 0.8, 1.25
WINDOW = 1 << fixed.ADAPT_WINDOW_BITS


def mean_kp(case, since):
    """Mean Kp from cycle `since` to now, from the recorded changes."""
    record = case.record
    level = next((old for cycle, old, _, _, _ in record.kp_changes if cycle > since), record.previous["kp"])
    total, at = 0.0, since
    for cycle, _, new, _, _ in record.kp_changes:
        if cycle <= since:
            continue
        total += level * (cycle - at)
        at, level = cycle, new
    total += level * (case.cycle - at)
    return total / (case.cycle - since)


def model_settled(ring, band, noise_source, cycles, kp, settings):
    """Kp at which the model's time-domain loop settles on the same ring gain and noise."""
    gain = ring.gain_ppm(band)
    noise = timedomain.frequency_noise([noise_source], 1e9, F_REF, cycles, np.random.default_rng(3))
    # At the case's rate Kp wanders by several percent a window, so the halves of a short span
    # can differ by more than the loop bench allows at the reset rate
    found = adaptation.settle(timedomain.Oscillator.linear(gain, 16.0), kp, F_REF, noise, settings,
                              pd_sigma=1.2e-12, metastable=1.0e-12, seed=5, settle_windows=SETTLE_WINDOWS,
                              span_windows=SPAN_WINDOWS, settled_drift=0.2)
    return found.kp_mean


async def adapt_from(dut, name, corner, seed, kp_scale):
    # Tracking gear is held, so that the adaptation runs from the loop's closing. A start far
    # low is too slow for the lock test's runs of 16, so lock is not waited for.
    ratio = 4
    cycles = (SETTLE_WINDOWS + SPAN_WINDOWS) * WINDOW
    dbc = CORNER_NOISE_DBC[corner]
    case = Case(dut, name, corner_ring(corner, seed), seed + 100,
                noise=plantlib.ring_noise(cycles + 30000, (16 + ratio) * F_REF, seed, dbc_at_1mhz=dbc))
    await case.start()
    settings = fixed.AdaptSettings(True, fixed.ADAPT_RESET.target, CASE_RATE)
    await case.write(KP_ADAPT, settings.word)
    band, cal, closed = await case.manual_lock(ratio, gear=2, kp_scale=kp_scale, wait=False)
    await case.run(2)
    closing = case.record.first("closed", 1)
    case.check(closing is not None, "the loop did not close in manual mode")
    if closed and closing is not None:
        await case.run(max(0, closing + SETTLE_WINDOWS * WINDOW - case.cycle))
        since = case.mark()
        await case.run(SPAN_WINDOWS * WINDOW)
        check_locked(case, since, ratio)
        start = round(cal.kp * kp_scale)
        held = mean_kp(case, case.cycle - SPAN_WINDOWS * WINDOW)
        source = linear.NoiseSource.from_dbc("ring", dbc, 100e3)
        try:
            expected = model_settled(case.plant.ring, band, source, cycles + 8, start, settings)
        except linear.ModelError as error:
            case.check(False, f"the model's loop did not settle: {error}")
            expected = math.nan
        case.check(abs(held / expected - 1) <= 0.2,
                   f"Kp settled at {held:.0f} from {start}, the model's loop settles at {expected:.0f}")
        reading = await case.read(KP_STATUS)
        case.check(reading == case.record.previous["kp"], f"Kp reads {reading:#06x}, the filter has "
                                                          f"{case.record.previous['kp']:#06x}")
        case.check(all(elapsed >= WINDOW for cycle, _, _, elapsed, _ in case.record.kp_changes if cycle > closing + 1),
                   "Kp changed within a window of leaving tracking gear")
        cocotb.log.info("%s: Kp from %d settled at %.0f (model %.0f), calibrated %d, %d changes", name, start, held,
                        expected, cal.kp, len(case.record.kp_changes))
    case.finish()


@cocotb.test()
async def adapt_tt_low(dut):
    await adapt_from(dut, "adapt_tt_from_low", "tt", 81, FAR_LOW)


@cocotb.test()
async def adapt_tt_high(dut):
    await adapt_from(dut, "adapt_tt_from_high", "tt", 81, FAR_HIGH)


@cocotb.test()
async def adapt_ss_low(dut):
    await adapt_from(dut, "adapt_ss_from_low", "ss", 82, FAR_LOW)


@cocotb.test()
async def adapt_ss_high(dut):
    await adapt_from(dut, "adapt_ss_from_high", "ss", 82, FAR_HIGH)


@cocotb.test()
async def adapt_ff_low(dut):
    await adapt_from(dut, "adapt_ff_from_low", "ff", 83, FAR_LOW)


@cocotb.test()
async def adapt_ff_high(dut):
    await adapt_from(dut, "adapt_ff_from_high", "ff", 83, FAR_HIGH)


@cocotb.test()
async def adapt_frozen_in_handoffs(dut):
    # Ramps of 0.3 ppm a cycle, each long enough for a hand-off, between flat spans. The
    # decisions lean in a ramp, so Kp only moves in the flat spans, and never within a window
    # of the acquisition gear that follows a hand-off.
    ratio = 4
    ramp, flat, rounds, slope_ppm = 16000, 16000, 4, 0.3
    case = Case(dut, "adapt_frozen_in_handoffs_tt", corner_ring("tt", 84), 184,
                noise=plantlib.ring_noise(rounds * (ramp + flat) + 40000, (16 + ratio) * F_REF, 84,
                                          dbc_at_1mhz=CORNER_NOISE_DBC["tt"]))
    await case.start()
    await case.write(KP_ADAPT, fixed.AdaptSettings(True, fixed.ADAPT_RESET.target, 3).word)
    band, cal, locked = await case.manual_lock(ratio)
    if locked:
        since = case.mark()
        first = since + 1000

        def drift(cycle):
            position = max(0, cycle - first)
            whole, part = divmod(position, ramp + flat)
            whole = min(whole, rounds)
            ramped = whole * ramp + (min(part, ramp) if whole < rounds else 0)
            return 1e-6 * slope_ppm * ramped

        await case.run(rounds * (ramp + flat) + 2000, drift=drift)
        record = case.record
        strobes = [strobe for strobe in record.strobes if strobe.cycle > since]
        changes = [change for change in record.kp_changes if change[0] > since]
        case.check(len(strobes) >= rounds, f"{len(strobes)} hand-offs in {rounds} ramps")
        case.check(len(changes) >= rounds, f"Kp changed {len(changes)} times")
        early = [(cycle - since, elapsed) for cycle, _, _, elapsed, _ in changes if elapsed < WINDOW]
        case.check(not early, f"Kp changed within a window of a hand-off: {early[:3]}")
        check_handoffs(case, strobes, max([cal.kp] + [new for _, _, new, _, _ in changes]))
        check_locked(case, since, ratio)
        cocotb.log.info("%s: hand-offs at %s, Kp changes at %s", case.name,
                        [strobe.cycle - since for strobe in strobes], [(c - since, new) for c, _, new, _, _ in changes])
    case.finish()


@cocotb.test()
async def adapt_off(dut):
    # Off at the fastest rate, so that any step would show at once, then on again
    ratio = 4
    case = Case(dut, "adapt_off_ss", corner_ring("ss", 85), 185,
                noise=plantlib.ring_noise(90000, (16 + ratio) * F_REF, 85, dbc_at_1mhz=CORNER_NOISE_DBC["ss"]))
    await case.start()
    reset_word = await case.read(KP_ADAPT)
    case.check(reset_word == fixed.ADAPT_RESET.word,
               f"adaptation register reads {reset_word:#06x} after reset, the model's reset is "
               f"{fixed.ADAPT_RESET.word:#06x}")
    await case.write(KP_ADAPT, fixed.AdaptSettings(False, fixed.ADAPT_RESET.target, 1).word)
    band, cal, locked = await case.manual_lock(ratio, kp_scale=FAR_HIGH)
    if locked:
        since = case.mark()
        await case.run(50000)
        start = round(cal.kp * FAR_HIGH)
        changes = [change for change in case.record.kp_changes if change[0] > since]
        case.check(not changes, f"Kp changed {len(changes)} times with the adaptation off")
        reading = await case.read(KP_STATUS)
        case.check(reading == start, f"Kp reads {reading:#06x} with the adaptation off, written {start:#06x}")
        check_locked(case, since, ratio)
        turned_on = case.cycle
        await case.write(KP_ADAPT, fixed.AdaptSettings(True, fixed.ADAPT_RESET.target, 1).word)
        await case.run(3 * WINDOW)
        changes = [change for change in case.record.kp_changes if change[0] > turned_on]
        case.check(changes and changes[0][2] != start, f"Kp never changed once on again: {changes[:2]}")
    case.finish()


# Kp settled from reset at each corner's noise

# Ring noise at 1 MHz of the extracted ring at each corner, at the loop bench's target band
# (the README's figures), with the plant's flicker corner
SETTLED_NOISE_DBC = {"tt": -98.3, "ss": -95.4, "ff": -100.4}
SETTLED_WINDOWS = 320
HELD_WINDOWS = 16
BANDWIDTH_ROW = (0.6e6, 2.5e6)
PEAKING_ROW = 1.0


async def adapt_settled(dut, name, corner, seed):
    """From reset with every register at its reset value, through the sequence to lock, then long
    enough for Kp to settle. The jitter transfer is the loop linearised at the rms timing error
    that the plant shows at the detector over the last windows, at the Kp held there."""
    ratio = 4
    f0 = (16 + ratio) * F_REF
    source = linear.NoiseSource.from_dbc("ring", SETTLED_NOISE_DBC[corner], plantlib.FLICKER_CORNER_HZ)
    cycles = 200000 + SETTLED_WINDOWS * WINDOW
    case = Case(dut, name, corner_ring(corner, seed), seed + 100,
                noise=timedomain.frequency_noise([source], f0, F_REF, cycles, np.random.default_rng(seed)))
    await case.start()
    after = case.cycle
    await closing_preset(case, after)
    if await sequence_lock(case, ratio, after):
        kp_calibrated = await case.read(KP_STATUS)
        since = case.mark()
        await case.run((SETTLED_WINDOWS - HELD_WINDOWS) * WINDOW)
        errors = []
        codes = []

        def sample(view):
            errors.append(case.plant.phase_error)
            codes.append(view["code"])
            return False

        held_from = case.cycle
        await case.run(HELD_WINDOWS * WINDOW, stop=sample)
        check_locked(case, since, ratio)

        kp = mean_kp(case, held_from)
        band = case.record.previous["band"]
        gain = case.plant.ring.gain_ppm(band) * (1 - 2 * case.plant.ring.corner.tilt * (np.mean(codes) - 24) / 48)
        sigma = math.hypot(float(np.std(errors)) / F_REF, case.plant.pd_sigma)
        loop = linear.Loop(F_REF, f0, gain, round(kp), (source,), case.plant.pd_sigma)
        bandwidth, peaking = linear.bandwidth(loop, math.sqrt(2 / math.pi) / sigma)
        case.check(BANDWIDTH_ROW[0] <= bandwidth <= BANDWIDTH_ROW[1],
                   f"jitter-transfer bandwidth {bandwidth / 1e6:.3f} MHz at the settled Kp {kp:.0f} "
                   f"({kp / kp_calibrated:.2f} of the calibrated word), outside 0.6 to 2.5 MHz")
        case.check(peaking <= PEAKING_ROW, f"jitter-transfer peaking {peaking:.2f} dB at the settled Kp {kp:.0f}, "
                                           f"over 1 dB")
        cocotb.log.info("%s: band %d, local gain %.1f ppm, Kp calibrated %d, held %.0f (%.2f), sigma %.2f ps, "
                        "bandwidth %.3f MHz, peaking %.2f dB", name, band, gain, kp_calibrated, kp,
                        kp / kp_calibrated, sigma * 1e12, bandwidth / 1e6, peaking)
    case.finish()


@cocotb.test()
async def adapt_settled_tt(dut):
    await adapt_settled(dut, "adapt_settled_tt", "tt", 91)


@cocotb.test()
async def adapt_settled_ss(dut):
    await adapt_settled(dut, "adapt_settled_ss", "ss", 92)


@cocotb.test()
async def adapt_settled_ff(dut):
    await adapt_settled(dut, "adapt_settled_ff", "ff", 93)
