"""Logic bench: reset and drift write tests of the logic in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from txpll.report import figure
from txpll.rtlcheck import LogError, drift_violations, parse_drift_log

ROOT = Path(__file__).resolve().parents[1]
CORE_SOURCES = [
    ROOT / "rtl" / f"{name}.sv"
    for name in ("reset_sync", "pi_filter", "sigma_delta", "drift_writer", "txpll_core",
                 "gray_counter", "freq_counter", "serial_divider", "sequencer", "drift_tracker",
                 "lock_detector", "registers", "txpll_logic")
]
TESTBENCHES = ROOT / "tests" / "rtl"
CHECKPOINTS = 8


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
    sources = CORE_SOURCES + [TESTBENCHES / f"{testbench}.sv"]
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


def main():
    run_dir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    # Both tests must run before either figure is printed
    try:
        unknown_outputs = run_reset_test(Path(run_dir) / "logic_reset")
        hazards = run_drift_test(Path(run_dir) / "logic_drift")
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    figure("reset_unknown_outputs", unknown_outputs)
    figure("drift_write_hazards", hazards)
    return 0


if __name__ == "__main__":
    sys.exit(main())
