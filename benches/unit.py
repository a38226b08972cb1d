"""Unit bench: switched capacitance, loads, band scaling and latch hold of fine_unit and drift_cell."""

from __future__ import annotations

import sys
from pathlib import Path

from txpll import spice
from txpll.measure import crossings
from txpll.report import figure
from txpll.unit import UnitError, array_load, edge_capacitance, level_errors, worst

TEMPLATE = Path(__file__).with_name("unit") / "unit.sp"

SWING = 0.5
CM_SHIFT = -0.1
LEVEL_MARGIN = 0.02
OFF_WINDOW = (1.8e-9, 4.95e-9)
ON_WINDOW = (6.3e-9, 10.15e-9)

# (run, quarter, common-mode shift)
RUNS = [("q0", 0, 0.0), ("q1", 1, 0.0), ("q2", 2, 0.0), ("q3", 3, 0.0), ("q0_low", 0, CM_SHIFT)]

# units under test, in the order of the deck's drive nodes
UNITS = ["fine_off", "fine_on", "drift_off", "drift_on"]
VECTORS = [f"v({side}{k}) i(vs{side}{k})" for k in range(1, 5) for side in "pn"]
VECTORS += ["v(xdrift_off.sd_0)", "v(xdrift_on.sd_0)", "v(xfine_off.sd_0)"]
SWITCH_TIME = 5e-9


def deck_text(corner: spice.Corner) -> str:
    includes = corner.includes()

    runs = []
    for name, quarter, shift in RUNS:
        runs += [
            f"alterparam quarter={quarter}",
            f"alterparam shift={shift}",
            "reset",
            "tran 2p 10.2n 0 5p",
            f"wrdata {name}.txt {' '.join(VECTORS)}",
            "let points = length(time)",
            f'echo "RESULT points_{name} $&points"',
        ]
    text = TEMPLATE.read_text()
    return text.replace("@INCLUDES@", includes).replace("@RUNS@", "\n".join(runs))


def measure_run(path: Path, vdd: float, shift: float) -> dict:
    data = spice.read_wrdata(path)
    expected = 1 + sum(len(entry.split()) for entry in VECTORS)
    if data.shape[1] != expected:
        raise UnitError(f"{path} has {data.shape[1]} columns, expected {expected}")
    time = data[:, 0]
    low = vdd + shift - SWING + LEVEL_MARGIN
    high = vdd + shift - LEVEL_MARGIN

    result = {}
    for index, unit in enumerate(UNITS):
        for offset, side in enumerate("pn"):
            column = 1 + 4 * index + 2 * offset
            voltage = data[:, column]
            # the source's branch current is positive into its plus node, so negate it
            current = -data[:, column + 1]
            result[unit, side, "off"] = edge_capacitance(time, voltage, current, low, high, *OFF_WINDOW)
            result[unit, side, "on"] = edge_capacitance(time, voltage, current, low, high, *ON_WINDOW)

    windows = [(*OFF_WINDOW, 1), (*ON_WINDOW, 0)]
    result["latch_errors"] = sum(level_errors(time, data[:, column], windows, vdd)
                                 for column in (17, 18))

    # The bit and the strobe rise together, as in a hand-off. Group 0 follows them in every quarter.
    result["skew"] = (first_fall(time, data[:, 17], vdd / 2, SWITCH_TIME)
                      - first_fall(time, data[:, 19], vdd / 2, SWITCH_TIME))
    return result


def first_fall(time, voltage, level, after):
    falls = crossings(time, voltage, level, edge="fall")
    falls = falls[falls > after]
    if falls.size == 0:
        raise UnitError(f"no fall through {level} V after {after} s")
    return float(falls[0])


def switched(result, unit, side):
    return result[unit, side, "on"].full - result[unit, side, "off"].full


def main() -> int:
    try:
        corner = spice.Corner.from_env()
        results = spice.run(deck_text(corner), "unit", corner.run_dir)
        for name, _, _ in RUNS:
            if results.get(f"points_{name}", 0) < 1000:
                raise UnitError(f"run {name} wrote too few points")
        folder = corner.run_dir / "unit"
        runs = {name: measure_run(folder / f"{name}.txt", corner.vdd, shift)
                for name, _, shift in RUNS}
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"unit bench failed: {error}", file=sys.stderr)
        return 1

    report(runs)
    return 0


def report(runs: dict) -> None:
    femto = 1e15
    q0 = runs["q0"]
    fine = [0.5 * (switched(runs[f"q{q}"], "fine_off", "p") + switched(runs[f"q{q}"], "fine_off", "n"))
            for q in range(4)]
    drift = [0.5 * (switched(runs[f"q{q}"], "drift_off", "p") + switched(runs[f"q{q}"], "drift_off", "n"))
             for q in range(4)]

    # switched capacitance and loads at quarter 0
    figure("delta_c_ff", fine[0] * femto)
    figure("c_off_ff", 0.5 * femto * (q0["fine_off", "p", "off"].full + q0["fine_off", "n", "off"].full))
    figure("c_on_ff", 0.5 * femto * (q0["fine_off", "p", "on"].full + q0["fine_off", "n", "on"].full))

    # band[7:6] scaling
    for q in range(1, 4):
        figure(f"delta_c_q{q}_ff", fine[q] * femto)
    steps = [fine[q + 1] / fine[q] for q in range(3)]
    figure("scale_step_min", min(steps))
    figure("scale_step_max", max(steps))

    # both states saturated
    changes = []
    for q in range(4):
        run = runs[f"q{q}"]
        for side in "pn":
            on, off = run["fine_off", side, "on"], run["fine_off", side, "off"]
            lower = on.lower - off.lower
            upper = on.upper - off.upper
            changes.append((upper - lower) / (on.full - off.full))
    figure("swing_change_pct", 100 * worst(changes))
    low_cm = 0.5 * (switched(runs["q0_low"], "fine_off", "p") + switched(runs["q0_low"], "fine_off", "n"))
    figure("cm_change_pct", 100 * (low_cm - fine[0]) / fine[0])

    # outputs and the preset-on unit
    imbalance = [(switched(runs[f"q{q}"], unit, "p") - switched(runs[f"q{q}"], unit, "n"))
                 / fine[q] for q in range(4) for unit in ("fine_off", "fine_on")]
    figure("output_imbalance_pct", 100 * worst(imbalance))
    preset_gap = [(switched(runs[f"q{q}"], "fine_on", "p") - switched(runs[f"q{q}"], "fine_off", "p"))
                  / fine[q] for q in range(4)]
    figure("preset_gap_pct", 100 * worst(preset_gap))

    # drift cell against sixteen fine units
    for q in range(4):
        figure(f"drift_units_q{q}", drift[q] / fine[q])
    drift_off_load = 0.5 * (q0["drift_off", "p", "off"].full + q0["drift_off", "n", "off"].full)
    drift_on_load = 0.5 * (q0["drift_on", "p", "on"].full + q0["drift_on", "n", "on"].full)
    fine_on_load = 0.5 * (q0["fine_on", "p", "on"].full + q0["fine_on", "n", "on"].full)
    fine_off_load = 0.5 * (q0["fine_off", "p", "off"].full + q0["fine_off", "n", "off"].full)
    figure("drift_c_off_ff", drift_off_load * femto)
    figure("drift_c_on_ff", drift_on_load * femto)
    figure("array_load_ff", array_load(fine_off_load, fine_on_load, drift_off_load, drift_on_load) * femto)

    figure("latch_errors", sum(run["latch_errors"] for run in runs.values()))
    figure("switch_skew_ps", 1e12 * worst(run["skew"] for run in runs.values()))


if __name__ == "__main__":
    sys.exit(main())
