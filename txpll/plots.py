"""Plots for the documentation, made from bench output."""

import argparse
import sys
from pathlib import Path

from txpll import osc

# Where `signoff sim signoff/txpll.toml osc --corner tt` leaves the band curve
TUNING_CSV = Path("build/signoff/txpll.sim.osc/spec/osc/tt/band_curve.csv")
TUNING_PNG = Path("doc/plots/tuning_tt.png")


def tuning(curve_path, png_path, corner="tt"):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bands, f_fine0, f_fine48 = osc.read_curve(curve_path)
    gain = osc.fine_gain_ppm(f_fine0, f_fine48)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.fill_between(bands, f_fine48 / 1e9, f_fine0 / 1e9, color="tab:blue", alpha=0.35, linewidth=0,
                       label="fine 0 to 48")
    # A CI run measures 32 bands, so its points are marked.
    marker = "." if bands.size < 256 else None
    upper.plot(bands, f_fine0 / 1e9, color="tab:blue", linewidth=0.8, marker=marker)
    upper.plot(bands, f_fine48 / 1e9, color="tab:blue", linewidth=0.8, marker=marker)
    for limit in (0.8, 1.1):
        upper.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    upper.set_ylabel("frequency (GHz)")
    upper.legend(loc="upper right")
    upper.grid(alpha=0.3)

    lower.plot(bands, gain, color="tab:red", linewidth=0.9, marker=marker)
    for limit in (250, 500):
        lower.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    lower.set_ylabel("mean fine gain (ppm/unit)")
    lower.set_xlabel("band code")
    lower.set_xlim(bands.min(), bands.max())
    lower.grid(alpha=0.3)

    figure.suptitle(f"DCO tuning, drift at mid code\ngenerated from the osc bench at {corner}, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txpll.plots", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    tuning_parser = commands.add_parser("tuning", help="band curve CSV of the osc bench to a PNG")
    tuning_parser.add_argument("csv")
    tuning_parser.add_argument("png")
    tuning_parser.add_argument("--corner", default="tt")
    commands.add_parser("all", help="every plot, from the benches' last tt runs")
    args = parser.parse_args(argv)
    try:
        if args.command == "all":
            tuning(TUNING_CSV, TUNING_PNG)
        else:
            tuning(args.csv, args.png, args.corner)
    except (osc.OscError, OSError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
