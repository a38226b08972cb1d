"""Ring, divider and detector around the logic, stepped once a reference cycle.

The ring's frequency only changes when the logic's outputs change, on reference edges, so
the divided phase is integrated exactly over each cycle and the plant hands the harness the
divided clock's edge times for the next cycle.
"""

from __future__ import annotations

import math
import random
from dataclasses import dataclass, field

import numpy as np

from txpll.model import linear, timedomain

F_REF = 50e6
T_REF = 1 / F_REF
BANDS = 256
FINE_UNITS = 48
CELLS = 32
MID_CELLS = 16

# Flicker corner of the ring's noise, an estimate
FLICKER_CORNER_HZ = 100e3

# Control lines switch this long after the reference edge, when the plant looks at them
CONTROL_DELAY = 0.1e-9

# Edge slots of the harness: level, toggle and a 30-bit delay in fs
SLOTS = 6
DELAY_LIMIT = (1 << 30) - 1

# Fields of the harness's view word, lowest bit first
VIEW_FIELDS = (
    ("fine", 48), ("band", 8), ("ndiv", 3), ("strobe", 1), ("data", 1), ("row", 4), ("col", 8),
    ("lock", 1), ("cal_fail", 1), ("closed", 1), ("state", 4), ("integral", 22), ("level", 6),
    ("track", 1), ("boost", 1), ("ki", 1), ("code", 6), ("count", 16), ("count_done", 1), ("kp", 16),
)


class PlantError(ValueError):
    pass


def field_offsets():
    offsets = {}
    position = 0
    for name, width in VIEW_FIELDS:
        offsets[name] = (position, (1 << width) - 1)
        position += width
    return offsets, position


OFFSETS, VIEW_BITS = field_offsets()


def unpack(word):
    return {name: (word >> shift) & mask for name, (shift, mask) in OFFSETS.items()}


def thermometer_units(fine):
    """Units on in a thermometer word, or an error if the word is not a thermometer."""
    units = fine.bit_count()
    if fine != (1 << units) - 1:
        raise PlantError(f"fine word {fine:012x} is not a thermometer code")
    return units


@dataclass(frozen=True)
class Corner:
    """Ring at one corner: frequency at fine 24 with the drift array at mid, at band 0 and 255,
    fine gain at the start and end of each band quarter, curvature over the fine code and one
    drift cell in fine units."""

    name: str
    top_hz: float
    bottom_hz: float
    gain_start_ppm: float
    gain_end_ppm: float
    tilt: float = 0.06
    drift_units: float = 16.0


# Reach at fine 0 and 48 and the gain range over bands from the osc bench (schematic, drift
# at mid), referred to fine 24
CORNERS = {
    "tt": Corner("tt", 1.422e9 * math.exp(-24 * 350e-6), 0.604e9 * math.exp(24 * 255e-6), 350.0, 255.0,
                 drift_units=15.93),
    "ss": Corner("ss", 1.138e9 * math.exp(-24 * 349e-6), 0.486e9 * math.exp(24 * 252e-6), 349.0, 252.0,
                 drift_units=16.2),
    "ff": Corner("ff", 1.818e9 * math.exp(-24 * 352e-6), 0.774e9 * math.exp(24 * 256e-6), 352.0, 256.0,
                 drift_units=15.8),
}


class Ring:
    """ln f of the ring against band, fine units and the drift cells that are set.

    The band curve is straight in ln f with a seeded error on each binary cell and each
    unary quarter cell, and the fine gain falls over each band quarter.
    """

    def __init__(self, corner: Corner, seed: int, gain_scale: float = 1.0, cell_sigma: float = 0.005):
        if not (corner.top_hz > corner.bottom_hz > 0):
            raise PlantError(f"corner {corner.name}: band 0 must be faster than band 255")
        self.corner = corner
        self.gain_scale = gain_scale
        generator = random.Random(seed)
        span = math.log(corner.top_hz / corner.bottom_hz)
        step = span / (BANDS - 1)
        binary = [(1 << bit) * (1 + 0.05 * generator.gauss(0, 1) / math.sqrt(1 << bit)) for bit in range(6)]
        unary = [64 + 0.5 * generator.gauss(0, 1) for _ in range(3)]
        weights = [sum(binary[bit] for bit in range(6) if band >> bit & 1) + sum(unary[: band >> 6])
                   for band in range(BANDS)]
        scale = (BANDS - 1) / weights[-1]
        self.band_log = [math.log(corner.top_hz) - step * scale * weight for weight in weights]
        self.cell_units = [corner.drift_units * (1 + cell_sigma * generator.gauss(0, 1)) for _ in range(CELLS)]
        self.mid_units = sum(self.cell_units[:MID_CELLS])
        self.offset = 0.0

    def gain_ppm(self, band):
        fraction = (band % 64) / 63
        corner = self.corner
        return self.gain_scale * (corner.gain_start_ppm + (corner.gain_end_ppm - corner.gain_start_ppm) * fraction)

    def cells_units(self, cells):
        return sum(units for index, units in enumerate(self.cell_units) if cells >> index & 1)

    def log_frequency(self, band, units, cells):
        offset = units - 24
        load = offset - self.corner.tilt * offset * offset / 48 + self.cells_units(cells) - self.mid_units
        return self.band_log[band] + self.offset - 1e-6 * self.gain_ppm(band) * load

    def frequency(self, band, units, cells):
        return math.exp(self.log_frequency(band, units, cells))

    def best_band(self, target_hz, cells):
        """Band nearest the target at fine 24."""
        errors = [abs(self.log_frequency(band, 24, cells) - math.log(target_hz)) for band in range(BANDS)]
        return min(range(BANDS), key=errors.__getitem__)

    def lock_units(self, band, target_hz, cells):
        """Fine level, in units, that puts the ring on the target, by bisection over 0 to 48."""
        goal = math.log(target_hz)
        low, high = 0.0, float(FINE_UNITS)
        for _ in range(60):
            middle = (low + high) / 2
            if self.log_frequency(band, middle, cells) > goal:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def high_cycles(ratio, duty=0.68):
    """Ring cycles the divided clock stays high, about 68% of the period as at N = 22."""
    return min(ratio - 1, max(1, round(duty * ratio)))


def ring_noise(cycles, f0, seed, dbc_at_1mhz=-92.0, flicker_corner_hz=FLICKER_CORNER_HZ):
    """Cycle-averaged fractional frequency noise of the ring, from the model, at the plan's noisiest
    level. The flicker corner is an estimate, since no bench gives it yet."""
    source = linear.NoiseSource.from_dbc("ring", dbc_at_1mhz, flicker_corner_hz)
    return timedomain.frequency_noise([source], f0, F_REF, cycles, np.random.default_rng(seed))


@dataclass
class Divider:
    """Divided phase in divided periods since the last rising edge, and edges counted."""

    phase: float
    rises: int = 0


@dataclass
class Plant:
    ring: Ring
    seed: int
    pd_sigma: float = 1.2e-12
    window: float = 1.0e-12
    duty: float = 0.68
    cells: int = 0
    drift: float = 0.0
    noise: np.ndarray | None = None
    divider: Divider = field(default_factory=lambda: Divider(0.0))
    cycle: int = 0
    phase_error: float = 0.0
    align_to: float | None = None
    toggles: int = 0

    def __post_init__(self):
        self.random = random.Random(self.seed)
        self.divider = Divider(self.random.random())
        self.cells = self.random.getrandbits(CELLS)

    def align(self, offset):
        """Puts the next divided rising edge `offset` seconds after the next reference edge, as a
        start in lock. The divided clock jumps, so this is only for the start of a run."""
        self.align_to = offset

    def latch(self, view):
        """Drift latches: every cell whose row and column are high takes data while the strobe is."""
        if not view["strobe"]:
            return False
        changed = False
        for row in range(4):
            if not view["row"] >> row & 1:
                continue
            for column in range(8):
                if view["col"] >> column & 1:
                    bit = 1 << (8 * row + column)
                    self.cells = (self.cells | bit) if view["data"] else (self.cells & ~bit)
                    changed = True
        return changed

    def log_frequency(self, view, units):
        value = self.ring.log_frequency(view["band"], units, self.cells) + self.drift
        if self.noise is not None:
            value += self.noise[self.cycle % len(self.noise)]
        return value

    def step(self, view):
        """One reference cycle from just after edge k to just after edge k + 1.

        Returns the harness's slot words for the divided clock's edges and the detector's
        decision at edge k + 1.
        """
        units = thermometer_units(view["fine"])
        self.latch(view)
        ratio = 16 + view["ndiv"]
        if ratio > 22:
            raise PlantError(f"ratio {ratio} is outside 16 to 22")
        frequency = math.exp(self.log_frequency(view, units)) / ratio
        high = high_cycles(ratio, self.duty) / ratio

        # Edges within the cycle, from the divided phase
        start = self.divider.phase
        advance = frequency * T_REF
        if self.align_to is not None:
            start = (self.align_to * frequency - advance + CONTROL_DELAY * frequency) % 1.0
            self.align_to = None
        edges = []
        whole = 0
        while True:
            fall = whole + high - start
            if fall > advance:
                break
            if fall > 0:
                edges.append((fall / frequency, 0))
            rise = whole + 1.0 - start
            if rise > advance:
                break
            edges.append((rise / frequency, 1))
            whole += 1
        if len(edges) > SLOTS:
            raise PlantError(f"{len(edges)} divided edges in one reference cycle")
        words = []
        for slot, (delay, level) in enumerate(edges):
            femtoseconds = min(max(1, round(delay * 1e15)), DELAY_LIMIT)
            self.toggles ^= 1 << slot
            words.append((level << 31) | ((self.toggles >> slot & 1) << 30) | femtoseconds)
        # Divided cycles ahead of the reference at the next reference edge, unwrapped
        self.phase_error = self.divider.rises + start + advance - CONTROL_DELAY * frequency - self.cycle - 1
        self.divider.rises += whole
        self.divider.phase = (start + advance) % 1.0

        # Detector at the next reference edge, CONTROL_DELAY before the end of the cycle
        sample = (start + advance - CONTROL_DELAY * frequency) % 1.0
        offset = (sample + self.random.gauss(0, 1) * self.pd_sigma * frequency) % 1.0
        nearest = min(offset, 1.0 - offset, abs(offset - high)) / frequency
        if nearest < self.window / 2:
            early = self.random.random() < 0.5
        else:
            early = offset < high
        self.cycle += 1
        return words, int(early)
