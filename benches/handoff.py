"""Hand-off bench: one drift cell against the sixteen fine units it replaces, in fine units."""

from __future__ import annotations

import sys
from pathlib import Path

from txpll import spice
from txpll.report import figure
from txpll.unit import UnitError, edge_capacitance, worst

TEMPLATE = Path(__file__).with_name("handoff") / "handoff.sp"

SWING = 0.5
LEVEL_MARGIN = 0.02
BEFORE = (1.8e-9, 4.95e-9)
AFTER = (6.3e-9, 10.15e-9)
QUARTERS = range(4)

# an up hand-off takes the fine code from 36 to 20, so units 20 to 35 switch off
FIRST_UNIT = 20
UNITS = 16
PRESET_CODE = 24

VECTORS = ["v(p1)", "i(vsp1)", "v(n1)", "i(vsn1)", "v(p2)", "i(vsp2)", "v(n2)", "i(vsn2)"]


def fine_units() -> str:
    lines = []
    for unit in range(FIRST_UNIT, FIRST_UNIT + UNITS):
        preset = "vdd" if unit < PRESET_CODE else "vss"
        lines.append(f"rbit{unit} bit_src bit_{unit} 1k")
        lines.append(f"xfine{unit} p1 n1 bit_{unit} {preset} sel_3 sel_2 sel_1 sel_0 "
                     f"sel_3_b sel_2_b sel_1_b sel_0_b vdd vss fine_unit")
    return "\n".join(lines)


def deck_text(corner: spice.Corner) -> str:
    includes = corner.includes()

    runs = []
    for quarter in QUARTERS:
        runs += [
            f"alterparam quarter={quarter}",
            "reset",
            "tran 2p 10.2n 0 5p",
            f"wrdata q{quarter}.txt {' '.join(VECTORS)}",
            "let points = length(time)",
            f'echo "RESULT points_q{quarter} $&points"',
        ]
    text = TEMPLATE.read_text()
    for key, value in (("INCLUDES", includes), ("FINE_UNITS", fine_units()), ("RUNS", "\n".join(runs))):
        text = text.replace(f"@{key}@", value)
    return text


def residual(path: Path, vdd: float) -> float:
    """Drift cell's switched capacitance less the sixteen units', in units of their mean."""
    data = spice.read_wrdata(path)
    if data.shape[1] != 1 + len(VECTORS):
        raise UnitError(f"{path} has {data.shape[1]} columns, expected {1 + len(VECTORS)}")
    time = data[:, 0]
    low = vdd - SWING + LEVEL_MARGIN
    high = vdd - LEVEL_MARGIN

    def switched(first_column, on_window, off_window):
        total = 0.0
        for column in (first_column, first_column + 2):
            voltage, current = data[:, column], -data[:, column + 1]
            on = edge_capacitance(time, voltage, current, low, high, *on_window)
            off = edge_capacitance(time, voltage, current, low, high, *off_window)
            total += on.full - off.full
        return total / 2

    fine = switched(1, BEFORE, AFTER)
    drift = switched(5, AFTER, BEFORE)
    if fine <= 0:
        raise UnitError(f"the sixteen fine units switched {fine:.3g} F, which is not positive")
    return (drift - fine) / (fine / UNITS)


def main() -> int:
    try:
        corner = spice.Corner.from_env()
        results = spice.run(deck_text(corner), "handoff", corner.run_dir)
        for quarter in QUARTERS:
            if results.get(f"points_q{quarter}", 0) < 1000:
                raise UnitError(f"quarter {quarter} wrote too few points")
        residuals = [residual(corner.run_dir / "handoff" / f"q{quarter}.txt", corner.vdd)
                     for quarter in QUARTERS]
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"handoff bench failed: {error}", file=sys.stderr)
        return 1

    figure("residual_units", worst(residuals))
    for quarter, value in zip(QUARTERS, residuals):
        figure(f"residual_q{quarter}_units", value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
