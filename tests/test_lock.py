import math
import sys
from pathlib import Path

import numpy as np
import pytest

from txpll import lock, lock_plot, spice

PS = 1e-12


# bits_to_int

def test_bits_msb_first():
    assert lock.bits_to_int([1.8, 0, 0, 1.8], 1.8) == 9
    assert lock.bits_to_int([0, 0, 1.8, 1.8], 1.8) == 3


def test_bits_between_rails_fail():
    with pytest.raises(ValueError, match="between the rails"):
        lock.bits_to_int([1.8, 0.9], 1.8)


# settling test

def test_longest_run():
    assert lock.longest_run([1, 1, 0, 0, 0, 1]) == 3
    assert lock.longest_run([0, 1, 0, 1]) == 1


def test_settle_cycle_is_first_cycle_of_the_last_stretch_inside():
    phase = np.array([80, -50, 10, 40, 5, -5, 8]) * PS
    assert lock.settle_cycle(phase, 30 * PS) == 4


def test_settle_cycle_none_when_the_last_cycle_is_outside():
    assert lock.settle_cycle(np.array([0, 0, 31]) * PS, 30 * PS) is None


def test_settle_cycle_sign_does_not_matter():
    assert lock.settle_cycle(np.array([-40, 0, 0]) * PS) == lock.settle_cycle(np.array([40, 0, 0]) * PS) == 1


def locked_cycles(count):
    # bang-bang limit cycle: phase alternating around zero, decisions alternating
    phase = np.tile([6, -6], count // 2) * PS
    decisions = np.tile([0, 1], count // 2)
    return phase, decisions


def test_settled_after_a_pull_in():
    phase, decisions = locked_cycles(400)
    phase = np.concatenate((np.linspace(400, 40, 100) * PS, phase))
    decisions = np.concatenate((np.zeros(100), decisions))
    assert lock.settled(phase, decisions)


def test_not_settled_when_lock_is_too_short():
    phase, decisions = locked_cycles(400)
    phase[-(lock.HOLD_CYCLES + 1)] = 35 * PS
    assert lock.settled(phase, decisions)
    phase[-lock.HOLD_CYCLES] = 35 * PS
    assert not lock.settled(phase, decisions)


def test_not_settled_with_a_long_run_of_decisions():
    phase, decisions = locked_cycles(400)
    decisions[-39:-39 + lock.LONGEST_RUN + 1] = 1
    assert lock.longest_run(decisions) == lock.LONGEST_RUN + 1
    assert not lock.settled(phase, decisions)
    decisions[-39 + lock.LONGEST_RUN] = 0
    assert lock.settled(phase, decisions)


def test_not_settled_when_locked_off_zero():
    # A loop that holds the phase steady but 45 ps off has not locked at the detector.
    phase, decisions = locked_cycles(400)
    assert not lock.settled(phase + 45 * PS, decisions)
    assert not lock.settled(phase - 45 * PS, decisions)


def test_settled_needs_enough_cycles():
    phase, decisions = locked_cycles(100)
    with pytest.raises(ValueError, match="fewer than"):
        lock.settled(phase, decisions)


def test_settled_lengths_must_agree():
    phase, decisions = locked_cycles(400)
    with pytest.raises(ValueError, match="decisions"):
        lock.settled(phase, decisions[:-1])


# drift latches

def test_drift_written_mid_code():
    states = np.r_[np.ones(16), np.zeros(16)]
    assert lock.drift_written(states)
    assert not lock.drift_written(states[::-1])
    states[16] = 1
    assert not lock.drift_written(states)


def test_drift_written_rejects_a_latch_between_rails():
    states = np.r_[np.ones(16), np.zeros(16)]
    states[3] = 0.5
    with pytest.raises(ValueError, match="between the rails"):
        lock.drift_written(states)


def test_drift_written_needs_every_cell():
    with pytest.raises(ValueError, match="32"):
        lock.drift_written(np.ones(31))


# oscillator fit

def ring(codes, f24=1.0e9, gain=350e-6):
    return f24 * (1 + gain) ** (24 - np.asarray(codes, dtype=float))


def test_fine_gain_known_answer():
    codes = np.array([0, 12, 24, 36, 48])
    assert lock.fine_gain(codes, ring(codes)) == pytest.approx(350, rel=1e-9)
    # order of the points does not matter
    assert lock.fine_gain(codes[::-1], ring(codes)[::-1]) == pytest.approx(350, rel=1e-9)


def test_fine_gain_sign_follows_the_ring():
    codes = np.array([0, 48])
    rising = ring(codes)[::-1]
    assert lock.fine_gain(codes, rising) < 0


def test_drift_units_known_answer():
    codes = np.array([0, 24, 48])
    f = ring(codes)
    assert lock.drift_units(codes, f, 1e9, 1e9 / (1 + 350e-6) ** 16) == pytest.approx(16, rel=1e-9)
    assert lock.drift_units(codes, f, 1e9, 1e9 / (1 + 350e-6) ** 8) == pytest.approx(8, rel=1e-9)


def test_oscillator_table_reproduces_points_and_extends():
    codes = np.array([0, 12, 24, 36, 48.])
    control, freq = lock.oscillator_table(codes, ring(codes), 16.0)
    assert np.interp(codes, control, freq) == pytest.approx(ring(codes), rel=1e-9)
    assert control[0] < -16 * 32 and control[-1] > 48 + 16 * 32
    # the ends follow the end gains, so one drift cell far out still moves 16 units
    assert freq[0] == pytest.approx(ring(control[0]), rel=1e-6)
    assert freq[-1] == pytest.approx(ring(control[-1]), rel=1e-6)
    assert np.all(np.diff(freq) < 0)


def test_oscillator_table_rejects_bad_input():
    codes = np.array([0, 24, 48.])
    with pytest.raises(ValueError, match="increasing"):
        lock.oscillator_table(codes[::-1], ring(codes), 16)
    with pytest.raises(ValueError, match="positive"):
        lock.oscillator_table(codes, -ring(codes), 16)
    with pytest.raises(ValueError, match="not finite"):
        lock.oscillator_table(codes, [1e9, np.nan, 1e9], 16)
    with pytest.raises(ValueError, match="codes but"):
        lock.oscillator_table(codes, ring(codes)[:2], 16)


# presets

def test_table_code_uses_the_local_gain():
    # 400 ppm a unit below code 24 and 200 above: 2 units' worth of 200 ppm lands at 26
    codes = np.array([12, 24, 36.])
    freqs = np.array([1e9 * 1.0004 ** 12, 1e9, 1e9 / 1.0002 ** 12])
    assert lock.table_code(codes, freqs, 1e9 / 1.0002 ** 2) == pytest.approx(26, abs=1e-9)
    assert lock.table_code(codes, freqs, 1e9 * 1.0004 ** 3) == pytest.approx(21, abs=1e-9)


def test_table_code_rejects_a_target_off_the_table():
    codes = np.array([12, 24, 36.])
    freqs = np.array([1.01e9, 1.0e9, 0.99e9])
    with pytest.raises(ValueError, match="outside"):
        lock.table_code(codes, freqs, 1.02e9)
    with pytest.raises(ValueError, match="fall"):
        lock.table_code(codes, freqs[::-1], 1.0e9)


def test_fixed_point():
    assert lock.fixed_point(24) == 24 << 16
    assert lock.fixed_point(0.5) == 1 << 15
    with pytest.raises(ValueError, match="fit"):
        lock.fixed_point(64)
    with pytest.raises(ValueError, match="fit"):
        lock.fixed_point(-1)


def test_divider_shift_moves_the_edge_later():
    # 1 GHz and N = 20: moving from -9.6 ns to +40 ps is 9.64 ns later,
    # that is 20 - 9 = 11 cycles early and 0.64 ns late.
    count, delay = lock.divider_shift(-9.6e-9, 40e-12, 1e9, 20)
    assert count == 11
    assert delay == pytest.approx(0.64e-9, rel=1e-9)
    net = delay - count * 1e-9 + 20e-9
    assert net == pytest.approx(9.64e-9, rel=1e-9)


def test_divider_shift_small_and_negative_moves():
    count, delay = lock.divider_shift(0.0, 0.3e-9, 1e9, 20)
    assert (count, delay) == (0, pytest.approx(0.3e-9))
    count, delay = lock.divider_shift(0.0, -0.3e-9, 1e9, 20)
    assert count == 1 and delay == pytest.approx(0.7e-9)


# correction signs

def loop_cycles(phase_ps, direction=1):
    """Ten cycles of a sound loop: decisions follow the phase, y moves with them,
    and the ring slows as the code rises."""
    phase = np.asarray(phase_ps, dtype=float) * PS
    early = phase < 0
    responses = np.where(early, 1, -1) * 0.0115 * direction
    codes = np.array([23, 24, 23, 23, 24, 23, 22, 23, 23, 22])
    periods = 1e-9 * (1 + 350e-6 * (codes - 23))
    return phase, responses, codes, periods


def test_sound_loop_has_no_wrong_corrections():
    phase, responses, codes, periods = loop_cycles([60, 55, 49, 44, 38, 33, 27, 22, 16, 10])
    assert lock.wrong_corrections(phase, responses, codes, periods) == (0, 8)
    phase, responses, codes, periods = loop_cycles([-60, -55, -49, -44, -38, -33, -27, -22, -16, -10])
    assert lock.wrong_corrections(phase, responses, codes, periods) == (0, 8)


def test_swapped_detector_or_filter_sign_is_caught():
    phase, responses, codes, periods = loop_cycles([60, 55, 49, 44, 38, 33, 27, 22, 16, 10], direction=-1)
    assert lock.wrong_corrections(phase, responses, codes, periods) == (8, 8)


def test_swapped_oscillator_sign_is_caught():
    phase, responses, codes, periods = loop_cycles([60, 55, 49, 44, 38, 33, 27, 22, 16, 10])
    periods = 1e-9 * (1 - 350e-6 * (codes - 23))
    assert lock.wrong_corrections(phase, responses, codes, periods) == (8, 8)


def test_one_wrong_cycle_counts_once():
    phase, responses, codes, periods = loop_cycles([60, 55, 49, 44, 38, 33, 27, 22, 16, 10])
    responses[3] = -responses[3]
    assert lock.wrong_corrections(phase, responses, codes, periods) == (1, 8)


def test_dither_step_does_not_fool_the_verdict():
    # The sigma-delta moves the code against y now and then; the verdict reads y.
    phase, responses, codes, periods = loop_cycles([60, 55, 49, 44, 38, 33, 27, 22, 16, 10])
    codes = codes.copy()
    codes[4] += 1
    periods = 1e-9 * (1 + 350e-6 * (codes - 23))
    assert lock.wrong_corrections(phase, responses, codes, periods) == (0, 8)


def test_no_response_counts_as_wrong():
    phase, responses, codes, periods = loop_cycles([60, 55, 49, 44, 38, 33, 27, 22, 16, 10])
    responses[0] = 0.0
    assert lock.wrong_corrections(phase, responses, codes, periods) == (1, 8)


def test_corrections_need_a_judged_cycle_and_a_code_change():
    phase, responses, codes, periods = loop_cycles([10] * 10)
    with pytest.raises(ValueError, match="no cycle"):
        lock.wrong_corrections(phase, responses, codes, periods)
    phase, responses, codes, periods = loop_cycles([60] * 10)
    with pytest.raises(ValueError, match="never changed"):
        lock.wrong_corrections(phase, responses, np.full(10, 23), periods)


def test_one_code_is_judged_on_the_open_slope():
    phase, responses, codes, periods = loop_cycles([60, 55, 49, 44, 38, 33, 27, 22, 16, 10])
    codes = np.full(10, 23)
    periods = np.full(10, 1e-9)
    assert lock.wrong_corrections(phase, responses, codes, periods, open_slope=0.35e-12) == (0, 8)
    assert lock.wrong_corrections(phase, responses, codes, periods, open_slope=-0.35e-12) == (8, 8)
    for slope in (0.0, math.nan):
        with pytest.raises(ValueError, match="never changed"):
            lock.wrong_corrections(phase, responses, codes, periods, open_slope=slope)


def test_corrections_reject_garbled_input():
    phase, responses, codes, periods = loop_cycles([60] * 10)
    with pytest.raises(ValueError, match="responses"):
        lock.wrong_corrections(phase, responses[:-1], codes, periods)
    with pytest.raises(ValueError, match="not finite"):
        lock.wrong_corrections(phase, responses, codes, np.r_[periods[:-1], math.nan])
    with pytest.raises(ValueError, match="not numeric"):
        lock.wrong_corrections(phase, responses, ["a"] * 10, periods)


# cycle table and plot

CASES = Path(__file__).parent / "cases"


def test_read_cycles_known_table():
    table = lock_plot.read_cycles(CASES / "lock_cycles.csv")
    assert table.shape == (3, 4)
    assert table[1].tolist() == [1, -12.5, 1, 24.0]


def test_read_cycles_missing_and_garbled(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        lock_plot.read_cycles(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("cycle,phase_ps,decision,control_units\n0,1,x,2\n")
    with pytest.raises(ValueError, match="four numbers"):
        lock_plot.read_cycles(bad)
    bad.write_text("time,phase\n0,1\n")
    with pytest.raises(ValueError, match="header"):
        lock_plot.read_cycles(bad)


def test_plot_writes_a_small_png(tmp_path):
    output = tmp_path / "lock.png"
    lock_plot.plot(lock_plot.read_cycles(CASES / "lock_cycles.csv"), output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 100_000


def test_read_waves_merges_repeated_time_points(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(
        " 0.0 0.0 0.0 0.0\n"
        " 1.0 0.0 1.0 0.5\n"
        " 1.0 0.0 1.0 1.8\n"
        " 2.0 0.0 2.0 1.8\n")
    data = lock.read_waves(path)
    assert data[:, 0].tolist() == [0.0, 1.0, 2.0]
    assert data[:, 3].tolist() == [0.0, 1.8, 1.8]


def test_read_waves_refuses_time_running_backwards(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 0.0 0.0 0.0\n 2.0 0.0 2.0 1.0\n 1.0 0.0 1.0 1.0\n")
    with pytest.raises(ValueError, match="backwards"):
        lock.read_waves(path)


# preset between two counted codes

def test_bracket_code_known_answer():
    # 300 ppm a unit, target a quarter of the way from code 25 to code 29
    f_low = 1.0e9 * 1.0003 ** 1
    f_high = 1.0e9 * 1.0003 ** -3
    assert lock.bracket_code([25, 29], [f_low, f_high], 1.0e9) == pytest.approx(26.0, abs=1e-6)


def test_bracket_code_refuses_counts_that_miss_the_target():
    with pytest.raises(ValueError, match="do not bracket"):
        lock.bracket_code([25, 29], [1.002e9, 1.001e9], 1.0e9)
    # a ring that speeds up with the code does not bracket either
    with pytest.raises(ValueError, match="do not bracket"):
        lock.bracket_code([25, 29], [0.999e9, 1.001e9], 1.0e9)


def test_bracket_code_rejects_garbled_input():
    with pytest.raises(ValueError):
        lock.bracket_code([29, 25], [1.001e9, 0.999e9], 1.0e9)
    with pytest.raises(ValueError):
        lock.bracket_code([25, 27, 29], [1.001e9, 1.0e9, 0.999e9], 1.0e9)
    with pytest.raises(ValueError):
        lock.bracket_code([25, float("nan")], [1.001e9, 0.999e9], 1.0e9)


def ring_periods(codes, f_at_zero=1.0e9, gain_ppm=300.0):
    return 1 / (f_at_zero * (1 + gain_ppm / 1e6) ** -np.asarray(codes, dtype=float))


def test_preset_offset_known_answer():
    codes = np.array([26, 27, 26, 28, 27, 26, 27, 28, 27])
    # ring at 1 GHz at code 27, preset at 26.5 leaves it 150 ppm fast
    periods = ring_periods(codes - 27)
    assert lock.preset_offset(codes, periods, 26.5, 1.0e9) == pytest.approx(150.0, abs=1.0)
    assert lock.preset_offset(codes, periods, 27.5, 1.0e9) == pytest.approx(-150.0, abs=1.0)


def test_preset_offset_one_code_takes_the_mean():
    periods = np.full(5, 1 / 1.0002e9)
    assert lock.preset_offset([27] * 5, periods, 27.0, 1.0e9) == pytest.approx(200.0, abs=0.1)


def test_preset_offset_one_code_carried_to_the_preset():
    # 200 ppm fast at code 27, and the ring slows by 350 ppm a unit
    periods = np.full(5, 1 / 1.0002e9)
    gain = math.log1p(-350e-6)
    offset = lock.preset_offset([27] * 5, periods, 27.5, 1.0e9, open_gain=gain)
    assert offset == pytest.approx(1e6 * (1.0002 * math.exp(0.5 * gain) - 1), abs=0.01)
    assert offset == pytest.approx(25.0, abs=0.1)


def test_preset_offset_narrow_spread_takes_the_open_slope():
    # 250 ppm fast at code 25 and 350 ppm a unit, the first period 0.07 unit up and 40 ppm slow
    # by noise, as at ss: a fitted slope would carry that noise 0.64 unit to the preset
    gain = math.log1p(-350e-6)
    codes = np.array([25.07] + [25.0] * 9)
    frequencies = 1.00025e9 * np.exp(gain * (codes - 25))
    frequencies[0] *= 1 - 40e-6
    wanted = 1e6 * (1.00025 * math.exp(0.64 * gain) - 1) - 4.0
    for order in (slice(None), slice(None, None, -1)):
        offset = lock.preset_offset(codes[order], 1 / frequencies[order], 25.64, 1.0e9, open_gain=gain)
        assert offset == pytest.approx(wanted, abs=0.5)
    fitted = lock.preset_offset(codes, 1 / frequencies, 25.64, 1.0e9)
    assert abs(fitted - wanted) > 100
    # From half a unit up the run's own slope is fitted
    wide = np.array([25.5] + [25.0] * 9)
    periods = 1 / (1.00025e9 * np.exp(2 * gain * (wide - 25)))
    assert lock.preset_offset(wide, periods, 25.0, 1.0e9, open_gain=gain) == pytest.approx(250.0, abs=0.1)


def test_ring_periods_of_an_alternating_ring():
    # 1000.7 and 998.6 ps in turn, 20 cycles a divided period, two codes with a known offset
    ratio = 20
    pair = np.array([1000.7e-12, 998.6e-12])
    codes = np.array([26, 27, 26, 26, 27, 27, 26, 27, 26])
    scale = (1 + 350e-6) ** (codes - 26.5)
    intervals = np.concatenate([np.tile(pair, ratio // 2) * factor for factor in scale])
    clk = np.concatenate(([0.0], np.cumsum(intervals)))
    divided = clk[::ratio]
    wanted = 1e6 * (1e-9 / pair.mean() - 1)

    periods = lock.ring_periods(divided, ratio)
    assert periods == pytest.approx(pair.mean() * scale, rel=1e-12)
    assert lock.preset_offset(codes, periods, 26.5, 1.0e9) == pytest.approx(wanted, abs=0.01)

    # The mean of the intervals between the first and last ring edge of a divided period
    # leaves one 1000.7 ps interval unpaired and reads 55 ppm low
    inside = [clk[(clk >= start) & (clk < end)] for start, end in zip(divided[:-1], divided[1:])]
    edge_means = np.array([(edges[-1] - edges[0]) / (edges.size - 1) for edges in inside])
    biased = lock.preset_offset(codes, edge_means, 26.5, 1.0e9)
    assert biased - wanted == pytest.approx(-55.3, abs=1.0)


def test_ring_periods_reject_garbled_edges():
    with pytest.raises(ValueError):
        lock.ring_periods([0.0, 20e-9, 19e-9], 20)
    with pytest.raises(ValueError):
        lock.ring_periods([0.0], 20)
    with pytest.raises(ValueError):
        lock.ring_periods([0.0, 20e-9], 0)


def test_preset_offset_rejects_a_preset_off_the_run():
    with pytest.raises(ValueError, match="outside the applied codes"):
        lock.preset_offset([26, 27], ring_periods([0, 1]), 30.0, 1.0e9)
    with pytest.raises(ValueError):
        lock.preset_offset([26, 27, 28], ring_periods([0, 1]), 27.0, 1.0e9)


def test_high_cycles_rounds_the_duty():
    assert lock.high_cycles(0.68, 22) == 15
    assert lock.high_cycles(0.5, 20) == 10
    assert lock.high_cycles(0.3, 20) == 6


def test_high_cycles_rejects_a_duty_off_range():
    for bad in (0.0, 1.0, -0.2, 1.5):
        with pytest.raises(ValueError):
            lock.high_cycles(bad, 20)


# bench helpers

def load_bench():
    import importlib.util
    path = Path(__file__).resolve().parents[1] / "benches" / "lock.py"
    spec = importlib.util.spec_from_file_location("lock_bench", path)
    module = importlib.util.module_from_spec(spec)
    # dataclasses look their module up while the class is built
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def source_levels(text, k):
    line = next(line for line in text.splitlines() if line.startswith(f"vfine_{k} "))
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(values[0::2], values[1::2]))


def test_fine_sources_step_each_line_to_its_window_code():
    bench = load_bench()
    text = bench.fine_sources([(24, 0.0), (26, 32e-9), (30, 59e-9)], 1.8)
    assert source_levels(text, 23) == [(0.0, 1.8)]
    assert source_levels(text, 24) == [(0.0, 0.0), (32e-9, 0.0), (32.1e-9, 1.8)]
    assert source_levels(text, 27) == [(0.0, 0.0), (59e-9, 0.0), (59.1e-9, 1.8)]
    assert source_levels(text, 30) == [(0.0, 0.0)]
    # a lower code later turns units off again
    text = bench.fine_sources([(24, 0.0), (20, 32e-9)], 1.8)
    assert source_levels(text, 21) == [(0.0, 1.8), (32e-9, 1.8), (32.1e-9, 0.0)]


def test_count_plan_brackets_the_estimate_and_keeps_the_dither_alone():
    bench = load_bench()
    # fine 24 counted 1000 ppm slow: about 2.8 units down at 360 ppm a unit
    plan = bench.count_plan({"f24": 0.999e9})
    assert plan["codes"] == (24, 18, 25)
    assert plan["lone"] == (14, 29)
    # counted fast: the bracket lies above 24
    plan = bench.count_plan({"f24": 1.001e9})
    assert plan["codes"] == (24, 23, 30)
    assert plan["lone"] == (19, 34)


def test_loop_nets_merge_only_units_out_of_reach():
    bench = load_bench()
    nets = bench.loop_nets(20, 34)
    assert nets["fine_19"] == "fine_on" and nets["fine_34"] == "fine_off"
    assert "fine_20" not in nets and "fine_33" not in nets
    assert nets["drift_row_3"] == nets["drift_row_0"] and "drift_strobe" not in nets


def test_band_alters_set_the_binary_lines():
    bench = load_bench()
    lines = bench.band_alters(1.8, "trial").splitlines()
    trial = 165
    levels = []
    for line in lines[0::2]:
        expression = line.split("=", 1)[1].replace("trial", str(trial)).replace("floor", "math.floor")
        levels.append(eval(expression))
    assert levels == [1.8 * ((trial >> k) & 1) for k in range(8)]


HANDOVER_DECK = """fine handover
vlow low 0 dc 0
vhigh high 0 dc 1.8
alevels [{inputs}] [{digital}] levels_in
.model levels_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p
{models}
{handover}
{loads}
.control
set num_threads=1
tran 10p 10n
{checks}
.endc
.end
"""


def test_fine_handover_holds_code_24_until_the_logic_takes_over(tmp_path):
    bench = load_bench()
    # the logic puts out the even lines low and the odd lines high
    checks = []
    for k in range(48):
        for name, when in (("before", "4n"), ("after", "9n")):
            checks.append(f"meas tran {name}_{k} find v(port_fine_{k}) at={when}")
            checks.append(f'echo "RESULT {name}_{k} $&{name}_{k}"')
    deck = HANDOVER_DECK.format(
        inputs=" ".join("high" if k % 2 else "low" for k in range(48)),
        digital=" ".join(f"l_fine_{k}" for k in range(48)),
        models=bench.hold_models(1.8),
        handover=bench.fine_handover(5e-9, 1.8),
        loads="\n".join(f"cport_{k} port_fine_{k} 0 10f" for k in range(48)),
        checks="\n".join(checks),
    )
    results = spice.run(deck, "handover", tmp_path)
    for k in range(48):
        assert results[f"before_{k}"] == pytest.approx(1.8 if k < 24 else 0.0, abs=1e-3), k
        assert results[f"after_{k}"] == pytest.approx(1.8 if k % 2 else 0.0, abs=1e-3), k
    assert all(line.endswith("1k") for line in deck.splitlines() if line.startswith("rfine_"))


# Band search on a ring of XSPICE parts that runs 0.6 GHz at the first trial (band 128), as the
# ring at ss does, and 1.0 GHz near band 62
SEARCH_DECK = """band search
{sources}
bcontrol control 0 v = {control}
acontrol control dcontrol ring_bits
.model ring_bits adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
aosc control ring_digital ring_osc
.model ring_osc d_osc cntl_array=[0 64 128 255] freq_array=[1.6e9 0.98e9 0.6e9 0.45e9] init_phase=0 rise_delay=1p fall_delay=1p
aclk [ring_digital] [xtop.clk] clk_out
.model clk_out dac_bridge out_low=0 out_high=1.8 t_rise=20p t_fall=20p
rclk xtop.clk 0 1meg
.control
set num_threads=1
{analysis}
.endc
.end
"""


def test_band_search_counts_a_slow_first_trial(tmp_path):
    bench = load_bench()
    analysis, pauses, bound = bench.search_analysis(type("Corner", (), {"vdd": 1.8})())
    control = " + ".join(f"v(band_{k}) * {(1 << k) / 1.8:.9g}" for k in range(8))
    deck = SEARCH_DECK.format(
        sources=bench.band_sources(1.8, 128) + "\n" + "\n".join(f"cband_{k} band_{k} 0 1f" for k in range(8)),
        control=control, analysis=analysis,
    ).replace("acontrol control dcontrol ring_bits\n.model ring_bits adc_bridge in_low=0 in_high=0 "
              "rise_delay=1p fall_delay=1p\n", "")
    results = spice.run(deck, "search", tmp_path, pauses=pauses)
    def ring(band):
        return np.interp(band, [0, 64, 128, 255], [1.6e9, 0.98e9, 0.6e9, 0.45e9])

    # 1.0 GHz falls at band 61.9, between 61 (1.0094 GHz) and 62 (0.9997 GHz)
    assert results["band"] == 62
    assert results["trial_0"] == 128
    assert results["search_0"] == pytest.approx(ring(128), rel=1e-3)
    assert results["f24"] == pytest.approx(ring(62), rel=1e-3)
    assert pauses == 19 and bound > 250e-9


PAUSED_DECK = """paused transient
v1 a 0 dc 0
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
stop when time > 10n
tran 10p 30n
alter v1 dc = 1
delete all
stop when time > 20n
resume
delete all
resume
meas tran settled find v(b) at=19n
echo "RESULT settled $&settled"
.endc
.end
"""


def test_run_counts_the_stops(tmp_path):
    results = spice.run(PAUSED_DECK, "paused", tmp_path, pauses=2)
    assert results["settled"] == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(spice.SpiceError, match="not the deck's 3 stops"):
        spice.run(PAUSED_DECK, "paused", tmp_path, pauses=3)
    with pytest.raises(spice.SpiceError):
        spice.run(PAUSED_DECK.replace("find v(b) at=19n", "find v(b) at=99n"), "paused", tmp_path, pauses=2)
    with pytest.raises(spice.SpiceError):
        spice.run(PAUSED_DECK, "paused", tmp_path)


def test_held_means_known_answer():
    # code 25 until 2 ns, then 26; periods of 20 ns from 0 and from 20 ns
    means = lock.held_means([0.0, 2e-9, 30e-9], [25, 26, 27], [0.0, 20e-9, 40e-9])
    assert means[0] == pytest.approx(25.9)
    assert means[1] == pytest.approx(26.5)
    with pytest.raises(ValueError):
        lock.held_means([1e-9, 2e-9], [25, 26], [0.0, 20e-9])
    with pytest.raises(ValueError):
        lock.held_means([0.0, 2e-9], [25, 26], [20e-9, 10e-9])


def test_counted_codes_weights_the_code_before_a_change():
    bench = load_bench()
    vdd = 1.8
    t = np.linspace(0.0, 60e-9, 6001)
    clk_level = vdd * (np.sin(2 * np.pi * 1e9 * t) > 0)
    code = np.where(t < 22e-9, 25, 26)
    columns = {bit: vdd * ((code >> (5 - k)) & 1) for k, bit in enumerate(bench.CODE_BITS)}
    columns["v(xtop.clk)"] = clk_level
    clk = np.arange(0.0, 60e-9, 1e-9)
    # divided edges 0.2 ns after the ring clock edges that made them
    divided = np.array([0.2e-9, 20.2e-9, 40.2e-9])
    weighted = bench.counted_codes(t, columns, clk, divided, vdd)
    assert weighted == pytest.approx([25.0, 25.9], abs=1e-3)
    with pytest.raises(bench.SpiceError):
        bench.counted_codes(t, columns, clk, np.array([-1e-9, 20.2e-9]), vdd)



# The logic's start in each deck, co-simulated alone with the deck's own reference, reset and writes

VDD = 1.8
ROOT = Path(__file__).resolve().parents[1]
T_REF = 20e-9


@pytest.fixture(scope="module")
def logic_library(tmp_path_factory):
    import shutil

    from txpll import cosim

    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so this check can't run")
    return cosim.build_library(ROOT / "rtl", tmp_path_factory.mktemp("lock_logic"))


LOGIC_DECK = """lock bench logic alone
.param vdd={vdd}
{sources}
vpd pd_early 0 {early}
vdiv div_clk 0 0
{logic}
.control
set num_threads=1
tran 20p {stop:.6e} 0 100p
{checks}
wrdata wave.txt {saved}
.endc
.end
"""


def run_logic(tmp_path, library, name, sources, schedule, stop, checks, saved, early=0, band=True):
    from txpll import cosim

    bridged = ((cosim.bus("band", 8) if band else []) + cosim.bus("code", 6) + cosim.bus("y", 22) + cosim.bus("reg_rdata", 16)
               + ["loop_closed", "decision", "drift_strobe"])
    deck = LOGIC_DECK.format(
        vdd=VDD, sources=sources, early=early * VDD, stop=stop, saved=" ".join(f"v({node})" for node in saved),
        logic=cosim.logic_block(library, VDD, "ref_clk", "rst_n", "pd_early", "div_clk", schedule, bridged),
        checks="\n".join(cosim.read_word(word, nodes, when, VDD) for word, nodes, when in checks),
    )
    results = spice.run(deck, name, tmp_path)
    data = np.loadtxt(tmp_path / name / "wave.txt", ndmin=2)
    return results, data[:, 0], {node: data[:, 2 * k + 1] for k, node in enumerate(saved)}


def template_sources(name, **fields):
    """The deck template's reference and reset, the reference taken straight to ref_clk."""
    lines = []
    for line in (ROOT / "benches" / "lock" / name).read_text().splitlines():
        if line.startswith(("vref ", "vrst ")):
            for key, value in fields.items():
                line = line.replace(f"@{key}@", value)
            lines.append(line.replace("ref_pin", "ref_clk"))
    assert len(lines) == 2, f"{name} has no vref and vrst lines"
    return "\n".join(lines)


def word_checks(when):
    from txpll import cosim

    return [("band", cosim.bus("band", 8), when), ("code", cosim.bus("code", 6), when),
            ("y_units", cosim.bus("y", 22)[:6], when), ("y_fraction", cosim.bus("y", 22)[6:], when),
            ("status", cosim.bus("reg_rdata", 16), when), ("closed", ["loop_closed"], when),
            ("decision", ["decision"], when)]


def words_at(tmp_path, library, name, sources, schedule, stop, moments, saved=("ref_clk",), early=0):
    checks = [(f"{word}_{label}", nodes, when) for label, when in moments.items()
              for word, nodes, _ in word_checks(when)]
    results, t, columns = run_logic(tmp_path, library, name, sources, schedule, stop, checks, list(saved), early)
    words = {}
    for label in moments:
        word = {key: int(results[f"{key}_{label}"]) for key, _, _ in word_checks(0.0)}
        word["y"] = (word.pop("y_units") << 16) + word.pop("y_fraction")
        word["state"] = (word.pop("status") >> 8) & 15
        words[label] = word
    return words, t, columns


MANUAL_STATE = 12


CLOSED_CASES = [(0, 25.7575), (1, 25.7575), (0, 23.1234), (1, 24.0)]


@pytest.mark.parametrize("early, preset_units", CLOSED_CASES)
def test_closed_deck_starts_as_a_loop_closed_from_reset(tmp_path, logic_library, early, preset_units):
    from txpll import cosim
    from txpll.model import fixed

    bench = load_bench()
    band, kp, preset = 79, 0x1DC7, lock.fixed_point(preset_units)
    first = 29.15e-9
    cycles = 6
    handover = first - bench.HANDOVER_LEAD
    reference, reset, schedule = bench.start_sources(VDD, band, kp, preset, first, cycles, handover=handover)

    # Writes after the quick pulses, with the preset's fraction written last, seven pulses after
    # the control write and all over before the fine lines go over to the logic
    assert schedule.writes[:4] == cosim.manual_start(band, kp, preset, ratio=20)[:4]
    assert schedule.writes[-2][0] == cosim.CONTROL and schedule.writes[-1] == (cosim.MANUAL_INTEGRAL_LOW,
                                                                                preset & 0xFFFF)
    assert schedule.start > bench.QUICK_EDGES[-1] + 0.3e-9
    assert schedule.pulses - 1 - (schedule.control_pulse - 1) == 7
    assert schedule.end < handover

    sources = f"vref ref_clk 0 pwl({reference})\nvrst rst_n 0 pwl({reset})"
    moments = {"counts": bench.OPEN_SETTLE - 2e-9, "handover": handover}
    moments.update({f"edge{k}": first + k * T_REF + 5e-9 for k in range(cycles)})
    words, _, _ = words_at(tmp_path, logic_library, "closed", sources, schedule, first + cycles * T_REF, moments,
                           early=early)

    # Band in place before the open counts start, loop closed in manual mode at the handover,
    # with the preset and the detector's decision held
    assert words["counts"]["band"] == band
    assert words["handover"]["closed"] == 1 and words["handover"]["state"] == MANUAL_STATE
    assert words["handover"]["y"] == preset
    assert words["handover"]["decision"] == early

    # From the first regular edge the codes are those of the filter and modulator started from
    # the preset with no residue, the first applying the decision held, four Kp in acquisition gear
    assert words["edge0"]["y"] == preset + (4 * kp if early else -4 * kp)
    state = fixed.LoopState(integral=preset)
    for k in range(cycles):
        state.step(bool(early), kp, False, True, False)
        assert words[f"edge{k}"]["code"] == state.code, f"edge {k}"


def test_start_up_deck_finishes_the_drift_writes(tmp_path, logic_library):
    bench = load_bench()
    stop = 30e-9 + bench.START_UP_CYCLES * T_REF
    sources = template_sources("start.sp")
    checks = [("state", bench.state_bits(), stop - 1e-9), ("state_early", bench.state_bits(), stop - 3 * T_REF)]
    results, t, columns = run_logic(tmp_path, logic_library, "start", sources, bench.start_up_schedule(), stop,
                                    checks, ["drift_strobe"])
    strobes = np.count_nonzero((columns["drift_strobe"][1:] > VDD / 2) & (columns["drift_strobe"][:-1] <= VDD / 2))
    assert strobes == 32
    # two cycles of margin on the band search
    assert results["state"] == bench.BAND_SEARCH and results["state_early"] == bench.BAND_SEARCH


@pytest.mark.parametrize("early", [0, 1])
def test_settling_deck_closes_on_its_first_reference_edge(tmp_path, logic_library, early):
    bench = load_bench()
    kp = 0x1DBC
    preset = lock.fixed_point(bench.PRESET_CODE)
    schedule = bench.settle_schedule(79, kp)
    sources = template_sources("settle.sp", ref_delay=f"{bench.SETTLE_REF:.6e}")
    moments = {"before": bench.SETTLE_REF - 1e-9, "first": bench.SETTLE_REF + 5e-9,
               "second": bench.SETTLE_REF + T_REF + 5e-9}
    words, _, _ = words_at(tmp_path, logic_library, "settle", sources, schedule, bench.SETTLE_REF + 2 * T_REF,
                           moments, early=early)
    assert words["before"]["closed"] == 0 and words["before"]["y"] == preset
    assert words["first"]["closed"] == 1 and words["first"]["y"] == preset
    assert words["first"]["band"] == 79
    assert words["second"]["y"] == preset + (4 * kp if early else -4 * kp)


def held_band_run(tmp_path, library, name, held, written):
    """A deck's start with its band lines held at `held` while the writes set `written`."""
    from txpll import cosim

    bench = load_bench()
    first = 29.15e-9
    reference, reset, schedule = bench.start_sources(VDD, written, 0x1DC7, lock.fixed_point(25.7575), first, 2,
                                                     handover=first - bench.HANDOVER_LEAD)
    sources = "\n".join([f"vref ref_clk 0 pwl({reference})", f"vrst rst_n 0 pwl({reset})",
                         bench.hold_models(VDD), bench.band_hold(held, VDD)]
                        + [f"cband_{k} band_{k} 0 10f" for k in range(8)])
    moments = {"writing": 1.5e-9, "written": 5e-9, "released": bench.BAND_RELEASE + 2e-9}
    checks = [(f"lines_{label}", cosim.bus("band", 8), when) for label, when in moments.items()]
    checks += [(f"logic_{label}", bench.LOGIC_BAND, when) for label, when in moments.items()]
    checks.append(("logic_band", bench.LOGIC_BAND, bench.BAND_READ))
    results, _, _ = run_logic(tmp_path, library, name, sources, schedule, first, checks, ["ref_clk"], band=False)
    return bench, {key: int(value) for key, value in results.items() if key != "points"}


def test_band_lines_hold_the_run_band_until_the_logic_puts_it_out(tmp_path, logic_library):
    # Band 79 differs from the reset band 0x80 in every bit
    bench, results = held_band_run(tmp_path, logic_library, "held", 79, 79)
    assert results["logic_writing"] == 0x80
    assert results["logic_written"] == 79 and results["logic_band"] == 79
    assert results["lines_writing"] == 79
    assert results["lines_written"] == 79
    assert results["lines_released"] == 79
    bench.check_held_band(results, 79, "held")


def test_band_lines_let_go_onto_another_band_fail_the_deck(tmp_path, logic_library):
    bench, results = held_band_run(tmp_path, logic_library, "other", 79, 80)
    assert results["lines_written"] == 79
    assert results["lines_released"] == 80
    with pytest.raises(bench.SpiceError, match="band 80"):
        bench.check_held_band(results, 79, "other")
    results.pop("logic_band")
    with pytest.raises(bench.SpiceError, match="read back"):
        bench.check_held_band(results, 79, "other")
