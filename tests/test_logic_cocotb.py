"""The cocotb bench's plant and the logic bench's handling of its results."""

import importlib.util
import json
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "benches" / "logic_cocotb"
sys.path.insert(0, str(BENCH_DIR))

import plant  # noqa: E402

LOGIC_BENCH = ROOT / "benches" / "logic.py"


def load_logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench_cocotb", LOGIC_BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def view(fine_units=24, band=100, ndiv=6, **fields):
    values = {name: 0 for name, _ in plant.VIEW_FIELDS}
    values.update(fine=(1 << fine_units) - 1, band=band, ndiv=ndiv, **fields)
    return values


def pack(values):
    return sum(values[name] << plant.OFFSETS[name][0] for name, _ in plant.VIEW_FIELDS)


# View word

def test_view_width_matches_the_harness():
    text = (BENCH_DIR / "harness.sv").read_text()
    width = re.search(r"logic \[(\d+):0\] view;", text)
    assert width and int(width.group(1)) + 1 == plant.VIEW_BITS == 150


def test_unpack_returns_each_field():
    values = view(fine_units=17, band=0xA5, ndiv=3, state=11, integral=0x24_0000, count=1023, lock=1)
    fields = plant.unpack(pack(values))
    assert fields == values
    assert fields["band"] == 0xA5 and fields["state"] == 11 and fields["count"] == 1023


def test_thermometer_units():
    assert plant.thermometer_units(0xFFF) == 12
    assert plant.thermometer_units(0) == 0
    assert plant.thermometer_units((1 << 48) - 1) == 48
    with pytest.raises(plant.PlantError, match="thermometer"):
        plant.thermometer_units(0b1011)


# Ring

def test_ring_slows_with_band_and_fine_code():
    ring = plant.Ring(plant.CORNERS["tt"], 1)
    assert ring.frequency(0, 24, 0xFFFF) == pytest.approx(plant.CORNERS["tt"].top_hz, rel=0.02)
    assert ring.frequency(255, 24, 0xFFFF) == pytest.approx(plant.CORNERS["tt"].bottom_hz, rel=1e-9)
    assert all(ring.frequency(band + 1, 24, 0xFFFF) < ring.frequency(band, 24, 0xFFFF) for band in range(255))
    assert ring.frequency(100, 25, 0xFFFF) < ring.frequency(100, 24, 0xFFFF)


def test_ring_fine_gain_and_drift_cell():
    ring = plant.Ring(plant.CORNERS["ss"], 2, cell_sigma=0.0)
    gain = ring.gain_ppm(100)
    local = 1e6 * (ring.log_frequency(100, 23.5, 0xFFFF) - ring.log_frequency(100, 24.5, 0xFFFF))
    assert local == pytest.approx(gain, rel=1e-3)

    # One more cell set is one drift cell of fine units slower, at the band's gain
    step = 1e6 * (ring.log_frequency(100, 24, 0xFFFF) - ring.log_frequency(100, 24, 0x1FFFF))
    assert step == pytest.approx(16.2 * gain, rel=1e-9)

    # The gain falls over each band quarter and comes back at the next
    assert ring.gain_ppm(0) == pytest.approx(349.0) and ring.gain_ppm(63) == pytest.approx(252.0)
    assert ring.gain_ppm(64) == pytest.approx(349.0)


def test_ring_lock_units_and_best_band():
    ring = plant.Ring(plant.CORNERS["tt"], 3)
    target = 1.0e9
    band = ring.best_band(target, 0xFFFF)
    units = ring.lock_units(band, target, 0xFFFF)
    assert ring.frequency(band, units, 0xFFFF) == pytest.approx(target, rel=1e-9)
    others = [abs(math.log(ring.frequency(other, 24, 0xFFFF) / target)) for other in (band - 1, band + 1)]
    assert abs(math.log(ring.frequency(band, 24, 0xFFFF) / target)) <= min(others)


def test_divider_high_time():
    assert plant.high_cycles(22) == 15
    assert plant.high_cycles(16) == 11
    assert plant.high_cycles(20, duty=0.5) == 10


# Plant

class FlatRing:
    """A ring on exactly N times the reference at every code."""

    def __init__(self, ratio, offset_ppm=0.0):
        self.value = math.log(ratio * plant.F_REF * (1 + 1e-6 * offset_ppm))

    def log_frequency(self, band, units, cells):
        return self.value


def flat_plant(phase, ratio=22, offset_ppm=0.0):
    model = plant.Plant(FlatRing(ratio, offset_ppm), 5, pd_sigma=0.0, window=0.0)
    model.divider.phase = phase
    return model


def decode(word):
    return word >> 31, word & ((1 << 30) - 1)


def test_step_gives_the_divided_edges_of_one_cycle():
    # Half a divided period after a rising edge: the fall comes at 15/22 of the period, the
    # rise at one half, both within the 20 ns cycle
    model = flat_plant(0.5)
    words, early = model.step(view(ndiv=6))
    edges = [decode(word) for word in words]
    high = 15 / 22
    assert [level for level, _ in edges] == [0, 1]
    assert edges[0][1] == pytest.approx((high - 0.5) * 20e6, abs=2)
    assert edges[1][1] == pytest.approx(0.5 * 20e6, abs=2)
    assert model.divider.rises == 1 and model.divider.phase == pytest.approx(0.5)


def test_fast_divided_clock_gives_more_edges():
    model = flat_plant(0.0, ratio=22, offset_ppm=1.2e6)  # 2.2 divided periods a cycle
    words, _ = model.step(view(ndiv=6))
    levels = [decode(word)[0] for word in words]
    assert levels == [0, 1, 0, 1]
    assert model.divider.rises == 2


def test_detector_sign():
    # The plant looks 100 ps after the reference edge, so the next edge comes CONTROL_DELAY
    # before the end of its cycle. A divided edge 5 ps before it reads early, 5 ps after late.
    divided = plant.F_REF
    before = flat_plant((plant.CONTROL_DELAY + 5e-12) * divided)
    assert before.step(view(ndiv=6))[1] == 1
    after = flat_plant((plant.CONTROL_DELAY - 5e-12) * divided)
    assert after.step(view(ndiv=6))[1] == 0


def test_detector_reads_a_late_edge_as_early_while_div_is_high():
    # 40% of a period late is still within the 68% high time of the previous pulse
    model = flat_plant(plant.CONTROL_DELAY * plant.F_REF + 0.6)
    assert model.step(view(ndiv=6))[1] == 1


def test_align_puts_the_next_edge_at_the_reference():
    model = flat_plant(0.37, offset_ppm=0.0)
    model.align(-40e-12)
    model.step(view(ndiv=6))
    assert model.phase_error * 20e-9 == pytest.approx(-40e-12, abs=1e-15)


def test_latch_writes_the_addressed_cell():
    model = flat_plant(0.0)
    model.cells = 0
    model.step(view(ndiv=6, strobe=1, row=0b0010, col=0b0000_0100, data=1))
    assert model.cells == 1 << 10
    model.step(view(ndiv=6, strobe=0, row=0b0010, col=0b0000_0100, data=0))
    assert model.cells == 1 << 10
    model.step(view(ndiv=6, strobe=1, row=0b0010, col=0b0000_0100, data=0))
    assert model.cells == 0


def test_step_rejects_a_broken_fine_word_and_ratio():
    model = flat_plant(0.0)
    broken = view(ndiv=6)
    broken["fine"] = 0b1101
    with pytest.raises(plant.PlantError):
        model.step(broken)
    with pytest.raises(plant.PlantError, match="ratio"):
        model.step(view(ndiv=7))


# Logic bench

def write_result(path, name, checks, misses):
    path.write_text(json.dumps({"case": name, "checks": checks, "misses": misses}))


def test_case_result_is_read(tmp_path):
    bench = load_logic_bench()
    path = tmp_path / "a.json"
    write_result(path, "a", 12, ["band off"])
    assert bench.parse_case_result(path, "a") == (12, ["band off"])


@pytest.mark.parametrize("content, message", [
    (None, "no readable result"),
    ("{not json", "no readable result"),
    ('{"case": "b", "checks": 3, "misses": []}', "garbled"),
    ('{"case": "a", "checks": "3", "misses": []}', "garbled"),
    ('{"case": "a", "checks": 1, "misses": ["x", "y"]}', "misses"),
    ('{"case": "a", "checks": 0, "misses": []}', "0 checks"),
])
def test_case_result_garbled_or_missing_fails(tmp_path, content, message):
    bench = load_logic_bench()
    path = tmp_path / "a.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(bench.BenchError, match=message):
        bench.parse_case_result(path, "a")


def test_case_selection():
    bench = load_logic_bench()
    assert bench.select_groups([]) == bench.COCOTB_GROUPS
    assert bench.select_groups(["cal_fail_reach"]) == {"cases": {"cal_fail_reach": "cal_fail_reach_n22"}}
    with pytest.raises(bench.BenchError, match="unknown"):
        bench.select_groups(["cal_fail_reach", "no_such_case"])


def test_bench_fails_without_cocotb(tmp_path):
    bench = load_logic_bench()
    python = tmp_path / "python3"
    python.write_text("#!/bin/sh\nexit 1\n")
    python.chmod(0o755)
    with pytest.raises(bench.BenchError, match="cocotb is not installed"):
        bench.run_cocotb(tmp_path / "work", bench.COCOTB_GROUPS, python=str(python))


def test_no_more_than_two_simulators_at_once(tmp_path):
    bench = load_logic_bench()
    python = tmp_path / "python3"
    python.write_text(
        "#!/bin/sh\n"
        "[ \"$1\" = -c ] && exit 0\n"
        "[ \"$2\" = build ] && exit 0\n"
        "mkdir -p \"$3/$4\" \"$3/running\"\n"
        "touch \"$3/running/$4\"\n"
        "ls \"$3/running\" | wc -l >> \"$3/counts\"\n"
        "sleep 1.5\n"
        "rm \"$3/running/$4\"\n"
        "printf '{\"case\": \"%s\", \"checks\": 1, \"misses\": []}' \"$5\" > \"$3/$4/$5.json\"\n")
    python.chmod(0o755)
    groups = {group: {group: group} for group in ("first", "second", "third")}
    results = bench.run_cocotb(tmp_path / "work", groups, python=str(python))
    assert [name for name, _, _ in results] == ["first", "second", "third"]
    counts = [int(line) for line in (tmp_path / "work" / "counts").read_text().split()]
    assert len(counts) == 3 and max(counts) == 2
