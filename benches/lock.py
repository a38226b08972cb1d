"""Lock bench: the ring measured open loop, the settling run, and ten cycles on transistors."""

from __future__ import annotations

import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from txpll import lock, report
from txpll.measure import crossings, divider_miscounts, phase_errors
from txpll.spice import Corner, SpiceError, read_wrdata, run

TEMPLATES = Path(__file__).with_name("lock")
RATIO = 20
NDIV = RATIO - 16
F_TARGET = 1.0e9
T_REF = 1 / 50e6
KP_PPM = 65.0
PRESET_CODE = 24
SETTLE_PHASE = 40e-12

# Settling run length after the loop closes, a fixed count
SETTLE_CYCLES = 1000
# Whole-transistor run: steps a cycle, cycles, and the phase offset at its start
STEPS_PER_CYCLE = 200
TRANSISTOR_CYCLES = 10
TRANSISTOR_PHASE = 60e-12

OUTPUTS = (
    [f"fine_{k}" for k in range(48)] + [f"band_{k}" for k in range(8)]
    + [f"drift_row_{k}" for k in range(4)] + [f"drift_col_{k}" for k in range(8)]
    + ["drift_data", "drift_strobe"] + [f"ndiv_{k}" for k in range(3)]
    + ["loop_closed", "decision"] + [f"code_{k}" for k in range(6)] + [f"y_{k}" for k in range(22)]
)
DRIFT_LINES = ([f"drift_row_{k}" for k in range(4)] + [f"drift_col_{k}" for k in range(8)]
               + ["drift_data", "drift_strobe"])


@dataclass
class Config:
    band: int
    kp: int
    integral: int
    fast_start: int = 0
    track: int = 0
    ndiv: int = NDIV


def render(name, **fields):
    text = (TEMPLATES / name).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text.replace("$&", ""):
        left = text[text.index("@"):][:40]
        raise SpiceError(f"template {name} has an unfilled field near {left!r}")
    return text


def wrap(words, width=10):
    return "\n".join("+ " + " ".join(words[k:k + width]) for k in range(0, len(words), width))


def logic(config, library, bridged, vdd, rst="rst_n"):
    """Co-simulated logic with its bridges; `bridged` lists the outputs made analog."""
    if not library.is_file():
        raise SpiceError(f"no co-simulation library {library}; build it with make cosim")
    bits = {0: "l_ref_clk", 1: "l_rst_n", 2: "l_pd_early"}

    def preset(low, width, value):
        if not 0 <= value < (1 << width):
            raise SpiceError(f"preset {value} does not fit {width} bits")
        for k in range(width):
            bits[low + k] = "l_one" if (value >> k) & 1 else "l_zero"

    preset(3, 1, config.fast_start)
    preset(4, 1, config.track)
    preset(5, 3, config.ndiv)
    preset(8, 8, config.band)
    preset(16, 16, config.kp)
    preset(32, 22, config.integral)
    inputs = [bits[k] for k in range(53, -1, -1)]
    outputs = [f"l_{OUTPUTS[k]}" for k in range(102, -1, -1)]
    analog = [name for name in OUTPUTS if name in bridged]
    return f"""apullup l_one logic_one
.model logic_one d_pullup
apulldown l_zero logic_zero
.model logic_zero d_pulldown
ain [ref_clk {rst} pd_early] [l_ref_clk l_rst_n l_pd_early] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p
alogic [
{wrap(inputs)}
+ ] [
{wrap(outputs)}
+ ] txpll_logic
.model txpll_logic d_cosim simulation="{library}"
aout [
{wrap([f"l_{name}" for name in analog])}
+ ] [
{wrap(analog)}
+ ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
"""


def includes(corner, *cells):
    """Header and leaf netlist, plus level files and any leaf the netlist lacks."""
    lines = [corner.includes().rstrip()]
    netlist = corner.netlist.read_text().lower()
    for cell in cells:
        if f".subckt {cell} " not in netlist:
            lines.append(f'.include "{corner.cell_path(cell)}"')
    return "\n".join(lines)


def library_path(corner):
    return corner.root / "build" / "cosim" / "txpll_cosim.so"


def edges(t, v, vdd, edge="rise"):
    return crossings(t, v, vdd / 2, edge)


# Settling run

def drift_cells():
    lines = []
    for cell in range(lock.DRIFT_CELLS):
        row, column = divmod(cell, 8)
        preset = "vdd" if cell < lock.DRIFT_SET else "0"
        lines.append(
            f"xdrift{cell} ring_p ring_n drift_row_{row} drift_col_{column} drift_data drift_strobe "
            f"{preset} therm_3 therm_2 therm_1 therm_3_b therm_2_b therm_1_b vdd 0 drift_cell")
    # Control lines run across the array, about 200 um each
    for line in DRIFT_LINES:
        lines.append(f"cw_{line} {line} 0 20f")
    return "\n".join(lines)


def control_expression(vdd, drift_step):
    fine = " + ".join(f"v(fine_{k})" for k in range(48))
    states = " + ".join(f"v(xdrift{cell}.state)" for cell in range(lock.DRIFT_CELLS))
    return f"({fine}) / {vdd} + {drift_step:.6f} * (({states}) / {vdd} - {lock.DRIFT_SET})"


def settle_deck(corner, fit, config, cycles, start_count, shift, wave):
    checks = []
    stop = 30e-9 + cycles * T_REF
    for cell in range(lock.DRIFT_CELLS):
        checks.append(f"meas tran state_{cell} find v(xdrift{cell}.state) at={stop - 1e-9:.6e}")
        checks.append(f'echo "RESULT state_{cell} $&state_{cell}"')
    for cell in range(lock.DRIFT_CELLS):
        checks.append(f"meas tran start_{cell} find v(xdrift{cell}.state) at=0")
        checks.append(f'echo "RESULT start_{cell} $&start_{cell}"')
    control, frequencies = fit["table"]
    return render(
        "settle.sp",
        includes=includes(corner, "unit_decode"),
        ref_delay="10n",
        logic=logic(config, library_path(corner), set(OUTPUTS[:56] + DRIFT_LINES + ["loop_closed", "decision"]),
                    corner.vdd),
        drift_cells=drift_cells(),
        control=control_expression(corner.vdd, fit["drift_step"]),
        control_points=" ".join(f"{value:.6f}" for value in control),
        frequencies=" ".join(f"{value:.9e}" for value in frequencies),
        ratio=RATIO, half_ratio=RATIO // 2, start_count=start_count,
        shift=f"{max(shift, 1e-12):.6e}",
        stop=f"{stop:.6e}", max_step="1n",
        checks="\n".join(checks), wave=wave,
    )


def cycle_table(wave, vdd):
    """Per reference cycle from the closing of the loop: phase error, decision, control."""
    data = read_wrdata(wave)
    t = data[:, 0]
    ref = edges(t, data[:, 1], vdd)
    div = edges(t, data[:, 3], vdd)
    closed = edges(t, data[:, 7], vdd)
    if closed.size == 0:
        raise SpiceError(f"the loop never closed in {wave}")
    ref = ref[(ref >= closed[0]) & (ref <= div[-1] + T_REF / 4)]
    if ref.size == 0:
        raise SpiceError(f"no reference edge after the loop closed in {wave}")
    phase = phase_errors(ref, div)

    # Decision of edge k is read before edge k + 1, the control after its update settles
    decision_at = np.interp(ref + 0.75 * T_REF, t, data[:, 9]) > vdd / 2
    control_at = np.interp(ref + 0.5 * T_REF, t, data[:, 5])
    return ref, phase, decision_at.astype(float), control_at


def settling_run(corner, fit, band, kp):
    config = Config(band=band, kp=kp, integral=lock.fixed_point(PRESET_CODE))
    work = corner.run_dir / "lock"

    # Pass one finds the phase at which the loop closes after the drift writes,
    # pass two starts the divider so that it closes 40 ps late.
    first = settle_deck(corner, fit, config, 80, 0, 0.0, "wave.txt")
    run(first, "settle_align", work)
    ref, phase, _, _ = cycle_table(work / "settle_align" / "wave.txt", corner.vdd)
    f_close = float(np.interp(PRESET_CODE, *fit["table"]))
    count, shift = lock.divider_shift(phase[0], SETTLE_PHASE, f_close, RATIO)

    closing_cycles = int(round((ref[0] - 30e-9) / T_REF)) + 1
    deck = settle_deck(corner, fit, config, closing_cycles + SETTLE_CYCLES, count, shift, "wave.txt")
    results = run(deck, "settle", work)
    ref, phase, decisions, control = cycle_table(work / "settle" / "wave.txt", corner.vdd)

    states = np.array([results[f"state_{cell}"] for cell in range(lock.DRIFT_CELLS)]) / corner.vdd
    starts = np.array([results[f"start_{cell}"] for cell in range(lock.DRIFT_CELLS)]) / corner.vdd
    written = lock.drift_written(states)
    locked = lock.settled(phase, decisions)
    return {
        "settled": int(written and locked),
        "settle_cycle": lock.settle_cycle(phase),
        "phase": phase, "decisions": decisions, "control": control,
        "start_phase": phase[0], "drift_start_set": int(np.count_nonzero(starts > 0.5)),
        "drift_start_between": int(np.count_nonzero((starts > 0.1) & (starts < 0.9))),
        "written": written,
    }
