"""Printing figures for signoff."""

import math
import numbers
import re
import resource

FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def figure(name: str, value, digits: int = 6) -> None:
    if not isinstance(name, str) or not FIGURE_NAME.fullmatch(name):
        raise ValueError(f"figure name {name!r} must be a plain identifier")
    if isinstance(digits, bool) or not isinstance(digits, int) or digits < 1:
        raise ValueError(f"digits must be a positive integer, got {digits!r}")

    # bool is an int to Python, but never a figure
    if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"figure {name} has no number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is not finite: {value!r}")

    print(f"{name} = {value:.{digits}g}", flush=True)


def cpu_minutes() -> float:
    """User and system CPU time, in minutes, of every child process this one has waited for:
    the bench's simulator runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60
