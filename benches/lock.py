"""Lock bench: the ring measured open loop, the settling run, and ten cycles on transistors."""

from __future__ import annotations

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from txpll import lock, report
from txpll.measure import crossings, divider_miscounts, phase_errors
from txpll.spice import Corner, SpiceError, fill, joined_lines, run

TEMPLATES = Path(__file__).with_name("lock")
RATIO = 20
NDIV = RATIO - 16
F_TARGET = 1.0e9
T_REF = 1 / 50e6
KP_PPM = 65.0
PRESET_CODE = 24
SETTLE_PHASE = 40e-12

# Settling run length after the loop closes, a fixed count
SETTLE_CYCLES = 2000
# Trapezoidal steps a ring cycle in the transistor decks. At 50 the ring runs about 0.13%
# off, but the presets come from an open count in the transistor deck at the same steps,
# which cancels the offset. At 200 the whole transistor deck takes over an hour a corner.
STEPS_PER_CYCLE = 50
# Whole-transistor run: cycles and the phase offset at its start
TRANSISTOR_CYCLES = 10
TRANSISTOR_PHASE = 60e-12

OUTPUTS = (
    [f"fine_{k}" for k in range(48)] + [f"band_{k}" for k in range(8)]
    + [f"drift_row_{k}" for k in range(4)] + [f"drift_col_{k}" for k in range(8)]
    + ["drift_data", "drift_strobe"] + [f"ndiv_{k}" for k in range(3)]
    + ["loop_closed", "decision"] + [f"code_{k}" for k in range(6)] + [f"y_{k}" for k in range(22)]
)
KICK = ".ic v(xtop.dco_p)={high} v(xtop.dco_n)={low}"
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
    return fill((TEMPLATES / name).read_text(), fields)


def wrap(words, width=10):
    return "\n".join("+ " + " ".join(words[k:k + width]) for k in range(0, len(words), width))


def logic(config, library, bridged, vdd):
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
ain [ref_clk rst_n pd_early] [l_ref_clk l_rst_n l_pd_early] logic_in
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


def edges(t, v, vdd):
    return crossings(t, v, vdd / 2)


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


def start_up(corner, band):
    """The start-up writes into the 32 transistor latches, from unknown states."""
    config = Config(band=band, kp=0, integral=lock.fixed_point(PRESET_CODE))
    stop = 30e-9 + 69 * T_REF
    checks = []
    for when, name in ((0.0, "start"), (stop - 1e-9, "state")):
        for cell in range(lock.DRIFT_CELLS):
            checks.append(f"meas tran {name}_{cell} find v(xdrift{cell}.state) at={when:.6e}")
            checks.append(f'echo "RESULT {name}_{cell} $&{name}_{cell}"')
    deck = render(
        "start.sp",
        includes=includes(corner, "unit_decode"),
        logic=logic(config, library_path(corner), set(OUTPUTS[48:56] + DRIFT_LINES + ["loop_closed"]), corner.vdd),
        drift_cells=drift_cells(), stop=f"{stop:.6e}", checks="\n".join(checks), wave="wave.txt",
        states=" ".join(f"v(xdrift{cell}.state)" for cell in range(lock.DRIFT_CELLS)),
    )
    results = run(deck, "start_up", corner.run_dir / "lock")
    data = lock.read_waves(corner.run_dir / "lock" / "start_up" / "wave.txt")
    closed = edges(data[:, 0], data[:, 3], corner.vdd)
    if closed.size == 0:
        raise SpiceError("the loop never closed after the start-up writes")
    states = np.array([results[f"state_{cell}"] for cell in range(lock.DRIFT_CELLS)]) / corner.vdd
    starts = np.array([results[f"start_{cell}"] for cell in range(lock.DRIFT_CELLS)]) / corner.vdd
    return {
        "states": states, "written": lock.drift_written(states),
        "start_set": int(np.count_nonzero(starts > 0.5)),
    }


def settle_deck(corner, fit, config, drift_set, cycles, start_count, shift):
    stop = 30e-9 + cycles * T_REF
    control, frequencies = fit["table"]
    fine = " + ".join(f"v(fine_{k})" for k in range(48))
    drift = fit["drift_step"] * (drift_set - lock.DRIFT_SET)
    return render(
        "settle.sp",
        includes=includes(corner),
        ref_delay="10n",
        logic=logic(config, library_path(corner), set(OUTPUTS[:48] + ["loop_closed", "decision"]), corner.vdd),
        control=f"({fine}) / {corner.vdd} + {drift:.6f}",
        control_points=" ".join(f"{value:.6f}" for value in control),
        frequencies=" ".join(f"{value:.9e}" for value in frequencies),
        ratio=RATIO, half_ratio=RATIO // 2, start_count=start_count,
        shift=f"{max(shift, 1e-12):.6e}",
        stop=f"{stop:.6e}", max_step="2n", checks="", wave="wave.txt",
    )


def cycle_table(wave, vdd):
    """Per reference cycle from the closing of the loop: phase error, decision, control."""
    data = lock.read_waves(wave)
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


def settling_run(corner, fit, band, kp, drift_states):
    """Closed loop from the preset codes with a 40 ps phase error, in acquisition gear.

    The drift latches keep the states that the start-up writes left, because nothing
    writes them once the loop is closed, so the oscillator's drift term is fixed.
    """
    config = Config(band=band, kp=kp, integral=lock.fixed_point(PRESET_CODE), fast_start=1)
    work = corner.run_dir / "lock"
    drift_set = float(np.sum(drift_states))

    # A short first pass finds the phase at which the loop closes, and the second starts
    # the divider so that it closes 40 ps late.
    run(settle_deck(corner, fit, config, drift_set, 6, 0, 0.0), "settle_align", work)
    ref, phase, _, control = cycle_table(work / "settle_align" / "wave.txt", corner.vdd)
    f_close = float(np.exp(np.interp(control[0], fit["table"][0], np.log(fit["table"][1]))))
    count, shift = lock.divider_shift(phase[0], SETTLE_PHASE, f_close, RATIO)

    closing = int(round((ref[0] - 10e-9) / T_REF))
    run(settle_deck(corner, fit, config, drift_set, closing + SETTLE_CYCLES, count, shift), "settle", work)
    ref, phase, decisions, control = cycle_table(work / "settle" / "wave.txt", corner.vdd)
    return {
        "settled": int(lock.settled(phase, decisions)),
        "settle_cycle": lock.settle_cycle(phase),
        "phase": phase, "decisions": decisions, "control": control,
        "start_phase": phase[0],
    }


# Open-loop ring, through the analog top with its control lines held

def instances(text, subckt):
    """Instance lines of `subckt` in a netlist, continuation lines joined."""
    found = []
    for line in joined_lines(text):
        words = line.split("$")[0].split()
        names = [word for word in words if "=" not in word]
        if names and names[0].lower().startswith("x") and names[-1].lower() == subckt:
            found.append(names)
    return found


def drift_initial(corner, prefix):
    """.ic lines that put the dco's drift latches at mid code, keyed by their row and column lines."""
    lines = []
    seen = set()
    for words in instances(corner.cell_path("dco").read_text(), "drift_cell"):
        row, column = words[3], words[4]
        try:
            cell = 8 * int(row.rsplit("_", 1)[1]) + int(column.rsplit("_", 1)[1])
        except (IndexError, ValueError):
            raise SpiceError(f"drift cell {words[0]} has row {row} and column {column}, not drift_row_k and drift_col_k")
        seen.add(cell)
        level = corner.vdd if cell < lock.DRIFT_SET else 0.0
        lines.append(f".ic v({prefix}.{words[0]}.state)={level} v({prefix}.{words[0]}.store)={corner.vdd - level}")
    if seen != set(range(lock.DRIFT_CELLS)):
        raise SpiceError(f"the dco holds drift cells {sorted(seen)}, not 0 to 31")
    return "\n".join(lines)


PORT_LINES = (
    "+ " + " ".join(f"band_{k}" for k in range(7, -1, -1)) + "\n"
    + "\n".join("+ " + " ".join(f"fine_{k}" for k in range(top, top - 12, -1)) for top in (47, 35, 23, 11)) + "\n"
    + "+ " + " ".join(f"drift_row_{k}" for k in range(3, -1, -1)) + "\n"
    + "+ " + " ".join(f"drift_col_{k}" for k in range(7, -1, -1)) + "\n"
    + "+ drift_data drift_strobe ndiv_2 ndiv_1 ndiv_0"
)

# Sweep of the fine code in one transient: fine 24 from the start, then 12, 36, and 24
# again with drift cell 16 set. Each window counts three cycles.
SEGMENTS = (("f24", 0.0, 8e-9, 4e-9), ("f12", 8e-9, 14e-9, 9.2e-9),
            ("f36", 14e-9, 20e-9, 15.2e-9), ("f24_drift", 20e-9, 26e-9, 21.5e-9))


def ring_controls():
    lines = [
        "* fine 0 to 11 on, 12 to 23 off in the fine 12 window, 24 to 35 on in the fine 36 window",
        "vfine_a fine_a 0 {vdd}",
        "vfine_b fine_b 0 pwl(0 {vdd} 8n {vdd} 8.1n {vdd*(1-sweep)} 14n {vdd*(1-sweep)} 14.1n {vdd})",
        "vfine_c fine_c 0 pwl(0 0 14n 0 14.1n {vdd*sweep} 20n {vdd*sweep} 20.1n 0)",
        "vfine_d fine_d 0 0",
    ]
    for k in range(48):
        lines.append(f"rfine_{k} fine_{'abcd'[k // 12]} fine_{k} 1k")
    lines.append("* band from band_code")
    for k in range(8):
        lines.append(f"vband_{k} band_src_{k} 0 {{vdd*(floor(band_code/{1 << k})%2)}}")
        lines.append(f"rband_{k} band_src_{k} band_{k} 1k")
    lines.append("* ratio 20")
    for k in range(3):
        level = "{vdd}" if (NDIV >> k) & 1 else "0"
        lines.append(f"vndiv_{k} ndiv_src_{k} 0 {level}")
        lines.append(f"rndiv_{k} ndiv_src_{k} ndiv_{k} 1k")
    lines.append("* drift cell 16 (row 2, column 0) written in the last window")
    for line in DRIFT_LINES:
        if line in ("drift_row_2", "drift_col_0", "drift_data"):
            source = "pwl(0 0 20n 0 20.1n {vdd*sweep})"
        elif line == "drift_strobe":
            source = "pwl(0 0 20.2n 0 20.3n {vdd*sweep} 20.6n {vdd*sweep} 20.7n 0)"
        else:
            source = "0"
        lines.append(f"v{line} {line}_src 0 {source}")
        lines.append(f"r{line} {line}_src {line} 1k")
    return ".param sweep=0\n" + "\n".join(lines)


def ring_deck(corner):
    level = corner.vdd / 2
    step = 1 / (STEPS_PER_CYCLE * F_TARGET)

    # Two cycles counted from 3 ns, once the ring has settled from its kick
    count = f"""  alterparam band_code = $&trial
  reset
  tran {step:.4e} 7n 0 {step:.4e}
  meas tran search_a when v(xtop.clk)={level} rise=1 td=3n
  meas tran search_b when v(xtop.clk)={level} rise=3 td=3n
  let search_f = 2 / (search_b - search_a)"""
    search = f"""* band search on counts, fine 24 and drift at mid
let band = 0
let above = 0
let bit = 128
while bit >= 1
  let trial = band + bit
{count}
  if search_f > {F_TARGET:.6e}
    let band = trial
    let above = search_f
  end
  let bit = floor(bit / 2)
end
* the next band down in frequency, where the target may sit closer
if band < 255
  let trial = band + 1
{count}
  if {F_TARGET:.6e} - search_f < above - {F_TARGET:.6e}
    let band = trial
  end
end
echo "RESULT band $&band"
"""
    measures = []
    for name, _, _, start in SEGMENTS:
        measures.append(f"meas tran {name}_a when v(xtop.clk)={level} rise=1 td={start:.4e}")
        measures.append(f"meas tran {name}_b when v(xtop.clk)={level} rise=4 td={start:.4e}")
        measures.append(f"let result_{name} = 3 / ({name}_b - {name}_a)")
        measures.append(f"print result_{name}")
    sweep = f"""* fine sweep at the chosen band
alterparam band_code = $&band
alterparam sweep = 1
reset
tran {step:.4e} {SEGMENTS[-1][2]:.4e} 0 {step:.4e}
""" + "\n".join(measures) + """
let points = length(time)
echo "RESULT points $&points"
"""
    return render(
        "ring.sp",
        includes=includes(corner, "unit_decode", "dco", "mmd", "txpll_analog"),
        band=0, controls=ring_controls(), ports=PORT_LINES,
        initial=drift_initial(corner, "xtop.xdco") + "\n" + KICK.format(high=corner.vdd - 0.45, low=corner.vdd - 0.05),
        search=search, sweep=sweep,
    )


def ring_run(corner):
    results = run(ring_deck(corner), "ring", corner.run_dir / "lock")
    codes = np.array([12.0, 24.0, 36.0])
    freqs = np.array([results["f12"], results["f24"], results["f36"]])
    drift_step = lock.drift_units(codes, freqs, results["f24"], results["f24_drift"])
    return {
        "band": int(results["band"]),
        "f24": results["f24"], "freqs": freqs,
        "gain_ppm": lock.fine_gain(codes, freqs),
        "drift_step": drift_step,
        "table": lock.oscillator_table(codes, freqs, drift_step),
    }


# Whole transistor loop

QUICK_EDGES = (0.1e-9, 0.3e-9, 0.5e-9)


def reference_pwl(vdd, first_edge, cycles, quick=True):
    """Start pulses, then regular 100 ps edges whose midpoints fall at first_edge + k T."""
    points = [(0.0, 0.0)]
    for rise in QUICK_EDGES if quick else ():
        points += [(rise, 0.0), (rise + 20e-12, vdd), (rise + 100e-12, vdd), (rise + 120e-12, 0.0)]
    for k in range(cycles):
        start = first_edge + k * T_REF - 50e-12
        points += [(start, 0.0), (start + 100e-12, vdd), (start + T_REF / 2, vdd), (start + T_REF / 2 + 100e-12, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


SAVED = ["v(ref_clk)", "v(div_clk)", "v(xtop.clk)", "v(decision)", "v(loop_closed)"]
CODE_BITS = [f"code_{k}" for k in range(5, -1, -1)]
Y_BITS = [f"y_{k}" for k in range(21, -1, -1)]


def loop_deck(corner, band, kp, integral, first_edge, cycles, stop, full=False):
    """The analog top with the co-simulated logic, started in lock or, when full, from reset."""
    config = Config(band=band, kp=kp, integral=integral, fast_start=0 if full else 1)
    kick = KICK.format(high=corner.vdd - 0.45, low=corner.vdd - 0.05)
    checks = []
    saved = SAVED + [f"v({bit})" for bit in CODE_BITS + Y_BITS]
    if full:
        saved += [f"v(xtop.xdco.xd{cell}.state)" for cell in range(lock.DRIFT_CELLS)]
        reference = reference_pwl(corner.vdd, first_edge, cycles, quick=False)
        reset = "0 0 30n 0 30.1n {vdd}"
        initial = kick
        for cell in range(lock.DRIFT_CELLS):
            checks.append(f"meas tran state_{cell} find v(xtop.xdco.xd{cell}.state) at={stop - 1e-9:.6e}")
            checks.append(f'echo "RESULT state_{cell} $&state_{cell}"')
    else:
        reference = reference_pwl(corner.vdd, first_edge, cycles + 1)
        reset = "0 0 50p 0 60p {vdd}"
        initial = drift_initial(corner, "xtop.xdco") + "\n" + kick
    step = 1 / (STEPS_PER_CYCLE * F_TARGET)
    bridged = set(OUTPUTS[:73] + ["loop_closed", "decision"] + CODE_BITS + Y_BITS)
    return render(
        "loop.sp",
        includes=includes(corner, "unit_decode", "dco", "mmd", "txpll_analog"),
        reference=reference, reset=reset,
        logic=logic(config, library_path(corner), bridged, corner.vdd),
        ports=PORT_LINES, initial=initial, checks="\n".join(checks),
        step=f"{step:.4e}", stop=f"{stop:.6e}", wave="wave.txt",
        saved=" ".join(saved),
    )


def loop_waves(path):
    data = lock.read_waves(path)
    t = data[:, 0]
    columns = {name: data[:, 2 * k + 1] for k, name in enumerate(SAVED + CODE_BITS + Y_BITS)}
    return t, columns


def sample_word(t, columns, bits, when, vdd):
    return np.array([lock.bits_to_int([np.interp(moment, t, columns[bit]) for bit in bits], vdd) for moment in when])


def open_count(corner, ring):
    """Open-loop count of the whole transistor deck at fine 24, with the filter's gain at zero.

    It runs at the transistor run's steps a cycle, so its count carries the same
    integration error, and it places the divided clock for the closed run.
    """
    work = corner.run_dir / "lock"
    guess = 20e-9
    run(loop_deck(corner, ring["band"], 0, lock.fixed_point(PRESET_CODE), guess, 0, guess + 6e-9), "loop_open", work)
    t, columns = loop_waves(work / "loop_open" / "wave.txt")
    clk = edges(t, columns["v(xtop.clk)"], corner.vdd)
    clk = clk[clk > 3e-9]
    if clk.size < 10:
        raise SpiceError("the ring ran fewer than ten cycles in the open-loop count")
    ref = edges(t, columns["v(ref_clk)"], corner.vdd)
    ref = ref[ref > 1e-9]
    div = edges(t, columns["v(div_clk)"], corner.vdd)
    if ref.size == 0 or div.size == 0:
        raise SpiceError("the open-loop count saw no reference or divided edge")
    return {
        "f24": (clk.size - 1) / (clk[-1] - clk[0]),
        "div_edge": guess + phase_errors(ref[:1], div)[0],
    }


def transistor_run(corner, ring, opened):
    """Ten reference cycles of the whole loop, started in lock 60 ps late, in acquisition gear."""
    work = corner.run_dir / "lock"
    control, frequencies = ring["table"]
    preset = lock.table_code(control, frequencies * opened["f24"] / ring["f24"], F_TARGET)
    kp = lock.fixed_point(KP_PPM / ring["gain_ppm"], bits=16)

    # The first code from the filter is registered on the first regular edge, so until
    # then the ring runs at fine 24 as in the open count, and the divided edge comes at
    # the same time.
    first = opened["div_edge"] - TRANSISTOR_PHASE
    while first < 2e-9:
        first += T_REF

    stop = first + TRANSISTOR_CYCLES * T_REF + 6e-9
    results = run(loop_deck(corner, ring["band"], kp, lock.fixed_point(preset), first, TRANSISTOR_CYCLES, stop),
                  "loop", work)
    t, columns = loop_waves(work / "loop" / "wave.txt")
    ref = edges(t, columns["v(ref_clk)"], corner.vdd)
    ref = ref[ref > first - 1e-9][:TRANSISTOR_CYCLES + 1]
    div = edges(t, columns["v(div_clk)"], corner.vdd)
    clk = edges(t, columns["v(xtop.clk)"], corner.vdd)
    if ref.size < TRANSISTOR_CYCLES + 1:
        raise SpiceError(f"the transistor run has {ref.size} reference edges, fewer than {TRANSISTOR_CYCLES + 1}")
    phase = phase_errors(ref[:TRANSISTOR_CYCLES], div)

    # Filter output registered on each edge, the response to the decision of the edge before
    y = sample_word(t, columns, Y_BITS, ref + 5e-9, corner.vdd) / (1 << lock.FRACTION_BITS)
    responses = np.diff(y)

    # Divided periods of the run, with their codes and mean ring periods
    periods_div = div[(div > ref[0] - T_REF / 2) & (div < ref[-1] + T_REF / 2)]
    miscounts = divider_miscounts(clk, periods_div, RATIO)
    middles = (periods_div[:-1] + periods_div[1:]) / 2
    codes = sample_word(t, columns, CODE_BITS, middles, corner.vdd)
    ring_periods = []
    for start, end in zip(periods_div[:-1], periods_div[1:]):
        inside = clk[(clk >= start) & (clk < end)]
        ring_periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    wrong, judged = lock.wrong_corrections(phase, responses, codes, np.array(ring_periods))
    return {
        "miscounts": miscounts, "wrong": wrong, "judged": judged, "phase": phase,
        "preset_code": preset, "points": results["points"],
    }


def full_run(corner, ring):
    """Whole-transistor settling run from reset: unknown latches, the writes, then the loop
    closes at fine 24 in acquisition gear. It takes days of CPU, so it stays outside CI."""
    kp = lock.fixed_point(KP_PPM / ring["gain_ppm"], bits=16)
    cycles = 72 + SETTLE_CYCLES
    stop = 10e-9 + cycles * T_REF
    results = run(loop_deck(corner, ring["band"], kp, lock.fixed_point(PRESET_CODE), 10e-9, cycles, stop, full=True),
                  "full", corner.run_dir / "lock")
    t, columns = loop_waves(corner.run_dir / "lock" / "full" / "wave.txt")
    closed = edges(t, columns["v(loop_closed)"], corner.vdd)
    if closed.size == 0:
        raise SpiceError("the loop never closed in the whole-transistor settling run")
    ref = edges(t, columns["v(ref_clk)"], corner.vdd)
    div = edges(t, columns["v(div_clk)"], corner.vdd)
    ref = ref[(ref > closed[0]) & (ref < div[-1])]
    phase = phase_errors(ref, div)
    decisions = np.interp(ref + 0.75 * T_REF, t, columns["v(decision)"]) > corner.vdd / 2
    control = sample_word(t, columns, CODE_BITS, ref + 0.5 * T_REF, corner.vdd)
    states = np.array([results[f"state_{cell}"] for cell in range(lock.DRIFT_CELLS)]) / corner.vdd
    return {
        "settled": int(lock.drift_written(states) and lock.settled(phase, decisions.astype(float))),
        "settle_cycle": lock.settle_cycle(phase), "start_phase": phase[0],
        "phase": phase, "decisions": decisions, "control": control,
    }


def write_cycles(path, settle):
    rows = ["cycle,phase_ps,decision,control_units"]
    for k, (phase, decision, control) in enumerate(zip(settle["phase"], settle["decisions"], settle["control"])):
        rows.append(f"{k},{phase * 1e12:.3f},{int(decision)},{control:.4f}")
    path.write_text("\n".join(rows) + "\n")


def main(full=False):
    corner = Corner.from_env()
    work = corner.run_dir / "lock"
    work.mkdir(parents=True, exist_ok=True)
    seconds = {}

    if full:
        ring = ring_run(corner)
        settle = full_run(corner, ring)
        write_cycles(work / "full_cycles.csv", settle)
        report.figure("full_start_phase_ps", settle["start_phase"] * 1e12)
        report.figure("full_settle_cycles", -1 if settle["settle_cycle"] is None else settle["settle_cycle"])
        report.figure("full_settled", settle["settled"])
        return

    def timed(name, function, *arguments):
        begin = time.time()
        result = function(*arguments)
        seconds[name] = time.time() - begin
        return result

    ring = timed("ring", ring_run, corner)
    kp = lock.fixed_point(KP_PPM / ring["gain_ppm"], bits=16)

    # Two runs at a time: the transistor deck's open count and closed run on one side, the
    # start-up writes and the settling run on the other.
    with ThreadPoolExecutor(max_workers=2) as pool:
        start_job = pool.submit(timed, "start_up", start_up, corner, ring["band"])
        opened = timed("open_count", open_count, corner, ring)
        transistor_job = pool.submit(timed, "transistor", transistor_run, corner, ring, opened)
        start = start_job.result()

        # The behavioural ring keeps the sweep's shape at the 200-step count's level.
        fit = dict(ring, table=(ring["table"][0], ring["table"][1] * opened["f24"] / ring["f24"]))
        settle = timed("settle", settling_run, corner, fit, ring["band"], kp, start["states"])
        transistor = transistor_job.result()
    write_cycles(work / "settle_cycles.csv", settle)

    # Oscillator, open loop, analog top with held control lines
    report.figure("ring_band", ring["band"])
    report.figure("ring_f24_ghz", opened["f24"] / 1e9)
    report.figure("ring_open_error_ppm", 1e6 * (opened["f24"] / F_TARGET - 1))
    report.figure("ring_fine_ppm", ring["gain_ppm"])
    report.figure("ring_drift_step_units", ring["drift_step"])

    # Settling run, behavioural ring and divider with transistor detector and drift latches
    report.figure("drift_start_set", start["start_set"])
    report.figure("drift_written", int(start["written"]))
    report.figure("settle_start_phase_ps", settle["start_phase"] * 1e12)
    report.figure("settle_cycles", -1 if settle["settle_cycle"] is None else settle["settle_cycle"])
    report.figure("settled", int(start["written"] and settle["settled"]))

    # Whole transistor loop, ten cycles from lock
    report.figure("preset_code", transistor["preset_code"])
    for k, phase in enumerate(transistor["phase"]):
        report.figure(f"transistor_phase_ps_{k}", phase * 1e12)
    report.figure("transistor_judged_cycles", transistor["judged"])
    report.figure("transistor_miscounts", transistor["miscounts"])
    report.figure("transistor_wrong_corrections", transistor["wrong"])
    report.figure("transistor_steps_per_cycle", STEPS_PER_CYCLE)
    report.figure("transistor_points", transistor["points"])
    for name, value in seconds.items():
        report.figure(f"time_{name}_s", value)


def options(argv):
    global STEPS_PER_CYCLE
    full = "--full" in argv
    if "--steps" in argv:
        try:
            STEPS_PER_CYCLE = int(argv[argv.index("--steps") + 1])
        except (IndexError, ValueError):
            raise ValueError("--steps needs a whole number of steps a ring cycle") from None
    return full


if __name__ == "__main__":
    try:
        main(full=options(sys.argv[1:]))
    except (SpiceError, ValueError, OSError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
