"""Logic bench: reset test of txpll_core in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from txpll.report import figure

ROOT = Path(__file__).resolve().parents[1]
CORE_SOURCES = [
    ROOT / "rtl" / f"{name}.sv"
    for name in ("reset_sync", "pi_filter", "sigma_delta", "drift_writer", "txpll_core")
]
RESET_TESTBENCH = ROOT / "tests" / "rtl" / "tb_reset.sv"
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


def run_reset_test(workdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    for source in CORE_SOURCES + [RESET_TESTBENCH]:
        if not source.is_file():
            raise BenchError(f"missing source {source.name}")

    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "tb_reset.vvp"
    compile_log = workdir / "iverilog.log"
    with open(compile_log, "w") as log:
        result = subprocess.run(
            ["iverilog", "-g2012", "-o", str(image), "-s", "tb_reset"]
            + [str(source) for source in CORE_SOURCES + [RESET_TESTBENCH]],
            stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed, see {compile_log}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (workdir / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}")
    return parse_unknown_count(run.stdout)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    try:
        count = run_reset_test(Path(run_dir) / "logic_reset")
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    figure("reset_unknown_outputs", count)
    return 0


if __name__ == "__main__":
    sys.exit(main())
