"""Lock bench: the ring measured open loop, the settling run, and ten cycles on transistors."""

from __future__ import annotations

import math
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from txpll import core, cosim, lock, lock_model, merge, report, spice
from txpll.measure import crossings, divider_miscounts, duty, phase_errors
from txpll.model import calibration, pullin
from txpll.model.linear import ModelError
from txpll.spice import Corner, SpiceError, fill, joined_lines, run

TEMPLATES = Path(__file__).with_name("lock")
RATIO = 20
F_TARGET = 1.0e9
T_REF = 1 / 50e6
PRESET_CODE = 24
SETTLE_PHASE = 40e-12

# Settling run length after the loop closes, a fixed count
SETTLE_CYCLES = 2000
# Trapezoidal steps a ring cycle in the transistor decks. At 50 the ring runs about 0.1%
# slow, but every preset comes from counts in the same deck at the same steps, which
# cancels the offset. At 200 the ten cycles would take over an hour a corner.
STEPS_PER_CYCLE = 50
# Whole-transistor run: cycles and the phase offset at its start
TRANSISTOR_CYCLES = 10
TRANSISTOR_PHASE = 60e-12
# The ten cycles count as started in lock within this of the aimed phase
START_TOLERANCE = 30e-12

# Ring cycles a frequency is counted over, after the ring has settled
COUNT_CYCLES = 20
# The band search's deck must count within this of the loop deck at fine 24. Both are
# merged, but a ring that starts on another band reads slow in its first count for some
# tens of ns.
DECK_LIMIT_PPM = 100.0
# The drift cell's nominal size in fine units, for the reach of the behavioural table only
DRIFT_UNITS = 16.0

OUTPUTS = cosim.OUTPUTS
KICK = ".ic v(xtop.dco_p)={high} v(xtop.dco_n)={low}"
DRIFT_LINES = ([f"drift_row_{k}" for k in range(4)] + [f"drift_col_{k}" for k in range(8)]
               + ["drift_data", "drift_strobe"])


def render(name, **fields):
    return fill((TEMPLATES / name).read_text(), fields)


def wrap(words, width=10):
    return "\n".join("+ " + " ".join(words[k:k + width]) for k in range(0, len(words), width))


def logic(corner, nodes, schedule, bridged):
    """The co-simulated txpll_logic, its bridges and its register writes.

    `nodes` names the deck's ref_clk, rst_n, pd_early and div_clk, and `bridged` lists
    the outputs made analog.
    """
    library = library_path(corner)
    if not library.is_file():
        raise SpiceError(f"no co-simulation library {library}; build it with make cosim")
    try:
        return cosim.logic_block(library, corner.vdd, *nodes, schedule, sorted(bridged))
    except cosim.CosimError as error:
        raise SpiceError(str(error)) from None


def manual_schedule(start, period, band, kp, integral, trailing, edge=cosim.EDGE):
    """Manual start in acquisition gear at N = 20, the band, Kp and integral written as registers."""
    try:
        return cosim.Schedule(start=start, period=period, edge=edge, trailing=trailing,
                              writes=cosim.manual_start(band, kp, integral, ratio=RATIO))
    except cosim.CosimError as error:
        raise SpiceError(str(error)) from None


def state_bits():
    """Sequencer state in the status register, read back on reg_rdata bits 11 to 8."""
    return [f"reg_rdata_{k}" for k in range(11, 7, -1)]


LEVELS = ("dco", "mmd", "txpll_analog")


def snapshot_levels(corner):
    """Copy the level files once, so that every deck of a run sees the same cells."""
    folder = corner.run_dir / "lock" / "levels"
    folder.mkdir(parents=True, exist_ok=True)
    for name in LEVELS:
        shutil.copyfile(corner.cell_path(name), folder / f"{name}.spice")


def level_path(corner, name):
    path = corner.run_dir / "lock" / "levels" / f"{name}.spice"
    if not path.is_file():
        raise SpiceError(f"no copy of the level {name} in {path.parent}; snapshot_levels runs first")
    return path


def includes(corner, *cells):
    """Header and leaf netlist, plus level files and any leaf the netlist lacks."""
    lines = [corner.includes().rstrip()]
    netlist = corner.netlist.read_text().lower()
    for cell in cells:
        if f".subckt {cell} " not in netlist:
            path = level_path(corner, cell) if cell in LEVELS else corner.cell_path(cell)
            lines.append(f'.include "{path}"')
    return "\n".join(lines)


def library_path(corner):
    return corner.root / "build" / "cosim" / f"{cosim.TOP}.so"


def edges(t, v, vdd):
    return crossings(t, v, vdd / 2)


# Netlists of the analog top, whole or with the dco's held units merged

@dataclass
class Netlist:
    text: str
    top: str
    groups: dict
    devices: int


def whole_netlist(corner):
    level = level_path(corner, "dco").read_text()
    names = [line.split()[0] for line in merge.subckts(level)["dco"][1] if line[0].lower() == "x"]
    devices = merge.device_count(corner.netlist.read_text() + "\n" + level, "dco")
    return Netlist(includes(corner, "unit_decode", "dco", "mmd", "txpll_analog"), "txpll_analog",
                   {name: [name] for name in names}, devices)


def merged_netlist(corner, nets, tag):
    """The analog top with the dco's instances merged where `nets` makes them alike.

    A merged control net is driven from the top-level line of the first dco port mapped
    onto it, so the deck drives the lines as it would for the whole top. Mismatch samples
    draw every device on its own, so they get the whole top.
    """
    if corner.seed is not None:
        return whole_netlist(corner)
    leaves = corner.netlist.read_text()
    level = level_path(corner, "dco").read_text()
    dco = f"dco_{tag}"
    text, groups = core.merge_level(level, "dco", leaves, nets, name=dco)

    analog = merge.subckts(level_path(corner, "txpll_analog").read_text())
    if "txpll_analog" not in analog:
        raise SpiceError("the txpll_analog level file holds no txpll_analog subcircuit")
    top_ports, body = analog["txpll_analog"]
    calls = [line for line in body if line.split()[0].lower() == "xdco"]
    if len(calls) != 1:
        raise SpiceError(f"txpll_analog holds {len(calls)} xdco instances, not one")
    words = [word for word in calls[0].split() if "=" not in word]
    dco_ports = merge.ports(level, "dco")
    if words[-1].lower() != "dco" or len(words) - 2 != len(dco_ports):
        raise SpiceError(f"xdco does not call dco with its {len(dco_ports)} ports: {calls[0]!r}")
    driven = {}
    for port, net in zip(dco_ports, words[1:-1]):
        driven.setdefault(nets.get(port, port), net)
    call = " ".join(["xdco", *(driven[port] for port in merge.ports(text, dco)), dco])

    top = f"txpll_{tag}"
    lines = [f".subckt {top} {' '.join(top_ports)}"]
    lines += [call if line is calls[0] else line for line in body]
    lines.append(f".ends {top}")
    devices = merge.device_count(leaves + "\n" + text, dco)
    return Netlist(includes(corner, "unit_decode", "mmd") + "\n" + text + "\n".join(lines) + "\n",
                   top, groups, devices)


def held_drift_nets():
    """The drift array's row and column lines, which stay low through a run once written."""
    nets = {f"drift_row_{k}": "drift_rows" for k in range(4)}
    nets.update({f"drift_col_{k}": "drift_cols" for k in range(8)})
    return nets


def loop_nets(low, high):
    """Fine units below `low` always on and from `high` up always off; those between stay alone."""
    nets = {f"fine_{k}": "fine_on" for k in range(low)}
    nets.update({f"fine_{k}": "fine_off" for k in range(high, 48)})
    nets.update(held_drift_nets())
    return nets


# Decks that pause their transient to alter sources

# Settling run

def drift_cells():
    lines = []
    for cell in range(lock.DRIFT_CELLS):
        row, column = divmod(cell, 8)
        # cells set at mid code hold their disengaged groups on, the others hold them off
        quarter = ("vdd vdd vdd therm_3_b therm_2_b therm_1_b" if cell < lock.DRIFT_SET
                   else "therm_3 therm_2 therm_1 0 0 0")
        lines.append(
            f"xdrift{cell} ring_p ring_n drift_row_{row} drift_col_{column} drift_data drift_strobe "
            f"{quarter} vdd 0 drift_cell")
    # Control lines run across the array, about 200 um each
    for line in DRIFT_LINES:
        lines.append(f"cw_{line} {line} 0 20f")
    return "\n".join(lines)


# The start-up deck runs the logic from reset with its registers at their reset values (auto
# start, N = 20), because a manual start skips the drift writes. The sequencer clears for five
# cycles once the reset at 30.1 ns is synchronised and takes 65 to write the 32 cells, so it
# reaches the band search (state 2) 72 cycles after the reference starts at 10 ns.
START_UP_CYCLES = 75
BAND_SEARCH = 2


def start_up_schedule():
    """No register writes, the lines idle and reading the status register."""
    return cosim.Schedule(start=1e-9, period=1e-9, writes=(), trailing=0, sync=0)


def start_up(corner):
    """The start-up writes into the 32 transistor latches, from unknown states."""
    stop = 30e-9 + START_UP_CYCLES * T_REF
    checks = [cosim.read_word("sequencer_state", state_bits(), stop - 1e-9, corner.vdd)]
    for when, name in ((0.0, "start"), (stop - 1e-9, "state")):
        for cell in range(lock.DRIFT_CELLS):
            checks.append(f"meas tran {name}_{cell} find v(xdrift{cell}.state) at={when:.6e}")
            checks.append(f'echo "RESULT {name}_{cell} $&{name}_{cell}"')
    bridged = OUTPUTS[48:56] + DRIFT_LINES + ["loop_closed"] + state_bits()
    deck = render(
        "start.sp",
        includes=includes(corner, "unit_decode"),
        logic=logic(corner, ("ref_clk", "rst_n", "pd_early", "div_clk"), start_up_schedule(), bridged),
        drift_cells=drift_cells(), stop=f"{stop:.6e}", checks="\n".join(checks), wave="wave.txt",
        states=" ".join([f"v(xdrift{cell}.state)" for cell in range(lock.DRIFT_CELLS)]
                        + [f"v({bit})" for bit in state_bits()]),
    )
    results = run(deck, "start_up", corner.run_dir / "lock")
    if int(results["sequencer_state"]) != BAND_SEARCH:
        raise SpiceError(f"the sequencer was in state {int(results['sequencer_state'])} at the end of the "
                         f"start-up deck, not past the drift writes in the band search")
    states = np.array([results[f"state_{cell}"] for cell in range(lock.DRIFT_CELLS)]) / corner.vdd
    starts = np.array([results[f"start_{cell}"] for cell in range(lock.DRIFT_CELLS)]) / corner.vdd
    return {
        "states": states, "written": lock.drift_written(states),
        "start_set": int(np.count_nonzero(starts > 0.5)),
    }


# The settling deck releases the reset at 30.1 ns and writes the manual start on 1 ns pulses
# after it. Its first reference edge is the seventh after the control write, the one that
# closes the loop, so the first closed correction acts on that edge's own decision.
SETTLE_WRITES = 31e-9
SETTLE_REF = 50e-9


def settle_schedule(band, kp):
    schedule = manual_schedule(SETTLE_WRITES, 1e-9, band, kp, lock.fixed_point(PRESET_CODE),
                               cosim.MANUAL_SETTLE_PULSES)
    if schedule.end >= SETTLE_REF:
        raise SpiceError(f"the settling deck's writes end at {schedule.end * 1e9:.2f} ns, after its reference starts")
    return schedule


def settle_deck(corner, fit, band, kp, drift_set, cycles, start_count, shift):
    stop = SETTLE_REF + T_REF + cycles * T_REF
    control, frequencies = fit["table"]
    fine = " + ".join(f"v(fine_{k})" for k in range(48))
    drift = fit["drift_step"] * (drift_set - lock.DRIFT_SET)
    return render(
        "settle.sp",
        includes=includes(corner),
        ref_delay=f"{SETTLE_REF:.6e}",
        logic=logic(corner, ("ref_clk", "rst_n", "pd_early", "div"), settle_schedule(band, kp),
                    OUTPUTS[:48] + ["loop_closed", "decision"]),
        control=f"({fine}) / {corner.vdd} + {drift:.6f}",
        control_points=" ".join(f"{value:.6f}" for value in control),
        frequencies=" ".join(f"{value:.9e}" for value in frequencies),
        ratio=RATIO, high_cycles=fit["high_cycles"], start_count=start_count,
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
    work = corner.run_dir / "lock"
    drift_set = float(np.sum(drift_states))

    # A short first pass finds the phase at which the loop closes, and the second starts
    # the divider so that it closes 40 ps late.
    run(settle_deck(corner, fit, band, kp, drift_set, 6, 0, 0.0), "settle_align", work)
    ref, phase, _, control = cycle_table(work / "settle_align" / "wave.txt", corner.vdd)
    f_close = float(np.exp(np.interp(control[0], fit["table"][0], np.log(fit["table"][1]))))
    count, shift = lock.divider_shift(phase[0], SETTLE_PHASE, f_close, RATIO)

    closing = int(round((ref[0] - SETTLE_REF) / T_REF))
    run(settle_deck(corner, fit, band, kp, drift_set, closing + SETTLE_CYCLES, count, shift), "settle", work)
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


def drift_initial(corner, prefix, groups):
    """.ic lines that put the dco's drift latches at mid code, keyed by their row and column lines.

    A merged group is reached through its first member, the only one of its name in the deck.
    """
    lines = []
    seen = set()
    for words in instances(level_path(corner, "dco").read_text(), "drift_cell"):
        row, column = words[3], words[4]
        try:
            cell = 8 * int(row.rsplit("_", 1)[1]) + int(column.rsplit("_", 1)[1])
        except (IndexError, ValueError):
            raise SpiceError(f"drift cell {words[0]} has row {row} and column {column}, not drift_row_k and drift_col_k")
        seen.add(cell)
        if words[0] not in groups:
            continue
        level = corner.vdd if cell < lock.DRIFT_SET else 0.0
        lines.append(f".ic v({prefix}.{words[0]}.state)={level} v({prefix}.{words[0]}.store)={corner.vdd - level}")
    if seen != set(range(lock.DRIFT_CELLS)):
        raise SpiceError(f"the dco holds drift cells {sorted(seen)}, not 0 to 31")
    return "\n".join(lines)


def port_lines():
    """Control ports of the analog top, the fine lines on nets port_fine_k."""
    return (
        "+ " + " ".join(f"band_{k}" for k in range(7, -1, -1)) + "\n"
        + "\n".join("+ " + " ".join(f"port_fine_{k}" for k in range(top, top - 12, -1)) for top in (47, 35, 23, 11))
        + "\n"
        + "+ " + " ".join(f"drift_row_{k}" for k in range(3, -1, -1)) + "\n"
        + "+ " + " ".join(f"drift_col_{k}" for k in range(7, -1, -1)) + "\n"
        + "+ drift_data drift_strobe ndiv_2 ndiv_1 ndiv_0"
    )


# Band search: eight binary trials and the next band down, each counting a few cycles
# after the band lines change, then 20 cycles at the chosen band, all in one transient.
# A trial ends on a count of ring edges, not at a fixed time, because the ring runs as
# slow as 0.49 GHz on the top band at ss (125 C).
SEARCH_TRIALS = 9
SEARCH_SETTLE = 3e-9
SEARCH_CYCLES = 6
SEARCH_WINDOW = 28e-9
WINDOW_SETTLE = 5e-9
# Each trial first pauses once the slowest ring the search allows has given two edges after
# the settle, measures one period there and runs on to its last counted edge with this margin
# on the six periods
SLOWEST_RING = 0.4e9
SEARCH_PROBE = SEARCH_SETTLE + 2.5 / SLOWEST_RING
SEARCH_MARGIN = 1.25
# Fine gain assumed to place the bracketing counts, the middle of the 290 to 430 ppm range,
# and the margin in units either side that covers the rest of that range
GAIN_GUESS_PPM = 360.0
BRACKET_MARGIN = 3


def fine_levels(code, vdd):
    return [vdd if code > k else 0.0 for k in range(48)]


def fine_sources(windows, vdd):
    """Each fine line from its own source, stepped to the code of each (code, start) window."""
    lines = []
    for k in range(48):
        points = []
        level = None
        for code, start in windows:
            new = fine_levels(code, vdd)[k]
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points += [(start, level), (start + 100e-12, new)]
            level = new
        text = " ".join(f"{t:.4e} {v:.4g}" for t, v in points)
        lines.append(f"vfine_{k} fine_src_{k} 0 pwl({text})")
        lines.append(f"rfine_{k} fine_src_{k} port_fine_{k} 1k")
    return "\n".join(lines)


HOLD_MODELS = """.model hold_in adc_bridge in_low={half:g} in_high={half:g} rise_delay=1p fall_delay=1p
.model hold_not d_inverter rise_delay=1p fall_delay=1p
.model hold_high d_or rise_delay=1p fall_delay=1p
.model hold_low d_and rise_delay=1p fall_delay=1p"""


def hold_models(vdd):
    return HOLD_MODELS.format(half=vdd / 2)


def held_bus(name, levels, when, vdd, nodes):
    """Logic outputs `name`_k held at `levels` until `when`, then the logic's own, bridged to `nodes`.

    Each line goes through a gate on the digital side that forces its held level until the
    hold line falls. Where the logic already puts out the held level the release is seamless.
    """
    lines = [
        f"v{name}_hold {name}_hold 0 pwl(0 {vdd:.4g} {when:.6e} {vdd:.4g} {when + 100e-12:.6e} 0)",
        f"a{name}_hold [{name}_hold] [l_{name}_hold] hold_in",
        f"a{name}_release l_{name}_hold l_{name}_release hold_not",
    ]
    for k, level in enumerate(levels):
        if level > 0:
            lines.append(f"a{name}_gate_{k} [l_{name}_{k} l_{name}_hold] l_{name}_held_{k} hold_high")
        else:
            lines.append(f"a{name}_gate_{k} [l_{name}_{k} l_{name}_release] l_{name}_held_{k} hold_low")
    held = [f"l_{name}_held_{k}" for k in range(len(levels))]
    lines += [f"a{name}_out [", wrap(held), "+ ] [", wrap(nodes), "+ ] logic_out"]
    return lines


def fine_handover(when, vdd):
    """Fine lines at code 24 from the same 1 kohm drive as the open counts, then from the logic.

    A B source that switched on time did the same as the gates of `held_bus`, but at ff
    (-40 C) its closed deck found no operating point where the open count's deck with its
    plain sources found one.
    """
    lines = held_bus("fine", fine_levels(PRESET_CODE, vdd), when, vdd, [f"fine_src_{k}" for k in range(48)])
    lines += [f"rfine_{k} fine_src_{k} port_fine_{k} 1k" for k in range(48)]
    return "\n".join(lines)


# The band lines of a deck started in lock hold the run's band from time zero, because the
# logic puts out its reset band (0x80) until the manual band is written about 2 ns into the
# run, and a ring started on another band is still settling when the first count begins.
# They go over to the logic 1 ns before the open counts start, once its band output has been
# read back equal to the run's band.
BAND_RELEASE = 7e-9
BAND_READ = BAND_RELEASE - 0.2e-9
LOGIC_BAND = [f"logic_band_{k}" for k in range(7, -1, -1)]


def band_levels(band, vdd):
    return [vdd if (band >> k) & 1 else 0.0 for k in range(8)]


def band_hold(band, vdd):
    """Band lines at `band` until BAND_RELEASE, then from the logic, and the logic's band read back."""
    lines = held_bus("band", band_levels(band, vdd), BAND_RELEASE, vdd, [f"band_{k}" for k in range(8)])
    lines += ["aband_read [", wrap([f"l_band_{k}" for k in range(8)]), "+ ] [",
              wrap([f"logic_band_{k}" for k in range(8)]), "+ ] logic_out"]
    return "\n".join(lines)


def check_held_band(results, band, name):
    """The deck's band lines went over to a logic that put out another band: its run is void."""
    if "logic_band" not in results:
        raise SpiceError(f"the deck {name} did not read back the logic's band")
    if int(results["logic_band"]) != band:
        raise SpiceError(f"the logic put out band {int(results['logic_band'])} in the deck {name} when its band "
                         f"lines were let go from band {band}")


def band_sources(vdd, band):
    """Band lines from DC sources through 1 kohm, which the search alters."""
    lines = []
    for k, level in enumerate(band_levels(band, vdd)):
        lines.append(f"vband_{k} band_src_{k} 0 dc {level:.4g}")
        lines.append(f"rband_{k} band_src_{k} band_{k} 1k")
    return "\n".join(lines)


def band_alters(vdd, variable):
    lines = []
    for k in range(8):
        lines.append(f"  let level = {vdd:.4g} * (floor({variable} / {1 << k}) - 2 * floor({variable} / {2 << k}))")
        lines.append(f"  alter vband_{k} dc = $&level")
    return "\n".join(lines)


def count_lines(name, start, cycles, level):
    """Measures of a count over `cycles` ring cycles after `start`, a time or a control variable."""
    start = start if isinstance(start, str) else f"{start:.6e}"
    return (f"meas tran {name}_a when v(xtop.clk)={level} rise=1 td={start}\n"
            f"meas tran {name}_b when v(xtop.clk)={level} rise={cycles + 1} td={start}\n"
            f"let result_{name} = {cycles} / ({name}_b - {name}_a)\n"
            f"print result_{name}")


def search_analysis(corner):
    """Control lines of the band search; returns them, the number of stops and a bound on its end."""
    level = corner.vdd / 2
    step = 1 / (STEPS_PER_CYCLE * F_TARGET)
    longest = SEARCH_PROBE + SEARCH_MARGIN * (SEARCH_CYCLES + 1) / SLOWEST_RING
    bound = SEARCH_TRIALS * longest + SEARCH_WINDOW
    text = f"""* band search on counts at fine 24, drift at mid
let band = 0
let above = 0
let bit = 128
let trial = 128
let k = 0
let t_end = 0
stop when time > {SEARCH_PROBE:.6e}
tran {step:.4e} {bound:.6e} 0 {step:.4e}
while k < {SEARCH_TRIALS}
  let t_count = t_end + {SEARCH_SETTLE:.6e}
  meas tran trial_a when v(xtop.clk)={level} rise=1 td=$&t_count
  meas tran trial_c when v(xtop.clk)={level} rise=2 td=$&t_count
  let t_end = trial_a + {SEARCH_MARGIN * SEARCH_CYCLES:g} * (trial_c - trial_a)
  delete all
  stop when time > $&t_end
  resume
  meas tran trial_b when v(xtop.clk)={level} rise={SEARCH_CYCLES + 1} td=$&t_count
  let f = {SEARCH_CYCLES} / (trial_b - trial_a)
  echo "RESULT trial_$&k $&trial"
  echo "RESULT search_$&k $&f"
  if k < {SEARCH_TRIALS - 1}
    if f > {F_TARGET:.6e}
      let band = trial
      let above = f
    end
    let bit = floor(bit / 2)
    let trial = band + bit
    if bit < 1
      let trial = band
      if band < 255
        let trial = band + 1
      end
    end
  else
    if band < 255
      if {F_TARGET:.6e} - f < above - {F_TARGET:.6e}
        let band = band + 1
      end
    end
    let trial = band
  end
{band_alters(corner.vdd, "trial")}
  delete all
  if k < {SEARCH_TRIALS - 1}
    let t_stop = t_end + {SEARCH_PROBE:.6e}
  else
    let t_stop = t_end + {SEARCH_WINDOW:.6e}
  end
  stop when time > $&t_stop
  resume
  let k = k + 1
end
echo "RESULT band $&band"
* 20 cycles at the chosen band, after which the transient stays stopped
let t_count = t_end + {WINDOW_SETTLE:.6e}
{count_lines("f24", "$&t_count", COUNT_CYCLES, level)}"""
    return text, 1 + 2 * SEARCH_TRIALS, bound


def ring_run(corner):
    """Band search and a count at the chosen band, on the loop deck with fine 24 held."""
    netlist = merged_netlist(corner, loop_nets(PRESET_CODE, PRESET_CODE), "ring")
    analysis, pauses, stop = search_analysis(corner)
    deck = loop_deck(corner, netlist, 128, 0, lock.fixed_point(PRESET_CODE), OPEN_GUESS, int(stop / T_REF), stop,
                     windows=[(PRESET_CODE, 0.0)], analysis=analysis)
    results = run(deck, "ring", corner.run_dir / "lock", pauses=pauses)
    band = int(results["band"])
    if not 0 <= band <= 255:
        raise SpiceError(f"the band search ended on band {band}")
    return {"band": band, "f24": results["f24"], "devices": netlist.devices, "points": results["points"]}


def count_plan(ring):
    """Codes of the open counts (24, then two that bracket the target) and the loop deck's lone units."""
    estimate = PRESET_CODE + math.log(ring["f24"] / F_TARGET) / math.log1p(GAIN_GUESS_PPM / 1e6)
    low = max(0, math.floor(estimate) - BRACKET_MARGIN)
    high = min(48, math.ceil(estimate) + BRACKET_MARGIN)
    return {
        "codes": (PRESET_CODE, low, high),
        "lone": (max(0, min(PRESET_CODE, low) - 4), min(48, max(PRESET_CODE, high) + 4)),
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


# Register writes of the decks of the analog top, on short pulses after the three quick
# reference pulses. The band and the integral are in place about 5 ns into the run, 3 ns
# before the open counts start. Seven pulses after the control write leave the loop closed on
# the last pulse, so the first regular edge acts on the decision that the detector took on the
# quick pulses.
WRITE_START = 1.0e-9
WRITE_PERIOD = 0.2e-9
WRITE_EDGE = 20e-12
CLOSED_TRAILING = cosim.MANUAL_SETTLE_PULSES + 1
def closed_writes(band, kp, integral):
    """A manual start after which the modulator holds no residue on the first regular edge.

    The integral follows the manual registers from the first edge after the control write,
    and the modulator adds its fraction on the next six edges up to the closing one. The first
    of them gets a fraction that cancels the other five, so the ten cycles start from the state
    of a loop closed straight after reset, which the model's replay starts from as well.
    """
    low = integral & 0xFFFF
    cancel = (-(CLOSED_TRAILING - 2) * low) & 0xFFFF
    try:
        writes = cosim.manual_start(band, kp, integral - low + cancel, ratio=RATIO)
    except cosim.CosimError as error:
        raise SpiceError(str(error)) from None
    return writes + ((cosim.MANUAL_INTEGRAL_LOW, low),)


def start_sources(vdd, band, kp, integral, first_edge, cycles, handover=None):
    """Reference, reset and register writes of a deck of the analog top."""
    reference = reference_pwl(vdd, first_edge, cycles + 1)
    try:
        schedule = cosim.Schedule(start=WRITE_START, period=WRITE_PERIOD, edge=WRITE_EDGE,
                                  writes=closed_writes(band, kp, integral), trailing=CLOSED_TRAILING - 1)
    except cosim.CosimError as error:
        raise SpiceError(str(error)) from None
    latest = first_edge - 1e-9 if handover is None else min(handover, first_edge - 1e-9)
    if schedule.end >= min(latest, BAND_READ - 1e-9):
        raise SpiceError(f"the register writes end at {schedule.end * 1e9:.2f} ns, after "
                         f"{min(latest, BAND_READ - 1e-9) * 1e9:.2f} ns")
    return reference, "0 0 50p 0 60p {vdd}", schedule


def loop_deck(corner, netlist, band, kp, integral, first_edge, cycles, stop, windows=None, checks=(),
              analysis=None, handover=None):
    """The analog top with the co-simulated logic, started in lock.

    With `windows` the fine lines come from sources stepped to each (code, start) window
    instead of from the logic, for the open counts. With `analysis` (the band search) the
    band lines come from sources as well, and otherwise they hold `band` until BAND_RELEASE.
    With `handover` the fine lines hold code 24 as in the open counts until that time, and
    follow the logic after it.
    """
    kick = KICK.format(high=corner.vdd - 0.45, low=corner.vdd - 0.05)
    checks = list(checks)
    saved = SAVED + [f"v({bit})" for bit in CODE_BITS + Y_BITS]
    reference, reset, schedule = start_sources(corner.vdd, band, kp, integral, first_edge, cycles, handover)
    initial = drift_initial(corner, "xtop.xdco", netlist.groups) + "\n" + kick
    step = 1 / (STEPS_PER_CYCLE * F_TARGET)
    bridged = set(OUTPUTS[:73] + ["loop_closed", "decision"] + CODE_BITS + Y_BITS) - set(OUTPUTS[48:56])
    controls = [hold_models(corner.vdd)]
    if windows is not None:
        bridged -= set(OUTPUTS[:48])
        controls.append(fine_sources(windows, corner.vdd))
    else:
        if handover is None:
            raise ValueError("a closed run started in lock needs the time its fine lines go over to the logic")
        bridged -= set(OUTPUTS[:48])
        controls.append(fine_handover(handover, corner.vdd))
    if analysis is not None:
        controls.append(band_sources(corner.vdd, band))
    else:
        controls.append(band_hold(band, corner.vdd))
        checks.append(cosim.read_word("logic_band", LOGIC_BAND, BAND_READ, corner.vdd))
        saved += [f"v({node})" for node in LOGIC_BAND]
        analysis = f"tran {step:.4e} {stop:.6e} 0 {step:.4e}"
    return render(
        "loop.sp",
        includes=netlist.text, top=netlist.top,
        reference=reference, reset=reset, controls="\n".join(controls), analysis=analysis,
        logic=logic(corner, ("ref_clk", "rst_n", "pd_early", "div_clk"), schedule, bridged),
        ports=port_lines(), initial=initial, checks="\n".join(checks),
        wave="wave.txt", saved=" ".join(saved),
    )


def loop_waves(path):
    data = lock.read_waves(path)
    t = data[:, 0]
    columns = {name: data[:, 2 * k + 1] for k, name in enumerate(SAVED + CODE_BITS + Y_BITS)}
    return t, columns


def sample_word(t, columns, bits, when, vdd):
    return np.array([lock.bits_to_int([np.interp(moment, t, columns[bit]) for bit in bits], vdd) for moment in when])


# The closed run's fine lines go over to the logic this long before its first regular edge.
# The logic holds the preset's code by then, so the ring runs at it from the handover.
HANDOVER_LEAD = 2e-9
# The closed run starts on the open count's first divided edge after the divider has left
# its power-up state (within about 30 ring cycles of the start)
START_EDGE_AFTER = 12e-9
# An edge this soon after the first step of the open count's fine lines still comes from
# ring cycles at code 24, through the divider's latency
STEP_LATENCY = 1e-9

# Open counts: fine 24 through the first divided edge, then the two bracketing codes
OPEN_WINDOW = 27e-9
OPEN_FIRST = 32e-9
OPEN_SETTLE = 8e-9
OPEN_GUESS = 20e-9


def open_windows(codes):
    return [(code, 0.0 if k == 0 else OPEN_FIRST + (k - 1) * OPEN_WINDOW) for k, code in enumerate(codes)]


def open_count(corner, netlist, band, plan, name):
    """Open-loop counts of the analog top at the plan's codes, with the filter's gain at zero.

    It runs at the ten cycles' steps a cycle, so its counts carry the same integration
    error. The first window also places the divided clock for the closed run, and the
    divided clock gives the real divider's duty.
    """
    work = corner.run_dir / "lock"
    windows = open_windows(plan["codes"])
    level = corner.vdd / 2
    checks = [count_lines(f"open_{k}", start + WINDOW_SETTLE if k else OPEN_SETTLE, COUNT_CYCLES, level)
              for k, (_, start) in enumerate(windows)]
    stop = OPEN_FIRST + (len(windows) - 1) * OPEN_WINDOW
    deck = loop_deck(corner, netlist, band, 0, lock.fixed_point(PRESET_CODE), OPEN_GUESS, 3, stop,
                     windows=windows, checks=checks)
    results = run(deck, name, work, heavy=netlist.top == "txpll_analog")
    check_held_band(results, band, name)
    t, columns = loop_waves(work / name / "wave.txt")
    ref = edges(t, columns["v(ref_clk)"], corner.vdd)
    ref = ref[ref > 1e-9]
    div = edges(t, columns["v(div_clk)"], corner.vdd)
    if ref.size == 0 or div.size == 0:
        raise SpiceError(f"the open count {name} saw no reference or divided edge")
    later = t > OPEN_GUESS / 2
    start = div[(div > START_EDGE_AFTER) & (div < OPEN_FIRST + STEP_LATENCY)]
    return {
        "codes": np.array(plan["codes"], dtype=float),
        "freqs": np.array([results[f"open_{k}"] for k in range(len(windows))]),
        "div_edge": OPEN_GUESS + phase_errors(ref[:1], div)[0],
        "start_edge": start[0] if start.size else None,
        "ref_delay": ref[0] - OPEN_GUESS,
        "duty": duty(t[later], columns["v(div_clk)"][later], level),
        "points": results["points"], "devices": netlist.devices,
    }


def transistor_run(corner, netlist, band, opened, preset, kp, lone):
    """Ten reference cycles of the whole loop, started in lock 60 ps late, in acquisition gear.

    The merged deck holds the fine units below lone[0] on and from lone[1] up off, so a code
    outside that range voids the run.
    """
    work = corner.run_dir / "lock"
    if opened["start_edge"] is None:
        raise SpiceError(f"the open count saw no divided edge at fine 24 after {START_EDGE_AFTER * 1e9:g} ns")

    # The divider leaves its power-up state at a time that depends on the operating point,
    # and until the handover this deck is the open count's circuit, so the open count's first
    # divided edge at fine 24 is the one the run starts on. The reference edge is placed on
    # the pin, and reaches the detector through the pad and the reference buffer, whose delay
    # the open count measured as well.
    first = opened["start_edge"] - TRANSISTOR_PHASE - opened["ref_delay"]

    stop = first + TRANSISTOR_CYCLES * T_REF + 6e-9
    results = run(loop_deck(corner, netlist, band, kp, lock.fixed_point(preset), first,
                            TRANSISTOR_CYCLES, stop, handover=first - HANDOVER_LEAD), "loop", work)
    check_held_band(results, band, "loop")
    figures = transistor_figures(work / "loop" / "wave.txt", corner.vdd, first, opened, preset)
    if figures["codes"].min() < lone[0] or figures["codes"].max() > lone[1]:
        raise SpiceError(f"the ten cycles applied codes {figures['codes'].min():g} to {figures['codes'].max():g}, "
                         f"outside the loop deck's lone units {lone[0]} to {lone[1]}")
    figures.update(kp=kp / (1 << lock.FRACTION_BITS), kp_word=kp, points=results["points"])
    return figures


# Grid on which the code word is read for the time-weighted code of each divided period
CODE_GRID = 10e-12


def counted_codes(t, columns, clk, periods_div, vdd):
    """The code that the ring cycles of each divided period saw, weighted by time.

    A divided edge leaves the retiming flop on a ring clock edge, so the ring cycles that a
    divided period counts lie between the clock edges that made its two divided edges. The
    logic changes the code about 2 ns after a reference edge, so a period that follows a
    change holds that long of the code before, which labelling the period with its middle's
    code misses.
    """
    made = np.searchsorted(clk, periods_div, side="left") - 1
    if np.any(made < 0):
        raise SpiceError("a divided edge of the run has no ring clock edge before it")
    counted = clk[made]
    grid = np.arange(counted[0], counted[-1] + CODE_GRID, CODE_GRID)
    grid_codes = np.zeros(grid.size)
    for bit in CODE_BITS:
        grid_codes = 2 * grid_codes + (np.interp(grid, t, columns[bit]) > vdd / 2)
    return lock.held_means(grid, grid_codes, counted)


def transistor_figures(wave, vdd, first, opened, preset):
    """Phases, counts and correction signs of the ten cycles, and the offset at the preset."""
    t, columns = loop_waves(wave)
    ref = edges(t, columns["v(ref_clk)"], vdd)
    ref = ref[ref > first - 1e-9][:TRANSISTOR_CYCLES + 1]
    div = edges(t, columns["v(div_clk)"], vdd)
    clk = edges(t, columns["v(xtop.clk)"], vdd)
    if ref.size < TRANSISTOR_CYCLES + 1:
        raise SpiceError(f"the transistor run has {ref.size} reference edges, fewer than {TRANSISTOR_CYCLES + 1}")
    phase = phase_errors(ref[:TRANSISTOR_CYCLES], div)

    # Filter output registered on each edge, the response to the decision of the edge before
    y = sample_word(t, columns, Y_BITS, ref + 5e-9, vdd) / (1 << lock.FRACTION_BITS)
    responses = np.diff(y)

    # Divided periods of the run, with their codes and mean ring periods
    periods_div = div[(div > ref[0] - T_REF / 2) & (div < ref[-1] + T_REF / 2)]
    miscounts = divider_miscounts(clk, periods_div, RATIO)
    middles = (periods_div[:-1] + periods_div[1:]) / 2
    codes = sample_word(t, columns, CODE_BITS, middles, vdd)
    ring_periods = lock.ring_periods(periods_div, RATIO)
    weighted = counted_codes(t, columns, clk, periods_div, vdd)
    # Should y stay inside one code, the open counts give the oscillator's sign and gain
    low, high = opened["codes"][1:]
    open_slope = (1 / opened["freqs"][2] - 1 / opened["freqs"][1]) / (high - low)
    open_gain = math.log(opened["freqs"][2] / opened["freqs"][1]) / (high - low)
    wrong, judged = lock.wrong_corrections(phase, responses, codes, ring_periods, open_slope=open_slope)
    return {
        "miscounts": miscounts, "wrong": wrong, "judged": judged, "phase": phase,
        "codes": codes, "codes_applied": int(np.unique(codes).size),
        "preset_error_ppm": lock.preset_offset(weighted, ring_periods, preset, F_TARGET, open_gain=open_gain),
        "offset_periods": weighted.size,
        # The logic's first registered output lies 4 Kp above the preset when it held an early decision
        "first_early": bool(y[0] > preset),
    }


def write_cycles(path, settle):
    rows = ["cycle,phase_ps,decision,control_units"]
    for k, (phase, decision, control) in enumerate(zip(settle["phase"], settle["decisions"], settle["control"])):
        rows.append(f"{k},{phase * 1e12:.3f},{int(decision)},{control:.4f}")
    path.write_text("\n".join(rows) + "\n")


def behavioural_fit(opened):
    """Table of the settling run's oscillator from the loop deck's three open counts."""
    codes, index = np.unique(opened["codes"], return_index=True)
    control, frequencies = lock.oscillator_table(codes, opened["freqs"][index], DRIFT_UNITS)
    return {"table": (control, frequencies), "drift_step": DRIFT_UNITS,
            "high_cycles": lock.high_cycles(opened["duty"], RATIO)}


def main():
    corner = Corner.from_env()
    work = corner.run_dir / "lock"
    work.mkdir(parents=True, exist_ok=True)
    snapshot_levels(corner)
    seconds = {}

    def timed(name, function, *arguments, **keywords):
        begin = time.time()
        result = function(*arguments, **keywords)
        seconds[name] = time.time() - begin
        return result

    begin = time.time()
    ring = timed("ring", ring_run, corner)
    band = ring["band"]
    plan = count_plan(ring)
    loop_netlist = merged_netlist(corner, loop_nets(*plan["lone"]), "loop")

    # Two decks at a time. The ten cycles wait only for the loop deck's open count, so they
    # go first, and the model's block run and the settling run share the other worker and
    # whatever the ten cycles leave. The merged decks are checked against the whole top by a
    # structural test, not by a count of the whole top here.
    pool = ThreadPoolExecutor(max_workers=2)
    try:
        open_job = pool.submit(timed, "open_count", open_count, corner, loop_netlist, band, plan, "open_loop")
        start_job = pool.submit(timed, "start_up", start_up, corner)
        opened = open_job.result()
        gain = lock.fine_gain(opened["codes"][1:], opened["freqs"][1:])
        kp = lock.fixed_point(calibration.KP_TARGET_PPM / gain, bits=16)
        preset_code = lock.bracket_code(opened["codes"][1:], opened["freqs"][1:], F_TARGET)
        transistor_job = pool.submit(timed, "transistor", transistor_run, corner, loop_netlist, band, opened,
                                     preset_code, kp, plan["lone"])
        model_job = pool.submit(timed, "model_block", lock_model.block_figures, corner, band, preset_code,
                                ratio=RATIO, f_ref=1 / T_REF, steps_per_cycle=STEPS_PER_CYCLE, workers=1)
        fit = behavioural_fit(opened)
        start = start_job.result()
        settle_job = pool.submit(timed, "settle", settling_run, corner, fit, band, kp, start["states"])
        transistor = transistor_job.result()
        settle = settle_job.result()
        model_failure = None
        try:
            block, model = model_job.result()
        except (ModelError, SpiceError) as error:
            block, model, model_failure = None, {}, error
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    seconds["total"] = time.time() - begin
    write_cycles(work / "settle_cycles.csv", settle)

    # Start of the ten cycles, for the model's replay of them
    preset_error_ppm = transistor["preset_error_ppm"]
    start_phase_ps = transistor["phase"][0] * 1e12

    # Model pull-in from every start phase at this run's duty, gain and preset error
    closing = timed("pullin", pullin.pull_in, opened["duty"], gain, RATIO, preset_error_ppm)
    if block is not None:
        try:
            model.update(lock_model.replay_figures(block, band, preset_code, start_phase_ps, preset_error_ppm,
                                                   transistor["phase"] * 1e12, ratio=RATIO, f_ref=1 / T_REF,
                                                   first_decision=transistor["first_early"],
                                                   kp_word=transistor["kp_word"]))
        except ModelError as error:
            model_failure = error

    # Oscillator, open loop, analog top with held control lines
    report.figure("ring_band", band)
    report.figure("ring_f24_ghz", opened["freqs"][0] / 1e9)
    report.figure("ring_open_error_ppm", 1e6 * (opened["freqs"][0] / F_TARGET - 1))
    report.figure("ring_fine_ppm", gain)
    for code, value in zip(plan["codes"], opened["freqs"]):
        report.figure(f"ring_fine{code}_ghz", value / 1e9, digits=9)
    report.figure("div_duty", opened["duty"])
    for name, value in closing.figures().items():
        report.figure(name, value)

    # The band search's deck against the loop deck, both merged, at fine 24 and the same steps
    deck_check = 1e6 * (ring["f24"] / opened["freqs"][0] - 1)
    report.figure("deck_check_ppm", deck_check)
    report.figure("devices_ring", ring["devices"])
    report.figure("devices_loop", opened["devices"])

    # Settling run, behavioural ring and divider with transistor detector and drift latches
    report.figure("settle_high_cycles", fit["high_cycles"])
    report.figure("drift_start_set", start["start_set"])
    report.figure("drift_written", int(start["written"]))
    report.figure("settle_start_phase_ps", settle["start_phase"] * 1e12)
    report.figure("settle_cycles", -1 if settle["settle_cycle"] is None else settle["settle_cycle"])
    report.figure("settled", int(start["written"] and settle["settled"]))

    # Whole transistor loop, ten cycles from lock
    phase = transistor["phase"]
    report.figure("preset_code", preset_code)
    report.figure("preset_error_ppm", preset_error_ppm)
    report.figure("transistor_kp_units", transistor["kp"])
    for k, value in enumerate(phase):
        report.figure(f"transistor_phase_ps_{k}", value * 1e12)
    report.figure("transistor_start_phase_ps", start_phase_ps)
    report.figure("transistor_end_phase_ps", phase[-1] * 1e12)
    report.figure("transistor_correction_ps", (phase[-1] - phase[0]) / (phase.size - 1) * 1e12)
    report.figure("transistor_phase_falls", int(abs(phase[-1]) < abs(phase[0])))
    report.figure("transistor_judged_cycles", transistor["judged"])
    report.figure("transistor_codes_applied", transistor["codes_applied"])
    report.figure("transistor_miscounts", transistor["miscounts"])
    report.figure("transistor_wrong_corrections", transistor["wrong"])
    report.figure("transistor_steps_per_cycle", STEPS_PER_CYCLE)
    report.figure("transistor_points", transistor["points"])
    report.figure("transistor_start_edge_ns", opened["start_edge"] * 1e9)
    report.figure("transistor_offset_periods", transistor["offset_periods"])
    report.figure("transistor_first_early", int(transistor["first_early"]))

    # The model's own block run of the dco and its replay of the ten cycles
    for name, value in model.items():
        report.figure(name, value)
    for name, value in seconds.items():
        report.figure(f"time_{name}_s", value)
    report.figure("cpu_minutes", report.cpu_minutes())

    # A failed replay leaves model_error_pct out, so its row reads as not measured
    if model_failure is not None:
        print(f"lock bench: the model's replay failed: {model_failure}", file=sys.stderr)

    if abs(deck_check) > DECK_LIMIT_PPM:
        print(f"lock bench failed: the band search's deck counts {deck_check:.1f} ppm from the loop deck "
              f"at fine 24, more than {DECK_LIMIT_PPM:g}", file=sys.stderr)
        return 1

    # The sign row means nothing on a run that is not in lock
    if abs(phase[0] - TRANSISTOR_PHASE) > START_TOLERANCE or abs(phase[-1]) >= abs(phase[0]):
        print(f"lock bench failed: the ten cycles went from {phase[0] * 1e12:.1f} to {phase[-1] * 1e12:.1f} ps, "
              f"not from within {START_TOLERANCE * 1e12:g} ps of {TRANSISTOR_PHASE * 1e12:g} ps towards zero",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, ValueError, OSError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
