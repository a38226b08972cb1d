import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# a small layout of boxes on the core's layers
BOXES = """
import sys
import klayout.db as db
sys.path.insert(0, sys.argv[2])
from osc_core import LAYERS
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
{shapes}
layout.write(sys.argv[1])
"""


def _draw(tmp_path, shapes, name="case.gds"):
    lines = "\n".join(f"box({layer!r}, {x1}, {y1}, {x2}, {y2})" for layer, (x1, y1, x2, y2) in shapes)
    gds = tmp_path / name
    subprocess.run([PYTHON, "-c", BOXES.format(shapes=lines), str(gds), str(ROOT / "layout")], check=True)
    return gds


def _check(gds):
    return subprocess.run([PYTHON, str(ROOT / "layout" / "implants.py"), str(gds)],
                          capture_output=True, text=True)


def test_the_drawn_core_has_its_implants_around_every_tap_and_diffusion(tmp_path):
    gds = tmp_path / "osc_core.gds"
    subprocess.run([PYTHON, str(ROOT / "layout" / "osc_core.py"), str(gds)], check=True)
    result = _check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["nsd.5a: 0", "psd.5a: 0"]


def test_a_tap_flush_with_its_implant_end_is_caught(tmp_path):
    gds = _draw(tmp_path, [("tap", (0, 0, 5, 0.41)), ("nsdm", (-0.125, -0.125, 5, 0.535))])
    result = _check(gds)
    assert result.returncode == 1
    assert result.stdout.splitlines() == ["nsd.5a: 1 at (5, 0.205)", "psd.5a: 0"]


def test_a_short_enclosure_is_caught_and_a_full_one_passes(tmp_path):
    short = _draw(tmp_path, [("diff", (0, 0, 2, 0.42)), ("psdm", (-0.12, -0.125, 2.125, 0.545))], "short.gds")
    assert _check(short).stdout.splitlines() == ["nsd.5a: 0", "psd.5a: 1 at (0, 0.21)"]
    full = _draw(tmp_path, [("diff", (0, 0, 2, 0.42)), ("psdm", (-0.125, -0.125, 2.125, 0.545))], "full.gds")
    assert _check(full).returncode == 0


def test_a_butting_edge_needs_no_enclosure(tmp_path):
    gds = _draw(tmp_path, [("diff", (0, 0, 2, 0.42)), ("tap", (2, 0, 2.5, 0.42)),
                           ("nsdm", (-0.125, -0.125, 2, 0.545)), ("psdm", (2, -0.125, 2.625, 0.545))])
    result = _check(gds)
    assert result.returncode == 0, result.stdout


def test_a_file_that_cannot_be_read_fails(tmp_path):
    missing = _check(tmp_path / "none.gds")
    assert missing.returncode not in (0, None)
    assert "nsd.5a" not in missing.stdout
