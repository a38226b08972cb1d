import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load():
    specification = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


bench = load()


def test_windows_reordered_by_code():
    # a band deck runs fine 24, 12, 36
    assert bench.by_code([1.0e9, 1.004e9, 0.996e9, 0.99e9]) == (1.004e9, 1.0e9, 0.996e9)


def test_plan_places_windows_after_settling():
    segments, stop = bench.plan([(80, 24, False, False, 1e-9, 4, 10), (80, 12, False, False, 1e-9, 3, 10)])
    assert segments[0]["start"] == 0.0
    assert segments[0]["window"] == pytest.approx((bench.STARTUP + 4e-9, bench.STARTUP + 14e-9))
    assert segments[1]["start"] == pytest.approx(bench.STARTUP + 14e-9)
    assert segments[1]["window"] == pytest.approx((bench.STARTUP + 17e-9, bench.STARTUP + 27e-9))
    assert stop > segments[1]["window"][1]


def test_fine_levels_give_the_thermometer_code():
    assert bench.fine_levels(12) == {"fine_a": 1, "fine_b": 0, "fine_c": 0, "fine_d": 0}
    assert bench.fine_levels(36) == {"fine_a": 1, "fine_b": 1, "fine_c": 1, "fine_d": 0}
    with pytest.raises(bench.BenchError):
        bench.fine_levels(30)


def test_pwl_steps_with_ramps():
    text = bench.pwl([(0.0, 0), (5e-9, 1), (9e-9, 1)], 1.8)
    values = [float(word) for word in text[4:-1].split()]
    assert values == pytest.approx([0, 0, 5e-9, 0, 5.1e-9, 1.8])


def test_merge_map_covers_every_control_line():
    mapping = bench.merge_map()
    assert len(mapping) == 48 + 12
    assert mapping["fine_11"] == "fine_a" and mapping["fine_12"] == "fine_b"
    assert mapping["drift_row_2"] == mapping["drift_col_0"] == "drift_sel"
    assert mapping["drift_row_1"] == "drift_off"


def test_temperature_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    corner = SimpleNamespace(header=header)
    written = bench.temperature_header(corner, -40.0, tmp_path / "out")
    assert ".temp -40\n" in written.read_text()
    assert ".temp 27" not in written.read_text()
    kit = tmp_path / "kit_header.spice"
    kit.write_text("* tt, signoff's own\n.temp 27\n")
    assert bench.temperature_header(corner, 125.0, tmp_path / "flat", kit).read_text() == "* tt, signoff's own\n.temp 125\n"
    header.write_text("* no temperature\n")
    with pytest.raises(bench.BenchError):
        bench.temperature_header(corner, 125.0, tmp_path / "out")


def test_plot_rejects_a_garbled_table(tmp_path):
    table = tmp_path / "noise.csv"
    table.write_text("offset_hz,free_pair,locked_pair\n1e4,-80,-100\n1e5,-100\n")
    with pytest.raises(bench.BenchError):
        bench.plot(table, tmp_path / "noise.png")


def test_bench_fails_without_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert bench.main([]) == 1
    assert "loop bench failed" in capsys.readouterr().err


def test_model_inputs_round_trip(tmp_path):
    import math

    import numpy as np

    from txpll.model import linear

    measured = {"scan": np.array([1.4e9, 1.0e9]), "chosen": {16: 148, 20: 79, 22: 54},
                "target": np.array([1.0e9, 1.004e9, 0.996e9, 0.999e9, 1.0001e9]),
                "others": {16: np.array([8e8, 8.03e8, 7.97e8])}, "step": 2e-11,
                "temperatures": {-40.0: 1.05e9, 27.0: 1.0e9}, "temperatures_flat_body": {-40.0: 1.07e9, 27.0: 1.0e9},
                "detector": {"window": 5e-14, "offset": 1e-12}, "seconds": {"scan": 10.0}}
    sources = (linear.NoiseSource("pair", 100.0, 3e6), linear.NoiseSource("bias", 5.0, 0.0, 2.8e4))
    path = tmp_path / "inputs.json"
    bench.save_inputs(path, measured, sources, 1.0007e9)
    found, loaded, f_noise = bench.load_inputs(path)
    assert f_noise == 1.0007e9
    assert loaded[0].pole == math.inf and loaded[1].pole == 2.8e4 and loaded[1].a == 5.0
    assert found["chosen"] == {16: 148, 20: 79, 22: 54}
    assert found["temperatures"][-40.0] == 1.05e9
    assert found["temperatures_flat_body"][-40.0] == 1.07e9
    assert np.array_equal(found["target"], measured["target"])


@pytest.mark.parametrize("text", ["", "{}", '{"measured": {}, "sources": [], "f_noise": 1e9}', "[1, 2"])
def test_model_inputs_refuse_a_garbled_file(tmp_path, text):
    path = tmp_path / "inputs.json"
    path.write_text(text)
    with pytest.raises((bench.BenchError, ValueError)):
        bench.load_inputs(path)


def test_the_model_imports_no_bench():
    import ast

    for path in sorted((Path(__file__).resolve().parents[1] / "txpll" / "model").glob("*.py")):
        tree = ast.parse(path.read_text())
        for node in ast.walk(tree):
            names = ([alias.name for alias in node.names] if isinstance(node, ast.Import)
                     else [node.module or ""] if isinstance(node, ast.ImportFrom) else [])
            assert not any(name.split(".")[0] == "benches" for name in names), f"{path.name} imports {names}"
