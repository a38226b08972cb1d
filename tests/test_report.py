import numpy as np
import pytest

from txpll import report
from txpll.report import figure


@pytest.mark.parametrize("value, digits, printed", [
    (1.23456789, 6, "fmax_ghz = 1.23457"),
    (1.23456789, 3, "fmax_ghz = 1.23"),
    (-8.5e-12, 6, "fmax_ghz = -8.5e-12"),
    (0, 6, "fmax_ghz = 0"),
    (22, 6, "fmax_ghz = 22"),
    (np.float64(2.5e9), 6, "fmax_ghz = 2.5e+09"),
    (np.int64(3), 6, "fmax_ghz = 3"),
])
def test_figure_line(capsys, value, digits, printed):
    figure("fmax_ghz", value, digits=digits)
    assert capsys.readouterr().out == printed + "\n"


def test_figure_line_parses_back(capsys):
    figure("static_error_ps", 7.25)
    name, equals, number = capsys.readouterr().out.split()
    assert (name, equals, float(number)) == ("static_error_ps", "=", 7.25)


@pytest.mark.parametrize("value", [
    float("nan"), float("inf"), -float("inf"), np.nan, None, "1.2", True, np.bool_(False), [1.0], 1 + 2j])
def test_figure_refuses_non_numbers(capsys, value):
    with pytest.raises(ValueError, match="jitter_ps"):
        figure("jitter_ps", value)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["", "two words", "a=b", "1st", None, "name\n"])
def test_figure_refuses_bad_names(capsys, name):
    with pytest.raises(ValueError, match="name"):
        figure(name, 1.0)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("digits", [0, -1, 2.5, True])
def test_figure_refuses_bad_digits(digits):
    with pytest.raises(ValueError, match="digits"):
        figure("total_mw", 1.0, digits=digits)


def test_cpu_minutes_counts_waited_children():
    import subprocess
    import sys

    before = report.cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    after = report.cpu_minutes()
    assert after > before >= 0
