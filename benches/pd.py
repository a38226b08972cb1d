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

# Range of the bisection and trials, two ends and 12 halvings to 0.05 ps
SKEW_RANGE = 100e-12
STEPS = 14


def check_netlist(corner) -> None:
    netlist = corner.netlist.read_text(errors="replace")
    for cell in ("bbpd", "ref_buf", "mmd_retime"):
        if not re.search(rf"^\s*\.subckt\s+{cell}\b", netlist, re.IGNORECASE | re.MULTILINE):
            raise spice.SpiceError(f"{corner.netlist} holds no {cell}")


def deck(corner) -> str:
    check_netlist(corner)
    ns = lambda value: f"{value:g}n"
    return spice.fill((TEMPLATES / "pd.sp").read_text(), {
        "INCLUDES": corner.includes(),
        "VDD": corner.vdd,
        "T1": ns(T1),
        "T2": ns(T2),
        "STEP": STEP,
        "STEPS": STEPS,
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
        results = spice.run(deck(corner), "pd", corner.run_dir)
        balance = pd.balance_skew(pd.trials_from(results), corner.vdd)
        zero = pd.zero_skew(results, corner.vdd)
    except (spice.SpiceError, pd.PdError, OSError) as error:
        print(f"pd bench failed: {error}", file=sys.stderr)
        return 1

    figure("static_error_ps", balance * 1e12)
    figure("decision_ps", zero.decision * 1e12)
    figure("kickback_fc", zero.kickback * 1e15)
    figure("supply_pulse_ua", zero.supply_peak * 1e6)
    figure("supply_charge_fc", zero.supply_charge * 1e15)
    figure("cpu_minutes", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
