"""Drift write and hand-off checkers on hand-written tb_drift and tb_logic logs."""

from pathlib import Path

import pytest

from txpll.rtlcheck import (LogError, drift_violations, handoff_violations, parse_drift_log,
                            parse_logic_log, reference_period, split_by_reset, strobe_pulses)

CASES = Path(__file__).resolve().parent / "cases"


def read_case(name):
    return (CASES / f"drift_{name}.log").read_text()


def violations_of(text):
    return drift_violations(parse_drift_log(text))


def test_clean_sequence():
    log = parse_drift_log(read_case("clean"))
    assert reference_period(log) == 20.0
    assert len(log.rises) == 70
    assert [(len(events), cut) for events, cut in split_by_reset(log.events)] == [(99, False)]
    pulses = strobe_pulses(log.events)
    assert len(pulses) == 32
    assert pulses[0] == (90.0, 100.0) and pulses[-1] == (1330.0, 1340.0)
    assert drift_violations(log) == []


def test_reset_inside_a_pulse_is_allowed():
    log = parse_drift_log(read_case("reset_cut"))
    stretches = split_by_reset(log.events)
    assert [cut for _, cut in stretches] == [True, False]
    assert (530.0, 537.0) in strobe_pulses(log.events)
    assert drift_violations(log) == []


# Each planted log differs from the clean one in one spot
PLANTED = {
    "written_twice": (1370.0, "write", "cell 31 written again"),
    "not_written": (1390.0, "write", "cell 11 never written"),
    "wrong_data": (890.0, "data", "cell 20 written with 1"),
    "not_one_hot": (1370.0, "one-hot", "row 0000 and column 00000000"),
    "change_while_high": (255.0, "timing", "while the strobe was high from 250.000 ns"),
    "change_before_rise": (285.0, "timing", "5.000 ns before the strobe rose"),
    "change_after_fall": (265.0, "timing", "5.000 ns after the strobe fell"),
}


@pytest.mark.parametrize("case", sorted(PLANTED))
def test_planted_hazard_gives_one_violation(case):
    time, kind, detail = PLANTED[case]
    violations = violations_of(read_case(case))
    assert len(violations) == 1, [str(violation) for violation in violations]
    assert violations[0].time == time
    assert violations[0].kind == kind
    assert detail in violations[0].detail


def replace_line(text, old, new):
    lines = text.splitlines()
    assert lines.count(old) == 1, old
    return "\n".join(new if line == old else line for line in lines) + "\n"


def shift_line(text, old, new):
    """Replaces one line and puts the timed lines back in order."""
    lines = replace_line(text, old, new).splitlines()
    timed = [line for line in lines if line[:1].isdigit()]
    others = [line for line in lines if not line[:1].isdigit()]
    timed.sort(key=lambda line: float(line.split()[0]))
    return "\n".join(timed + others) + "\n"


def test_half_cycle_margin_is_exact():
    clean = read_case("clean")

    # Cell 5 moves from 280 ns, between the fall at 260 ns and the rise at 290 ns
    for moved, count in (("280.001", 1), ("279.999", 0), ("270.000", 0), ("269.999", 1)):
        text = shift_line(clean, "280.000 address 0001 00100000 1", f"{moved} address 0001 00100000 1")
        assert len(violations_of(text)) == count, moved


def test_only_a_change_at_the_reset_edge_is_exempt():
    cut = read_case("reset_cut")
    text = shift_line(cut, "537.000 address 0000 00000000 0", "537.001 address 0000 00000000 0")
    violations = violations_of(text)
    assert [(violation.time, violation.kind) for violation in violations] == [(537.001, "timing")]


def test_missing_cells_count_after_a_reset_once_the_loop_closed():
    # The same cut, but after the loop has closed, leaves cells 11 to 31 unwritten
    cut = read_case("reset_cut")
    text = shift_line(cut, "520.000 fall", "520.000 fall\n525.000 closed 1")
    violations = violations_of(text)
    missing = [violation for violation in violations if "never written" in violation.detail]
    assert len(missing) == 21
    assert len(violations) == 22  # the strobe at 530 ns comes after the loop closed


def test_strobe_during_reset_is_a_violation():
    clean = read_case("clean")
    text = shift_line(clean, "35.000 reset 1", "75.000 reset 1")
    text = shift_line(text, "50.000 rise", "50.000 rise\n50.000 strobe 1")
    text = shift_line(text, "60.000 fall", "60.000 fall\n60.000 strobe 0")
    violations = violations_of(text)
    assert [(violation.time, violation.kind) for violation in violations] == [(50.0, "write")]


def test_order_of_planted_hazards_does_not_matter():
    # Two hazards in either order give both, sorted by time
    clean = read_case("clean")
    data = shift_line(clean, "880.000 address 0100 00010000 0", "880.000 address 0100 00010000 1")
    early = shift_line(data, "280.000 address 0001 00100000 1", "285.000 address 0001 00100000 1")
    late = shift_line(data, "1320.000 address 1000 10000000 0", "1325.000 address 1000 10000000 0")
    assert [(violation.time, violation.kind) for violation in violations_of(early)] == [
        (285.0, "timing"), (890.0, "data")]
    assert [(violation.time, violation.kind) for violation in violations_of(late)] == [
        (890.0, "data"), (1325.0, "timing")]


# Logs that must not be read

def test_garbled_case_raises():
    with pytest.raises(LogError, match="8 binary digits"):
        parse_drift_log(read_case("garbled"))


def test_truncated_case_raises():
    with pytest.raises(LogError, match="truncated"):
        parse_drift_log(read_case("truncated"))


@pytest.mark.parametrize("old, new, message", [
    ("530.000 strobe 1", "530.000 strobe x", "garbled"),
    ("530.000 strobe 1", "530.000 strobf 1", "unknown event"),
    ("530.000 strobe 1", "530.000", "garbled"),
    ("530.000 strobe 1", "530.000 strobe 1 0", "garbled"),
    ("520.000 address 0010 00001000 1", "520.000 address 0010 0000x000 1", "binary digits"),
    ("520.000 address 0010 00001000 1", "520.000 address 0010 00001000", "garbled"),
    ("530.000 strobe 1", "503.000 strobe 1", "backwards"),
    ("530.000 rise", "530.000 rise 1", "garbled"),
    ("1390.000 code 25", "1390.000 code -1", "garbled"),
    ("35.000 reset 1", "35.000 reset 0", "never released"),
    ("550.000 rise", "551.000 rise", "evenly spaced"),
])
def test_garbled_line_raises(old, new, message):
    text = replace_line(read_case("clean"), old, new)
    with pytest.raises(LogError, match=message):
        violations_of(text)


@pytest.mark.parametrize("text", ["", "drift test done\n", "10.000 rise\ndrift test done\n"])
def test_empty_log_raises(text):
    with pytest.raises(LogError):
        parse_drift_log(text)


def test_log_cut_inside_a_line_raises():
    clean = read_case("clean")
    with pytest.raises(LogError):
        parse_drift_log(clean[:clean.index("520.000 address") + 12])


def test_non_text_raises():
    with pytest.raises(LogError):
        parse_drift_log(read_case("clean").encode())


# Hand-offs in the closed-loop log of tb_logic

HALF_CYCLE = 10.0


def logic_case():
    return (CASES / "logic_handoff.log").read_text()


def handoffs_of(text):
    return handoff_violations(parse_logic_log(text), HALF_CYCLE)


def test_clean_handoffs():
    log = parse_logic_log(logic_case())
    assert [step.level for step in log.steps] == [17, 16]
    assert log.first("closed", 1) == 410.0
    assert log.states() == [0, 12]
    assert log.model["band"] == {132: 3109.417, 133: 854.958, 134: -1394.434}
    assert log.model["gain"] == 300.2565
    assert log.registers == {19: 16}
    assert handoff_violations(log, HALF_CYCLE) == []


HANDOFF_FAULTS = {
    "integral_15_units": ("1010.000 step 37 21 2359952 1311376 17",
                          "1010.000 step 37 21 2359952 1376912 17", 1010.0, "step", "integral moved by -15.0000"),
    "code_wrong_way": ("2010.000 step 11 27 786400 1834976 16",
                       "2010.000 step 27 11 786400 1834976 16", 2010.0, "step", "fine code moved by -16"),
    "wrong_cell": ("1000.000 address 0100 00000001 1",
                   "1000.000 address 0100 00000010 1", 1010.0, "cell", "cell 17 written with 1 at drift level 17"),
    "wrong_data": ("2000.000 address 0100 00000001 0",
                   "2000.000 address 0100 00000001 1", 2010.0, "cell", "cell 16 written with 1 at drift level 16"),
    "not_one_hot": ("2000.000 address 0100 00000001 0",
                    "2000.000 address 0110 00000001 0", 2010.0, "one-hot", "row 0110"),
    "no_step": ("1010.000 step 37 21 2359952 1311376 17", "", 1010.0, "step", "no step of the fine code"),
    "no_strobe": ("2010.000 strobe 1", "", 2010.0, "step", "step with no strobe"),
}


@pytest.mark.parametrize("case", sorted(HANDOFF_FAULTS))
def test_planted_handoff_fault(case):
    old, new, time, kind, detail = HANDOFF_FAULTS[case]
    violations = handoffs_of(replace_line(logic_case(), old, new))
    assert len(violations) >= 1, case
    assert violations[0].time == time
    assert violations[0].kind == kind
    assert detail in violations[0].detail


def test_handoff_lines_need_half_a_cycle():
    text = logic_case()
    for moved, count in (("1000.001", 1), ("1000.000", 0)):
        changed = shift_line(text, "1000.000 address 0100 00000001 1", f"{moved} address 0100 00000001 1")
        assert len([v for v in handoffs_of(changed) if v.kind == "timing"]) == count, moved
    early_clear = shift_line(text, "1040.000 address 0000 00000000 0", "1029.000 address 0000 00000000 0")
    assert [(v.time, v.kind) for v in handoffs_of(early_clear)] == [(1029.0, "timing")]


def test_handoff_faults_in_either_order():
    integral = HANDOFF_FAULTS["integral_15_units"]
    data = HANDOFF_FAULTS["wrong_data"]
    both = replace_line(replace_line(logic_case(), *integral[:2]), *data[:2])
    assert [(v.time, v.kind) for v in handoffs_of(both)] == [(1010.0, "step"), (2010.0, "cell")]
    code = HANDOFF_FAULTS["code_wrong_way"]
    cell = HANDOFF_FAULTS["wrong_cell"]
    both = replace_line(replace_line(logic_case(), *code[:2]), *cell[:2])
    assert [(v.time, v.kind) for v in handoffs_of(both)] == [(1010.0, "cell"), (2010.0, "step")]


@pytest.mark.parametrize("old, new, message", [
    ("1010.000 step 37 21 2359952 1311376 17", "1010.000 step 37 21 2359952", "garbled"),
    ("1010.000 step 37 21 2359952 1311376 17", "1010.000 step 37 21 2359952 1311376 1x", "garbled"),
    ("1010.000 strobe 1", "1010.000 strobe high", "garbled"),
    ("1010.000 strobe 1", "1010.000 strobes 1", "unknown event"),
    ("410.000 state 12", "410.000 state twelve", "garbled"),
    ("1020.000 strobe 0", "1005.000 strobe 0", "backwards"),
    ("model gain 300.2565", "model gain fast", "garbled"),
    ("model gain 300.2565", "model gain", "garbled"),
    ("register 19 16", "register 19", "garbled"),
    ("1000.000 address 0100 00000001 1", "1000.000 address 0100 0000001 1", "binary digits"),
    ("logic test done", "", "truncated"),
])
def test_garbled_logic_log_raises(old, new, message):
    with pytest.raises(LogError, match=message):
        parse_logic_log(replace_line(logic_case(), old, new))


def test_logic_log_needs_events_and_text():
    with pytest.raises(LogError, match="no events"):
        parse_logic_log("model cells 16\nlogic test done\n")
    with pytest.raises(LogError):
        parse_logic_log(logic_case().encode())
    with pytest.raises(LogError, match="no lock 1"):
        parse_logic_log(logic_case()).first("lock", 1)
