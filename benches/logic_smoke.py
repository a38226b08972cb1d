"""Smoke run of the co-simulated txpll_logic: register writes taking effect through d_cosim."""

import argparse
import sys
from pathlib import Path

from txpll import cosim
from txpll.spice import SpiceError, run

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
REF_PERIOD = 20e-9
CYCLES = 40
BAND = 0xA5
RATIO = 22
KP = 0x3000
INTEGRAL = 30 << 16


def deck(library, early_level):
    schedule = cosim.Schedule(start=30e-9, period=4e-9,
                              writes=cosim.manual_start(BAND, KP, INTEGRAL, ratio=RATIO),
                              read_addr=cosim.BAND_STATUS)
    ref_start = schedule.end + 5e-9
    stop = ref_start + CYCLES * REF_PERIOD
    bridged = (cosim.bus("code", 6) + cosim.bus("band", 8) + cosim.bus("ndiv", 3)
               + cosim.bus("reg_rdata", 16) + ["loop_closed", "lock", "cal_fail"])
    block = cosim.logic_block(library, VDD, "ref", "rst_n", "early", "div", schedule, bridged)
    checks = [
        cosim.read_word("code_start", cosim.bus("code", 6), ref_start, VDD),
        cosim.read_word("closed_start", ["loop_closed"], ref_start, VDD),
        cosim.read_word("code_end", cosim.bus("code", 6), stop - 1e-9, VDD),
        cosim.read_word("band", cosim.bus("band", 8), stop - 1e-9, VDD),
        cosim.read_word("ndiv", cosim.bus("ndiv", 3), stop - 1e-9, VDD),
        cosim.read_word("band_read", cosim.bus("reg_rdata", 16), stop - 1e-9, VDD),
        cosim.read_word("loop_closed", ["loop_closed"], stop - 1e-9, VDD),
        cosim.read_word("lock", ["lock"], stop - 1e-9, VDD),
        cosim.read_word("cal_fail", ["cal_fail"], stop - 1e-9, VDD),
    ]
    checks_text = "\n".join(checks)
    return f"""* Co-simulated txpll_logic, manual start written through the register port

vrst rst_n 0 pwl(0 0 20n 0 20.1n {VDD})
vref ref 0 pulse(0 {VDD} {ref_start:.6g} 100p 100p 9.9n 20n)
vdiv div 0 pulse(0 {VDD} {ref_start + 1e-9:.6g} 100p 100p 9.9n 20n)
vearly early 0 {early_level * VDD}
{block}
.control
set num_threads=1
tran 100p {stop:.6g}
{checks_text}
.endc

.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--library", type=Path, help="a built txpll_logic_cosim.so")
    parser.add_argument("--early", type=int, choices=(0, 1), default=1)
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "work" / "logic")
    arguments = parser.parse_args()
    try:
        library = arguments.library or cosim.build_library(ROOT / "rtl", arguments.workdir / "cosim")
        results = run(deck(library, arguments.early), f"smoke_{arguments.early}", arguments.workdir)
    except (cosim.CosimError, SpiceError, OSError) as error:
        print(f"logic smoke: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
