"""Divider bench: edge counts from power-up at 0.76, 1.16 GHz and the fastest band, duty, block power."""

import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

from txpll import div, spice
from txpll.report import cpu_minutes, figure

TEMPLATES = Path(__file__).parent / "div"

# Ratios and input frequencies (Hz)
RATIOS = range(16, 23)
COUNT_FREQUENCIES = (0.76e9, 1.16e9)
POWER_FREQUENCY = 1.1e9
POWER_RATIO = 22

# Fastest band that band search can try, plus at least 5%
# Band 0 at fine 0 on the 96 um pair with 0.31 of the load in xhigh_po body (osc bench,
# schematic, drift at mid code, card copy) is 1.559 GHz at tt, 1.319 GHz at ss and 1.917 GHz
# at ff. At the crossings it is 1.326 (ss_cold), 1.799 (ff_hot_low), 1.682 (ss_passives_low)
# and 1.491 GHz (ff_passives_high), each covered here plus 5%. The table must follow the
# oscillator.
FASTEST_BAND = {
    "tt": 1.68e9, "ss": 1.39e9, "ff": 2.21e9,
    "ss_cold": 1.47e9, "ff_hot_low": 2.21e9, "ss_passives_low": 1.77e9, "ff_passives_high": 2.21e9,
}

# Seeded start states, three a frequency at the end and middle ratios
START_SEEDS = range(1, 10)
START_RATIOS = (16, 19, 22)

# Ring swing, single-ended amplitude (V), the low end of its range
AMPLITUDE = 0.1

# Thirty steps a cycle moved divided edges by under 4 ps and the converter duty by 0.02%
# against fifty (ss at 1 GHz and ff at 2.2 GHz), and no figure here is a frequency.
STEPS_PER_CYCLE = 30
SETTLE_CYCLES = 3

# From any state the first divided edge must come within one and a half periods and four
# cycles (30.3 cycles at N = 22 was the latest seen, at ss), the next two periods are start-up,
# and the two after them are counted.
LEAD_CYCLES = 4
IGNORED_PERIODS = 2
PERIODS = 2
POWER_PERIODS = 2
END_CYCLES = 3
OPERATING_POINT_SESSIONS = 4
# Three decks at once keep the ff run well inside its time limit on a loaded machine
WORKERS = 3


@dataclass(frozen=True)
class Run:
    frequency: float
    ratio: int
    periods: int
    seed: int | None = None

    @property
    def cycles(self):
        lead = self.ratio + self.ratio // 2 + LEAD_CYCLES
        return lead + (IGNORED_PERIODS + self.periods) * self.ratio + END_CYCLES

    @property
    def tag(self):
        start = "op" if self.seed is None else f"s{self.seed}"
        return f"f{round(self.frequency / 1e7):03d}_n{self.ratio}_{start}"


def plan(fast_frequency):
    frequencies = COUNT_FREQUENCIES + (fast_frequency,)
    counting = [Run(frequency, ratio, PERIODS) for frequency in frequencies for ratio in RATIOS]
    power = Run(POWER_FREQUENCY, POWER_RATIO, POWER_PERIODS)
    starts = [Run(frequency, ratio, PERIODS, seed) for seed, (frequency, ratio)
              in zip(START_SEEDS, itertools.product(frequencies, START_RATIOS), strict=True)]
    return counting, power, starts


def split(runs, sessions):
    # Longest first onto the lightest session
    groups = [[] for _ in range(sessions)]
    loads = [0.0] * sessions
    for run in sorted(runs, key=lambda run: -run.cycles):
        k = loads.index(min(loads))
        groups[k].append(run)
        loads[k] += run.cycles
    return [group for group in groups if group]


def run_block(run, checks=""):
    bits = run.ratio - 16
    return spice.fill((TEMPLATES / "run.sp").read_text(), {
        "F": f"{run.frequency:g}",
        "P2": (bits >> 2) & 1, "P1": (bits >> 1) & 1, "P0": bits & 1,
        "TSTEP": f"{1 / (STEPS_PER_CYCLE * run.frequency):.4g}",
        "TSTOP": f"{run.cycles / run.frequency:.4g}",
        "FILE": f"{run.tag}.txt",
        "TAG": run.tag,
        "CHECKS": checks,
    })


def deck(corner, runs, start=""):
    return spice.fill((TEMPLATES / "div.sp").read_text(), {
        "INCLUDES": corner.includes(),
        "MMD": corner.cell_path("mmd"),
        "AMP": AMPLITUDE,
        "START": start,
        "RUNS": "\n".join(run_block(run) for run in runs),
    })


def start_deck(corner, run, levels):
    # Each node's voltage at the operating point, to show the start state was applied
    checks = []
    for k, node in enumerate(levels):
        checks.append(f"let start_{k} = v({node})[0]\n")
        checks.append(f'echo "RESULT start_{k} $&start_{k}"\n')
    return spice.fill((TEMPLATES / "div.sp").read_text(), {
        "INCLUDES": corner.includes(),
        "MMD": corner.cell_path("mmd"),
        "AMP": AMPLITUDE,
        "START": div.ic_lines(levels),
        "RUNS": run_block(run, "".join(checks)),
    })


def read(folder, run):
    data = spice.read_wrdata(folder / f"{run.tag}.txt")
    if data.shape[1] != 7:
        raise div.DivError(f"{run.tag}.txt has {data.shape[1]} columns, expected 7")
    return data.T


def count(corner, folder, run):
    t, vin, clk, out, *_ = read(folder, run)
    wrong, counted = div.count(t, vin, out, corner.vdd, run.ratio, SETTLE_CYCLES, run.periods,
                               skip_periods=IGNORED_PERIODS)
    first = div.edges_after(t, out, corner.vdd, SETTLE_CYCLES / run.frequency, minimum=1)[0]
    early, _ = div.count(t, vin, out, corner.vdd, run.ratio, SETTLE_CYCLES, run.periods)
    print(f"{run.tag}: {run.frequency / 1e9:.3f} GHz, ratio {run.ratio}: {wrong} of {counted} "
          f"periods wrong, {early - wrong} of the first {IGNORED_PERIODS}, first edge after "
          f"{first * run.frequency:.2f} cycles", file=sys.stderr)
    return wrong, t, clk


def main() -> int:
    try:
        corner = spice.Corner.from_env()
        fast_frequency = div.corner_value(FASTEST_BAND, corner.name, "fastest band")
        counting, power, starts = plan(fast_frequency)

        sessions = split(counting + [power], OPERATING_POINT_SESSIONS)
        jobs = [(deck(corner, group), f"div_{k}", group) for k, group in enumerate(sessions)]
        states = {}
        for run in starts:
            states[run.tag] = div.start_state(run.seed)
            jobs.append((start_deck(corner, run, states[run.tag]), f"div_{run.tag}", [run]))
        jobs.sort(key=lambda job: -sum(run.cycles for run in job[2]))
        results = dict(zip((job[1] for job in jobs),
                           spice.run_many([job[:2] for job in jobs], corner.run_dir, workers=WORKERS)))
        folders = {run.tag: corner.run_dir / name for _, name, group in jobs for run in group}

        miscounts = {run.frequency: 0 for run in counting}
        duties = []
        for run in counting:
            wrong, t, clk = count(corner, folders[run.tag], run)
            miscounts[run.frequency] += wrong
            if run.frequency == COUNT_FREQUENCIES[1]:
                duties.append(div.duty_pct(t, clk, corner.vdd, SETTLE_CYCLES / run.frequency))

        start_miscounts = 0
        for run in starts:
            levels = states[run.tag]
            result = results[f"div_{run.tag}"]
            measured = {node: result[f"start_{k}"] for k, node in enumerate(levels) if f"start_{k}" in result}
            div.check_start(levels, measured, corner.vdd)
            wrong, _, _ = count(corner, folders[run.tag], run)
            start_miscounts += wrong

        t, vin, clk, out, i_conv, i_div, i_buf = read(folders[power.tag], power)
        edges = div.edges_after(t, out, corner.vdd, SETTLE_CYCLES / power.frequency,
                                minimum=IGNORED_PERIODS + POWER_PERIODS + 1)
        steady = edges[IGNORED_PERIODS:]
        power_mw = {name: div.power_mw(t, current, corner.vdd, steady[0], steady[-1])
                    for name, current in (("cml2cmos", i_conv), ("mmd", i_div), ("out_buf", i_buf))}
        divided_duty = div.duty_pct(t, out, corner.vdd, steady[0])
    except (spice.SpiceError, div.DivError, OSError, ValueError) as error:
        print(f"div bench failed: {error}", file=sys.stderr)
        return 1

    figure("miscounts", sum(miscounts[frequency] for frequency in COUNT_FREQUENCIES))
    figure("miscounts_fast", miscounts[fast_frequency])
    figure("start_miscounts", start_miscounts)
    figure("duty_pct", div.worst_duty(duties))
    figure("div_duty_pct", divided_duty)
    figure("cml2cmos_mw", power_mw["cml2cmos"])
    figure("mmd_mw", power_mw["mmd"])
    figure("out_buf_mw", power_mw["out_buf"])
    figure("cpu_minutes", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
