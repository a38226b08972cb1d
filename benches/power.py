"""Power bench: supply power of the analog top at 1.1 GHz, N = 22, open loop.

The band and fine search runs on a merged dco, checked node by node against the whole dco.
The power itself comes from the whole analog top.
"""

from __future__ import annotations

import re
import sys
import time
from pathlib import Path

import numpy as np

from txpll import measure, merge, osc, power, structure
from txpll.report import cpu_minutes, figure
from txpll.spice import Corner, SpiceError, fill, read_wrdata, run

TEMPLATES = Path(__file__).with_name("power")
LEAVES = ("osc_core", "bias", "band_array", "drift_cell", "unit_decode",
          "cml2cmos", "out_buf", "mmd_cell_tspc", "mmd_cell", "mmd_retime", "bbpd", "ref_buf")

F_TARGET = 1.1e9
TOLERANCE = 0.005
RATIO = 22
NDIV = RATIO - 16
T_REF = 20e-9
STEPS_PER_CYCLE = 50
FINE_START = 24
FINE_OTHER = 48
DRIFT_SET = 16

# Search trials
# The kicked ring has settled by its third rising edge, to about 0.1% in period, and a
# trial times the period from there. Its fourth edge comes by about 3.9 periods, and
# the first trial runs long enough for rings down to about 0.75 GHz.
TRIAL_STOP = 5.2e-9
STOP_PERIODS = 4.5
STOP_MARGIN = 0.2e-9
FIRST_RISE = 3
LAST_RISE = 4
# The second fine code is 24 units up, about 1% slower at 400 ppm a unit.
OTHER_SLOWER = 1.03

# Top run
# The ring is running within 3 ns, but the divider's first two output periods after power-up
# may run long (the divider_start row judges only the later ones), so the window opens at the
# first reference edge after them.
REF_DELAY = 3e-9
START_UP = 3e-9 + 2 * T_REF
CYCLES = 1

# Latch nodes of drift_cell, set when state is high
STATE = "state"
COMPLEMENT = "store"


def render(name, fields):
    return fill((TEMPLATES / name).read_text(), fields)


def check_netlist(corner):
    text = corner.netlist.read_text(errors="replace")
    missing = [cell for cell in LEAVES
               if not re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.IGNORECASE | re.MULTILINE)]
    if missing:
        raise SpiceError(f"the netlist lacks the leaf cells {', '.join(missing)}")


def check_latch(corner):
    """The drift latch must still have the nodes that the .ic lines set."""
    text = corner.netlist.read_text(errors="replace")
    match = re.search(r"^\s*\.subckt\s+drift_cell\b(.*?)^\s*\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise SpiceError("the netlist holds no drift_cell subcircuit")
    body = "\n".join(line.split("$")[0] for line in match.group(1).splitlines() if not line.lstrip().startswith("*"))
    missing = [node for node in (STATE, COMPLEMENT) if not re.search(rf"(?<![\w.]){node}(?![\w.])", body)]
    if missing:
        raise SpiceError(f"drift_cell has no node {' or '.join(missing)}, so its latches can't be preset")


def includes(corner, *levels):
    lines = [corner.includes().rstrip()]
    lines += [f'.include "{corner.cell_path(level)}"' for level in levels]
    return "\n".join(lines)


def ports(with_divider):
    groups = [[f"band_{k}" for k in range(7, -1, -1)]]
    groups += [[f"fine_{k}" for k in range(top, top - 12, -1)] for top in (47, 35, 23, 11)]
    groups.append([f"drift_row_{k}" for k in range(3, -1, -1)])
    groups.append([f"drift_col_{k}" for k in range(7, -1, -1)])
    groups.append(["drift_data", "drift_strobe"] + ([f"ndiv_{k}" for k in range(2, -1, -1)] if with_divider else []))
    return "\n".join("+ " + " ".join(group) for group in groups)


def drift_lines():
    return ([f"drift_row_{k}" for k in range(4)] + [f"drift_col_{k}" for k in range(8)]
            + ["drift_data", "drift_strobe"])


def initial(corner, prefix, kick):
    """Drift latches at mid code, cells 0 to 15 set, and an unbalanced ring output."""
    dco = corner.cell_path("dco").read_text()
    lines = []
    for cell, instance in sorted(power.drift_instances(dco).items()):
        level = corner.vdd if cell < DRIFT_SET else 0.0
        lines.append(f".ic v({prefix}.{instance}.{STATE})={level:g} "
                     f"v({prefix}.{instance}.{COMPLEMENT})={corner.vdd - level:g}")
    lines.append(f".ic v({kick}_p)={corner.vdd - 0.45:g} v({kick}_n)={corner.vdd - 0.05:g}")
    return "\n".join(lines)


def simulate(deck, name, corner, heavy):
    """Run a deck, and refuse one whose .ic names a node that is not there, which ngspice only warns of."""
    results = run(deck, name, corner.run_dir / "power", heavy=heavy)
    check_initial(name, corner)
    return results


def check_initial(name, corner):
    log = (corner.run_dir / "power" / name / f"{name}.log").read_text(errors="replace")
    ignored = [line.strip() for line in log.splitlines() if "non-existent node" in line]
    if ignored:
        raise SpiceError(f"{len(ignored)} initial conditions were ignored in {name}, first: {ignored[0]!r}")


def step():
    return 1 / (STEPS_PER_CYCLE * F_TARGET)


# Band and fine search

# The search deck holds fine 24 or 48, so units 0 to 23 and 24 to 47 each share a line and
# its units and the mid-code drift cells merge.

def merged_dco(level, leaves):
    """The search deck's dco, its ports, its latches, {line: (first unit, last unit)} and {unit net: line}."""
    groups = {f"fine_line_{first}": (first, last)
              for first, last in osc.line_groups([FINE_START, FINE_OTHER], power.FINE_UNITS)}
    nets = {f"fine_{unit}": line for line, (first, last) in groups.items() for unit in range(first, last + 1)}
    text, merged_ports, latches = osc.merged_dco(level, leaves, set(range(DRIFT_SET)), nets)
    return text, merged_ports, latches, groups, nets


def check_merge(level, leaves):
    """The merged search dco against the whole dco, node by node, with every drift line held low."""
    text, _, _, _, nets = merged_dco(level, leaves)
    low = {line: "line_low" for line in drift_lines()}
    return structure.check(leaves + level, "dco", leaves + text, "dco_merged", {**nets, **low}, low)


def dco_part(corner, merged):
    """(dco text, its call, its line sources, its initial conditions) in whole or merged form."""
    controls = []
    for k in range(8):
        controls.append(f"vband_{k} band_src_{k} 0 {{vdd*(floor(band_code/{1 << k})%2)}}")
        controls.append(f"rband_{k} band_src_{k} band_{k} 1k")
    controls.append("vline_low line_low 0 0")
    controls += [f"r{line} line_low {line} 1k" for line in drift_lines()]
    kick = f".ic v(dco_p)={corner.vdd - 0.45:g} v(dco_n)={corner.vdd - 0.05:g}"

    if not merged:
        for k in range(power.FINE_UNITS):
            controls.append(f"vfine_{k} fine_src_{k} 0 {{vdd*min(max(fine_code-{k},0),1)}}")
            controls.append(f"rfine_{k} fine_src_{k} fine_{k} 1k")
        call = "xdco dco_p dco_n nbias\n" + ports(with_divider=False) + "\n+ vdd 0 dco"
        return f'.include "{corner.cell_path("dco")}"', call, controls, initial(corner, "xdco", "dco")

    level = corner.cell_path("dco").read_text()
    leaves = corner.netlist.read_text(errors="replace")
    text, merged_ports, latches, groups, _ = merged_dco(level, leaves)
    for line, (first, last) in groups.items():
        controls.append(f"v{line} {line}_src 0 {{vdd*min(max(fine_code-{first},0),1)}}")
        controls.append(f"r{line} {line}_src {line} {1000 / (last - first + 1):g}")
    call = "xdco " + " ".join({"outp": "dco_p", "outn": "dco_n", "vss": "0"}.get(port, port)
                              for port in merged_ports) + " dco_merged"
    lines = [f".ic v(xdco.{name}.{STATE})={corner.vdd if on else 0:g} "
             f"v(xdco.{name}.{COMPLEMENT})={0 if on else corner.vdd:g}" for name, on in sorted(latches.items())]
    return text.rstrip("\n"), call, controls, "\n".join(lines + [kick])


def ring_deck(corner, merged, title, band, fine, control, fields):
    dco, call, controls, start = dco_part(corner, merged)
    return render("ring.sp", {
        "TITLE": title,
        "INCLUDES": includes(corner),
        "BAND": band,
        "FINE": fine,
        "DCO": dco,
        "DCO_CALL": call,
        "CONTROLS": "\n".join(controls),
        "INITIAL": start,
        "CONTROL": render(control, fields),
    })


def search_deck(corner, merged):
    return ring_deck(corner, merged, "band and fine search", 0, FINE_START, "search.ctl", {
        "FINE_START": FINE_START,
        "FINE_OTHER": FINE_OTHER,
        "STEP": f"{step():.4e}",
        "TRIAL_STOP": f"{TRIAL_STOP:.4e}",
        "STOP_PERIODS": STOP_PERIODS,
        "STOP_MARGIN": f"{STOP_MARGIN:.4e}",
        "OTHER_SLOWER": OTHER_SLOWER,
        "LEVEL": f"{corner.vdd / 2:g}",
        "FIRST_RISE": FIRST_RISE,
        "LAST_RISE": LAST_RISE,
        "TARGET": f"{F_TARGET:.6e}",
    })


def search(corner, merged):
    results = simulate(search_deck(corner, merged), "search", corner, not merged)
    for key in ("band", "f_start", "f_other", "ring_power"):
        if key not in results:
            raise SpiceError(f"the search run printed no {key}")
    band = int(round(results["band"]))
    code, exact = power.fine_code(F_TARGET, FINE_START, results["f_start"], FINE_OTHER, results["f_other"])
    return {"band": band, "fine": code, "fine_exact": exact, "f_start": results["f_start"],
            "f_other": results["f_other"], "ring_mw": results["ring_power"] * 1e3}


# Whole analog top

def top_deck(corner, band, fine, stop):
    high = {f"band_{k}" for k in range(8) if (band >> k) & 1}
    high |= {f"fine_{k}" for k in range(fine)}
    high |= {f"ndiv_{k}" for k in range(3) if (NDIV >> k) & 1}
    lines = ([f"band_{k}" for k in range(8)] + [f"fine_{k}" for k in range(power.FINE_UNITS)]
             + drift_lines() + [f"ndiv_{k}" for k in range(3)])
    controls = [f"r{line} {'line_high' if line in high else 'line_low'} {line} 1k" for line in lines]

    return render("top.sp", {
        "INCLUDES": includes(corner, "dco", "mmd", "txpll_analog"),
        "REF_DELAY": f"{REF_DELAY:.4e}",
        "REF_HIGH": f"{T_REF / 2 - 100e-12:.4e}",
        "REF_PERIOD": f"{T_REF:.4e}",
        "CONTROLS": "\n".join(controls),
        "PORTS": ports(with_divider=True),
        "INITIAL": initial(corner, "xtop.xdco", "xtop.dco"),
        "STEP": f"{step():.4e}",
        "STOP": f"{stop:.4e}",
        "WAVE": "wave.txt",
    })


def top_run(corner, band, fine):
    first = REF_DELAY + T_REF * np.ceil((START_UP - REF_DELAY) / T_REF)
    stop = first + CYCLES * T_REF + 0.5e-9
    results = simulate(top_deck(corner, band, fine, stop), "top", corner, True)
    data = read_wrdata(corner.run_dir / "power" / "top" / "wave.txt")
    if data.shape[1] != 10:
        raise SpiceError(f"the top run's waveform file has {data.shape[1]} columns, expected 10")
    t, current, clkout, ref_clk, div_clk = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    level = corner.vdd / 2

    start, end = power.reference_window(t, ref_clk, level, START_UP, CYCLES)
    total = power.mean_power_mw(t, current, corner.vdd, start, end)
    inside = (t >= start) & (t <= end)
    f_out = measure.frequency(t[inside], clkout[inside], level)

    # A run this short holds one divided period at most, so the ratio is the div
    # bench's. Here the divider only has to be switching.
    toggles = measure.crossings(t[inside], div_clk[inside], level, "both").size
    if toggles < 2:
        raise SpiceError(f"the divided clock crossed {toggles} times in the window, so the divider is not running")
    return {"total_mw": total, "f_out": f_out, "window": (start, end), "points": results["points"]}


def main() -> int:
    begin = time.monotonic()
    try:
        corner = Corner.from_env()
        check_netlist(corner)
        check_latch(corner)

        # mismatch samples use the whole dco
        merged = corner.seed is None
        if merged:
            devices = check_merge(corner.cell_path("dco").read_text(), corner.netlist.read_text(errors="replace"))
            print(f"merged search dco: the same {devices} kit devices a node as the whole dco", file=sys.stderr)
        found = search(corner, merged)
        searched = time.monotonic()
        print(f"band {found['band']}: {found['f_start'] / 1e9:.5f} GHz at fine {FINE_START}, "
              f"{found['f_other'] / 1e9:.5f} GHz at fine {FINE_OTHER}, fine code {found['fine']} "
              f"({found['fine_exact']:.2f}), {(searched - begin) / 60:.1f} minutes", file=sys.stderr)

        top = top_run(corner, found["band"], found["fine"])
    except (SpiceError, power.PowerError, osc.OscError, merge.MergeError, ValueError, OSError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        return 1
    minutes = (time.monotonic() - begin) / 60
    start, end = top["window"]
    print(f"top run: {top['points']:.0f} points, window {start * 1e9:.2f} to {end * 1e9:.2f} ns, "
          f"{(time.monotonic() - searched) / 60:.1f} minutes", file=sys.stderr)

    figure("total_mw", top["total_mw"])
    figure("f_ghz", top["f_out"] / 1e9)
    figure("band", found["band"])
    figure("fine_code", found["fine"])
    figure("ring_mw", found["ring_mw"])
    figure("run_minutes", minutes)
    figure("cpu_minutes", cpu_minutes())

    error = top["f_out"] / F_TARGET - 1
    if abs(error) > TOLERANCE:
        print(f"power bench failed: the ring ran at {top['f_out'] / 1e9:.5f} GHz, {error * 100:+.2f}% "
              f"from {F_TARGET / 1e9:g} GHz", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
