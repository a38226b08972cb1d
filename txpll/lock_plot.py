"""Lock transient plot from the settling run's cycle table: python3 -m txpll.lock_plot CSV PNG."""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

AVERAGE = 16
TITLE = ("Generated from the lock bench at tt, settling run\n"
         "(behavioural oscillator and divider, transistor detector)")


def read_cycles(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"cycle table {path} does not exist")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "cycle,phase_ps,decision,control_units":
        raise ValueError(f"{path} does not start with the cycle table header")
    try:
        table = np.array([[float(field) for field in line.split(",")] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ValueError(f"{path} holds a line that is not four numbers") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 4:
        raise ValueError(f"{path} needs at least two rows of four numbers")
    return table


def plot(table, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles, phase, _, control = table.T
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.8))
    upper.plot(cycles, phase, linewidth=0.8)
    upper.axhline(0, color="black", linewidth=0.5)
    upper.set_ylabel("phase error (ps)")
    upper.grid(alpha=0.3)
    lower.step(cycles, control, where="post", linewidth=0.5, color="0.7", label="each cycle")
    if cycles.size >= AVERAGE:
        mean = np.convolve(control, np.ones(AVERAGE) / AVERAGE, mode="valid")
        lower.plot(cycles[AVERAGE - 1:], mean, linewidth=1.0, label=f"mean of {AVERAGE}")
    lower.legend(loc="lower right", fontsize=8)
    lower.set_ylabel("fine code (units)")
    lower.set_xlabel("reference cycles after the loop closes")
    lower.grid(alpha=0.3)
    figure.suptitle(TITLE, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m txpll.lock_plot CSV PNG", file=sys.stderr)
        return 2
    plot(read_cycles(argv[1]), argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
