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
