"""Builds the harness in Icarus and runs one group of the cocotb cases, for benches/logic.py."""

import os
import shutil
import signal
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = [
    ROOT / "rtl" / f"{name}.sv"
    for name in ("reset_sync", "pi_filter", "sigma_delta", "drift_writer", "gray_counter", "freq_counter",
                 "serial_divider", "sequencer", "drift_tracker", "lock_detector", "registers", "kp_adapt",
                 "txpll_logic")
]
SOURCES = RTL + [HERE / "harness.sv"]


def runner():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"{tool} not found")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise SystemExit("cocotb is not installed for this Python") from None
    return get_runner("icarus")


def build(workdir):
    missing = [source.name for source in SOURCES if not source.is_file()]
    if missing:
        raise SystemExit(f"missing sources {', '.join(missing)}")
    runner().build(sources=SOURCES, hdl_toplevel="harness", build_dir=workdir / "build", always=True,
                   log_file=workdir / "build.log")


def test(workdir, group, cases):
    results = workdir / group
    results.mkdir(parents=True, exist_ok=True)
    for stale in results.glob("*.json"):
        stale.unlink()
    os.environ["LOGIC_RESULTS"] = str(results)
    os.environ["PYTHONPATH"] = os.pathsep.join([str(HERE), str(ROOT)])
    runner().test(test_module="cases", hdl_toplevel="harness", hdl_toplevel_lang="verilog", build_dir=workdir / "build", test_dir=results,
                  testcase=cases, seed=1, results_xml=str(results / "results.xml"), log_file=results / "sim.log")


def follow_parent():
    """Ends this process group, the simulator included, once the bench that started it is gone.

    The bench can be killed outright (a time-out), and the simulator would then run on alone.
    """
    parent = os.getppid()

    def watch():
        while os.getppid() == parent:
            time.sleep(1)
        os.killpg(os.getpgid(0), signal.SIGKILL)

    threading.Thread(target=watch, daemon=True).start()


def main(arguments):
    if len(arguments) < 2 or arguments[0] not in ("build", "test") or (arguments[0] == "test" and len(arguments) < 4):
        raise SystemExit("usage: run.py build WORKDIR | run.py test WORKDIR GROUP CASE[,CASE...]")
    workdir = Path(arguments[1]).resolve()
    if os.getpgid(0) == os.getpid():
        follow_parent()
    if arguments[0] == "build":
        build(workdir)
    else:
        test(workdir, arguments[2], arguments[3].split(","))


if __name__ == "__main__":
    main(sys.argv[1:])
