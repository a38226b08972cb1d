"""Logic bench: reset and drift write tests of the logic in Icarus, then the cocotb cases that close
its loops around the ring, divider and detector."""

import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from txpll.report import figure
from txpll.rtlcheck import LogError, drift_violations, parse_drift_log

ROOT = Path(__file__).resolve().parents[1]
LOGIC_SOURCES = [
    ROOT / "rtl" / f"{name}.sv"
    for name in ("reset_sync", "pi_filter", "sigma_delta", "drift_writer", "gray_counter", "freq_counter",
                 "serial_divider", "sequencer", "drift_tracker", "lock_detector", "registers", "kp_adapt",
                 "txpll_logic")
]
TESTBENCHES = ROOT / "tests" / "rtl"
CHECKPOINTS = 8
COCOTB_RUN = ROOT / "benches" / "logic_cocotb" / "run.py"

# Two simulators at a time, each taking the next group once its last is done. The groups go
# longest first (in the fresh-clone run of 5db1469: the adaptation's cases 8.1 minutes, its
# settling from reset 6.4, 5.4 and 5.1 at tt, ss and ff, the million locked cycles 4.3 and
# every other case 1.8), so the cocotb part takes about 16 minutes in place of 31 in series.
COCOTB_GROUPS = {
    "adapt": {
        "adapt_tt_low": "adapt_tt_from_low",
        "adapt_tt_high": "adapt_tt_from_high",
        "adapt_ss_low": "adapt_ss_from_low",
        "adapt_ss_high": "adapt_ss_from_high",
        "adapt_ff_low": "adapt_ff_from_low",
        "adapt_ff_high": "adapt_ff_from_high",
        "adapt_frozen_in_handoffs": "adapt_frozen_in_handoffs_tt",
        "adapt_off": "adapt_off_ss",
    },
    "settled_tt": {"adapt_settled_tt": "adapt_settled_tt"},
    "settled_ss": {"adapt_settled_ss": "adapt_settled_ss"},
    "settled_ff": {"adapt_settled_ff": "adapt_settled_ff"},
    "million": {"locked_million": "locked_million_ss"},
    "cases": {
        "reset_lock_tt": "reset_lock_tt_n20",
        "reset_lock_tt_flicker": "reset_lock_tt_n20_flicker",
        "reset_lock_ss": "reset_lock_ss_n22",
        "reset_lock_ff": "reset_lock_ff_n16",
        "temperature_ramp": "temperature_ramp_tt",
        "reset_while_tracking": "reset_while_tracking_ff",
        "ratio_change": "ratio_change_tt_n20_n21",
        "cal_fail_gain": "cal_fail_gain_900ppm",
        "cal_fail_reach": "cal_fail_reach_n22",
    },
}
SIMULATORS = 2
# A group that runs this long has hung: the longest took 8.1 minutes in that run
COCOTB_MINUTES = 50


class BenchError(RuntimeError):
    pass


def parse_unknown_count(log):
    """Count of output bits unknown after reset, from the testbench's log."""
    if "reset test done" not in log:
        raise BenchError("reset test did not finish")
    checkpoints = re.findall(r"^checkpoint \w+ unknown \d+$", log, re.MULTILINE)
    if len(checkpoints) != CHECKPOINTS:
        raise BenchError(f"expected {CHECKPOINTS} checkpoints, found {len(checkpoints)}")
    counts = re.findall(r"^unknown_outputs (\d+)$", log, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError("no unknown_outputs line in the reset test log")
    return int(counts[0])


def run_icarus(testbench, workdir):
    """Compiles and runs one testbench, returning what it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    sources = LOGIC_SOURCES + [TESTBENCHES / f"{testbench}.sv"]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source.name}")

    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / f"{testbench}.vvp"
    compile_log = workdir / "iverilog.log"
    with open(compile_log, "w") as log:
        result = subprocess.run(
            ["iverilog", "-g2012", "-o", str(image), "-s", testbench]
            + [str(source) for source in sources],
            stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {testbench}, see {compile_log}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (workdir / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode} on {testbench}")
    return run.stdout


def run_reset_test(workdir):
    return parse_unknown_count(run_icarus("tb_reset", workdir))


def run_drift_test(workdir):
    """Hazards of the drift start-up writes, each also written to violations.txt."""
    try:
        violations = drift_violations(parse_drift_log(run_icarus("tb_drift", workdir)))
    except LogError as error:
        raise BenchError(f"drift test log: {error}") from None
    lines = [str(violation) for violation in violations]
    (workdir / "violations.txt").write_text("".join(line + "\n" for line in lines))
    for line in lines:
        print(f"drift hazard at {line}", file=sys.stderr)
    return len(violations)


def parse_case_result(path, name):
    """Checks and misses of one cocotb case from its result file."""
    try:
        result = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"case {name} left no readable result ({error})") from None
    checks, misses = result.get("checks"), result.get("misses")
    if result.get("case") != name or not isinstance(checks, int) or not isinstance(misses, list):
        raise BenchError(f"case {name}: garbled result {path}")
    if checks < 1 or len(misses) > checks or not all(isinstance(miss, str) for miss in misses):
        raise BenchError(f"case {name}: {checks} checks with {len(misses)} misses in {path}")
    return checks, misses


def select_groups(names):
    """The groups to run, cut down to the named cocotb tests if any are given."""
    if not names:
        return COCOTB_GROUPS
    known = {test for group in COCOTB_GROUPS.values() for test in group}
    unknown = sorted(set(names) - known)
    if unknown:
        raise BenchError(f"unknown cases {', '.join(unknown)}")
    groups = {group: {test: case for test, case in tests.items() if test in names}
              for group, tests in COCOTB_GROUPS.items()}
    return {group: tests for group, tests in groups.items() if tests}


def run_cocotb(workdir, groups, python=sys.executable):
    """Builds the harness and runs each group of cases in its own simulator, two at once.

    Returns (case, checks, misses) for every case, in the order of the groups.
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    check = subprocess.run([python, "-c", "import cocotb, cocotb_tools.runner"], capture_output=True)
    if check.returncode != 0:
        raise BenchError(f"cocotb is not installed for {python}")

    workdir.mkdir(parents=True, exist_ok=True)
    build = subprocess.run([python, str(COCOTB_RUN), "build", str(workdir)], capture_output=True,
                           text=True, timeout=300, start_new_session=True)
    (workdir / "build.out").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"harness build failed, see {workdir / 'build.out'}")

    processes = {}
    waiting = list(groups.items())
    started = {}
    try:
        while waiting or any(process.poll() is None for process, _ in processes.values()):
            running = sum(1 for process, _ in processes.values() if process.poll() is None)
            while waiting and running < SIMULATORS:
                group, tests = waiting.pop(0)
                log = open(workdir / f"{group}.out", "w")
                processes[group] = (subprocess.Popen(
                    [python, str(COCOTB_RUN), "test", str(workdir), group, ",".join(tests)],
                    stdout=log, stderr=subprocess.STDOUT, start_new_session=True), log)
                started[group] = time.monotonic()
                running += 1
            late = [group for group, (process, _) in processes.items()
                    if process.poll() is None and time.monotonic() - started[group] > COCOTB_MINUTES * 60]
            if late:
                raise BenchError(f"cocotb group {late[0]} took over {COCOTB_MINUTES} minutes")
            time.sleep(1)
    finally:
        for process, log in processes.values():
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            log.close()

    results = []
    for group, tests in groups.items():
        process = processes[group][0]
        for name in tests.values():
            path = workdir / group / f"{name}.json"
            if not path.is_file():
                raise BenchError(f"case {name} left no result (simulator exit {process.returncode}), "
                                 f"see {workdir / group / 'sim.log'}")
            results.append((name, *parse_case_result(path, name)))
        if process.returncode != 0:
            raise BenchError(f"cocotb group {group} exited with {process.returncode}")
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default="", help="comma-separated cocotb tests to run instead of all")
    options = parser.parse_args(arguments)
    run_dir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")

    # Every test must run before any figure is printed
    try:
        unknown_outputs = run_reset_test(Path(run_dir) / "logic_reset")
        hazards = run_drift_test(Path(run_dir) / "logic_drift")
        groups = select_groups([name for name in options.cases.split(",") if name])
        results = run_cocotb(Path(run_dir) / "logic_cocotb", groups)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    # A case that misses stays in the list, with its reasons, and counts in the failures
    for name, checks, misses in results:
        print(f"case {name}: {checks} checks, {len(misses)} missed")
        for miss in misses:
            # A reason must never read as a figure line
            print(f"  miss: {miss.replace(' = ', ' is ')}")
    figure("reset_unknown_outputs", unknown_outputs)
    figure("drift_write_hazards", hazards)
    figure("failures", sum(len(misses) for _, _, misses in results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
