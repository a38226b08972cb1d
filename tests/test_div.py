import importlib.util
from pathlib import Path

import numpy as np
import pytest

from txpll import div

VDD = 1.8
F = 1e9


def source(cycles, points=40):
    t = np.linspace(0, cycles / F, cycles * points + 1)
    return t, 0.2 * np.sin(2 * np.pi * F * t)


def divided(t, rises, high_cycles=8, delay=0.1):
    """Square wave rising delay cycles after each listed input cycle."""
    v = np.zeros_like(t)
    for rise in rises:
        start = (rise + delay) / F
        v[(t >= start) & (t < start + high_cycles / F)] = VDD
    return v


# Counting

def test_count_exact_ratio():
    t, vin = source(120)
    assert div.count(t, vin, divided(t, range(5, 120, 20)), VDD, 20) == (0, 5)


def test_count_catches_a_wrong_ratio():
    t, vin = source(120)
    out = divided(t, range(5, 120, 20))
    assert div.count(t, vin, out, VDD, 10)[0] == 5
    assert div.count(t, vin, out, VDD, 40)[0] == 5


def test_count_uses_rising_edges():
    # One rise arrives a cycle late while every fall stays in place.
    t, vin = source(120)
    rises = [5, 25, 45, 65, 85, 105]
    late = [5, 25, 46, 65, 85, 105]
    out = divided(t, rises)
    shifted = np.zeros_like(t)
    for rise in late:
        shifted[(t >= (rise + 0.1) / F) & (t < (rise // 20 * 20 + 13.1) / F)] = VDD
    assert div.count(t, vin, out, VDD, 20) == (0, 5)
    assert div.count(t, vin, shifted, VDD, 20) == (2, 5)


def test_count_ignores_start_up_edges():
    t, vin = source(120)
    out = divided(t, [1] + list(range(5, 120, 20)), high_cycles=1)
    assert div.count(t, vin, out, VDD, 20, settle_cycles=3) == (0, 5)
    assert div.count(t, vin, out, VDD, 20, settle_cycles=0)[0] == 1


def test_count_drops_an_edge_after_the_last_input_cycle():
    t, vin = source(106)
    keep = t <= 105.5 / F
    t, vin = t[keep], vin[keep]
    assert div.count(t, vin, divided(t, range(5, 106, 20)), VDD, 20) == (0, 4)


def test_count_needs_enough_periods():
    t, vin = source(60)
    with pytest.raises(div.DivError, match="divided periods"):
        div.count(t, vin, divided(t, range(5, 60, 20)), VDD, 20)


def test_count_rejects_garbled_input():
    t, vin = source(120)
    out = divided(t, range(5, 120, 20))
    out[100] = np.nan
    with pytest.raises(div.DivError):
        div.count(t, vin, out, VDD, 20)
    with pytest.raises(div.DivError):
        div.count(t, vin[:-1], divided(t, range(5, 120, 20)), VDD, 20)


def test_count_skips_start_up_periods():
    # Two short periods from a start state, then the ratio
    t, vin = source(140)
    out = divided(t, [4, 12, 25, 45, 65, 85, 105, 125], high_cycles=5)
    assert div.count(t, vin, out, VDD, 20, minimum=2, skip_periods=2) == (0, 5)
    assert div.count(t, vin, out, VDD, 20, minimum=2, skip_periods=1) == (1, 6)
    assert div.count(t, vin, out, VDD, 20, minimum=2) == (2, 7)


def test_count_needs_enough_periods_after_the_skipped_ones():
    t, vin = source(80)
    out = divided(t, [5, 25, 45, 65], high_cycles=5)
    assert div.count(t, vin, out, VDD, 20, minimum=2, skip_periods=1) == (0, 2)
    with pytest.raises(div.DivError, match="2 ignored periods"):
        div.count(t, vin, out, VDD, 20, minimum=2, skip_periods=2)


def test_count_after_skipping_catches_a_late_wrong_period():
    t, vin = source(140)
    out = divided(t, [4, 12, 25, 45, 66, 85, 105, 125], high_cycles=5)
    assert div.count(t, vin, out, VDD, 20, minimum=2, skip_periods=2) == (2, 5)


# Start states

def test_start_state_is_fixed_by_its_seed():
    assert div.start_state(3) == div.start_state(3)
    assert div.start_state(3) != div.start_state(4)


def test_start_state_covers_every_storage_node_with_complements():
    levels = div.start_state(7)
    complements = [pair for pair in div.STORAGE if pair[1] is not None]
    assert len(levels) == len(div.STORAGE) + len(complements)
    for node, complement in complements:
        assert levels[f"xdiv.{node}"] + levels[f"xdiv.{complement}"] == 1
    assert set(levels.values()) == {0, 1}
    assert "xdiv.xretime.a_z" in levels and "xdiv.xcell3.mod_s1" in levels


def test_start_states_differ_on_the_retiming_flop():
    # Eight seeds must not all start the output flop the same way.
    outputs = {div.start_state(seed)["xdiv.xretime.a_z"] for seed in range(1, 9)}
    assert outputs == {0, 1}


@pytest.mark.parametrize("seed", [None, 1.0, "1", True])
def test_start_state_refuses_a_seed_that_is_not_an_integer(seed):
    with pytest.raises(div.DivError, match="seed"):
        div.start_state(seed)


def test_ic_lines_hold_each_level():
    text = div.ic_lines({"xdiv.a": 1, "xdiv.b": 0})
    assert text.splitlines() == [".ic v(xdiv.a)={vdd}", ".ic v(xdiv.b)=0"]
    with pytest.raises(div.DivError):
        div.ic_lines({"xdiv.a": 2})
    with pytest.raises(div.DivError):
        div.ic_lines({})


def test_check_start_accepts_the_requested_levels():
    div.check_start({"n1": 1, "n2": 0}, {"n1": 1.75, "n2": 0.05}, VDD)


@pytest.mark.parametrize("measured", [
    {"n1": 0.05, "n2": 0.05},          # high node started low
    {"n1": 1.75, "n2": 1.75},          # low node started high
    {"n1": 1.75},                      # one node not read
    {"n1": float("nan"), "n2": 0.0},   # garbled value
])
def test_check_start_refuses_a_state_not_applied(measured):
    with pytest.raises(div.DivError):
        div.check_start({"n1": 1, "n2": 0}, measured, VDD)


# Bench plan

def load_bench():
    spec = importlib.util.spec_from_file_location("div_bench", Path(__file__).parents[1] / "benches" / "div.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_plan_counts_every_ratio_and_seeds_every_frequency():
    bench = load_bench()
    counting, power, starts = bench.plan(2.21e9)
    assert sorted({(run.frequency, run.ratio) for run in counting}) == sorted(
        (frequency, ratio) for frequency in (0.76e9, 1.16e9, 2.21e9) for ratio in range(16, 23))
    assert all(run.seed is None for run in counting + [power])
    seeds = [run.seed for run in starts]
    assert len(set(seeds)) == len(seeds) >= 8
    for frequency in (0.76e9, 1.16e9, 2.21e9):
        assert {run.ratio for run in starts if run.frequency == frequency} == {16, 19, 22}
    assert len({run.tag for run in counting + [power] + starts}) == len(counting) + 1 + len(starts)


def test_runs_last_long_enough_for_a_late_start():
    bench = load_bench()
    # one and a half periods and four cycles of lead, two ignored periods, two counted ones
    assert bench.Run(1e9, 22, 2).cycles == 33 + 4 + 4 * 22 + 3
    assert bench.Run(1e9, 17, 2).cycles == 25 + 4 + 4 * 17 + 3


# Duty

def test_duty_of_a_known_square():
    t, _ = source(40)
    v = divided(t, range(0, 40), high_cycles=0.3, delay=0.0)
    assert div.duty_pct(t, v, VDD, 2 / F) == pytest.approx(30, abs=0.5)


def test_duty_rejects_a_settling_time_past_the_run():
    t, _ = source(10)
    with pytest.raises(div.DivError, match="settling"):
        div.duty_pct(t, divided(t, range(10), 0.5, 0.0), VDD, 20 / F)


@pytest.mark.parametrize("values, worst", [
    ([48.0, 53.0], 53.0), ([53.0, 48.0], 53.0),
    ([46.0, 52.0], 46.0), ([52.0, 46.0], 46.0),
])
def test_worst_duty_in_both_orders(values, worst):
    assert div.worst_duty(values) == worst


def test_worst_duty_needs_values():
    with pytest.raises(div.DivError):
        div.worst_duty([])


# Power

def test_power_of_a_known_current():
    t = np.linspace(0, 10e-9, 1001)
    assert div.power_mw(t, np.full_like(t, -1e-3), VDD, 0, 10e-9) == pytest.approx(1.8)
    half = np.where(t < 5e-9, -1e-3, 0.0)
    assert div.power_mw(t, half, VDD, 0, 10e-9) == pytest.approx(0.9, rel=1e-2)
    assert div.power_mw(t, half, VDD, 0, 5e-9) == pytest.approx(1.8, rel=1e-2)


def test_power_rejects_a_sourcing_block():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(div.DivError, match="no power"):
        div.power_mw(t, np.full_like(t, 1e-3), VDD, 0, 10e-9)


def test_power_rejects_a_window_outside_the_run():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(div.DivError, match="outside"):
        div.power_mw(t, np.full_like(t, -1e-3), VDD, 2e-9, 12e-9)


def test_edges_after_settling():
    t, _ = source(40)
    v = divided(t, range(0, 40, 10), high_cycles=5, delay=0.0)
    edges = div.edges_after(t, v, VDD, 5 / F)
    assert edges == pytest.approx([10 / F, 20 / F, 30 / F], abs=0.05 / F)
    with pytest.raises(div.DivError):
        div.edges_after(t, v, VDD, 35 / F)


# Corner tables

BANDS = {"tt": 1.55e9, "ss": 1.20e9, "ff": 2.05e9}


def test_corner_value_picks_the_corner():
    assert div.corner_value(BANDS, "tt", "fastest band") == 1.55e9
    assert div.corner_value(BANDS, "ss", "fastest band") == 1.20e9
    assert div.corner_value(BANDS, "ff", "fastest band") == 2.05e9


@pytest.mark.parametrize("name", ["sf", "TT", "", None])
def test_corner_value_refuses_an_unknown_corner(name):
    with pytest.raises(div.DivError, match="no fastest band known"):
        div.corner_value(BANDS, name, "fastest band")
