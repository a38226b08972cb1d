"""Logic: Icarus testbenches and a cycle reference."""

import importlib.util
import os
import random
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from txpll.model import calibration, fixed
from txpll.rtlcheck import (FRACTION, drift_violations, handoff_violations, line_timing_violations,
                            parse_drift_log, parse_logic_log, reference_period, split_by_reset,
                            strobe_pulses)

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTBENCHES = ROOT / "tests" / "rtl"
LOGIC_SOURCES = [
    RTL / f"{name}.sv"
    for name in ("reset_sync", "pi_filter", "sigma_delta", "drift_writer", "gray_counter", "freq_counter",
                 "serial_divider", "sequencer", "drift_tracker", "lock_detector", "registers", "kp_adapt",
                 "txpll_logic")
]
LOGIC_BENCH = ROOT / "benches" / "logic.py"

FRAC = 16
PERIOD_NS = 20.0


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not installed, so this check can't run")
    return path


def run_icarus(testbench, workdir, plusargs=(), done_marker=None, sources=LOGIC_SOURCES):
    require("iverilog")
    require("vvp")
    image = workdir / f"{testbench}.vvp"
    sources = [str(path) for path in list(sources) + [TESTBENCHES / f"{testbench}.sv"]]
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", testbench] + sources,
        capture_output=True, text=True)
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"
    run = subprocess.run(["vvp", "-n", str(image)] + list(plusargs),
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, f"vvp failed:\n{run.stdout}{run.stderr}"
    assert "error" not in run.stdout.lower(), run.stdout[-2000:]
    if done_marker is not None:
        assert done_marker in run.stdout, f"{testbench} did not finish"
    return run.stdout


# Filter and modulator after a manual start, against the model's fixed-point loop (tb_loop)

@dataclass(frozen=True)
class LoopConfig:
    kp: int
    integral: int
    track: bool


@dataclass(frozen=True)
class Row:
    rise: int
    decision: int
    ki: int
    track: int
    residue_before: int
    y: int
    integral: int
    code: int
    residue: int
    fine: int

    def words(self):
        return (self.rise, self.decision, self.residue_before, self.y, self.integral, self.code, self.residue)


def parse_loop_log(text):
    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        fields = line.split()
        assert len(fields) == 11, f"garbled row: {line}"
        rows.append(Row(*(int(field) for field in fields[1:10]), int(fields[10], 16)))
    assert rows, "tb_loop printed no rows"
    return rows


def run_loop(tmp_path, config, decisions):
    decision_file = tmp_path / "decisions.mem"
    decision_file.write_text("".join(f"{bit}\n" for bit in decisions))
    plusargs = [f"+decisions={decision_file}", f"+cycles={len(decisions)}",
                f"+kp={config.kp:x}", f"+integral={config.integral:x}"]
    if config.track:
        plusargs.append("+track")
    text = run_icarus("tb_loop", tmp_path, plusargs, done_marker="loop test done")
    return parse_loop_log(text)


def model_rows(config, decisions, first, residue, count, gain_scale=1, sign=1, extra_latency=0):
    """Rows of the closed edges from `first`, from the model started at the preset.

    gain_scale, sign and extra_latency distort the model, to show that the comparison would
    catch such an error in the RTL. The decision of rise R was taken after rise R - 1.
    """
    state = fixed.LoopState(integral=config.integral, residue=residue)
    rows = []
    for rise in range(first, first + count):
        index = rise - 2 - extra_latency
        early = decisions[index] if index >= 0 else 0
        if sign < 0:
            early = 1 - early
        before = state.residue
        state.step(bool(early), config.kp * gain_scale, config.track, integral_on=True, tracker_on=False)
        rows.append((rise, early, before, state.level, state.integral, state.code, state.residue))
    return rows


def check_rows(rows, config, decisions):
    """Closed rows from the closing edge to the last, equal to the model's."""
    first = rows[0].rise
    assert [row.rise for row in rows] == list(range(first, len(decisions) + 1))
    assert all(row.ki == 1 and row.track == config.track for row in rows)
    expected = model_rows(config, decisions, first, rows[0].residue_before, len(rows))
    for got, want in zip(rows, expected):
        assert got.words() == want, f"rise {got.rise}: got {got.words()}, expected {want}"


def random_decisions(seed, count, early_share=0.5):
    generator = random.Random(seed)
    return [int(generator.random() < early_share) for _ in range(count)]


LOOP_CASES = {
    "acquisition": (LoopConfig(kp=0x2E00, integral=0x18_4CCD, track=False), random_decisions(1, 600)),
    "tracking": (LoopConfig(kp=0x3A51, integral=0x11_8000, track=True), random_decisions(2, 600, 0.6)),
    "clamp_high": (LoopConfig(kp=0xFFFF, integral=0x2F_0000, track=False), [1] * 300 + random_decisions(4, 60)),
    "clamp_low": (LoopConfig(kp=0xFFFF, integral=0x01_0000, track=False), [0] * 300 + random_decisions(5, 60)),
}


@pytest.mark.parametrize("case", sorted(LOOP_CASES))
def test_loop_matches_model(tmp_path, case):
    config, decisions = LOOP_CASES[case]
    rows = run_loop(tmp_path, config, decisions)

    # The manual start closes within 20 edges of the release
    assert rows[0].rise < 30
    check_rows(rows, config, decisions)

    # Thermometer follows the code, unit k on when the code exceeds k
    for row in rows:
        assert row.fine == (1 << row.code) - 1, f"rise {row.rise}: fine {row.fine:012x} for code {row.code}"

    # Closed-loop rows really move, so the comparison is not of constants
    assert len({row.code for row in rows}) >= 2


@pytest.mark.parametrize("case", ["acquisition", "tracking"])
def test_model_distortions_are_caught(tmp_path, case):
    config, decisions = LOOP_CASES[case]
    rows = run_loop(tmp_path, config, decisions)
    got = [row.words() for row in rows]
    first, residue = rows[0].rise, rows[0].residue_before
    assert got == model_rows(config, decisions, first, residue, len(rows))
    for distortion in ({"gain_scale": 2}, {"sign": -1}, {"extra_latency": 1}):
        wrong = model_rows(config, decisions, first, residue, len(rows), **distortion)
        assert got != wrong, f"a model with {distortion} also matches"
    halved = LoopConfig(config.kp // 2, config.integral, config.track)
    assert got != model_rows(halved, decisions, first, residue, len(rows))


def test_saturation_never_wraps(tmp_path):
    for case, limit in (("clamp_high", fixed.FULL_SCALE), ("clamp_low", 0)):
        config, decisions = LOOP_CASES[case]
        rows = run_loop(tmp_path, config, decisions)
        pinned = [row for row in rows if 100 <= row.rise < 300]
        assert len(pinned) == 200
        assert all(row.y == limit for row in pinned), case
        assert all(row.code == limit >> FRAC for row in pinned), case


def test_thermometer_mean_equals_y(tmp_path):
    # Kp = 0 holds y at the preset, so the code must average to it. The sum of the codes
    # differs from that of y by the first and last residues and dither words, each under a unit.
    level = 0x11_4CCD
    config = LoopConfig(kp=0, integral=level, track=True)
    rows = run_loop(tmp_path, config, random_decisions(7, 4000))
    held = [row for row in rows if row.y == level]
    assert len(held) > 3900
    units_on = sum(bin(row.fine).count("1") for row in held)
    assert abs(units_on - len(held) * level / 2**FRAC) < 2.0

    # With a moving y the running sums differ by less than one unit
    config, decisions = LOOP_CASES["acquisition"]
    rows = run_loop(tmp_path, config, decisions)
    units_on = sum(bin(row.fine).count("1") for row in rows)
    level_sum = sum(row.y for row in rows) / 2**FRAC
    assert abs(units_on - level_sum) < 1.0


# Reset

def test_reset_leaves_no_unknown_output(tmp_path):
    text = run_icarus("tb_reset", tmp_path, done_marker="reset test done")
    power_up = re.search(r"^power_up unknown (\d+)$", text, re.MULTILINE)
    assert power_up is not None, "no power_up line"
    # Before any reset the flops are x, which shows the scan sees unknowns
    assert int(power_up.group(1)) >= 48
    checkpoints = re.findall(r"^checkpoint (\w+) unknown (\d+)$", text, re.MULTILINE)
    assert len(checkpoints) == 8
    assert all(count == "0" for _, count in checkpoints), checkpoints
    assert re.search(r"^unknown_outputs 0$", text, re.MULTILINE)


def test_reset_test_covers_every_module_of_the_logic():
    # Every module file but the co-simulation wrapper is compiled, and each sits under txpll_logic
    modules = {path.stem for path in RTL.glob("*.sv")} - {"txpll_logic_cosim"}
    assert {path.stem for path in LOGIC_SOURCES} == modules

    def children(name):
        text = (RTL / f"{name}.sv").read_text()
        return {other for other in modules if re.search(rf"^\s*{other}\s+\w+\s*\(", text, re.MULTILINE)}

    reached = set()
    pending = ["txpll_logic"]
    while pending:
        name = pending.pop()
        reached.add(name)
        pending += sorted(children(name) - reached)
    assert reached == modules
    assert re.search(r"^\s*txpll_logic\s+\w+\s*\(", (TESTBENCHES / "tb_reset.sv").read_text(), re.MULTILINE)


# Drift start-up writes

def test_drift_startup_sequence(tmp_path):
    text = run_icarus("tb_drift", tmp_path, done_marker="drift test done")
    log = parse_drift_log(text)
    half_period = reference_period(log) / 2
    assert half_period == pytest.approx(PERIOD_NS / 2)
    stretches = split_by_reset(log.events)
    assert [cut for _, cut in stretches] == [True, True, False]

    # No write, data, one-hot or timing hazard anywhere in the log
    assert [str(violation) for violation in drift_violations(log)] == []

    # The first stretch is cut by a reset, the others write cells 0 to 31 in order and then
    # leave the lines idle through the band search, with the loop open
    for stretch, _ in stretches[1:]:
        address = (0, 0, 0)
        written = []
        for time, kind, value in stretch:
            if kind == "address":
                address = value
            elif kind == "strobe" and value == 1:
                row, col, data = address
                written.append((8 * (row.bit_length() - 1) + col.bit_length() - 1, data))
            elif kind == "closed":
                assert value == 0, "the loop closed without a divided clock"
        assert [cell for cell, _ in written] == list(range(32))
        assert all(data == (cell < 16) for cell, data in written)
        assert address == (0, 0, 0), "drift lines not released after the writes"

    # Pulses are half a cycle wide and start on a rising edge, unless cut by a reset
    reset_edges = [time for time, kind, value in log.events if kind == "reset" and value == 0]
    pulses = strobe_pulses(log.events)
    assert len(pulses) >= 64
    cut = [end for _, end in pulses if end in reset_edges]
    assert len(cut) == 1, "the second reset should land inside a pulse"
    rise_set = set(log.rises)
    for start, end in pulses:
        assert start in rise_set
        if end not in reset_edges:
            assert end - start == pytest.approx(half_period)

    # Enough address changes away from reset edges for the timing check to mean something
    changes = [time for time, kind, _ in log.events if kind == "address" and time not in reset_edges]
    assert len(changes) >= 66


def test_drift_checker_finds_address_moving_with_the_strobe(tmp_path):
    # Deliberate test bug, applied to a copy: the address register moves to the rising
    # edge, so row, column and data change at the same instant as the strobe rises.
    source = (RTL / "drift_writer.sv").read_text()
    assert source.count("always_ff @(negedge clk") == 2
    buggy = tmp_path / "drift_writer.sv"
    buggy.write_text(source.replace("always_ff @(negedge clk", "always_ff @(posedge clk", 1))
    sources = [buggy if path.name == "drift_writer.sv" else path for path in LOGIC_SOURCES]
    text = run_icarus("tb_drift", tmp_path, done_marker="drift test done", sources=sources)
    violations = drift_violations(parse_drift_log(text))
    assert violations and all(violation.kind == "timing" for violation in violations)

    # One a pulse, cells 0 to 17 before the second reset and 32 after each later release
    assert len(violations) == 18 + 32 + 32


# Sequencer, tracker and lock detector around a behavioural ring (tb_logic)

CYCLE_NS = 20.0
COUNT_PPM = 1e6 / 1024  # one count of M = 1024
SEQUENCE_STATES = list(range(12))
HOLD_NS = 8192 * CYCLE_NS
LOCK_WINDOWS_NS = 4 * 256 * CYCLE_NS

# Register addresses, as in the README
CONTROL, RATIO, KP_TARGET = 0, 1, 2
KI_SHIFT = 12
MANUAL_BAND, MANUAL_KP, MANUAL_I_HIGH, MANUAL_I_LOW = 8, 9, 10, 11
STATUS, BAND_STATUS, FINE_STATUS, DRIFT_STATUS = 16, 17, 18, 19
COUNT_LOW, COUNT_HIGH, KP_STATUS = 20, 21, 22
INTEGRAL_HIGH, INTEGRAL_LOW = 23, 24
STATE_BAND_FINAL, STATE_FINE, STATE_FAIL = 3, 4, 13
RESET_KP = 0x3000


def run_logic(tmp_path, **plusargs):
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    text = run_icarus("tb_logic", tmp_path, arguments, done_marker="logic test done")
    (tmp_path / "tb_logic.log").write_text(text)
    return parse_logic_log(text)


def writes(*pairs):
    return ",".join(f"{addr}:{data}" for addr, data in pairs)


def check_calibration(log):
    """The band, fine search, gain and preset against the ring model of tb_logic."""
    registers, model = log.registers, log.model
    band = registers[BAND_STATUS]
    errors = model["band"]
    neighbours = {code for code in (band - 1, band, band + 1) if 0 <= code <= 255}
    assert set(errors) == neighbours
    assert abs(errors[band]) <= min(abs(errors[code]) for code in neighbours) + COUNT_PPM
    assert abs(errors[band]) < 48 * model["gain"] / 2

    assert abs((registers[FINE_STATUS] >> 8) - model["code"]) <= 4

    delta = registers[COUNT_LOW] - registers[COUNT_HIGH]
    measured_gain = delta * 1e6 / (24 * 16384)
    assert measured_gain == pytest.approx(model["gain"], rel=0.02)
    target = registers[KP_TARGET]
    assert registers[KP_STATUS] / FRACTION * model["gain"] == pytest.approx(target, rel=0.03)

    presets = log.times("preset")
    preset = [value for time, kind, value in log.events if kind == "preset"][-1]
    assert presets and abs(preset / FRACTION - model["code"]) < 0.5


def states_after(log, time):
    return [value for when, kind, value in log.events if kind == "state" and when >= time]


def final_step_bands(log, after=0.0):
    """Bands counted in the first final band step after a time, in order."""
    states = [(when, value) for when, kind, value in log.events if kind == "state" and when >= after]
    index = next(index for index, (_, value) in enumerate(states) if value == STATE_BAND_FINAL)
    start, end = states[index][0], states[index + 1][0]
    bands = [(when, value) for when, kind, value in log.events if kind == "band"]
    return ([value for when, value in bands if when <= start][-1:]
            + [value for when, value in bands if start < when < end])


def loop_rows(text):
    """Filter words that tb_logic prints with +loop_trace, one tuple a closed edge."""
    rows = []
    for line in text.splitlines():
        if line.startswith("loop "):
            fields = line.split()
            assert len(fields) == 9, f"garbled row: {line}"
            rows.append(tuple(int(field) for field in fields[1:]))
    return rows


def check_filter_against_model(rows, kp):
    """Every closed edge from the hold to 512 cycles after Ki against the model's fixed-point loop."""
    hold = [row for row in rows if not row[1]]
    assert len(hold) == 8192 and rows[:len(hold)] == hold
    assert len(rows) - len(hold) == 512

    # The hold runs acquisition gear with Kp x 16 and a still integral
    preset = hold[0][5]
    assert {abs(y - integral) for _, _, _, _, y, integral, _, _ in hold} == {kp << fixed.HOLD_SHIFT}
    assert {integral for _, _, _, _, _, integral, _, _ in hold} == {preset}

    state = fixed.LoopState(integral=preset, residue=rows[0][3])
    for edge, (decision, ki, track, residue_before, y, integral, code, residue) in enumerate(rows):
        assert residue_before == state.residue, f"edge {edge}"
        state.step(bool(decision), kp, bool(track), integral_on=bool(ki), tracker_on=bool(ki))
        assert (y, integral, code, residue) == (state.level, state.integral, state.code, state.residue), f"edge {edge}"


SEQUENCE_CASES = {
    # Ratio 20, divided clock of even duty
    "ratio_20": dict(cycles=56000),
    # Ratio 22 with the divider's duty of 68%, where a late edge can read as early
    "ratio_22_duty_68": dict(cycles=56000, duty=0.68, write=writes((RATIO, 6)), seed=5),
}


@pytest.mark.parametrize("case", sorted(SEQUENCE_CASES))
def test_sequence_from_reset_to_lock(tmp_path, case):
    log = run_logic(tmp_path, loop_trace=1, **SEQUENCE_CASES[case])
    assert log.states() == SEQUENCE_STATES
    assert log.registers[KP_TARGET] == calibration.KP_TARGET_PPM
    assert log.registers[KI_SHIFT] == fixed.INTEGRAL_SHIFT
    assert log.times("cal_fail", 1) == []
    check_calibration(log)
    centre = final_step_bands(log)[0]
    assert final_step_bands(log) == [centre, centre - 1, centre + 1]

    # Ki = 0 for 8192 cycles after the loop closes, then four clean windows to lock
    closed, ki = log.first("closed", 1), log.first("ki", 1)
    assert ki - closed == pytest.approx(HOLD_NS, abs=CYCLE_NS)
    lock = log.first("lock", 1)
    assert LOCK_WINDOWS_NS <= lock - ki <= LOCK_WINDOWS_NS + 2048 * CYCLE_NS
    assert log.times("lock", 0)[-1] < lock
    assert log.times("track", 1) == [lock]

    # All 32 start-up writes before the search, none later
    strobes = log.times("strobe", 1)
    assert len(strobes) == 32 and strobes[-1] < log.first("state", 2)
    assert line_timing_violations(log.events, CYCLE_NS / 2) == []
    assert log.model["cells"] == 16
    assert log.registers[STATUS] & 0b111 == 0b101  # lock, no cal_fail, closed

    # Filter and modulator bit for bit with the model from the closing to 512 cycles after Ki
    rows = loop_rows((tmp_path / "tb_logic.log").read_text())
    assert rows[0][5] == [value for time, kind, value in log.events if kind == "preset"][-1]
    check_filter_against_model(rows, log.registers[KP_STATUS])


# Band steps of 6000 ppm, so that counts at M = 256 tell every band from its neighbours.
# Band 50 is 105 ppm fast and 51 is 5878 ppm slow.
WIDE_BANDS = dict(band_step=0.006, cycles=56000)


def test_final_step_takes_the_faster_neighbour(tmp_path):
    # The ring reads 7000 ppm fast during the binary search, so the search ends on band 51
    log = run_logic(tmp_path, search_ppm=7000.0, **WIDE_BANDS)
    assert final_step_bands(log) == [51, 50, 52]
    assert log.registers[BAND_STATUS] == 50
    assert log.states() == SEQUENCE_STATES
    check_calibration(log)


@pytest.mark.parametrize("top, counted", [(4.62, [255, 254]), (1.0005, [0, 1])])
def test_final_step_at_the_ends_of_the_band_range(tmp_path, top, counted):
    # Bands 255 and 0 are the nearest (395 and 500 ppm fast) and have one neighbour each
    log = run_logic(tmp_path, top=top, **WIDE_BANDS)
    assert final_step_bands(log) == counted
    assert log.registers[BAND_STATUS] == counted[0]
    assert log.states() == SEQUENCE_STATES
    check_calibration(log)


def test_ratio_write_reruns_the_sequence(tmp_path):
    # Locked in manual mode at ratio 20, then manual off and a new ratio of 21
    start = writes((MANUAL_BAND, 133), (MANUAL_KP, 14195), (MANUAL_I_HIGH, 27),
                   (MANUAL_I_LOW, 0), (CONTROL, 0b11))
    log = run_logic(tmp_path, cycles=62000, cells="0000ffff", later_at=6000,
                    write=start, later=writes((CONTROL, 0), (RATIO, 5)))
    ratio_write = [time for time, addr, data in log.writes if addr == RATIO][0]
    lock = log.first("lock", 1)
    assert lock < ratio_write

    # Lock clears and the loop opens within two cycles of the write, and the whole sequence reruns
    drops = [time for time in log.times("lock", 0) if time > ratio_write]
    opens = [time for time in log.times("closed", 0) if time > ratio_write]
    assert drops and drops[0] - ratio_write <= 2 * CYCLE_NS
    assert opens and opens[0] - ratio_write <= 2 * CYCLE_NS
    assert states_after(log, ratio_write) == SEQUENCE_STATES
    rewrites = [time for time in log.times("strobe", 1) if time > ratio_write]
    assert len(rewrites) == 32
    assert log.first("lock", 1) == lock and log.times("lock", 1)[-1] > ratio_write

    # 5% higher in frequency is about 22 bands down in the ring model
    check_calibration(log)
    assert log.registers[BAND_STATUS] - 133 == pytest.approx(-21.7, abs=1.5)


def test_start_bit_reruns_and_manual_mode_closes_at_once(tmp_path):
    start = writes((MANUAL_BAND, 140), (MANUAL_KP, 9000), (MANUAL_I_HIGH, 20),
                   (MANUAL_I_LOW, 32768), (CONTROL, 0b11))
    log = run_logic(tmp_path, cycles=3000, cells="0000ffff", write=start,
                    later_at=2000, later=writes((CONTROL, 0b1)))
    control = [time for time, addr, _ in log.writes if addr == CONTROL]
    closed = log.times("closed", 1)
    assert closed[0] - control[0] <= 10 * CYCLE_NS
    preset = [value for _, kind, value in log.events if kind == "preset"][0]
    assert preset == 20 * FRACTION + 32768
    assert 140 in [value for _, kind, value in log.events if kind == "band"]
    assert log.times("ki", 1)[0] == closed[0]

    # The start bit without manual reruns the automatic sequence from the writes
    assert states_after(log, control[1]) == [0, 1, 2]
    assert log.times("closed", 0)[-1] - control[1] <= 2 * CYCLE_NS


def test_cal_fail_on_low_fine_gain(tmp_path):
    log = run_logic(tmp_path, gain=120.0, cycles=46000)
    assert log.states() == SEQUENCE_STATES[:8] + [STATE_FAIL]
    fail = log.first("cal_fail", 1)
    assert log.times("closed", 1) == []
    assert log.registers[STATUS] & 0b111 == 0b010
    # Nothing half-written: Kp keeps its reset value and the fine code sits at 24
    assert log.registers[KP_STATUS] == RESET_KP
    assert log.registers[FINE_STATUS] & 0x3F == 24
    delta = log.registers[COUNT_LOW] - log.registers[COUNT_HIGH]
    assert delta * 1e6 / (24 * 16384) == pytest.approx(120.0, rel=0.03)
    assert fail == log.first("state", STATE_FAIL)


def test_cal_fail_on_high_fine_gain(tmp_path):
    log = run_logic(tmp_path, gain=900.0, cycles=46000)
    assert log.states()[-1] == STATE_FAIL
    assert log.registers[KP_STATUS] == RESET_KP
    assert log.times("closed", 1) == []


def test_cal_fail_when_no_band_reaches(tmp_path):
    # Ratio 22 asks for 1.1 GHz from a ring that tops out at 1.0 GHz
    log = run_logic(tmp_path, top=1.0, cycles=9000, write=writes((RATIO, 6)))
    assert log.states() == [0, 1, 2, 3, STATE_FAIL]
    assert log.registers[BAND_STATUS] in (0, 1)
    assert log.registers[STATUS] & 0b111 == 0b010
    assert log.registers[KP_STATUS] == RESET_KP
    assert log.times("closed", 1) == []


RAMP_START = 3000


def tracker_run(tmp_path, control, ramp, ramp_cycles, cycles, shift=None):
    settings = [(MANUAL_BAND, 133), (MANUAL_KP, 14195), (MANUAL_I_HIGH, 27), (MANUAL_I_LOW, 0)]
    if shift is not None:
        settings.append((KI_SHIFT, shift))
    start = writes(*settings, (CONTROL, control))
    return run_logic(tmp_path, cycles=cycles, cells="0000ffff", write=start, ramp=ramp,
                     ramp_start=RAMP_START, ramp_cycles=ramp_cycles)


def ramp_steps(log):
    # The manual start closes the loop with Ki on at once, and with Ki = Kp/64 its pull-in
    # from the start phase can swing the integral across both thresholds for up to about
    # 2000 cycles. Those sets and clears must cancel, so only the hand-offs after the ramp
    # begins are compared.
    begin = RAMP_START * CYCLE_NS
    before = [step for step in log.steps if step.time < begin]
    assert not before or before[-1].level == 16
    return [step for step in log.steps if step.time >= begin]


def test_tracker_hands_off_both_ways(tmp_path):
    # Acquisition gear held, a ramp of 8000 ppm up and back: two cells set, then cleared
    log = tracker_run(tmp_path, 0b0111, 8000, 8000, 20000)
    assert handoff_violations(log, CYCLE_NS / 2) == []
    steps = ramp_steps(log)
    assert [step.level for step in steps] == [17, 18, 17, 16]
    moves = [(step.integral_after - step.integral_before) / FRACTION for step in steps]
    assert [round(move) for move in moves] == [-16, -16, 16, 16]
    assert all(step.integral_before >= 36 * FRACTION for step in steps[:2])
    assert all(step.integral_before <= 12 * FRACTION for step in steps[2:])
    assert log.registers[DRIFT_STATUS] == 16


@pytest.mark.parametrize("shift", [None, 8])
def test_integral_step_follows_the_shift_register(tmp_path, shift):
    # The hand-off cycle's integral moves 16 units plus one acquisition-gear Ki step
    log = tracker_run(tmp_path, 0b0111, 8000, 8000, 20000, shift)
    used = fixed.INTEGRAL_SHIFT if shift is None else shift
    assert log.registers[KI_SHIFT] == used
    ki_acquire = (14195 >> used) << 4
    steps = ramp_steps(log)
    assert len(steps) == 4
    for step, handoff in zip(steps, (-16, -16, 16, 16)):
        move = step.integral_after - step.integral_before - handoff * FRACTION
        assert abs(move) == ki_acquire


def test_tracker_keeps_lock_in_tracking_gear(tmp_path):
    # A slow ramp in tracking gear: acquisition gear for 64 cycles after each hand-off
    log = tracker_run(tmp_path, 0b0011, 3600, 26000, 58000)
    assert handoff_violations(log, CYCLE_NS / 2) == []
    steps = ramp_steps(log)
    assert [step.level for step in steps] == [17, 16]
    lock = log.first("lock", 1)
    assert lock < steps[0].time
    assert log.times("lock", 0)[-1] < lock
    for step in steps:
        drop = [time for time in log.times("track", 0) if time >= step.time][0]
        back = [time for time in log.times("track", 1) if time > drop][0]
        assert drop == step.time
        assert back - drop == pytest.approx(64 * CYCLE_NS)


@pytest.mark.parametrize("direction", [1, -1])
def test_tracker_stops_at_full_and_empty(tmp_path, direction):
    # 9.5% of drift needs more than the 16 cells on either side. At 1.7 ppm a cycle the
    # ramp stays well within what Ki in acquisition gear follows (about 16 ppm a cycle).
    log = tracker_run(tmp_path, 0b0111, direction * 95000, 55000, 58500)
    assert handoff_violations(log, CYCLE_NS / 2) == []
    end = 32 if direction > 0 else 0
    assert [step.level for step in ramp_steps(log)] == list(range(16 + direction, end + direction, direction))
    assert log.registers[DRIFT_STATUS] == end
    flag = 0b100000 if direction > 0 else 0b1000000
    assert log.registers[STATUS] & 0b1100000 == flag

    # No strobe once the array is at its end, while the integral runs on past the threshold
    assert log.times("strobe", 1)[-1] == log.steps[-1].time
    integral = (log.registers[INTEGRAL_HIGH] << 16) | log.registers[INTEGRAL_LOW]
    assert integral > 36 * FRACTION if direction > 0 else integral < 12 * FRACTION


def test_handoff_checker_finds_a_late_strobe(tmp_path):
    # Deliberate test bug, applied to a copy: the strobe pulse is registered on the
    # falling edge, half a cycle after the fine code steps and while the lines are set.
    source = (RTL / "drift_tracker.sv").read_text()
    old = "    always_ff @(posedge clk or negedge rst_n) begin\n        if (!rst_n)\n            pulse <= 1'b0;"
    assert source.count(old) == 1
    buggy = tmp_path / "drift_tracker.sv"
    buggy.write_text(source.replace(old, old.replace("posedge clk", "negedge clk")))
    sources = [buggy if path.name == "drift_tracker.sv" else path for path in LOGIC_SOURCES]
    start = writes((MANUAL_BAND, 133), (MANUAL_KP, 14195), (MANUAL_I_HIGH, 27),
                   (MANUAL_I_LOW, 0), (CONTROL, 0b0111))
    arguments = [f"+{name}={value}" for name, value in dict(
        cycles=18000, cells="0000ffff", write=start, ramp=8000, ramp_start=1000,
        ramp_cycles=8000).items()]
    text = run_icarus("tb_logic", tmp_path, arguments, done_marker="logic test done", sources=sources)
    violations = handoff_violations(parse_logic_log(text), CYCLE_NS / 2)
    assert {violation.kind for violation in violations} >= {"step"}


def test_reset_test_finds_an_unreset_lock(tmp_path):
    # Deliberate test bug, applied to a copy: the lock flop loses its reset value.
    source = (RTL / "lock_detector.sv").read_text()
    old = "            good <= 8'd0;\n            lock <= 1'b0;\n        end else if (clear || !enable) begin"
    assert source.count(old) == 1
    buggy = tmp_path / "lock_detector.sv"
    buggy.write_text(source.replace(old, old.replace("            lock <= 1'b0;\n", "", 1)))
    sources = [buggy if path.name == "lock_detector.sv" else path for path in LOGIC_SOURCES]
    text = run_icarus("tb_reset", tmp_path, done_marker="reset test done", sources=sources)
    assert not re.search(r"^unknown_outputs 0$", text, re.MULTILINE)


# Logic bench

def load_logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", LOGIC_BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_logic_bench_prints_figures(tmp_path):
    require("iverilog")
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(LOGIC_BENCH), "--cases", "cal_fail_reach"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    figures = re.findall(r"^(\S+) = (\S+)$", result.stdout + result.stderr, re.MULTILINE)
    assert figures == [("reset_unknown_outputs", "0"), ("drift_write_hazards", "0"), ("failures", "0")]
    assert (tmp_path / "logic_drift" / "violations.txt").read_text() == ""


def test_logic_bench_fails_without_icarus(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(tmp_path),
                       PATH=str(tmp_path / "empty"))
    result = subprocess.run([sys.executable, str(LOGIC_BENCH)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "iverilog not found" in result.stderr


def test_logic_bench_rejects_garbled_log():
    bench = load_logic_bench()
    good = "\n".join([f"checkpoint c{k} unknown 0" for k in range(8)]
                     + ["unknown_outputs 3", "reset test done"])
    assert bench.parse_unknown_count(good) == 3
    with pytest.raises(bench.BenchError, match="did not finish"):
        bench.parse_unknown_count(good.replace("reset test done", ""))
    with pytest.raises(bench.BenchError, match="unknown_outputs"):
        bench.parse_unknown_count(good.replace("unknown_outputs 3", "unknown_outputs three"))
    with pytest.raises(bench.BenchError, match="checkpoints"):
        bench.parse_unknown_count(good.replace("checkpoint c3 unknown 0\n", ""))


def test_logic_bench_counts_drift_hazards(tmp_path, monkeypatch):
    bench = load_logic_bench()
    cases = ROOT / "tests" / "cases"
    for case, count in (("clean", 0), ("wrong_data", 1), ("change_before_rise", 1)):
        text = (cases / f"drift_{case}.log").read_text()
        monkeypatch.setattr(bench, "run_icarus", lambda testbench, workdir, text=text: text)
        workdir = tmp_path / case
        workdir.mkdir()
        assert bench.run_drift_test(workdir) == count
        assert len((workdir / "violations.txt").read_text().splitlines()) == count

    # A log the checker can't read stops the bench
    for case in ("garbled", "truncated"):
        text = (cases / f"drift_{case}.log").read_text()
        monkeypatch.setattr(bench, "run_icarus", lambda testbench, workdir, text=text: text)
        with pytest.raises(bench.BenchError, match="drift test log"):
            bench.run_drift_test(tmp_path)


# Kp adaptation against the model's fixed-point step

def adapt_stimulus(seed, cycles):
    """Rows of (kp_calibrated, settings, running, tracking, early) over spans of different loops."""
    generator = random.Random(seed)
    rows = []
    kp_calibrated = 0x2400
    settings = fixed.AdaptSettings(True, -16, 4)
    running, frozen, flip, limit_cycle, phase = True, 0, 0.5, False, 0
    early = 1
    for k in range(cycles):
        if k % 10000 == 0:
            span = k // 10000
            flip = (0.5, 0.2, 0.8, 0.05, 0.35, 0.65)[span % 6]
            limit_cycle = span % 5 == 3
            rate = 1 if limit_cycle else generator.choice([1, 2, 4, 6])
            settings = fixed.AdaptSettings(span % 7 != 5, generator.randrange(-40, 100), rate)
        if k % 20000 == 14500:
            running = False
        # The sequencer changes the calibrated word only while the loop is not running
        if not running and generator.random() < 0.01:
            kp_calibrated = generator.choice([0x0003, 0x1800, 0x2400, 0x6000, 0xFFFF])
        elif not running and generator.random() < 0.01:
            running = True
        if frozen:
            frozen -= 1
        elif generator.random() < 4e-5:
            frozen = 64
        if limit_cycle:
            early = int(phase % 4 < 2)
            phase += 1 + (generator.random() < 0.05)
        elif span % 4 == 1:
            early = int(generator.random() < (0.56, 0.25)[(k // 5000) % 2])
        elif generator.random() < flip:
            early ^= 1
        rows.append((kp_calibrated, settings, running, not frozen, early))

    # Both bounds: a slow loop at a high word, then a fast one at a low word and a mid one
    fast = fixed.AdaptSettings(True, 0, 1)
    for kp_calibrated, pattern in ((0xC000, [1] * 8 + [0] * 8), (0x0001, [1, 0]), (0x2400, [1, 0])):
        rows += [(kp_calibrated, fast, False, True, 0)] * 4
        rows += [(kp_calibrated, fast, True, True, pattern[k % len(pattern)]) for k in range(5 * 4096)]
    return rows


def test_kp_adapt_matches_the_model_bit_for_bit(tmp_path):
    rows = adapt_stimulus(17, 120000)
    stimulus = tmp_path / "stimulus.mem"
    stimulus.write_text("".join(
        f"{(kp << 16) | ((s.target & 0xFF) << 8) | (s.rate << 4) | (s.on << 3) | (run << 2) | (track << 1) | e:08x}\n"
        for kp, s, run, track, e in rows))
    text = run_icarus("tb_kp_adapt", tmp_path, [f"+stimulus={stimulus}", f"+cycles={len(rows)}"],
                      done_marker="adapt test done", sources=[RTL / "kp_adapt.sv"])
    assert re.search(r"^reset kp 3000$", text, re.MULTILINE)
    got = [int(word, 16) for word in re.findall(r"^kp \d+ ([0-9a-f]{4})$", text, re.MULTILINE)]
    assert len(got) == len(rows)

    adapter = fixed.KpAdapter(0x3000)
    expected = []
    for kp, settings, running, tracking, early in rows:
        adapter.settings = settings
        expected.append(adapter.step(bool(early), kp, running, tracking))
    first = next((k for k, (a, b) in enumerate(zip(got, expected)) if a != b), None)
    assert first is None, f"cycle {first}: RTL Kp {got[first]:#06x}, model {expected[first]:#06x}"

    # The comparison covers steps both ways and both bounds
    assert adapter.updates > 10
    moves = [b - a for a, b in zip(expected, expected[1:]) if b != a]
    assert any(move > 0 for move in moves) and any(move < 0 for move in moves)
    assert 0xFFFF in expected and 1 in expected and 0x1B00 in expected
    assert adapter.held >= 2


def test_kp_adapt_comparison_catches_a_swapped_lag(tmp_path):
    rows = adapt_stimulus(23, 20000)
    adapter = fixed.KpAdapter(0x3000)
    swapped = fixed.KpAdapter(0x3000)
    straight, crossed = [], []
    for kp, settings, running, tracking, early in rows:
        adapter.settings = swapped.settings = settings
        straight.append(adapter.step(bool(early), kp, running, tracking))
        crossed.append(swapped.step(not early, kp, running, tracking))
    # the sign of e cancels in e[k] e[k - 2], so flipping every decision changes nothing
    assert straight == crossed
    lag_one = fixed.KpAdapter(0x3000)
    lagged = []
    previous = 0
    for kp, settings, running, tracking, early in rows:
        lag_one.settings = settings
        lagged.append(lag_one.step(bool(early ^ previous), kp, running, tracking))
        previous = early
    assert lagged != straight
