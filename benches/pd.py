"""Detector bench: static phase error, kickback, supply pulse and decision delay."""

import re
import sys
from pathlib import Path

from txpll import pd, spice
from txpll.report import cpu_minutes, figure

TEMPLATES = Path(__file__).parent / "pd"

# Reference edges (ns): the first is the bisection's, the second the zero-skew decision's
T1 = 2.0
T2 = 22.0

# Largest time step. 5 ps moves the answer by 0.1 ps, 2 ps by under 0.02 ps
STEP = "2p"

# The logic's inputs on ref_clk, div_clk and pd_early
LOGIC_CELLS = ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__buf_1")

# Range of the bisection and trials, two ends and 13 halvings to 0.05 ps
SKEW_RANGE = 200e-12
STEPS = 15


def check_netlist(corner) -> None:
    netlist = corner.netlist.read_text(errors="replace")
    for cell in ("bbpd", "ref_buf", "mmd_retime"):
        if not re.search(rf"^\s*\.subckt\s+{cell}\b", netlist, re.IGNORECASE | re.MULTILINE):
            raise spice.SpiceError(f"{corner.netlist} holds no {cell}")


def deck(corner, zero_runs) -> str:
    check_netlist(corner)
    ns = lambda value: f"{value:g}n"
    logic = spice.kit_standard_cells(LOGIC_CELLS, corner.run_dir / "logic_cells.spice")
    return spice.fill((TEMPLATES / "pd.sp").read_text(), {
        "INCLUDES": corner.includes(),
        "LOGIC_CELLS": logic,
        "VDD": corner.vdd,
        "T1": ns(T1),
        "T2": ns(T2),
        "STEP": STEP,
        "STEPS": STEPS,
        "ZERO_RUNS": zero_runs,
        "SKEW_LO": f"{-SKEW_RANGE:g}",
        "SKEW_HI": f"{SKEW_RANGE:g}",
        "T_TRIAL": ns(T1 + 2.5),
        "T_READ": ns(T1 + 2.4),
        "T_FULL": ns(T2 + 12),
        "T_MID": ns(T2 - 1),
        "T_HOLD1": ns(T1 + 9.5),
        "T_HOLD2": ns(T2 + 9.5),
        "T_FAST2": ns(T2 + 1.5),
        "T_KICK0": ns(T1),
        "T_KICK1": ns(T1 + 1.5),
    })


def main() -> int:
    try:
        corner = spice.Corner.from_env()

        # A mismatch sample is judged on the static error alone, so it runs only the bisection
        nominal = corner.seed is None
        results = spice.run(deck(corner, pd.ZERO_PASSES if nominal else 0), "pd", corner.run_dir)
        balance = pd.balance_skew(pd.trials_from(results), corner.vdd)
        zero = pd.zero_skew(results, corner.vdd) if nominal else None
    except (spice.SpiceError, pd.PdError, OSError) as error:
        print(f"pd bench failed: {error}", file=sys.stderr)
        return 1

    figure("static_error_ps", balance * 1e12)
    if zero is not None:
        figure("decision_ps", zero.decision * 1e12)
        figure("kickback_fc", zero.kickback * 1e15)
        figure("supply_pulse_ua", zero.supply_peak * 1e6)
        figure("supply_charge_fc", zero.supply_charge * 1e15)
    figure("cpu_minutes", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
