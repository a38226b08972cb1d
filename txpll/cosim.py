"""XSPICE lines of the co-simulated logic (txpll_logic_cosim) for a deck."""

from __future__ import annotations

import subprocess
from dataclasses import dataclass
from pathlib import Path

TOP = "txpll_logic_cosim"
WRAPPER = f"{TOP}.v"

# Vector layout of the wrapper, least significant bit first
INPUTS = (["ref_clk", "rst_n", "pd_early", "div_clk", "reg_we"]
          + [f"reg_addr_{k}" for k in range(5)] + [f"reg_wdata_{k}" for k in range(16)])
OUTPUTS = (
    [f"fine_{k}" for k in range(48)] + [f"band_{k}" for k in range(8)]
    + [f"drift_row_{k}" for k in range(4)] + [f"drift_col_{k}" for k in range(8)]
    + ["drift_data", "drift_strobe"] + [f"ndiv_{k}" for k in range(3)]
    + ["loop_closed", "decision"] + [f"code_{k}" for k in range(6)] + [f"y_{k}" for k in range(22)]
    + ["lock", "cal_fail"] + [f"reg_rdata_{k}" for k in range(16)]
)

# Register map, as in the README
CONTROL = 0x00
RATIO = 0x01
KP_TARGET = 0x02
RUN_ACQUIRE = 0x03
LOCK_WINDOWS = 0x04
RUN_TRACK = 0x05
FREQ_WINDOW = 0x06
BAND_WINDOW = 0x07
MANUAL_BAND = 0x08
MANUAL_KP = 0x09
MANUAL_INTEGRAL_HIGH = 0x0A
MANUAL_INTEGRAL_LOW = 0x0B
STATUS = 0x10
BAND_STATUS = 0x11
FINE_STATUS = 0x12
DRIFT_STATUS = 0x13
COUNT_LOW = 0x14
COUNT_HIGH = 0x15
KP_STATUS = 0x16
INTEGRAL_HIGH = 0x17
INTEGRAL_LOW = 0x18
FREQ_COUNT = 0x19

START = 1 << 0
MANUAL = 1 << 1
GEAR_ACQUIRE = 1 << 2
GEAR_TRACK = 2 << 2
TRACKER_OFF = 1 << 4

# Pulses after the control write of a manual start, so that the first reference
# edge closes the loop with the preset already in the integral and the fine code
MANUAL_SETTLE_PULSES = 6
SYNC_PULSES = 3
EDGE = 100e-12


class CosimError(ValueError):
    pass


@dataclass(frozen=True)
class Schedule:
    """Register writes on short clock pulses before the reference starts.

    Writes in `later`, each (start, stop, addr, data), hold their word on the lines
    from start to stop and are taken on the deck's own reference edges in between.
    """
    start: float
    period: float
    writes: tuple
    trailing: int = MANUAL_SETTLE_PULSES
    read_addr: int = STATUS
    edge: float = EDGE
    sync: int = SYNC_PULSES
    later: tuple = ()

    def __post_init__(self):
        if self.edge <= 0:
            raise CosimError("pulse edges must take some time")
        if self.period < 8 * self.edge:
            raise CosimError(f"pulse period {self.period} s is too short for {self.edge * 1e12:g} ps edges")
        if self.start <= 0:
            raise CosimError("write pulses must start after time zero")
        for addr, data in self.writes + tuple(word[2:] for word in self.later):
            if not 0 <= addr < 32:
                raise CosimError(f"register address {addr} does not fit 5 bits")
            if not 0 <= data < 1 << 16:
                raise CosimError(f"register data {data} does not fit 16 bits")
        if not 0 <= self.read_addr < 32:
            raise CosimError(f"read address {self.read_addr} does not fit 5 bits")
        if self.trailing < 0 or self.sync < 0:
            raise CosimError("pulse counts can't be negative")
        if self.writes and self.sync < 2:
            raise CosimError("writes need at least two pulses to release the reset synchroniser")
        if self.pulse_time(self.sync) <= self.period / 2:
            raise CosimError("the register lines would change before time zero")
        after = self.end
        for start, stop, _, _ in self.later:
            if start < after or stop <= start:
                raise CosimError(f"later write from {start} to {stop} s overlaps the pulses or the write before")
            after = stop

    @property
    def pulses(self):
        return self.sync + len(self.writes) + self.trailing

    def pulse_time(self, index):
        return self.start + index * self.period

    @property
    def end(self):
        """Time after the last pulse has fallen, from which the reference may run."""
        if self.pulses == 0:
            return self.start
        return self.pulse_time(self.pulses - 1) + self.period / 2 + self.edge

    @property
    def control_pulse(self):
        """Index of the pulse that takes the last write."""
        if not self.writes:
            raise CosimError("the schedule holds no write")
        return self.sync + len(self.writes) - 1


def manual_start(band, kp, integral, track=False, ratio=None):
    """Writes that close the loop at once from a band, Kp and integral (16 fractional bits)."""
    if not 0 <= band < 256:
        raise CosimError(f"band {band} does not fit 8 bits")
    if not 0 <= kp < 1 << 16:
        raise CosimError(f"Kp {kp} does not fit 16 bits")
    if not 0 <= integral <= 48 << 16:
        raise CosimError(f"integral {integral} is outside 0 to 48 units")
    writes = []
    if ratio is not None:
        if not 16 <= ratio <= 23:
            raise CosimError(f"ratio {ratio} is outside 16 to 23")
        writes.append((RATIO, ratio - 16))
    writes += [(MANUAL_BAND, band), (MANUAL_KP, kp), (MANUAL_INTEGRAL_HIGH, integral >> 16),
               (MANUAL_INTEGRAL_LOW, integral & 0xFFFF),
               (CONTROL, START | MANUAL | (GEAR_TRACK if track else GEAR_ACQUIRE))]
    return tuple(writes)


def wrap(words, width=10):
    return "\n".join("+ " + " ".join(words[k:k + width]) for k in range(0, len(words), width))


def _pwl(points, vdd, edge=EDGE):
    """PWL text of a logic level given as (time, level) steps."""
    text = ["0 0"]
    level = 0
    for time, new in points:
        if new == level:
            continue
        text.append(f"{time:.6g} {level * vdd:g} {time + edge:.6g} {new * vdd:g}")
        level = new
    return " ".join(text)


def register_sources(schedule, vdd, prefix="l_"):
    """PWL sources for the write pulses and the register lines, as analog nodes."""
    period = schedule.period
    pulses = []
    for index in range(schedule.pulses):
        rise = schedule.pulse_time(index)
        pulses += [(rise, 1), (rise + period / 2, 0)]

    # Each write is set up half a period before its pulse and held half a period after
    lines = {name: [] for name in INPUTS[4:]}

    def put(time, addr, data, we=1):
        word = {"reg_we": we}
        word.update({f"reg_addr_{k}": (addr >> k) & 1 for k in range(5)})
        word.update({f"reg_wdata_{k}": (data >> k) & 1 for k in range(16)})
        for name, level in word.items():
            lines[name].append((time, level))

    for index, (addr, data) in enumerate(schedule.writes):
        put(schedule.pulse_time(schedule.sync + index) - period / 2, addr, data)

    # Then the lines go idle and the address selects the register read back
    idle = schedule.pulse_time(schedule.sync + len(schedule.writes)) - period / 2
    put(idle, schedule.read_addr, 0, we=0)
    for start, stop, addr, data in schedule.later:
        put(start, addr, data)
        put(stop, schedule.read_addr, 0, we=0)

    if pulses:
        clock = f"pwl({_pwl(pulses, vdd, schedule.edge)})"
    else:
        clock = "dc 0"
    text = [f"v{prefix}write_clock {prefix}write_clock_a 0 {clock}"]
    for name, points in lines.items():
        text.append(f"v{prefix}{name} {prefix}{name}_a 0 pwl({_pwl(points, vdd, schedule.edge)})")
    return "\n".join(text)


def logic_block(library, vdd, ref_clk, rst_n, pd_early, div_clk, schedule, bridged=()):
    """The co-simulated logic with its bridges and register writes.

    ref_clk, rst_n, pd_early and div_clk name analog nodes of the deck. The
    logic's clock is ref_clk or-ed with the write pulses, so the deck's
    reference must stay low from schedule.start until schedule.end. Outputs
    named in `bridged` come back as analog nodes of the same name.
    """
    library = Path(library).resolve()
    if not library.is_file():
        raise CosimError(f"no co-simulation library {library}")
    unknown = sorted(set(bridged) - set(OUTPUTS))
    if unknown:
        raise CosimError(f"no logic output named {unknown[0]}")
    half = vdd / 2
    register_names = INPUTS[4:]
    inputs = [f"l_{name}" for name in reversed(INPUTS)]
    outputs = [f"l_{name}" for name in reversed(OUTPUTS)]
    analog = [name for name in OUTPUTS if name in bridged]
    text = f"""{register_sources(schedule, vdd)}
alogic_in [{ref_clk} {rst_n} {pd_early} {div_clk} l_write_clock_a] [l_ref_only l_rst_n l_pd_early l_div_clk l_write_clock] logic_in
alogic_lines [
{wrap([f"l_{name}_a" for name in register_names])}
+ ] [
{wrap([f"l_{name}" for name in register_names])}
+ ] logic_in
.model logic_in adc_bridge in_low={half:g} in_high={half:g} rise_delay=100p fall_delay=100p
alogic_clock [l_ref_only l_write_clock] l_ref_clk logic_clock
.model logic_clock d_or rise_delay=1p fall_delay=1p
alogic [
{wrap(inputs)}
+ ] [
{wrap(outputs)}
+ ] txpll_logic
.model txpll_logic d_cosim simulation="{library}"
"""
    if analog:
        text += f"""aout [
{wrap([f"l_{name}" for name in analog])}
+ ] [
{wrap(analog)}
+ ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd:g} t_rise=100p t_fall=100p
"""
    return text


def read_word(name, nodes, time, vdd):
    """Control lines that measure a bus of bridged nodes (MSB first) at one time."""
    threshold = vdd / 2
    lines = []
    terms = []
    width = len(nodes)
    for index, node in enumerate(nodes):
        bit = f"{name}_bit{width - 1 - index}"
        lines.append(f"meas tran {bit} find v({node}) at={time:.6g}")
        terms.append(f"{1 << (width - 1 - index)}*({bit} gt {threshold:g})")
    lines.append(f"let {name} = {' + '.join(terms)}")
    lines.append(f'echo "RESULT {name} $&{name}"')
    return "\n".join(lines)


def bus(name, width):
    """Analog nodes of a bridged output bus, MSB first."""
    return [f"{name}_{k}" for k in range(width - 1, -1, -1)]


def build_library(rtl, workdir, log_name="vlnggen.log"):
    """Builds the wrapper with ngspice vlnggen in workdir and returns the library."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    library = workdir / f"{TOP}.so"
    if library.exists():
        library.unlink()
    with open(workdir / log_name, "w") as log:
        try:
            subprocess.run(
                ["ngspice", "vlnggen", "--", "--top-module", TOP, f"-I{Path(rtl).resolve()}",
                 str(Path(rtl).resolve() / WRAPPER)],
                cwd=workdir, stdout=log, stderr=subprocess.STDOUT, timeout=600)
        except FileNotFoundError:
            raise CosimError("ngspice is not on PATH") from None

    # vlnggen exits 0 even when Verilator fails
    if not library.is_file():
        raise CosimError(f"vlnggen built no library, see {workdir / log_name}")
    return library
