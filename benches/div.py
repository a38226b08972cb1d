"""Divider bench: edge counts at 0.76, 1.16 GHz and the fastest band, converter duty, block power."""

import re
import sys
from pathlib import Path

from txpll import div, spice
from txpll.report import figure

TEMPLATES = Path(__file__).parent / "div"

# Ratios and input frequencies (Hz)
RATIOS = range(16, 23)
COUNT_FREQUENCIES = (0.76e9, 1.16e9)
# Provisional fastest band: the oscillator bench has not yet given the highest frequency band search can try.
FAST_FREQUENCY = 1.6e9
POWER_FREQUENCY = 1.1e9
POWER_RATIO = 22

# Ring swing, single-ended amplitude (V), the low end of its range
AMPLITUDE = 0.1

STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 3
# The retiming flop can start high, and then the first regular divided edge
# waits for the end of one output period and the next mod_0, up to 2N cycles
# (44 cycles seen at ff, 1.6 GHz, N = 19).
START_CYCLES = 10
PERIODS = 4


def fill(template: str, values: dict) -> str:
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise spice.SpiceError(f"deck template has unfilled fields {sorted(set(left))}")
    return text


def jobs():
    runs = []
    for frequency in COUNT_FREQUENCIES + (FAST_FREQUENCY,):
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
    return START_CYCLES + (periods + 2) * ratio


def tag(run):
    frequency, ratio, _ = run
    return f"f{round(frequency / 1e7):03d}_n{ratio}"


def session_deck(corner, runs):
    template = (TEMPLATES / "run.sp").read_text()
    blocks = []
    for run in runs:
        frequency, ratio, _ = run
        bits = ratio - 16
        blocks.append(fill(template, {
            "F": f"{frequency:g}",
            "P2": (bits >> 2) & 1, "P1": (bits >> 1) & 1, "P0": bits & 1,
            "TSTEP": f"{1 / (STEPS_PER_CYCLE * frequency):.4g}",
            "TSTOP": f"{cycles(run) / frequency:.4g}",
            "FILE": f"{tag(run)}.txt",
            "TAG": tag(run),
        }))
    return fill((TEMPLATES / "div.sp").read_text(), {
        "INCLUDES": corner.includes(),
        "MMD": corner.cell_path("mmd"),
        "AMP": AMPLITUDE,
        "RUNS": "\n".join(blocks),
    })


def main() -> int:
    try:
        corner = spice.Corner.from_env()
        groups = [group for group in split(jobs(), 2) if group]
        decks = [(session_deck(corner, group), f"div_{k}") for k, group in enumerate(groups)]
        spice.run_many(decks, corner.run_dir)

        miscounts = {frequency: 0 for frequency in COUNT_FREQUENCIES + (FAST_FREQUENCY,)}
        duties = []
        power = {}
        for k, group in enumerate(groups):
            for run in group:
                frequency, ratio, _ = run
                data = spice.read_wrdata(corner.run_dir / f"div_{k}" / f"{tag(run)}.txt")
                if data.shape[1] != 7:
                    raise div.DivError(f"{tag(run)}.txt has {data.shape[1]} columns, expected 7")
                t, vin, clk, out, i_conv, i_div, i_buf = data.T
                settle = SETTLE_CYCLES / frequency
                if run[2] == PERIODS:
                    wrong, periods = div.count(t, vin, out, corner.vdd, ratio, SETTLE_CYCLES, PERIODS)
                    miscounts[frequency] += wrong
                    print(f"f = {frequency / 1e9:.2f} GHz, N = {ratio}: {wrong} of {periods} periods wrong",
                          file=sys.stderr)
                if frequency == COUNT_FREQUENCIES[1]:
                    duties.append(div.duty_pct(t, clk, corner.vdd, settle))
                if frequency == POWER_FREQUENCY:
                    edges = div.edges_after(t, out, corner.vdd, settle)
                    for name, current in (("cml2cmos", i_conv), ("mmd", i_div), ("out_buf", i_buf)):
                        power[name] = div.power_mw(t, current, corner.vdd, edges[0], edges[-1])
    except (spice.SpiceError, div.DivError, OSError, ValueError) as error:
        print(f"div bench failed: {error}", file=sys.stderr)
        return 1

    figure("miscounts", sum(miscounts[frequency] for frequency in COUNT_FREQUENCIES))
    figure("miscounts_fast", miscounts[FAST_FREQUENCY])
    figure("duty_pct", div.worst_duty(duties))
    figure("cml2cmos_mw", power["cml2cmos"])
    figure("mmd_mw", power["mmd"])
    figure("out_buf_mw", power["out_buf"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
