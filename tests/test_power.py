import numpy as np
import pytest

from txpll import power

VDD = 1.8
T_REF = 20e-9


def square(t, period, high, low=0.0, duty=0.5, delay=0.0):
    phase = np.mod(t - delay, period) / period
    return np.where((t >= delay) & (phase < duty), high, low)


# Fine code

def ring(code, f_zero=1.2e9, unit=3.5e-4):
    """A ring whose period grows by unit of its fine-0 period for every fine unit."""
    return f_zero / (1 + unit * code)


def test_fine_code_known_answer():
    target = ring(31.0)
    code, exact = power.fine_code(target, 24, ring(24), 48, ring(48))
    assert code == 31
    assert exact == pytest.approx(31.0, abs=1e-6)


def test_fine_code_either_order():
    target = ring(37.4)
    assert power.fine_code(target, 24, ring(24), 48, ring(48)) == pytest.approx(
        power.fine_code(target, 48, ring(48), 24, ring(24)))
    assert power.fine_code(target, 24, ring(24), 48, ring(48))[0] == 37


def test_fine_code_extrapolates_below_the_first_code():
    code, exact = power.fine_code(ring(10.0), 24, ring(24), 48, ring(48))
    assert (code, round(exact, 6)) == (10, 10.0)


def test_fine_code_catches_a_doubled_gain():
    # Twice the unit moves the answer to half the distance from the first code.
    code, _ = power.fine_code(ring(40.0), 24, ring(24), 48, ring(48, unit=7e-4))
    assert code != 40


def test_fine_code_refuses_the_wrong_sense():
    with pytest.raises(power.PowerError, match="lower the frequency"):
        power.fine_code(1.1e9, 24, 1.09e9, 48, 1.12e9)


def test_fine_code_refuses_a_target_out_of_reach():
    with pytest.raises(power.PowerError, match="outside 0 to 48"):
        power.fine_code(ring(60.0), 24, ring(24), 48, ring(48))
    with pytest.raises(power.PowerError, match="outside 0 to 48"):
        power.fine_code(ring(-3.0), 24, ring(24), 48, ring(48))


@pytest.mark.parametrize("arguments", [
    (1.1e9, 24, 1.11e9, 24, 1.10e9),
    (1.1e9, 24, float("nan"), 48, 1.09e9),
    (1.1e9, 24, 0.0, 48, 1.09e9),
    (1.1e9, 24, "fast", 48, 1.09e9),
    (None, 24, 1.11e9, 48, 1.09e9),
])
def test_fine_code_refuses_bad_input(arguments):
    with pytest.raises(power.PowerError):
        power.fine_code(*arguments)


# Reference window

def test_window_starts_on_a_rising_edge():
    t = np.linspace(0, 100e-9, 20001)
    # Rising edges at 3, 23, 43 ns, falling at 9, 29, 49 ns
    ref = square(t, T_REF, VDD, duty=0.3, delay=3e-9)
    start, stop = power.reference_window(t, ref, VDD / 2, 5e-9, 2)
    assert start == pytest.approx(23e-9, abs=10e-12)
    assert stop == pytest.approx(63e-9, abs=10e-12)


def test_window_keeps_an_edge_at_the_start():
    t = np.linspace(0, 100e-9, 20001)
    ref = square(t, T_REF, VDD, delay=3e-9)
    start, _ = power.reference_window(t, ref, VDD / 2, 2.99e-9, 1)
    assert start == pytest.approx(3e-9, abs=10e-12)


def test_window_needs_enough_edges():
    t = np.linspace(0, 30e-9, 3001)
    ref = square(t, T_REF, VDD, delay=3e-9)
    with pytest.raises(power.PowerError, match="rising edges"):
        power.reference_window(t, ref, VDD / 2, 5e-9, 1)


@pytest.mark.parametrize("cycles", [0, -1, 1.5, True])
def test_window_refuses_bad_cycles(cycles):
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(power.PowerError):
        power.reference_window(t, square(t, T_REF, VDD), VDD / 2, 0.0, cycles)


def test_window_refuses_a_garbled_waveform():
    t = np.linspace(0, 100e-9, 1001)
    ref = square(t, T_REF, VDD)
    ref[500] = np.nan
    with pytest.raises(power.PowerError, match="not measurable"):
        power.reference_window(t, ref, VDD / 2, 0.0, 1)


# Mean power

def test_power_of_a_constant_current():
    t = np.linspace(0, 40e-9, 401)
    assert power.mean_power_mw(t, np.full(t.size, -2e-3), VDD, 5e-9, 25e-9) == pytest.approx(3.6)


def test_power_of_pulses_over_whole_cycles():
    # 9 mA for a quarter of each 1 ns cycle and 1 mA for the rest, 3 mA on average
    t = np.linspace(0, 40e-9, 40001)
    current = -square(t, 1e-9, 9e-3, low=1e-3, duty=0.25)
    assert power.mean_power_mw(t, current, VDD, 3e-9, 23e-9) == pytest.approx(5.4, rel=1e-3)


def test_power_window_ends_between_samples():
    # Current steps from 1 to 3 mA at 10 ns, and the window ends halfway between samples.
    t = np.arange(0, 41) * 1e-9
    current = np.where(t < 10e-9, -1e-3, -3e-3)
    mean = power.mean_power_mw(t, current, VDD, 0.0, 20.5e-9)
    charge = 1e-3 * 9e-9 + 2e-3 * 1e-9 + 3e-3 * 10.5e-9
    assert mean == pytest.approx(VDD * charge / 20.5e-9 * 1e3)


def test_power_follows_the_window():
    t = np.linspace(0, 40e-9, 4001)
    current = np.where(t < 20e-9, -1e-3, -2e-3)
    assert power.mean_power_mw(t, current, VDD, 0.0, 20e-9) == pytest.approx(1.8, rel=1e-3)
    assert power.mean_power_mw(t, current, VDD, 20e-9, 40e-9) == pytest.approx(3.6, rel=1e-3)


def test_power_refuses_a_sinking_supply():
    t = np.linspace(0, 40e-9, 401)
    with pytest.raises(power.PowerError, match="no power"):
        power.mean_power_mw(t, np.full(t.size, 2e-3), VDD, 5e-9, 25e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 20e-9), (5e-9, 41e-9), (20e-9, 10e-9), (5e-9, float("nan"))])
def test_power_refuses_a_window_outside_the_run(start, stop):
    t = np.linspace(0, 40e-9, 401)
    with pytest.raises(power.PowerError, match="window"):
        power.mean_power_mw(t, np.full(t.size, -1e-3), VDD, start, stop)


def test_power_refuses_garbled_samples():
    t = np.linspace(0, 40e-9, 401)
    current = np.full(t.size, -1e-3)
    with pytest.raises(power.PowerError):
        power.mean_power_mw(t, current[:-1], VDD, 5e-9, 25e-9)
    current[7] = np.nan
    with pytest.raises(power.PowerError):
        power.mean_power_mw(t, current, VDD, 5e-9, 25e-9)
    with pytest.raises(power.PowerError):
        power.mean_power_mw(t[::-1], np.full(t.size, -1e-3), VDD, 5e-9, 25e-9)
    with pytest.raises(power.PowerError):
        power.mean_power_mw(t, ["x"] * t.size, VDD, 5e-9, 25e-9)


# Drift cells of the dco

def dco_text(cells=range(32), row_name="drift_row", continued=False):
    lines = [".subckt dco outp outn vdd vss", "xs1 a b c d nbias vdd vss osc_stage"]
    for cell in cells:
        row, column = divmod(cell, 8)
        head = f"xd{cell} s1p s1n {row_name}_{row} drift_col_{column}"
        tail = "drift_data drift_strobe vdd therm_3 vdd vss drift_cell"
        lines += [head, "+ " + tail] if continued else [head + " " + tail]
    lines.append(".ends dco")
    return "\n".join(lines)


def test_drift_instances_by_row_and_column():
    found = power.drift_instances(dco_text(reversed(range(32)), continued=True))
    assert found[0] == "xd0"
    assert found[9] == "xd9"
    assert found[31] == "xd31"
    assert len(found) == 32


def test_drift_instances_follow_the_lines_not_the_names():
    text = dco_text().replace("xd10 s1p s1n drift_row_1 drift_col_2", "xd10 s1p s1n drift_row_2 drift_col_1")
    text = text.replace("xd17 s1p s1n drift_row_2 drift_col_1", "xd17 s1p s1n drift_row_1 drift_col_2")
    found = power.drift_instances(text)
    assert (found[10], found[17]) == ("xd17", "xd10")


def test_drift_instances_refuse_a_missing_cell():
    with pytest.raises(power.PowerError, match="not 0 to 31"):
        power.drift_instances(dco_text(range(31)))


def test_drift_instances_refuse_other_line_names():
    with pytest.raises(power.PowerError, match="drift_row_k"):
        power.drift_instances(dco_text(row_name="row"))


def test_drift_instances_refuse_a_shared_address():
    text = dco_text().replace("xd3 s1p s1n drift_row_0 drift_col_3", "xd3 s1p s1n drift_row_0 drift_col_2")
    with pytest.raises(power.PowerError, match="share"):
        power.drift_instances(text)


def test_drift_instances_refuse_an_empty_file():
    with pytest.raises(power.PowerError):
        power.drift_instances("")


# Search decks, on the small stand-in dco of the osc tests

def _bench():
    import importlib.util
    from pathlib import Path
    spec = importlib.util.spec_from_file_location("power_bench", Path(__file__).parents[1] / "benches" / "power.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_merged_search_deck_shares_lines_and_presets_the_groups(tmp_path):
    import re
    from tests.test_osc import _corner
    bench = _bench()
    corner = _corner(tmp_path)
    text = bench.search_deck(corner, True)
    assert re.search(r"^rfine_line_0 fine_line_0_src fine_line_0 41\.6667$", text, re.MULTILINE)
    assert "{vdd*min(max(fine_code-24,0),1)}" in text
    assert not re.search(r"^vfine_\d", text, re.MULTILINE)
    latches = re.findall(r"^\.ic v\(xdco\.xd(\d+)\.state\)=([\d.]+)", text, re.MULTILINE)
    assert len(latches) == 6
    assert all((int(cell) < 16) == (level == "1.8") for cell, level in latches)
    assert re.search(r"^xdco dco_p dco_n nbias .* vdd 0 dco_merged$", text, re.MULTILINE)

    whole = bench.search_deck(corner, False)
    assert len(re.findall(r"^vfine_\d+ ", whole, re.MULTILINE)) == 48
    assert len(re.findall(r"^\.ic v\(xdco\.xd\d+\.state\)", whole, re.MULTILINE)) == 32

