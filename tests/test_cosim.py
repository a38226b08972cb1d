"""XSPICE lines of the co-simulated txpll_logic, and a smoke run through d_cosim."""

import importlib.util
import re
import shutil
from pathlib import Path

import pytest

from txpll import cosim
from txpll.model import fixed

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "rtl" / "txpll_logic_cosim.sv"
SMOKE = ROOT / "benches" / "logic_smoke.py"
VDD = 1.8


def wrapper_slices(vector):
    """Port name to (msb, lsb) of one vector, read from the wrapper's connections."""
    text = WRAPPER.read_text()
    slices = {}
    for port, msb, lsb in re.findall(rf"\.(\w+)\s*\({vector}\[(\d+)(?::(\d+))?\]\)", text):
        slices[port] = (int(msb), int(lsb or msb))
    assert slices, f"no connection to {vector} in the wrapper"
    return slices


def layout_slices(names):
    """The same from the name list of txpll.cosim, bus bits grouped."""
    slices = {}
    for index, name in enumerate(names):
        port = re.sub(r"_\d+$", "", name)
        msb, lsb = slices.get(port, (index, index))
        slices[port] = (max(msb, index), min(lsb, index))
    return slices


ALIASES = {"code": "fine_code", "y": "pi_out"}


def test_layout_matches_the_wrapper():
    assert len(cosim.INPUTS) == 26 and len(cosim.OUTPUTS) == 121
    assert layout_slices(cosim.INPUTS) == wrapper_slices("in_bits")
    outputs = {ALIASES.get(port, port): span for port, span in layout_slices(cosim.OUTPUTS).items()}
    assert outputs == wrapper_slices("out_bits")


def pwl_points(text, source):
    match = re.search(rf"^{source} \S+ 0 pwl\(([^)]*)\)$", text, re.MULTILINE)
    assert match, f"no source {source}"
    values = [float(value) for value in match.group(1).split()]
    return list(zip(values[0::2], values[1::2]))


def level_at(points, time):
    """Logic level of a PWL at a time away from its edges."""
    value = points[0][1]
    for when, level in points:
        if when <= time:
            value = level
    return int(value > VDD / 2)


def test_register_lines_frame_each_pulse():
    writes = ((cosim.MANUAL_INTEGRAL_HIGH, 0b101010), (cosim.RATIO, 5))
    schedule = cosim.Schedule(start=10e-9, period=4e-9, writes=writes, read_addr=cosim.FINE_STATUS)
    text = cosim.register_sources(schedule, VDD)
    clock = pwl_points(text, "vl_write_clock")
    assert schedule.pulses == 3 + 2 + cosim.MANUAL_SETTLE_PULSES
    rises = [time for (time, level), (_, before) in zip(clock[1:], clock) if level > before]
    assert rises == pytest.approx([10e-9 + k * 4e-9 + cosim.EDGE for k in range(schedule.pulses)])

    # Writes on pulses 3 and 4, steady a quarter period either side of each rise
    we = pwl_points(text, "vl_reg_we")
    for index, (addr, data) in enumerate(writes):
        rise = schedule.pulse_time(3 + index)
        for time in (rise - 1e-9, rise + 1e-9):
            assert level_at(we, time) == 1
            assert sum(level_at(pwl_points(text, f"vl_reg_addr_{k}"), time) << k for k in range(5)) == addr
            assert sum(level_at(pwl_points(text, f"vl_reg_wdata_{k}"), time) << k for k in range(16)) == data
    for index in (0, 2, 5):
        assert level_at(we, schedule.pulse_time(index + (3 if index == 5 else 0))) == 0

    # Afterwards the address selects the register read back
    late = schedule.end
    assert sum(level_at(pwl_points(text, f"vl_reg_addr_{k}"), late) << k for k in range(5)) == cosim.FINE_STATUS


def test_schedule_rejects_bad_values():
    with pytest.raises(cosim.CosimError, match="5 bits"):
        cosim.Schedule(1e-9, 4e-9, ((32, 1),))
    with pytest.raises(cosim.CosimError, match="16 bits"):
        cosim.Schedule(1e-9, 4e-9, ((1, 1 << 16),))
    with pytest.raises(cosim.CosimError, match="too short"):
        cosim.Schedule(1e-9, 0.5e-9, ())
    with pytest.raises(cosim.CosimError, match="after time zero"):
        cosim.Schedule(0.0, 4e-9, ())


def test_short_pulses_and_later_writes():
    later = ((40e-9, 56e-9, cosim.CONTROL, 0b0111),)
    schedule = cosim.Schedule(start=1e-9, period=0.2e-9, edge=20e-12, writes=((cosim.RATIO, 4),), trailing=7,
                              later=later)
    text = cosim.register_sources(schedule, VDD)
    clock = pwl_points(text, "vl_write_clock")
    rises = [time for (time, level), (_, before) in zip(clock[1:], clock) if level > before]
    assert rises == pytest.approx([1e-9 + k * 0.2e-9 + 20e-12 for k in range(3 + 1 + 7)])
    assert schedule.end == pytest.approx(1e-9 + 10 * 0.2e-9 + 0.1e-9 + 20e-12)
    assert schedule.control_pulse == 3

    # The later word stays on the lines from its start to its stop, then the status is read
    we = pwl_points(text, "vl_reg_we")
    for time, enabled, addr, data in ((39e-9, 0, cosim.STATUS, 0), (48e-9, 1, cosim.CONTROL, 0b0111),
                                      (57e-9, 0, cosim.STATUS, 0)):
        assert level_at(we, time) == enabled
        assert sum(level_at(pwl_points(text, f"vl_reg_addr_{k}"), time) << k for k in range(5)) == addr
        assert sum(level_at(pwl_points(text, f"vl_reg_wdata_{k}"), time) << k for k in range(16)) == data

    with pytest.raises(cosim.CosimError, match="overlaps"):
        cosim.Schedule(start=1e-9, period=0.2e-9, edge=20e-12, writes=(), later=((2e-9, 3e-9, 0, 1),))
    with pytest.raises(cosim.CosimError, match="too short"):
        cosim.Schedule(start=1e-9, period=0.15e-9, edge=20e-12, writes=())


def test_schedule_without_pulses_holds_the_lines_idle():
    schedule = cosim.Schedule(start=1e-9, period=1e-9, writes=(), trailing=0, sync=0)
    assert schedule.pulses == 0 and schedule.end == 1e-9
    text = cosim.register_sources(schedule, VDD)
    assert "vl_write_clock l_write_clock_a 0 dc 0" in text.splitlines()
    for time in (0.8e-9, 1e-6):
        assert level_at(pwl_points(text, "vl_reg_we"), time) == 0
        assert sum(level_at(pwl_points(text, f"vl_reg_addr_{k}"), time) << k for k in range(5)) == cosim.STATUS
    with pytest.raises(cosim.CosimError, match="reset synchroniser"):
        cosim.Schedule(start=1e-9, period=1e-9, writes=((cosim.RATIO, 4),), sync=1)
    with pytest.raises(cosim.CosimError, match="no write"):
        schedule.control_pulse


def test_manual_start_writes():
    writes = cosim.manual_start(band=0x5A, kp=0x1234, integral=(30 << 16) + 0x8000, track=True, ratio=21)
    assert writes == ((cosim.RATIO, 5), (cosim.MANUAL_BAND, 0x5A), (cosim.MANUAL_KP, 0x1234),
                      (cosim.MANUAL_INTEGRAL_HIGH, 30), (cosim.MANUAL_INTEGRAL_LOW, 0x8000),
                      (cosim.CONTROL, 0b1011))
    assert cosim.manual_start(1, 2, 3)[-1] == (cosim.CONTROL, 0b0111)
    with pytest.raises(cosim.CosimError):
        cosim.manual_start(256, 0, 0)
    with pytest.raises(cosim.CosimError):
        cosim.manual_start(0, 0, (48 << 16) + 1)
    with pytest.raises(cosim.CosimError):
        cosim.manual_start(0, 0, 0, ratio=15)


def test_logic_block_lists_vectors_from_the_top(tmp_path):
    library = tmp_path / "fake.so"
    library.write_text("")
    schedule = cosim.Schedule(1e-9, 4e-9, ())
    text = cosim.logic_block(library, VDD, "ref", "rst", "early", "div", schedule, ["lock", "band_7"])
    instance = text[text.index("alogic ["):text.index(".model txpll_logic")]
    nodes = re.findall(r"\bl_\w+", instance)
    assert nodes[0] == "l_reg_wdata_15" and nodes[25] == "l_ref_clk"
    assert nodes[26] == "l_reg_rdata_15" and nodes[-1] == "l_fine_0"
    assert len(nodes) == 26 + 121
    assert f'simulation="{library.resolve()}"' in text
    tokens = " ".join(token for token in text.split() if token != "+")
    assert "aout [ l_band_7 l_lock ] [ band_7 lock ] logic_out" in tokens
    assert "t_rise=100p t_fall=100p" in text


def test_logic_block_refuses_missing_library_and_unknown_output(tmp_path):
    schedule = cosim.Schedule(1e-9, 4e-9, ())
    with pytest.raises(cosim.CosimError, match="no co-simulation library"):
        cosim.logic_block(tmp_path / "missing.so", VDD, "a", "b", "c", "d", schedule)
    library = tmp_path / "fake.so"
    library.write_text("")
    with pytest.raises(cosim.CosimError, match="no logic output"):
        cosim.logic_block(library, VDD, "a", "b", "c", "d", schedule, ["lokc"])


def test_read_word_weights_bits_from_the_top():
    text = cosim.read_word("band", ["b2", "b1", "b0"], 1e-6, VDD)
    assert "meas tran band_bit2 find v(b2) at=1e-06" in text
    assert "let band = 4*(band_bit2 gt 0.9) + 2*(band_bit1 gt 0.9) + 1*(band_bit0 gt 0.9)" in text
    assert cosim.bus("code", 3) == ["code_2", "code_1", "code_0"]


def test_build_fails_without_wrapper(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so this check can't run")
    with pytest.raises(cosim.CosimError, match="no library"):
        cosim.build_library(tmp_path / "empty_rtl", tmp_path / "build")


# Smoke run

@pytest.fixture(scope="module")
def library(tmp_path_factory):
    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so this check can't run")
    build = tmp_path_factory.mktemp("logic_cosim")
    built = cosim.build_library(ROOT / "rtl", build)

    # One input port and four output ports under 32 bits, in declaration order
    obj_dir = build / f"{cosim.TOP}_obj_dir"
    inputs = re.findall(r"VL_DATA\(\w*,(\w+),(\d+),(\d+)\)", (obj_dir / "inputs.h").read_text())
    outputs = re.findall(r"VL_DATA\(\w*,(\w+),(\d+),(\d+)\)", (obj_dir / "outputs.h").read_text())
    assert [name for name, _, _ in inputs] == ["in_bits"]
    assert [name for name, _, _ in outputs] == ["out_bits_3", "out_bits_2", "out_bits_1", "out_bits_0"]
    assert sum(int(msb) + 1 for _, msb, _ in inputs) == len(cosim.INPUTS)
    assert sum(int(msb) + 1 for _, msb, _ in outputs) == len(cosim.OUTPUTS)
    assert all(int(msb) < 32 for _, msb, _ in inputs + outputs)
    return built


def load_smoke():
    spec = importlib.util.spec_from_file_location("logic_smoke", SMOKE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_register_writes_take_effect_through_d_cosim(tmp_path, library):
    from txpll.spice import run

    smoke = load_smoke()
    early = run(smoke.deck(library, 1), "early", tmp_path)
    late = run(smoke.deck(library, 0), "late", tmp_path)
    for result in (early, late):
        assert result["band"] == 0xA5
        assert result["band_read"] == 0xA5
        assert result["ndiv"] == 6
        assert result["closed_start"] == 0
        assert result["loop_closed"] == 1
        assert result["code_start"] == 30
        assert result["lock"] == 0 and result["cal_fail"] == 0

    # 40 cycles in acquisition gear from 30 units: the integral moves 40 Ki steps and y one Kp
    # step more (1.88 and 0.75 units at Ki = Kp/64)
    move = (smoke.CYCLES * ((smoke.KP >> fixed.INTEGRAL_SHIFT) << 4) + (smoke.KP << 2)) / 65536
    assert abs(early["code_end"] - (30 + move)) <= 1.2
    assert abs(late["code_end"] - (30 - move)) <= 1.2
