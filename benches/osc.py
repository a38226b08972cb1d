"""Oscillator bench: the dco's band curve at fine 0 and fine 48, drift at mid code.

In CI we measure only the bands where each figure's extreme lies. The reach ends are
band 0 at fine 0 (fastest) and band 255 at fine 48 (slowest). The fine gain is largest
at the first band of a band[7:6] quarter and smallest at its last, because the unit
scaling is constant inside a quarter while the node capacitance grows with the band, so
we measure the first and last band of every quarter. The overlap is smallest where the
band step is largest, which is at a carry, so we measure both sides of the quarter
boundaries (63/64, 127/128, 191/192) and of the band[5] and band[4] carries inside each
quarter (15/16, 31/32, 47/48 plus 64, 128 and 192). That is 32 bands. --all measures
every band (make osc-full, about two and a half hours a corner).

core_mw is the supply power of the dco core and its bias at the measured code nearest
1.1 GHz. The converter, which loads the ring as in the loop, has its own supply.
"""

import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from txpll import osc, spice
from txpll.report import figure

TEMPLATE = Path(__file__).parent / "osc" / "band_curve.sp"

BANDS = 256
FINE_UNITS = 48
DRIFT_ROWS = 4
DRIFT_COLUMNS = 8
DRIFT_CELLS = 32
LEAVES = ("osc_stage", "bias", "band_array", "fine_unit", "drift_cell", "unit_decode", "cml2cmos")
POWER_GHZ = 1.1

# Period at fine 0 for bands 0 and 255 (ns), from the schematic's own band curve. It only
# sizes the time windows and the step, so a corner that lands 20% off still measures.
PERIOD_NS = {"tt": (0.67, 1.58), "ss": (0.87, 2.0), "ff": (0.535, 1.27)}
UNKNOWN_CORNER_NS = (0.87, 2.25)

STARTUP_NS = 3.0
# A code change kicks the ring. After a fine step the period is within 0.05% by the second
# cycle, but after a band change the error only shrinks about fourfold a cycle.
SETTLE_BAND_PERIODS = 3.0
SETTLE_FINE_PERIODS = 2.0
WINDOW_PERIODS = 3.0
STEPS_PER_PERIOD = 50
EDGE_NS = 0.1
# Decks of neighbouring bands, so each deck's time step suits its slowest band too
BANDS_PER_DECK = 8


def period_ns(band, corner_name):
    fastest, slowest = PERIOD_NS.get(corner_name, UNKNOWN_CORNER_NS)
    return fastest + (slowest - fastest) * band / (BANDS - 1)


def schedule(bands, corner_name):
    """Segments (band, fine code, start, stop, measure start) in ns, fine code alternating to save switching."""
    segments = []
    now = STARTUP_NS
    for index, band in enumerate(bands):
        order = (0, FINE_UNITS) if index % 2 == 0 else (FINE_UNITS, 0)
        for fine in order:
            period = period_ns(band, corner_name)
            settle = SETTLE_FINE_PERIODS if segments and segments[-1][0] == band else SETTLE_BAND_PERIODS
            length = (settle + WINDOW_PERIODS) * period
            start = 0.0 if not segments else now
            segments.append((band, fine, start, now + length, now + settle * period))
            now += length
    return segments


def pwl(levels, starts, vdd):
    """A PWL that holds levels[i] from starts[i], with EDGE_NS ramps between."""
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], starts[1:]):
        if level != points[-1][1]:
            points.append((start, points[-1][1]))
            points.append((start + EDGE_NS, level))
    body = " ".join(f"{t:.4f}n {vdd * value:g}" for t, value in points)
    return f"pwl({body})"


def deck(corner, segments, wave_name):
    vdd = corner.vdd
    starts = [segment[2] for segment in segments]
    lines = []
    for bit in range(8):
        levels = [(segment[0] >> bit) & 1 for segment in segments]
        lines.append(f"vband{bit} band_src_{bit} 0 {pwl(levels, starts, vdd)}")
        lines.append(f"rband{bit} band_src_{bit} band_{bit} 1k")
    fine_levels = [1 if segment[1] == FINE_UNITS else 0 for segment in segments]
    lines.append(f"vfine fine_src 0 {pwl(fine_levels, starts, vdd)}")
    lines += [f"rfine{unit} fine_src fine_{unit} 1k" for unit in range(FINE_UNITS)]

    drift_lines = ([f"drift_row_{k}" for k in range(DRIFT_ROWS)] + [f"drift_col_{k}" for k in range(DRIFT_COLUMNS)]
                   + ["drift_data", "drift_strobe"])
    ties = [f"r_{line} {line} 0 1k" for line in drift_lines]

    initial = []
    for cell in range(DRIFT_CELLS):
        on = cell < DRIFT_CELLS // 2
        initial.append(f".ic v(xdco.xd{cell}.state)={vdd if on else 0} v(xdco.xd{cell}.store)={0 if on else vdd}")
    initial.append(f".ic v(xdco.s1p)={vdd} v(xdco.s1n)={vdd - 0.6:g}")

    fastest = min(period_ns(segment[0], corner.name) for segment in segments)
    step_ps = fastest * 1000 / STEPS_PER_PERIOD
    stop = segments[-1][3] + EDGE_NS
    return spice.fill(TEMPLATE.read_text(), {
        "INCLUDES": corner.includes().rstrip("\n"),
        "DCO": corner.cell_path("dco"),
        "VDD": vdd,
        "BAND_PORTS": " ".join(f"band_{k}" for k in range(7, -1, -1)),
        "FINE_PORTS": " ".join(f"fine_{k}" for k in range(FINE_UNITS - 1, -1, -1)),
        "DRIFT_PORTS": " ".join([f"drift_row_{k}" for k in range(DRIFT_ROWS - 1, -1, -1)]
                                + [f"drift_col_{k}" for k in range(DRIFT_COLUMNS - 1, -1, -1)]),
        "SOURCES": "\n".join(lines),
        "DRIFT_TIES": "\n".join(ties),
        "INITIAL": "\n".join(initial),
        "STEP": f"{step_ps:.2f}p",
        "STOP": f"{stop:.4f}n",
        "STOP_NS": f"{stop:.4f}",
        "WAVE": wave_name,
    })


def check_netlist(corner):
    text = corner.netlist.read_text(errors="replace")
    missing = [cell for cell in LEAVES
               if not re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.IGNORECASE | re.MULTILINE)]
    if missing:
        raise spice.SpiceError(f"the netlist lacks the leaf cells {', '.join(missing)}")


def check_initial_conditions(corner):
    # ngspice drops an .ic on a missing node with only a warning, and the latches would then
    # settle anywhere, so we fail instead.
    cell = corner.netlist.read_text(errors="replace")
    body = re.search(r"^\s*\.subckt\s+drift_cell\b.*?^\s*\.ends", cell, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None or not all(re.search(rf"\s{node}\s", body.group(0)) for node in ("state", "store")):
        raise spice.SpiceError("drift_cell has no state and store nodes for the mid-code preset")


def measure_band_curve(corner, bands):
    """Frequencies at fine 0 and fine 48 for every band, and the core power at the code nearest 1.1 GHz."""
    chunks = [bands[i:i + BANDS_PER_DECK] for i in range(0, len(bands), BANDS_PER_DECK)]
    plans = [schedule(chunk, corner.name) for chunk in chunks]
    jobs = [(deck(corner, plan, "wave.txt"), f"osc_{number:02d}") for number, plan in enumerate(plans)]
    spice.run_many(jobs, corner.run_dir)

    found = {}
    power = None
    for (_, name), plan in zip(jobs, plans):
        data = spice.read_wrdata(corner.run_dir / name / "wave.txt")
        if data.ndim != 2 or data.shape[1] < 3:
            raise osc.OscError(f"{name}/wave.txt lacks the supply current column")
        windows = [(segment[4] * 1e-9, segment[3] * 1e-9) for segment in plan]
        frequencies = osc.window_frequencies(data[:, 0], data[:, 1], windows)
        for segment, window, frequency in zip(plan, windows, frequencies):
            found[(segment[0], segment[1])] = frequency
            distance = abs(frequency / 1e9 - POWER_GHZ)
            if power is None or distance < power[0]:
                current = osc.cycle_mean(data[:, 0], data[:, 1], data[:, 2], *window)
                power = (distance, -current * corner.vdd * 1e3, segment[0], segment[1], frequency)
    f_fine0 = [found[(band, 0)] for band in bands]
    f_fine48 = [found[(band, FINE_UNITS)] for band in bands]
    return f_fine0, f_fine48, power[1:]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--all", action="store_true", help="measure all 256 bands")
    choice.add_argument("--bands", help="comma-separated band codes for a design check; prints no figures")
    args = parser.parse_args(argv)

    begin = time.monotonic()
    try:
        corner = spice.Corner.from_env()
        check_netlist(corner)
        check_initial_conditions(corner)
        if args.bands is not None:
            bands = sorted({int(text) for text in args.bands.split(",")})
            if not all(0 <= band < BANDS for band in bands):
                raise ValueError(f"band codes must lie in 0 to {BANDS - 1}")
        else:
            bands = list(range(BANDS)) if args.all else osc.ci_bands()
        f_fine0, f_fine48, (core_mw, power_band, power_fine, power_hz) = measure_band_curve(corner, bands)
        osc.write_curve(corner.run_dir / "band_curve.csv", bands, f_fine0, f_fine48)
        summary = None if args.bands is not None else osc.summarise(f_fine0, f_fine48, bands)
        if not (math.isfinite(core_mw) and core_mw > 0):
            raise osc.OscError(f"core supply power {core_mw} mW is not a positive number")
    except (spice.SpiceError, osc.OscError, ValueError, OSError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        return 1
    minutes = (time.monotonic() - begin) / 60

    gains = osc.fine_gain_ppm(np.array(f_fine0), np.array(f_fine48))
    for band, low, high, gain in zip(bands, f_fine0, f_fine48, gains):
        print(f"band {band:3d}: {low / 1e9:.5f} GHz at fine 0, {high / 1e9:.5f} GHz at fine 48, "
              f"{gain:.1f} ppm a unit", file=sys.stderr)
    print(f"core power {core_mw:.3f} mW at band {power_band}, fine {power_fine} ({power_hz / 1e9:.4f} GHz)",
          file=sys.stderr)
    print(f"run time: {minutes:.1f} minutes", file=sys.stderr)
    if summary is None:
        return 0

    figure("fmin_ghz", summary.fmin_ghz)
    figure("fmax_ghz", summary.fmax_ghz)
    figure("overlap_min_steps", summary.overlap_min_steps)
    figure("fine_ppm_min", summary.fine_ppm_min)
    figure("fine_ppm_max", summary.fine_ppm_max)
    figure("core_mw", core_mw)
    figure("f_band0_ghz", f_fine0[0] / 1e9)
    figure("band_step_max_pct", summary.band_step_max_pct)
    print(f"worst overlap after band {summary.overlap_worst_band}, fine gain lowest at band "
          f"{summary.fine_ppm_min_band} and highest at band {summary.fine_ppm_max_band}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
