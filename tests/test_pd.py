import math
from pathlib import Path

import pytest

from txpll import pd
from txpll.pd import PdError, Trial
from txpll.spice import _parse_results

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def trial(skew, offset, balance, vdd=VDD):
    """A clean trial of a detector whose balance point is at source skew `balance`."""
    early = skew < balance
    low, high = 0.0, vdd
    return Trial(skew=skew, pin=skew + offset,
                 outa=low if early else high, outb=high if early else low,
                 early=high if early else low)


def bisect(balance, offset=0.0, span=200e-12, steps=16):
    low, high = -span, span
    trials = [trial(low, offset, balance), trial(high, offset, balance)]
    for _ in range(steps - 2):
        middle = (low + high) / 2
        trials.append(trial(middle, offset, balance))
        if middle < balance:
            low = middle
        else:
            high = middle
    return trials


def as_results(trials):
    results = {}
    for index, item in enumerate(trials):
        for field in pd.STEP_FIELDS:
            results[f"step{index}_{field}"] = getattr(item, field)
    return results


# bisection

def test_balance_known_answer():
    # source balance at +3.7 ps and a pin offset of +1.3 ps put the answer at +5.0 ps
    value = pd.balance_skew(bisect(3.7e-12, 1.3e-12), VDD)
    assert value == pytest.approx(5.0e-12, abs=0.05e-12)


def test_balance_negative_answer():
    value = pd.balance_skew(bisect(-6.1e-12, -0.4e-12), VDD)
    assert value == pytest.approx(-6.5e-12, abs=0.05e-12)


def test_balance_swapped_decision_fails():
    # a detector that says early when div is late fails at the low end
    trials = [Trial(t.skew, t.pin, t.outb, t.outa, VDD - t.early) for t in bisect(2e-12)]
    with pytest.raises(PdError, match="low end"):
        pd.balance_skew(trials, VDD)


def test_balance_outside_range_fails():
    with pytest.raises(PdError, match="high end"):
        pd.balance_skew(bisect(300e-12), VDD)


def test_balance_end_trials_in_wrong_order_fail():
    trials = bisect(1e-12)
    trials[0], trials[1] = trials[1], trials[0]
    with pytest.raises(PdError, match="first trial"):
        pd.balance_skew(trials, VDD)


def test_balance_too_few_steps_fails():
    with pytest.raises(PdError, match="wider than"):
        pd.balance_skew(bisect(1e-12, steps=8), VDD)


def test_balance_trial_outside_bracket_fails():
    trials = bisect(1e-12)
    trials[5] = trial(150e-12, 0.0, 1e-12)
    with pytest.raises(PdError, match="outside the bracket"):
        pd.balance_skew(trials, VDD)


def test_unsplit_latch_fails():
    trials = bisect(1e-12)
    trials[4] = Trial(trials[4].skew, trials[4].pin, 0.9, 1.8, 1.8)
    with pytest.raises(PdError, match="not a logic level"):
        pd.balance_skew(trials, VDD)


def test_both_outputs_low_fails():
    trials = bisect(1e-12)
    trials[4] = Trial(trials[4].skew, trials[4].pin, 0.0, 0.0, 1.8)
    with pytest.raises(PdError, match="did not split"):
        pd.balance_skew(trials, VDD)


def test_early_disagreeing_with_latch_fails():
    item = trial(-10e-12, 0.0, 0.0)
    wrong = Trial(item.skew, item.pin, item.outa, item.outb, 0.0)
    assert pd.decided_early(item, VDD)
    with pytest.raises(PdError, match="disagrees"):
        pd.decided_early(wrong, VDD)


def test_trials_round_trip():
    trials = bisect(2e-12)
    assert pd.trials_from(as_results(trials)) == trials


def test_missing_trial_fails():
    results = as_results(bisect(2e-12))
    for field in pd.STEP_FIELDS:
        del results[f"step3_{field}"]
    with pytest.raises(PdError, match=r"\[3\] are missing"):
        pd.trials_from(results)


def test_missing_field_fails():
    results = as_results(bisect(2e-12))
    del results["step5_outb"]
    with pytest.raises(PdError, match="step5_outb"):
        pd.trials_from(results)


def test_garbled_value_fails():
    results = as_results(bisect(2e-12))
    results["step2_pin"] = math.nan
    with pytest.raises(PdError, match="step2_pin"):
        pd.trials_from(results)


def test_no_trials_fails():
    with pytest.raises(PdError, match="no bisection trial"):
        pd.trials_from({"zero0_clk1": 1e-9})


def test_bad_supply_fails():
    with pytest.raises(PdError, match="supply"):
        pd.balance_skew(bisect(1e-12), 0)


# zero-skew runs

def zero_results(early=True, kick=(0.4e-15, 0.1e-15), peak=(900e-6, 950e-6),
                 charge=(220e-15, 210e-15), delay=250e-12):
    results = {}
    for index, preset in enumerate((0.0, VDD)):
        final = VDD if early else 0.0
        results.update({
            f"zero{index}_clk1": 4.45e-9,
            f"zero{index}_clk2": 24.45e-9,
            f"zero{index}_div2": 24.45e-9,
            f"zero{index}_early1": preset,
            f"zero{index}_early2": final,
            f"zero{index}_early_fast": final,
            f"zero{index}_kick_start": 1e-18,
            f"zero{index}_kick_max": 1e-18 + kick[index],
            f"zero{index}_kick_min": 1e-18 - kick[index] / 2,
            f"zero{index}_idd_peak": peak[index],
            f"zero{index}_idd_charge": charge[index],
        })
    moved = 0 if early else 1
    results[f"zero{moved}_decided"] = 24.45e-9 + delay
    return results


def test_zero_skew_known_answer_early():
    zero = pd.zero_skew(zero_results(early=True, delay=250e-12), VDD)
    assert zero.early
    assert zero.decision == pytest.approx(250e-12, rel=1e-6)
    assert zero.kickback == pytest.approx(0.4e-15, rel=1e-6)
    assert zero.supply_peak == pytest.approx(950e-6)
    assert zero.supply_charge == pytest.approx(220e-15)


def test_zero_skew_known_answer_late():
    zero = pd.zero_skew(zero_results(early=False, delay=310e-12), VDD)
    assert not zero.early
    assert zero.decision == pytest.approx(310e-12, rel=1e-6)


def test_zero_skew_worst_in_both_orders():
    first = pd.zero_skew(zero_results(kick=(0.4e-15, 0.1e-15), peak=(900e-6, 950e-6),
                                      charge=(220e-15, 210e-15)), VDD)
    second = pd.zero_skew(zero_results(kick=(0.1e-15, 0.4e-15), peak=(950e-6, 900e-6),
                                       charge=(210e-15, 220e-15)), VDD)
    for zero in (first, second):
        assert zero.kickback == pytest.approx(0.4e-15, rel=1e-6)
        assert zero.supply_peak == pytest.approx(950e-6)
        assert zero.supply_charge == pytest.approx(220e-15)


def test_zero_skew_negative_excursion_counts():
    results = zero_results(kick=(0.1e-15, 0.1e-15))
    results["zero1_kick_min"] = results["zero1_kick_start"] - 0.7e-15
    assert pd.zero_skew(results, VDD).kickback == pytest.approx(0.7e-15, rel=1e-6)


def test_zero_skew_history_dependence_fails():
    results = zero_results(early=True)
    results["zero1_early2"] = 0.0
    with pytest.raises(PdError, match="previous one"):
        pd.zero_skew(results, VDD)


def test_zero_skew_bad_preset_fails():
    results = zero_results()
    results["zero1_early1"] = 0.0
    with pytest.raises(PdError, match="preset"):
        pd.zero_skew(results, VDD)


def test_zero_skew_slow_decision_fails():
    results = zero_results(early=True)
    results["zero0_early_fast"] = 0.0
    with pytest.raises(PdError, match="settled"):
        pd.zero_skew(results, VDD)


def test_zero_skew_wrong_run_timed_fails():
    results = zero_results(early=True)
    results["zero1_decided"] = results.pop("zero0_decided")
    with pytest.raises(PdError, match="expected only zero-skew run 0"):
        pd.zero_skew(results, VDD)


def test_zero_skew_edge_before_clock_fails():
    results = zero_results(delay=-20e-12)
    with pytest.raises(PdError, match="before it"):
        pd.zero_skew(results, VDD)


def test_zero_skew_missing_value_fails():
    results = zero_results()
    del results["zero1_idd_peak"]
    with pytest.raises(PdError, match="zero1_idd_peak"):
        pd.zero_skew(results, VDD)


def test_zero_skew_mid_rail_fails():
    results = zero_results()
    results["zero0_early2"] = 0.8
    with pytest.raises(PdError, match="not a logic level"):
        pd.zero_skew(results, VDD)


# a whole log of the bench at tt, schematic, no mismatch

def test_recorded_log():
    results = _parse_results((CASES / "pd_tt.log").read_text())
    balance = pd.balance_skew(pd.trials_from(results), VDD)
    zero = pd.zero_skew(results, VDD)
    expected = dict(line.split(" = ") for line in (CASES / "pd_tt.figures").read_text().splitlines())
    assert balance * 1e12 == pytest.approx(float(expected["static_error_ps"]), abs=1e-3)
    assert zero.decision * 1e12 == pytest.approx(float(expected["decision_ps"]), abs=0.1)
    assert zero.supply_peak * 1e6 == pytest.approx(float(expected["supply_pulse_ua"]), rel=1e-4)


# the bench's deck

def load_bench():
    import importlib.util
    path = Path(__file__).parent.parent / "benches" / "pd.py"
    specification = importlib.util.spec_from_file_location("pd_bench", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def bench_corner(tmp_path, cells=("bbpd", "ref_buf", "mmd_retime")):
    from txpll.spice import Corner
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in cells))
    return Corner(name="tt", process="tt", vdd=VDD, temp=27, seed=None, header=header,
                  netlist=netlist, run_dir=tmp_path / "run", root=Path.cwd())


def test_bench_deck_loads_the_detector_as_the_analog_top(tmp_path):
    text = load_bench().deck(bench_corner(tmp_path), pd.ZERO_PASSES)
    for line in ("cw_ref_clk clk vss 10f", "cw_div_clk div_drv vss 8f", "cw_pd_early early vss 2f"):
        assert line in text
    for cell in ("clkbuf_4", "clkbuf_1", "buf_1"):
        assert f"sky130_fd_sc_hd__{cell}\n" in text
    assert (tmp_path / "run" / "logic_cells.spice").is_file()


def test_bench_deck_zero_skew_runs(tmp_path):
    bench = load_bench()
    assert "while pass < 2\n" in bench.deck(bench_corner(tmp_path), pd.ZERO_PASSES)
    assert "while pass < 0\n" in bench.deck(bench_corner(tmp_path), 0)


def test_bench_deck_without_the_divider_flop_fails(tmp_path):
    with pytest.raises(Exception, match="mmd_retime"):
        load_bench().deck(bench_corner(tmp_path, ("bbpd", "ref_buf")), pd.ZERO_PASSES)
