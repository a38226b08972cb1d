"""The dco's phase noise by source, from the impulse sensitivity function and .noise."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from txpll import core, measure, merge, spice

TEMPLATES = Path(__file__).resolve().parent.parent / "benches" / "noise"

BIAS_CELL = "bias"
BIAS_NET = "nbias"
STAGES = 3
LEVEL = "dco"
KIT_PREFIX = "sky130_fd_pr__"
BEHAVIOURAL_RESISTORS = ("sky130_fd_pr__res_xhigh_po",)
# Magic names a resistor of one of the kit's fixed widths after it (res_xhigh_po_5p73) and gives
# it l alone, and the kit's subcircuit of that name calls the generic one
FIXED_WIDTH = re.compile(r"_\d+p\d+$")
SUPPLY_PORTS = ("nbias", "vdd", "vss")
SOURCES = ("pair", "load", "tail", "bias", "other")

FINE_UNITS = 48
DRIFT_CELLS = 32
DRIFT_LINES = ([f"drift_row_{k}" for k in range(4)] + [f"drift_col_{k}" for k in range(8)]
               + ["drift_data", "drift_strobe"])

BOLTZMANN = 1.380649e-23
FEMTO = 1e-15

# ring check
FREQUENCY_TOLERANCE_PCT = 0.5
SWING_TOLERANCE_PCT = 5.0
STARTUP_NS = 3.0
SETTLE_PERIODS = 8
COUNT_PERIODS = 21
CHECK_STEPS = 50

# ISF run
ISF_STEPS = 200
KICKS_PER_NODE = 24
KICK_SPACING_PERIODS = 3
KICK_SETTLE_PERIODS = 1.0
KICK_WIDTH_PERIODS = 0.01
# A kick of 4 fC moves a node of about 1.4 pF by 3 mV, about 1% of the swing.
KICK_CHARGE = 4e-15
ISF_HARMONICS = 8
KICKED = ("s1p", "s1n")
TWIN = "twin_"

# bias points
BIAS_POINTS = 24
HARMONICS = 11
BASEBAND_POINTS_PER_DECADE = 5

# Period at fine 0 for bands 0 and 255 (ns), only to size the first run's step and windows
PERIOD_NS = {"tt": (0.67, 1.58), "ss": (0.87, 2.0), "ff": (0.535, 1.27)}
UNKNOWN_CORNER_NS = (0.87, 2.25)


class NoiseError(ValueError):
    pass


@dataclass(frozen=True)
class Isf:
    """Impulse sensitivity of one node: phase step per injected charge, Gamma = psi * q_max."""

    node: str
    phases: np.ndarray
    psi: np.ndarray
    q_max: float
    kicks: int
    measured: bool

    @property
    def gamma(self) -> np.ndarray:
        return self.psi * self.q_max

    @property
    def gamma_rms(self) -> float:
        return float(np.sqrt(np.mean(self.gamma ** 2)))

    @property
    def gamma_dc(self) -> float:
        return float(np.mean(self.gamma))


@dataclass(frozen=True)
class SourceNoise:
    """L(f) of one source, white (1/f^2) and flicker (1/f^3) parts, in 1/Hz."""

    name: str
    offsets: np.ndarray
    white: np.ndarray
    flicker: np.ndarray

    @property
    def total(self) -> np.ndarray:
        return self.white + self.flicker

    @property
    def l_dbc(self) -> np.ndarray:
        return dbc(self.total)

    def at(self, offset_hz: float) -> tuple[float, float]:
        """White and flicker parts at one offset, interpolated on log axes."""
        return (_log_interp(offset_hz, self.offsets, self.white),
                _log_interp(offset_hz, self.offsets, self.flicker))

    @property
    def white_a(self) -> float:
        """a in L = a / f^2, at 1 MHz (Hz)."""
        return self.at(1e6)[0] * 1e12

    @property
    def flicker_b(self) -> float:
        """b in L = b / f^3, at 1 MHz (Hz^2)."""
        return self.at(1e6)[1] * 1e18

    @property
    def corner_hz(self) -> float:
        return self.flicker_b / self.white_a if self.white_a > 0 else math.inf

    @property
    def l_1mhz_dbc(self) -> float:
        return float(dbc(sum(self.at(1e6))))


@dataclass(frozen=True)
class RingCheck:
    """The collapsed ring against the whole dco, both counted over 21 cycles at step_s."""

    whole_hz: float
    ring_hz: float
    whole_swing_v: float
    ring_swing_v: float
    step_s: float = 0.0

    @property
    def frequency_error_pct(self) -> float:
        return (self.ring_hz / self.whole_hz - 1) * 100

    @property
    def swing_error_pct(self) -> float:
        return (self.ring_swing_v / self.whole_swing_v - 1) * 100

    @property
    def ok(self) -> bool:
        return (abs(self.frequency_error_pct) <= FREQUENCY_TOLERANCE_PCT
                and abs(self.swing_error_pct) <= SWING_TOLERANCE_PCT)


@dataclass(frozen=True)
class PhaseNoise:
    """Phase noise of the dco at one corner and code, from the collapsed ring.

    f0 is the ring's frequency at ISF_STEPS a cycle. sources maps each of SOURCES to its
    SourceNoise and total sums them. isf holds every ring node, two of them kicked and the
    others shifted by their measured delay. check compares the ring with the whole dco.
    """

    corner: str
    band: int
    fine: int
    drift: int
    f0: float
    offsets: np.ndarray
    sources: dict
    total: SourceNoise
    check: RingCheck
    isf: dict
    bias_points: int
    notes: list = field(default_factory=list)

    def l_dbc(self, source: str = "total") -> np.ndarray:
        return (self.total if source == "total" else self.sources[source]).l_dbc

    def describe(self) -> list[str]:
        """Lines for a bench's log: the ring check, L(1 MHz) by source and the ISFs."""
        check = self.check
        lines = [f"dco noise at {self.corner}, band {self.band}, fine {self.fine}, drift {self.drift}: "
                 f"collapsed ring {check.ring_hz / 1e9:.6f} GHz against the whole dco's "
                 f"{check.whole_hz / 1e9:.6f} GHz ({check.frequency_error_pct:+.3f}%), swing "
                 f"{check.ring_swing_v:.4f} V against {check.whole_swing_v:.4f} V "
                 f"({check.swing_error_pct:+.2f}%), {'within' if check.ok else 'OUTSIDE'} 0.5% and 5%"]
        for source in [*self.sources.values(), self.total]:
            white, flicker = source.at(1e6)
            lines.append(f"{source.name}: L(1 MHz) {source.l_1mhz_dbc:.2f} dBc/Hz, white "
                         f"{10 * math.log10(white) if white > 0 else -math.inf:.2f}, flicker "
                         f"{10 * math.log10(flicker) if flicker > 0 else -math.inf:.2f}, a {source.white_a:.4g} Hz, "
                         f"b {source.flicker_b:.4g} Hz^2, corner {source.corner_hz:.4g} Hz")
        for net, isf in self.isf.items():
            lines.append(f"ISF {net} ({'kicked' if isf.measured else 'shifted'}): Gamma_rms "
                         f"{isf.gamma_rms:.4f}, Gamma_dc {isf.gamma_dc:+.4f}, q_max {isf.q_max * 1e15:.1f} fC")
        return lines + list(self.notes)


def dbc(value):
    value = np.asarray(value, dtype=float)
    if np.any(value <= 0) or not np.all(np.isfinite(value)):
        raise NoiseError("phase noise must be positive and finite to be given in dBc/Hz")
    result = 10 * np.log10(value)
    return float(result) if result.ndim == 0 else result


def _log_interp(x, xs, ys) -> float:
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if not xs[0] <= x <= xs[-1]:
        raise NoiseError(f"{x:g} Hz lies outside the offsets {xs[0]:g} to {xs[-1]:g} Hz")
    if np.all(ys > 0):
        return float(np.exp(np.interp(np.log(x), np.log(xs), np.log(ys))))
    return float(np.interp(np.log(x), np.log(xs), ys))


# Hajimiri and Lee's formulas, single-sided noise densities

def hajimiri_white(gamma_rms, q_max, density, offset_hz):
    """L(f) from white current noise (A^2/Hz) through an ISF of rms gamma_rms."""
    return gamma_rms ** 2 * density / (2 * q_max ** 2 * (2 * np.pi * offset_hz) ** 2)


def hajimiri_flicker(gamma_dc, q_max, density_at_offset, offset_hz):
    """L(f) from flicker noise whose density at the offset is given, through the ISF's mean."""
    return gamma_dc ** 2 * density_at_offset / (2 * q_max ** 2 * (2 * np.pi * offset_hz) ** 2)


def flicker_corner(gamma_rms, gamma_dc, device_corner_hz):
    """The 1/f^3 corner of the phase noise from the device's 1/f corner."""
    return device_corner_hz * (gamma_dc / gamma_rms) ** 2


def sideband_sum(signs, baseband, harmonic, phases):
    """Phase-noise drive of one generator, |Psi_0(f)|^2 + 2 sum |Psi_n|^2.

    baseband (points by frequencies) and harmonic (points by harmonics 1..H) hold the
    generator's density at the weighted output at each bias point, signs the sign of its
    transfer there and phases the points' phases. The generator is cyclostationary, so its
    amplitude at each point carries both the ISF weight and the noise modulation.
    """
    signs = np.asarray(signs, dtype=float)
    baseband = np.asarray(baseband, dtype=float)
    harmonic = np.asarray(harmonic, dtype=float)
    phases = np.asarray(phases, dtype=float)
    points = phases.size
    if signs.shape != (points,) or baseband.ndim != 2 or baseband.shape[0] != points:
        raise NoiseError("signs and baseband densities must have one row a bias point")
    if harmonic.ndim != 2 or harmonic.shape[0] != points:
        raise NoiseError("harmonic densities must have one row a bias point")
    if np.any(baseband < 0) or np.any(harmonic < 0):
        raise NoiseError("a noise density is negative")
    if harmonic.shape[1] >= points / 2:
        raise NoiseError(f"{points} bias points resolve fewer than {harmonic.shape[1]} harmonics")

    amplitude = signs[:, None] * np.sqrt(baseband)
    total = np.mean(amplitude, axis=0) ** 2
    orders = np.arange(1, harmonic.shape[1] + 1)
    rotation = np.exp(-1j * np.outer(phases, orders))
    coefficients = np.mean(signs[:, None] * np.sqrt(harmonic) * rotation, axis=0)
    return total + 2 * np.sum(np.abs(coefficients) ** 2)


# ISF from kicks

def kick_response(crossings, kicks, settle, reference=None):
    """Period, phase of each kick and the phase step it caused, from rising crossings.

    crossings are the rising crossings of the kicked ring, one a cycle with none missing,
    and kicks the kick times. reference, if given, holds the crossings of an identical ring
    that is never kicked, run in the same deck. It shares every time step, so subtracting it
    removes the integration error that the kicks' breakpoints cause. Crossings within settle
    seconds after a kick are left out. Between kicks the crossings lie on lines of one
    common period, and each kick moves the line's intercept. A kick that makes the
    crossings earlier advances the phase. Returns (period, kick phases in [0, 2 pi),
    phase steps in rad, rms fit residual in s).
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if crossings.ndim != 1 or kicks.ndim != 1 or kicks.size == 0 or crossings.size < 2:
        raise NoiseError("crossings and kicks must be non-empty lists of times")
    if not np.all(np.isfinite(crossings)) or not np.all(np.isfinite(kicks)) or not settle >= 0:
        raise NoiseError("crossings, kicks and settle must be finite")
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("crossings and kicks must be increasing")

    mean_period = (crossings[-1] - crossings[0]) / (crossings.size - 1)
    cycles = np.arange(crossings.size, dtype=float)
    lines = crossings
    if reference is not None:
        reference = np.asarray(reference, dtype=float)
        if reference.shape != crossings.shape or not np.all(np.isfinite(reference)):
            raise NoiseError(f"{reference.size} reference crossings for {crossings.size} kicked ones")
        if np.max(np.abs(crossings - reference)) > mean_period / 4:
            raise NoiseError("the kicked and reference crossings are not of the same cycles")
        mean_period = (reference[-1] - reference[0]) / (reference.size - 1)
        lines = crossings[0] + cycles * mean_period + (crossings - reference) - (crossings[0] - reference[0])

    segment = np.searchsorted(kicks, crossings, side="right")
    keep = np.ones(crossings.size, dtype=bool)
    for time in kicks:
        keep &= ~((crossings >= time) & (crossings < time + settle))
    for index in range(kicks.size + 1):
        count = np.count_nonzero(keep & (segment == index))
        if count < 2:
            raise NoiseError(f"{count} settled crossing(s) around kick {index}, at least two needed")

    rows = np.flatnonzero(keep)
    design = np.zeros((rows.size, kicks.size + 2))
    design[np.arange(rows.size), segment[rows]] = 1.0
    design[:, -1] = cycles[rows]
    solution, *_ = np.linalg.lstsq(design, lines[rows], rcond=None)
    intercepts, period = solution[:-1], solution[-1]
    residual = lines[rows] - design @ solution
    if period <= 0:
        raise NoiseError("the crossings give no positive period")

    steps = -2 * np.pi * np.diff(intercepts) / period
    previous = np.searchsorted(crossings, kicks, side="right") - 1
    if np.any(previous < 0):
        raise NoiseError("a kick comes before the first crossing")
    phases = 2 * np.pi * np.mod((kicks - crossings[previous]) / period, 1.0)
    return float(period), phases, steps, float(np.sqrt(np.mean(residual ** 2)))


def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier coefficients [c0, a1, b1, a2, b2, ...] of samples at phases."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise NoiseError("phases and values must be matching lists")
    if phases.size < 2 * harmonics + 1:
        raise NoiseError(f"{phases.size} samples can't fit {harmonics} harmonics")
    design = _fourier_design(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
    return coefficients


def fourier_eval(coefficients, phases):
    coefficients = np.asarray(coefficients, dtype=float)
    return _fourier_design(np.asarray(phases, dtype=float), (coefficients.size - 1) // 2) @ coefficients


def _fourier_design(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.column_stack(columns)


# netlist work

def _device_words(line):
    words = line.split()
    positional = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    return positional[0], positional[1:-1], positional[-1], parameters


def _kit(element, kind):
    return element.letter == "x" and element.cell.startswith(KIT_PREFIX) and kind in element.cell


@dataclass(frozen=True)
class RingDevice:
    """A kit device of the ring in the flat core, with its role and its stage (the stage's tail net).

    ends are the nets that its test source spans, drain and source for a MOSFET and the two
    ends for a resistor. Devices of one stage and role on the same ends share one label.
    """

    element: core.Element
    role: str
    stage: str
    ends: tuple

    @property
    def label(self) -> str:
        return "_".join([self.stage, self.role, *(net for net in self.ends if net != self.stage)]).lower()


@dataclass
class Ring:
    """The ring of a flat core, found by net names."""

    nets: list                  # ring nets in the core's port order
    devices: list               # RingDevice, in the core's order
    capacitors: list            # the core's capacitors that go with the ring
    own: dict                   # a stage's own net (tail, load middle) -> its stage
    units: dict = field(default_factory=dict)

    @property
    def stages(self) -> list:
        return sorted({device.stage for device in self.devices})


def ring_roles(flat, bias=BIAS_NET, supply="vdd") -> Ring:
    """Tails, pair devices and loads of the ring in a flat core, by the nets they sit on.

    A kit MOSFET with its gate on the bias net is a tail, and its diffusion net other than a
    rail is its stage's tail net. A MOSFET whose gate is on a ring net and whose source is on a
    tail net is a pair device, and its drain is a ring net. Drain and source are taken either
    way round, because an extraction need not keep their order. A kit resistor on a ring net is a
    load, and so is one in series with it towards the supply through a net that only load
    resistors touch. The fine units' devices, found by core.units, are left to the arrays.
    Every other kit device, and any plain resistor, fits no role and fails.
    """
    units, _ = core.units(flat)
    in_units = {device.name for unit in units.values() for device in unit.devices}
    rails = {*SUPPLY_PORTS, "0", bias, supply}
    kit = [element for element in flat.elements if element.letter == "x" and element.name not in in_units]
    for element in flat.elements:
        if element.letter == "r" or (element.letter == "x" and not element.cell.startswith(KIT_PREFIX)):
            raise NoiseError(f"{element.name} in {flat.name} fits no role of the ring")

    # tails
    tails = {}
    for element in kit:
        if _kit(element, "fet") and element.nets[1] == bias:
            drain, _, source = element.nets[:3]
            if drain in rails:
                drain, source = source, drain
            if drain in rails or source not in rails:
                raise NoiseError(f"tail {element.name} needs one diffusion net on a rail and one off them, "
                                 f"not {element.nets[0]} and {element.nets[2]}")
            tails[element.name] = RingDevice(element, "tail", drain, (drain, source))
    if not tails:
        raise NoiseError(f"no MOSFET of {flat.name} has its gate on {bias}, so the ring has no tail")
    tail_nets = {device.stage for device in tails.values()}

    # pair devices, and the ring nets they drive
    pairs = {}
    for element in kit:
        if element.name in tails or not _kit(element, "fet"):
            continue
        drain, gate, source = element.nets[:3]
        if source not in tail_nets and drain in tail_nets:
            drain, source = source, drain
        if source in tail_nets:
            pairs[element.name] = RingDevice(element, "pair", source, (drain, source))
    driver = {}
    for device in pairs.values():
        drain = device.ends[0]
        if driver.setdefault(drain, device.stage) != device.stage:
            raise NoiseError(f"ring net {drain} is driven by the stages on {driver[drain]} and {device.stage}")
    for device in pairs.values():
        gate = device.element.nets[1]
        if gate not in driver:
            raise NoiseError(f"{device.element.name} has its source on {device.stage} but its gate on {gate}, "
                             "which is not a ring net")
    ring = set(driver)
    outside = sorted(ring - set(flat.ports))
    if outside:
        raise NoiseError(f"ring net {outside[0]} is not a port of {flat.name}")

    # loads, from the ring nets towards the supply
    touching = {}
    for element in kit:
        for net in element.nets:
            touching.setdefault(net, []).append(element)
    loads = {}
    own = {net: net for net in tail_nets}
    queue = []
    for element in kit:
        if _kit(element, "res") and element.name not in loads:
            ring_ends = [net for net in element.nets[:2] if net in ring]
            if ring_ends:
                loads[element.name] = RingDevice(element, "load", driver[ring_ends[0]],
                                                 tuple(sorted(element.nets[:2])))
                queue.append(element.name)
    while queue:
        device = loads[queue.pop(0)]
        for net in device.element.nets[:2]:
            if net in ring or net in rails:
                continue
            if own.setdefault(net, device.stage) != device.stage:
                raise NoiseError(f"load middle {net} is shared by the stages on {own[net]} and {device.stage}")
            strangers = [element.name for element in touching[net] if not _kit(element, "res")]
            if strangers:
                raise NoiseError(f"{strangers[0]} touches the load middle {net}, which only load resistors may touch")
            series = [element for element in touching[net] if element.name != device.element.name]
            if not series:
                raise NoiseError(f"load {device.element.name} ends on {net}, which leads nowhere")
            for element in series:
                if element.name not in loads:
                    loads[element.name] = RingDevice(element, "load", device.stage, tuple(sorted(element.nets[:2])))
                    queue.append(element.name)

    found = {**tails, **pairs, **loads}
    for element in kit:
        if element.name not in found:
            raise NoiseError(f"{element.name} ({element.cell} on {' '.join(element.nets)}) fits no role of the ring")
    devices = [found[element.name] for element in kit]

    # stages
    for stage in sorted(tail_nets):
        outputs = sorted(net for net, owner in driver.items() if owner == stage)
        if len(outputs) != 2:
            raise NoiseError(f"the stage on {stage} drives {len(outputs)} ring nets, not two")
        for net in outputs:
            if not any(device.role == "load" and net in device.ends for device in loads.values()):
                raise NoiseError(f"ring net {net} has no load")
    if len(tail_nets) != STAGES:
        raise NoiseError(f"{flat.name} holds {len(tail_nets)} stages (tails on {', '.join(sorted(tail_nets))}), "
                         f"not {STAGES}")

    live = ring | set(own) | {bias}
    capacitors = [element for element in flat.elements if element.letter == "c" and set(element.nets) & live]
    nets = [port for port in flat.ports if port in ring]
    return Ring(nets, devices, capacitors, own, units)


@dataclass
class LevelRing:
    """The ring of the level that holds the core, with the arrays' devices on its nets.

    Every net outside the ring that a collapsed device needs is named as a probe, as the
    level sees it: the core's own nets under its instance (xcore.xf5.sd_0 for a flattened
    schematic core, xcore.xf5_sd_0 for a flat one), an array cell's under its instance
    (xb1.band_b_3), and the level's own nets as they are.
    """

    instance: str
    flat: core.FlatCore
    roles: Ring
    nets: list                  # the ring nets as the level names them
    core_devices: list          # (RingDevice, nets)
    core_capacitors: list       # (element, nets)
    arrays: list                # (instance, device, nets, model, parameters), nets as (tag, net)
    wires: list                 # the level's capacitors on ring nets

    @property
    def probes(self) -> list:
        found = [net for _, nets in self.core_devices + self.core_capacitors for tag, net in nets if tag == "probe"]
        found += [net for _, _, nets, _, _ in self.arrays for tag, net in nets if tag == "probe"]
        return list(dict.fromkeys(found))

    def sources(self):
        """({label: test source}, {device path: label}, {label: role}) for .tf and .noise."""
        tests = {}
        paths = {}
        roles = {}
        for device, _ in self.core_devices:
            name = device.element.name.lower()
            tests[device.label] = f"i.xring.itest_{device.label}"
            paths[f"xring.{name}"] = device.label
            paths[f"xring.rnoise_{name}"] = device.label
            roles[device.label] = device.role
        return tests, paths, roles


def level_ring(level_text, leaves, level=LEVEL, cell=core.CORE) -> LevelRing:
    """The ring of a level that calls the core, read from the core in leaves in either form."""
    cells = merge.subckts(level_text)
    if level not in cells:
        raise NoiseError(f"no subcircuit {level} in the level file")
    instance, instance_nets = core.core_call(level_text, level, cell)
    flat = core.flat_core(leaves, cell)
    if len(instance_nets) != len(flat.ports):
        raise NoiseError(f"{instance} gives {len(instance_nets)} nets to the {len(flat.ports)} ports of {cell}")
    port_net = dict(zip(flat.ports, instance_nets))
    roles = ring_roles(flat)
    nets = [port_net[net] for net in roles.nets]
    ring = set(nets)
    clashes = sorted(set(roles.own) & (ring | set(SUPPLY_PORTS)))
    if clashes:
        raise NoiseError(f"the core's own net {clashes[0]} has the name of a net of {level}")

    def inner(net):
        if net in roles.nets:
            return ("ring", port_net[net])
        if net in roles.own:
            return ("ring", net)
        if net in port_net:
            outer = port_net[net]
            return ("rail", outer) if outer in SUPPLY_PORTS else ("probe", outer)
        if net == "0":
            return ("rail", net)
        return ("probe", f"{instance}.{flat.path(net)}")

    core_devices = [(device, [inner(net) for net in device.element.nets]) for device in roles.devices]
    core_capacitors = [(element, [inner(net) for net in element.nets]) for element in roles.capacitors]

    # the units' devices on the ring, then the level's arrays
    arrays = []
    for unit in roles.units.values():
        for element in unit.devices:
            nets_of = [inner(net) for net in element.nets]
            if any(tag == "ring" for tag, _ in nets_of):
                arrays.append((instance, element.name, nets_of, element.cell,
                               [f"{key}={text}" for key, text in element.parameters]))
    level_arrays, wires = _array_devices(cells[level][1], leaves, ring, cell)
    return LevelRing(instance, flat, roles, nets, core_devices, core_capacitors, arrays + level_arrays, wires)


def _array_devices(body, leaves, ring, core_cell):
    """(instance, device, nets, model, parameters) for the array devices of a level on ring nets.

    A net is resolved to the ring net it joins, to vss, or to a probe name, the level
    instance and the cell's net (xb1.band_b_3), or the level net itself for control lines.
    """
    leaf_cells = merge.subckts(leaves)
    found = []
    wires = []
    for line in body:
        letter = line[0].lower()
        if letter == "c":
            words = line.split()
            if words[1] in ring or words[2] in ring:
                wires.append(words)
            continue
        if letter != "x":
            continue
        instance, instance_nets, cell, _ = _device_words(line)
        if cell.lower() == core_cell:
            continue
        if not ring & set(instance_nets):
            continue
        if cell.lower() not in leaf_cells:
            raise NoiseError(f"{instance} calls {cell}, which is not a leaf cell of the netlist")
        ports, cell_body = leaf_cells[cell.lower()]
        if len(ports) != len(instance_nets):
            raise NoiseError(f"{instance} has {len(instance_nets)} nets but {cell} has {len(ports)} ports")
        connection = dict(zip(ports, instance_nets))

        def resolve(net):
            outer = connection.get(net)
            if outer is None:
                return ("probe", f"{instance}.{net}")
            if outer in ring:
                return ("ring", outer)
            if outer == "vss":
                return ("rail", "vss")
            return ("probe", outer)

        for device in cell_body:
            kind = device[0].lower()
            words = device.split()
            if kind == "x":
                name, nets, model, parameters = _device_words(device)
                resolved = [resolve(net) for net in nets]
                if not any(tag == "ring" for tag, _ in resolved):
                    continue
                if not model.lower().startswith(KIT_PREFIX):
                    raise NoiseError(f"{instance}.{name} on a ring net calls {model}, not a kit device")
                found.append((instance, name, resolved, model, parameters))
            elif kind == "c":
                resolved = [resolve(net) for net in words[1:3]]
                if any(tag == "ring" for tag, _ in resolved):
                    found.append((instance, words[0], resolved, None, words[3:]))
            elif kind in "rlv":
                if any(resolve(net)[0] == "ring" for net in words[1:3]):
                    raise NoiseError(f"{instance}.{words[0]} is a {kind} element on a ring net")
    return found, wires


def collapse_ring(ring: LevelRing, levels, name="dco_ring", resolution=1e-3, probed=False, injectors=None):
    """The core's ring with every array reduced to its devices on ring nets.

    levels maps each probe of the ring to its voltage. Nets within `resolution` volts share
    one ideal source, and array devices alike in model, nets and size become one line whose
    m and mult are the sums. The ring's own devices and capacitors keep their lines. probed
    puts a 0 A source across the devices of each label for .tf, and injectors maps a ring
    device's name to a resistance whose thermal noise is put across it. The subcircuit's
    ports are the ring nets, then nbias vdd vss. Returns the text and the number of merged
    device lines.
    """
    missing = sorted({net for net in ring.probes if net not in levels})
    if missing:
        raise NoiseError(f"no voltage for {len(missing)} net(s), first {missing[0]}")

    sources = {}

    def level_net(probe):
        voltage = float(levels[probe])
        if not math.isfinite(voltage):
            raise NoiseError(f"voltage of {probe} is not finite")
        key = round(voltage / resolution)
        if key not in sources:
            sources[key] = (f"hold_{len(sources)}", key * resolution)
        return sources[key][0]

    def names(nets):
        return [net if tag != "probe" else level_net(net) for tag, net in nets]

    out = [f".subckt {name} {' '.join(ring.nets)} nbias vdd vss", "* ring"]
    out += [device.element.text(nets=names(nets)) for device, nets in ring.core_devices]
    out += [element.text(nets=names(nets)) for element, nets in ring.core_capacitors]

    injectors = dict(injectors or {})
    if probed:
        out.append("* test sources")
        labelled = {}
        for device, nets in ring.core_devices:
            ends = [names(nets)[device.element.nets.index(net)] for net in device.ends]
            if labelled.setdefault(device.label, ends) != ends:
                raise NoiseError(f"the devices of {device.label} span different nets")
            if device.element.name in injectors:
                device_name = device.element.name.lower()
                out += [f"vnoise_{device_name} nz_{device_name} vss 0",
                        f"rnoise_{device_name} nz_{device_name} vss {injectors.pop(device.element.name):.6g}",
                        f"fnoise_{device_name} {ends[0]} {ends[1]} vnoise_{device_name} 1"]
        out += [f"itest_{label} {ends[0]} {ends[1]} dc 0" for label, ends in labelled.items()]
    if injectors:
        raise NoiseError(f"the ring has no device {sorted(injectors)[0]} to inject noise across")

    merged = {}
    capacitors = []
    for instance, device, nets, model, parameters in ring.arrays:
        if model is None:
            capacitors.append(f"c_{instance}_{device[1:]} {' '.join(names(nets))} {parameters[0]}")
            continue
        counts = {}
        others = []
        for parameter in parameters:
            key, _, value = parameter.partition("=")
            if key.lower() in ("m", "mult"):
                counts[key.lower()] = merge.spice_number(value)
            else:
                others.append(parameter)
        key = (model.lower(), tuple(names(nets)), tuple(sorted(others)))
        entry = merged.setdefault(key, [0.0, 0.0, model, names(nets), others])
        entry[0] += counts.get("m", 1.0)
        entry[1] += counts.get("mult", 1.0)

    out.append("* array devices on the ring")
    for number, (m, mult, model, device_nets, others) in enumerate(merged.values()):
        if m != int(m) or mult != int(mult):
            raise NoiseError(f"device counts {m} and {mult} are not whole")
        out.append(" ".join([f"xa{number}", *device_nets, model, *others, f"m={int(m)}", f"mult={int(mult)}"]))
    out += capacitors
    out.append("* wiring")
    out += [" ".join(words) for words in ring.wires]
    out.append("* held nets")
    out += [f"v{net} {net} vss {voltage:.4f}" for net, voltage in sources.values()]
    out.append(f".ends {name}")

    elements = [line.split()[0].lower() for line in out[1:-1] if not line.startswith("*")]
    repeated = sorted({element for element in elements if elements.count(element) > 1})
    if repeated:
        raise NoiseError(f"the collapsed ring names {repeated[0]} twice")
    return "\n".join(out) + "\n", len(merged)


def probed_cell(leaves, cell, name, injectors=None):
    """A copy of a leaf cell with a 0 A source across every kit device, for .tf.

    A MOSFET's source runs drain to source and a resistor's end to end. injectors maps a
    device name to a resistance whose thermal noise is put across that device, for kit
    resistors whose body ngspice builds as a noiseless behavioural element.
    """
    cells = merge.subckts(leaves)
    if cell not in cells:
        raise NoiseError(f"no subcircuit {cell} in the netlist")
    ports, body = cells[cell]
    injectors = injectors or {}
    out = [f".subckt {name} {' '.join(ports)}"]
    devices = {}
    for line in body:
        out.append(line)
        if line[0].lower() != "x":
            continue
        device, nets, model, _ = _device_words(line)
        if not model.lower().startswith(KIT_PREFIX):
            raise NoiseError(f"{cell}.{device} calls {model}, not a kit device")
        if "fet" in model.lower():
            ends = (nets[0], nets[2])
        elif "res" in model.lower():
            ends = (nets[0], nets[1])
        else:
            continue
        devices[device] = model.lower()
        out.append(f"itest_{device} {ends[0]} {ends[1]} dc 0")
        if device in injectors:
            out.append(f"vnoise_{device} nz_{device} {ports[-1]} 0")
            out.append(f"rnoise_{device} nz_{device} {ports[-1]} {injectors[device]:.6g}")
            out.append(f"fnoise_{device} {ends[0]} {ends[1]} vnoise_{device} 1")
    missing = sorted(set(injectors) - set(devices))
    if missing:
        raise NoiseError(f"{cell} has no device {missing[0]} to inject noise across")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n", devices


# ngspice output

NOISE_VECTOR = re.compile(r"^onoise[._]([a-z])\.(.+?)[._](id|1overf|rd|rs|rg|rbdb|rbpb|rbpd|rbps|rbsb|"
                          r"igs|igd|igb|thermal|flicker|shot)$", re.IGNORECASE)


def read_raw(path):
    """Vectors of an ASCII rawfile of real values: name -> array."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"rawfile {path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path} is not an ngspice ASCII rawfile") from None
    names = [lines[start + k].split()[1] for k in range(count)]
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1].split(",")[0]))
        except ValueError:
            raise NoiseError(f"{path} holds a value that is not a number: {line.strip()!r}") from None
    if len(numbers) != count * points or points == 0:
        raise NoiseError(f"{path} holds {len(numbers)} values for {count} vectors of {points} points")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path} holds a value that is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def read_noise(path, points=None):
    """A noise spectrum written by ngspice, checked to be one and, if given, to hold `points` frequencies."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"noise spectrum {path} does not exist")
    plot = next((line for line in path.read_text(errors="replace").splitlines()
                 if line.startswith("Plotname:")), "")
    if "Noise Spectral Density" not in plot:
        raise NoiseError(f"{path} holds {plot.strip() or 'no plot'}, not a noise spectrum")
    vectors = read_raw(path)
    if vectors.get("frequency") is None or (points is not None and vectors["frequency"].size != points):
        raise NoiseError(f"{path} does not hold {points or 'its'} frequencies")
    return vectors


def generators(vectors, devices):
    """Per-generator densities of a noise spectrum: (device path, type) -> array.

    devices maps a device path (xring.xs1.xm1) to itself, and an injector's path
    (xring.xs1.rnoise_xrxp) to the device it stands for. Paths are matched longest first.
    """
    found = {}
    for name, values in vectors.items():
        match = NOISE_VECTOR.match(name)
        if not match:
            continue
        parts = match.group(2).lower().split(".")
        owner = "other"
        for size in range(len(parts), 0, -1):
            path = ".".join(parts[:size])
            if path in devices:
                owner = devices[path]
                break
        else:
            owner = "other:" + ".".join(parts)
        key = (owner, match.group(3).lower())
        found[key] = found.get(key, 0) + values
    if not found:
        raise NoiseError("the noise spectrum holds no per-device densities")
    return found


def is_flicker(kind):
    return kind in ("1overf", "flicker")


# decks

def period_guess_ns(band, corner_name):
    fastest, slowest = PERIOD_NS.get(corner_name, UNKNOWN_CORNER_NS)
    return fastest + (slowest - fastest) * band / 255


def _control_sources(corner, band, fine):
    lines = []
    for bit in range(8):
        lines.append(f"vband{bit} band_{bit} 0 {corner.vdd if band >> bit & 1 else 0}")
    for unit in range(FINE_UNITS):
        lines.append(f"vfine{unit} fine_{unit} 0 {corner.vdd if unit < fine else 0}")
    lines += [f"r_{line} {line} 0 1k" for line in DRIFT_LINES]
    return "\n".join(lines)


def _dco_ports(level_text):
    return merge.ports(level_text, LEVEL)


def whole_deck(corner, level_text, band, fine, drift, step_s, stop_s, probes):
    ports = " ".join("0" if port == "vss" else port for port in _dco_ports(level_text))
    vdd = corner.vdd
    initial = [f".ic v(xdco.xd{cell}.state)={vdd if cell < drift else 0} "
               f"v(xdco.xd{cell}.store)={0 if cell < drift else vdd}" for cell in range(DRIFT_CELLS)]
    initial.append(f".ic v(xdco.s1p)={vdd} v(xdco.s1n)={vdd - 0.6:g}")
    # a port of the dco is a node of the deck, every other net lies inside xdco
    top = {port: "0" if port == "vss" else port for port in _dco_ports(level_text)}
    hierarchical = [f"v({top[probe]})" if probe in top else f"v(xdco.{probe})" for probe in probes]
    save = ["save v(outp) v(outn)"]
    write = ["wrdata wave.txt v(outp) v(outn)"]
    for start in range(0, len(hierarchical), 12):
        chunk = " ".join(hierarchical[start:start + 12])
        save.append(f"save {chunk}")
        write.append(f"wrdata probe_{start // 12:03d}.txt {chunk}")
    return spice.fill((TEMPLATES / "open_loop.sp").read_text(), {
        "INCLUDES": corner.includes().rstrip("\n"),
        "CELLS": f'.include "{corner.cell_path(LEVEL)}"',
        "VDD": vdd,
        "DUT": f"xdco {ports} dco",
        "SOURCES": _control_sources(corner, band, fine),
        "KICKS": "* none",
        "INITIAL": "\n".join(initial),
        "SAVE": "\n".join(save),
        "STEP": f"{step_s * 1e12:.4f}p",
        "STOP": f"{stop_s * 1e9:.4f}n",
        "STOP_NS": f"{stop_s * 1e9:.4f}",
        "WRITE": "\n".join(write),
    })


def ring_deck(corner, ring_text, nets, step_s, stop_s, kicks=(), twin=False):
    vdd = corner.vdd
    kick_lines = []
    for node in sorted({node for node, _ in kicks}):
        times = [time for name, time in kicks if name == node]
        width = KICK_WIDTH_PERIODS * step_s * ISF_STEPS
        peak = KICK_CHARGE / (width / 2)
        points = ["0 0"]
        for time in times:
            points += [f"{(time - width / 2) * 1e9:.6f}n 0", f"{time * 1e9:.6f}n {peak:.6g}",
                       f"{(time + width / 2) * 1e9:.6f}n 0"]
        kick_lines.append(f"ikick_{node} 0 {node} pwl({' '.join(points)})")
    dut = [f"xring {' '.join(nets)} nbias vdd 0 dco_ring"]
    initial = [f".ic v(s1p)={vdd} v(s1n)={vdd - 0.6:g}"]
    write = "wrdata wave.txt " + " ".join(f"v({net})" for net in nets)
    if twin:
        # The twin is never kicked. It shares every time step with the kicked ring.
        dut += ["* twin", f"xring_twin {' '.join(TWIN + net for net in nets)} nbias_twin vdd 0 dco_ring",
                "xbias_twin nbias_twin vdd 0 bias",
                f"xconv_twin {TWIN}outp {TWIN}outn clk_twin nbias_twin vdd_conv 0 cml2cmos"]
        initial.append(f".ic v({TWIN}s1p)={vdd} v({TWIN}s1n)={vdd - 0.6:g}")
        write += f" v({TWIN}s1p) v({TWIN}s1n)"
    save = "save " + write.split(maxsplit=2)[2]
    return spice.fill((TEMPLATES / "open_loop.sp").read_text(), {
        "INCLUDES": corner.includes().rstrip("\n"),
        "CELLS": ring_text.rstrip("\n"),
        "VDD": vdd,
        "DUT": "\n".join(dut),
        "SOURCES": "* held inside the ring",
        "KICKS": "\n".join(kick_lines) or "* none",
        "INITIAL": "\n".join(initial),
        "SAVE": save,
        "STEP": f"{step_s * 1e12:.4f}p",
        "STOP": f"{stop_s * 1e9:.4f}n",
        "STOP_NS": f"{stop_s * 1e9:.4f}",
        "WRITE": write,
    })


def _oscillation(t, outp, outn, start):
    """Frequency and single-ended swing after start, from at least COUNT_PERIODS cycles."""
    window = t >= start
    if np.count_nonzero(window) < 10:
        raise NoiseError("the run ended before its counting window")
    edges = measure.crossings(t[window], (outp - outn)[window], 0.0, "rise")
    if edges.size < COUNT_PERIODS:
        raise NoiseError(f"{edges.size} cycles in the counting window, {COUNT_PERIODS} needed")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    swings = []
    for first, last in zip(edges[:-1], edges[1:]):
        cycle = (t >= first) & (t < last)
        swings.append(0.5 * (np.ptp(outp[cycle]) + np.ptp(outn[cycle])))
    return float(frequency), float(np.mean(swings))


# ISF run analysis

def analyse_isf(data, nets, kicks, settle_s, start_s):
    """ISFs of the kicked nodes, each node's delay after s1p, and a clean cycle of every node.

    data holds time, the nets' voltages and the twin's s1p and s1n. The reference for phase
    is the rising crossing of v(s1p) - v(s1n), counted from start_s. Returns (period,
    {node: (phases, psi)}, delays, clean cycle, rms fit residual in s).
    """
    if data.ndim != 2 or data.shape[1] != len(nets) + 3:
        raise NoiseError(f"the ISF run wrote {data.shape[1] if data.ndim == 2 else 0} columns, "
                         f"expected {len(nets) + 3}")
    t = data[:, 0]
    wave = {net: data[:, k + 1] for k, net in enumerate(nets)}
    first_kick = min(time for _, time in kicks)
    if first_kick <= start_s:
        raise NoiseError("the first kick comes before the count starts")
    edges = measure.crossings(t, wave["s1p"] - wave["s1n"], 0.0, "rise")
    twin = measure.crossings(t, data[:, -2] - data[:, -1], 0.0, "rise")
    edges, twin = edges[edges > start_s], twin[twin > start_s]
    if edges.size != twin.size:
        raise NoiseError(f"the kicked ring made {edges.size} cycles and its twin {twin.size}")
    times = np.array([time for _, time in kicks])
    order = np.argsort(times)
    period, phases, steps, residual = kick_response(edges, times[order], settle_s, twin)

    results = {}
    for node in sorted({node for node, _ in kicks}):
        chosen = np.array([kicks[k][0] == node for k in order])
        results[node] = (phases[chosen], steps[chosen] / KICK_CHARGE)

    # one clean cycle just before the first kick
    before = edges[edges < first_kick - 0.2 * period]
    if before.size < 2:
        raise NoiseError("no clean cycle before the first kick")
    start = before[-2]
    delays = {}
    for net in nets:
        swing = wave[net] - np.mean(wave[net][(t >= start) & (t < start + period)])
        rises = measure.crossings(t, swing, 0.0, "rise")
        later = rises[rises >= start]
        if later.size == 0:
            raise NoiseError(f"{net} does not cross its mean")
        delays[net] = float(np.mod(later[0] - start, period))
    grid = start + np.arange(BIAS_POINTS) / BIAS_POINTS * period
    clean = {net: np.interp(grid, t, wave[net]) for net in nets}
    return period, results, delays, clean, residual


def node_isfs(fits, delays, period, kicked=KICKED):
    """Fourier fits of every ring node: a kicked node's own, others shifted from the kicked
    node of the same side (p or n) by their measured delay."""
    coefficients = {node: fourier_fit(phases, psi, ISF_HARMONICS) for node, (phases, psi) in fits.items()}

    def psi_of(net, phases):
        if net in coefficients:
            return fourier_eval(coefficients[net], phases)
        side = [node for node in kicked if node[-1] == net[-1]]
        if not side:
            raise NoiseError(f"no kicked node on the side of {net}")
        shift = 2 * np.pi * (delays[net] - delays[side[0]]) / period
        return fourier_eval(coefficients[side[0]], np.asarray(phases) - shift)

    return psi_of


def combine(base, harmonic, frequencies, signs, roles, phases, offsets, scale=1.0):
    """L(f) by source from the generators' densities at the weighted output.

    base and harmonic hold one dict a bias point, (owner, noise type) -> density at the
    baseband frequencies and at f0, 2 f0 and so on. signs maps an owner to the sign of its
    transfer at each point and roles maps it to its source. An owner without signs is
    "other" and is taken as if its sign never changed, which bounds it from above.
    Returns ({source: SourceNoise}, total).
    """
    if len(base) != phases.size or len(harmonic) != phases.size:
        raise NoiseError(f"{len(base)} baseband and {len(harmonic)} harmonic spectra for {phases.size} bias points")
    white = {name: np.zeros(offsets.size) for name in SOURCES}
    flicker = {name: np.zeros(offsets.size) for name in SOURCES}
    orders = max(values.size for point in harmonic for values in point.values())
    for owner, kind in sorted(set().union(*base, *harmonic)):
        sign = signs.get(owner)
        source = roles.get(owner, "other") if sign is not None else "other"
        if sign is None:
            sign = np.ones(phases.size)
        low = np.array([[_log_interp(f, frequencies, point.get((owner, kind), np.zeros(frequencies.size)))
                         for f in offsets] for point in base])
        high = np.array([point.get((owner, kind), np.zeros(orders)) for point in harmonic])
        # the drive is already weighted by psi = Gamma / q_max
        drive = sideband_sum(sign, low, high, phases) * scale
        level = hajimiri_white(1.0, 1.0, drive, offsets)
        (flicker if is_flicker(kind) else white)[source] += level
    sources = {name: SourceNoise(name, offsets, white[name], flicker[name]) for name in SOURCES}
    return sources, SourceNoise("total", offsets, sum(white.values()), sum(flicker.values()))


# runs

def is_behavioural(model):
    """Whether a kit resistor's body is one that ngspice builds as a noiseless behavioural element."""
    return FIXED_WIDTH.sub("", model.lower()) in BEHAVIOURAL_RESISTORS


def _behavioural_resistors(leaves, cell):
    """(cell.device, model, parameters) of every behavioural resistor of a leaf cell."""
    wanted = []
    for line in merge.subckts(leaves)[cell][1]:
        if line[0].lower() != "x":
            continue
        device, _, model, parameters = _device_words(line)
        if is_behavioural(model):
            wanted.append((f"{cell}.{device}", model, parameters))
    return wanted


def _ring_resistors(ring: LevelRing):
    """The ring's behavioural resistors, one entry a size: ([(kind, model, parameters)], {device: kind})."""
    kinds = {}
    devices = {}
    for device, _ in ring.core_devices:
        element = device.element
        if is_behavioural(element.cell):
            parameters = tuple(f"{key}={text}" for key, text in element.parameters)
            devices[element.name] = kinds.setdefault((element.cell, parameters), f"ring.{len(kinds)}")
    return [(kind, model, list(parameters)) for (model, parameters), kind in kinds.items()], devices


def resistor_deck(corner, wanted):
    """Deck measuring each behavioural resistor's resistance and the noise of its heads."""
    devices = []
    measures = []
    previous = "0"
    for k, (_, model, parameters) in enumerate(wanted):
        devices.append(f"vr{k} a{k} 0 dc 0.01\nx{k} a{k} 0 0 {model} {' '.join(parameters)}\n"
                       f"h{k} s{k} {previous} vr{k} 1")
        previous = f"s{k}"
        measures.append(f"let rtot{k} = 0.01 / abs(i(vr{k}))\n"
                        f'echo "RESULT rtot{k} $&rtot{k}"')
    devices.append("vdummy dummy 0 dc 0 ac 1\nrdummy dummy 0 1k")
    measures.append(f"noise v({previous}) vdummy lin 2 1e6 2e6 1\nsetplot previous\nwrite heads.raw")
    return spice.fill((TEMPLATES / "resistor.sp").read_text(), {
        "INCLUDES": corner.includes().rstrip("\n"),
        "DEVICES": "\n".join(devices),
        "MEASURES": "\n".join(measures),
    })


def resistor_injectors(wanted, results, heads_raw, temperature_c):
    """Resistance whose thermal noise equals the missing body noise of each behavioural resistor."""
    spectrum = generators(read_noise(heads_raw, 2), {f"x{k}": f"x{k}" for k in range(len(wanted))})
    thermal = 4 * BOLTZMANN * (temperature_c + 273.15)
    injectors = {}
    for k, (name, _, _) in enumerate(wanted):
        total = results.get(f"rtot{k}")
        if total is None:
            raise NoiseError(f"the resistor run lacks the resistance of {name}")
        heads = sum(values[0] for (owner, kind), values in spectrum.items()
                    if owner == f"x{k}" and not is_flicker(kind))
        body = thermal / total - heads
        if body <= 0:
            raise NoiseError(f"{name} shows no missing body noise")
        injectors[name] = thermal / body
    return injectors


def _read_probes(folder, probes, start):
    levels = {}
    for index in range(0, len(probes), 12):
        chunk = probes[index:index + 12]
        data = spice.read_wrdata(folder / f"probe_{index // 12:03d}.txt")
        if data.shape[1] != len(chunk) + 1:
            raise NoiseError(f"probe file {index // 12} has {data.shape[1]} columns for {len(chunk)} nets")
        window = data[:, 0] >= start
        for k, probe in enumerate(chunk):
            values = data[window, k + 1]
            if np.ptp(values) > 0.05:
                raise NoiseError(f"{probe} moves by {np.ptp(values):.3f} V, so it is not a held net")
            levels[probe] = float(np.mean(values))
    return levels


def _bias_point_deck(corner, ring_text, bias_text, nets, clean, weights, tf_sources, f0,
                     baseband_hz):
    force = []
    sense = []
    previous = "0"
    for k, net in enumerate(nets):
        force.append(f"vf_{net} {net} 0 dc {clean[net][0]:.6f} ac 0")
        node = "sense" if k == len(nets) - 1 else f"w{k}"
        sense.append(f"hw_{net} {node} {previous} vf_{net} 0")
        previous = node

    steps = []
    for point in range(BIAS_POINTS):
        steps.append(f"* bias point {point}")
        for net in nets:
            steps.append(f"alter vf_{net} dc = {clean[net][point]:.6f}")
            steps.append(f"alter hw_{net} gain = {weights[net][point] * FEMTO:.6e}")
        low, high = baseband_hz
        # A noise analysis of more than one frequency leaves its integrated plot current.
        steps.append(f"noise v(sense) vdummy dec {BASEBAND_POINTS_PER_DECADE} {low:.6g} {high:.6g} 1")
        # Every analysis keeps its plot, and the extracted ring's noise plots hold a vector for
        # each of its devices, so plots are dropped once written or echoed to keep the run
        # inside ngspice's data limit.
        steps.append(f"setplot previous\nwrite base_{point:02d}.raw\ndestroy all")
        steps.append(f"noise v(sense) vdummy lin {HARMONICS} {f0:.6g} {HARMONICS * f0:.6g} 1")
        steps.append(f"setplot previous\nwrite harm_{point:02d}.raw\ndestroy all")
        for label, source in tf_sources.items():
            steps.append(f"tf v(sense) {source}")
            steps.append(f'echo "RESULT tf_{point:02d}_{label} $&transfer_function"')
            steps.append("destroy all")
        # node capacitance at f0 with the other nodes held, one node driven at a time
        for net in KICKED:
            steps.append(f"alter vf_{net} acmag = 1")
            steps.append(f"ac lin 1 {f0:.6g} {f0:.6g}")
            steps.append(f"let cap_{net} = abs(imag(i(vf_{net}))) / (2 * pi * {f0:.6g})")
            steps.append(f'echo "RESULT cap_{point:02d}_{net} $&cap_{net}"')
            steps.append(f"alter vf_{net} acmag = 0")
            steps.append("destroy all")
    return spice.fill((TEMPLATES / "bias_points.sp").read_text(), {
        "INCLUDES": corner.includes().rstrip("\n"),
        "CELLS": (bias_text + ring_text).rstrip("\n"),
        "VDD": corner.vdd,
        "BIAS_CELL": "bias_probed",
        "DUT": f"xring {' '.join(nets)} nbias vdd 0 dco_ring",
        "FORCE": "\n".join(force),
        "SENSE": "\n".join(sense),
        "STEPS": "\n".join(steps),
    })


def dco_phase_noise(corner, workdir, band, fine, drift, offsets_hz, step_s=None) -> PhaseNoise:
    """Phase noise of the dco by source, at one corner and code, from ISF and .noise.

    corner is a txpll.spice.Corner (Corner.from_env() in a bench) and workdir a folder for
    the runs. The codes are band 0..255, fine 0..48 (units 0 to fine - 1 on) and drift
    0..32 (cells 0 to drift - 1 set). L(f) is given at offsets_hz, which must lie within
    1 kHz and 100 MHz. In the result, total and sources["pair"], ["load"], ["tail"],
    ["bias"] and ["other"] each hold l_dbc (at the offsets), white and flicker (1/Hz),
    white_a (L = a / f^2), flicker_b (L = b / f^3), corner_hz and l_1mhz_dbc, and isf
    holds Gamma_rms and Gamma_dc of every ring node. describe() gives lines for a log.

    step_s, if given, is the time step of the whole dco and the ring check in place of
    CHECK_STEPS a guessed cycle, so that a bench can hold its own deck against the whole count.

    The ring check is reported, never waived, so a caller must test result.check.ok.
    A mismatch sample (corner.seed set) is refused, because merged devices share one draw.
    Raises NoiseError or spice.SpiceError when a run fails or a result can't be trusted.
    At tt it takes about 7 CPU-minutes with at most two ngspice processes (TXPLL_WORKERS
    can lower that), one of them the whole dco of about 3 GB.
    """
    if not (0 <= band <= 255 and 0 <= fine <= FINE_UNITS and 0 <= drift <= DRIFT_CELLS):
        raise NoiseError(f"codes out of range: band {band}, fine {fine}, drift {drift}")
    if corner.seed is not None:
        raise NoiseError("the collapsed ring merges devices, so it can't stand for a mismatch sample")
    offsets = np.sort(np.asarray(offsets_hz, dtype=float))
    if offsets.size == 0 or offsets[0] < 1e3 or offsets[-1] > 1e8:
        raise NoiseError("offsets must lie within 1 kHz and 100 MHz")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    leaves = corner.netlist.read_text(errors="replace")
    level_text = corner.cell_path(LEVEL).read_text()
    for cell in (core.CORE, BIAS_CELL, "cml2cmos"):
        if cell not in merge.subckts(leaves):
            raise NoiseError(f"the netlist lacks the cell {cell}")
    try:
        ring = level_ring(level_text, leaves)
    except merge.MergeError as error:
        raise NoiseError(f"the core's ring can't be found: {error}") from None
    nets = ring.nets
    if not {*KICKED, "outp", "outn"} <= set(nets):
        raise NoiseError(f"the ring nets {nets} lack {KICKED}, outp or outn")
    probes = ring.probes

    # whole dco and resistor calibration
    period = period_guess_ns(band, corner.name) * 1e-9
    step = period / CHECK_STEPS if step_s is None else step_s
    stop = STARTUP_NS * 1e-9 + (SETTLE_PERIODS + COUNT_PERIODS + 1) * period * 1.25
    count_from = STARTUP_NS * 1e-9 + SETTLE_PERIODS * period
    whole_text = whole_deck(corner, level_text, band, fine, drift, step, stop, probes)
    ring_resistors, resistor_kinds = _ring_resistors(ring)
    resistors = _behavioural_resistors(leaves, BIAS_CELL) + ring_resistors
    jobs = [(whole_text, "whole", (), True)]
    if resistors:
        jobs.append((resistor_deck(corner, resistors), "resistor"))
    outcome = spice.run_many(jobs, workdir, workers=2)
    injectors = {}
    if resistors:
        injectors = resistor_injectors(resistors, outcome[1], workdir / "resistor" / "heads.raw", corner.temp)
    wave = spice.read_wrdata(workdir / "whole" / "wave.txt")
    whole_hz, whole_swing = _oscillation(wave[:, 0], wave[:, 1], wave[:, 2], count_from)
    levels = _read_probes(workdir / "whole", probes, count_from)

    # collapsed ring, check and kicks
    ring_text, merged_lines = collapse_ring(ring, levels)
    period = 1 / whole_hz
    check_text = ring_deck(corner, ring_text, nets, step, stop)
    isf_step = period / ISF_STEPS
    first_kick = STARTUP_NS * 1e-9 + 10 * period
    kicks = []
    for number in range(KICKS_PER_NODE * len(KICKED)):
        node = KICKED[number % len(KICKED)]
        phase = (number // len(KICKED) + 0.5 * (number % len(KICKED))) / KICKS_PER_NODE
        kicks.append((node, first_kick + (number * KICK_SPACING_PERIODS + phase) * period))
    isf_stop = kicks[-1][1] + (KICK_SPACING_PERIODS + 1) * period
    isf_text = ring_deck(corner, ring_text, nets, isf_step, isf_stop, kicks, twin=True)
    spice.run_many([(check_text, "ring_check"), (isf_text, "ring_isf")], workdir, workers=2)

    wave = spice.read_wrdata(workdir / "ring_check" / "wave.txt")
    columns = {net: k + 1 for k, net in enumerate(nets)}
    ring_hz, ring_swing = _oscillation(wave[:, 0], wave[:, columns["outp"]], wave[:, columns["outn"]], count_from)
    check = RingCheck(whole_hz, ring_hz, whole_swing, ring_swing, step)

    data = spice.read_wrdata(workdir / "ring_isf" / "wave.txt")
    period, fits, delays, clean, residual = analyse_isf(data, nets, kicks, KICK_SETTLE_PERIODS * period,
                                                        first_kick - 4 * period)
    f0 = 1 / period
    psi_of = node_isfs(fits, delays, period)
    phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    # the clean cycle starts at a reference crossing, so its points sit at these phases
    weights = {net: psi_of(net, phases) for net in nets}

    # bias points
    bias_injectors = {name.split(".", 1)[1]: value for name, value in injectors.items()
                      if name.startswith(f"{BIAS_CELL}.")}
    probed_bias, bias_devices = probed_cell(leaves, BIAS_CELL, "bias_probed", bias_injectors)
    noise_ring, _ = collapse_ring(ring, levels, probed=True,
                                  injectors={device: injectors[kind] for device, kind in resistor_kinds.items()})
    tf_sources, device_paths, device_source = ring.sources()
    for device in bias_devices:
        label = f"bias_{device}"
        tf_sources[label] = f"i.xbias.itest_{device}"
        device_paths[f"xbias.{device}"] = label
        device_paths[f"xbias.rnoise_{device}"] = label
        device_source[label] = "bias"

    baseband = (offsets[0] / 2, offsets[-1] * 2)
    noise_text = _bias_point_deck(corner, noise_ring, probed_bias, nets, clean, weights,
                                  tf_sources, f0, baseband)
    results = spice.run(noise_text, "bias_points", workdir)
    folder = workdir / "bias_points"

    frequencies = read_noise(folder / "base_00.raw")["frequency"]
    base = [generators(read_noise(folder / f"base_{k:02d}.raw", frequencies.size), device_paths)
            for k in range(BIAS_POINTS)]
    harm = [generators(read_noise(folder / f"harm_{k:02d}.raw", HARMONICS), device_paths)
            for k in range(BIAS_POINTS)]
    signs = {}
    for owner in tf_sources:
        values = [results.get(f"tf_{k:02d}_{owner}") for k in range(BIAS_POINTS)]
        if any(value is None for value in values):
            raise NoiseError(f"a .tf result of {owner} is missing")
        signs[owner] = np.where(np.array(values) < 0, -1.0, 1.0)
    sources, total = combine(base, harm, frequencies, signs, device_source, phases, offsets, 1 / FEMTO ** 2)
    keys = set().union(*base)

    isf = {}
    for net in nets:
        caps = [results.get(f"cap_{k:02d}_{net}") for k in range(BIAS_POINTS)] if net in KICKED else []
        if net in KICKED and any(value is None for value in caps):
            raise NoiseError(f"a capacitance of {net} is missing")
        amplitude = 0.5 * np.ptp(clean[net])
        capacitance = float(np.mean(caps)) if caps else None
        if capacitance is None:
            side = [node for node in KICKED if node[-1] == net[-1]][0]
            capacitance = float(np.mean([results[f"cap_{k:02d}_{side}"] for k in range(BIAS_POINTS)]))
        isf[net] = Isf(net, phases, weights[net], capacitance * amplitude,
                       KICKS_PER_NODE if net in KICKED else 0, net in KICKED)

    notes = [f"ring of {merged_lines} merged array device lines, ISF fit residual {residual * 1e15:.1f} fs",
             f"{len(keys)} noise generators at {BIAS_POINTS} bias points"]
    return PhaseNoise(corner.name, band, fine, drift, f0, offsets, sources, total, check, isf, BIAS_POINTS, notes)
