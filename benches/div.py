"""Divider bench: edge counts at 0.76, 1.16 GHz and the fastest band, duty, block power."""

import sys
from pathlib import Path

from txpll import div, spice
from txpll.report import figure

TEMPLATES = Path(__file__).parent / "div"

# Ratios and input frequencies (Hz)
RATIOS = range(16, 23)
COUNT_FREQUENCIES = (0.76e9, 1.16e9)
POWER_FREQUENCY = 1.1e9
POWER_RATIO = 22

# Fastest band that band search can try, plus at least 5%
# Band 0 at fine 0 from the osc bench (schematic, drift at mid code) is 1.422 GHz at tt,
# 1.138 GHz at ss and 1.818 GHz at ff. The table was set from an earlier cut that ran faster
# (1.475, 1.139 and 1.953 GHz) and still covers these. It must follow the oscillator.
FASTEST_BAND = {"tt": 1.55e9, "ss": 1.20e9, "ff": 2.05e9}

# Ring swing, single-ended amplitude (V), the low end of its range
AMPLITUDE = 0.1

STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 3
PERIODS = 4
# From the preset the first divided edge comes 4 to 5 input cycles into the run at every ratio,
# a little later at the faster inputs because of the converter and flop delay.
START_CYCLES = 6
END_CYCLES = 3


def jobs(fast_frequency):
    runs = []
    for frequency in COUNT_FREQUENCIES + (fast_frequency,):
        for ratio in RATIOS:
            runs.append((frequency, ratio, PERIODS))
    runs.append((POWER_FREQUENCY, POWER_RATIO, 2))
    return runs


def split(runs, sessions):
    # Longest first onto the lightest session
    groups = [[] for _ in range(sessions)]
    loads = [0.0] * sessions
    for run in sorted(runs, key=lambda run: -cycles(run)):
        k = loads.index(min(loads))
        groups[k].append(run)
        loads[k] += cycles(run)
    return groups


def cycles(run):
    frequency, ratio, periods = run
    return START_CYCLES + periods * ratio + END_CYCLES


def tag(run):
    frequency, ratio, _ = run
    return f"f{round(frequency / 1e7):03d}_n{ratio}"


def session_deck(corner, runs):
    template = (TEMPLATES / "run.sp").read_text()
    blocks = []
    for run in runs:
        frequency, ratio, _ = run
        bits = ratio - 16
        blocks.append(spice.fill(template, {
            "F": f"{frequency:g}",
            "P2": (bits >> 2) & 1, "P1": (bits >> 1) & 1, "P0": bits & 1,
            "TSTEP": f"{1 / (STEPS_PER_CYCLE * frequency):.4g}",
            "TSTOP": f"{cycles(run) / frequency:.4g}",
            "FILE": f"{tag(run)}.txt",
            "TAG": tag(run),
        }))
    return spice.fill((TEMPLATES / "div.sp").read_text(), {
        "INCLUDES": corner.includes(),
        "MMD": corner.cell_path("mmd"),
        "AMP": AMPLITUDE,
        "PRESET": (TEMPLATES / "preset.sp").read_text(),
        "RUNS": "\n".join(blocks),
    })


def main() -> int:
    try:
        corner = spice.Corner.from_env()
        fast_frequency = div.corner_value(FASTEST_BAND, corner.name, "fastest band")
        frequencies = COUNT_FREQUENCIES + (fast_frequency,)
        groups = [group for group in split(jobs(fast_frequency), 2) if group]
        decks = [(session_deck(corner, group), f"div_{k}") for k, group in enumerate(groups)]
        spice.run_many(decks, corner.run_dir, workers=2)

        miscounts = {frequency: 0 for frequency in frequencies}
        duties = []
        power = {}
        divided_duty = None
        for k, group in enumerate(groups):
            for run in group:
                frequency, ratio, periods = run
                data = spice.read_wrdata(corner.run_dir / f"div_{k}" / f"{tag(run)}.txt")
                if data.shape[1] != 7:
                    raise div.DivError(f"{tag(run)}.txt has {data.shape[1]} columns, expected 7")
                t, vin, clk, out, i_conv, i_div, i_buf = data.T
                settle = SETTLE_CYCLES / frequency
                if periods == PERIODS:
                    wrong, counted = div.count(t, vin, out, corner.vdd, ratio, SETTLE_CYCLES, PERIODS)
                    miscounts[frequency] += wrong
                    first = div.edges_after(t, out, corner.vdd, settle, minimum=1)[0]
                    print(f"{frequency / 1e9:.3f} GHz, ratio {ratio}: {wrong} of {counted} periods wrong, "
                          f"first edge after {first * frequency:.2f} cycles", file=sys.stderr)
                if frequency == COUNT_FREQUENCIES[1]:
                    duties.append(div.duty_pct(t, clk, corner.vdd, settle))
                if frequency == POWER_FREQUENCY:
                    edges = div.edges_after(t, out, corner.vdd, settle)
                    for name, current in (("cml2cmos", i_conv), ("mmd", i_div), ("out_buf", i_buf)):
                        power[name] = div.power_mw(t, current, corner.vdd, edges[0], edges[-1])
                    divided_duty = div.duty_pct(t, out, corner.vdd, settle)
    except (spice.SpiceError, div.DivError, OSError, ValueError) as error:
        print(f"div bench failed: {error}", file=sys.stderr)
        return 1

    figure("miscounts", sum(miscounts[frequency] for frequency in COUNT_FREQUENCIES))
    figure("miscounts_fast", miscounts[fast_frequency])
    figure("duty_pct", div.worst_duty(duties))
    figure("div_duty_pct", divided_duty)
    figure("cml2cmos_mw", power["cml2cmos"])
    figure("mmd_mw", power["mmd"])
    figure("out_buf_mw", power["out_buf"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
