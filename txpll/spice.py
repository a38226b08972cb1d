"""Running ngspice decks for the benches."""

from __future__ import annotations

import fcntl
import math
import os
import re
import shutil
import subprocess
from contextlib import contextmanager
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from txpll import resistor_tc

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set numdgt=10
"""

# Lines that void a run. ngspice 45 exits 0 after most of these, so the log
# is the only place they show.
ERROR_PATTERNS = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*error\b",
    r"\bpperror\b",
    r"%error",
    r"fatal error",
    r"could not find a valid modelname",
    r"can't find model",
    r"unknown subckt",
    r"could not find include file",
    r"timestep too small",
    r"simulation\(s\) aborted",
    r"simulation interrupted",
    r"no such command",
    r"cannot open shared library",
    r"failed to load",
    r"expression err",
    r"formula\(\) error",
    r"undefined parameter",
    r"cannot compute substitute",
    r"\bfailed!\s*$",
    r"segmentation fault",
    r"ic on non-existent node",
)]

# The two lines ngspice prints for a measure that found nothing
MEASURE_FAILED = (
    re.compile(r"^\s*error:\s*measure\s+(\S+)", re.IGNORECASE),
    re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*\bfailed!\s*$", re.IGNORECASE),
)

RESULT_LINE = re.compile(r"^RESULT\s+([A-Za-z_][\w.]*)\s+(\S+)\s*$")
PRINTED_RESULT = re.compile(r"^result_(\w+)\s+=\s+(\S+)\s*$", re.IGNORECASE)
RUN_NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.+-]*")
LOG_TAIL_LINES = 40


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    seed: int | None
    header: Path
    netlist: Path
    run_dir: Path
    root: Path
    # signoff's own header, where header is the run-time copy with the xhigh_po body's TC
    kit_header: Path | None = None

    def __post_init__(self):
        if self.kit_header is None:
            object.__setattr__(self, "kit_header", self.header)

    @classmethod
    def from_env(cls, environ=None) -> Corner:
        environ = os.environ if environ is None else environ

        def required(key):
            value = environ.get(key, "").strip()
            if not value:
                raise SpiceError(f"{key} is not set; run this bench through signoff")
            return value

        def number(key):
            text = required(key)
            try:
                value = float(text)
            except ValueError:
                raise SpiceError(f"{key}={text!r} is not a number") from None
            if not math.isfinite(value):
                raise SpiceError(f"{key}={text!r} is not finite")
            return value

        seed_text = environ.get("SIGNOFF_SEED", "").strip()
        try:
            seed = int(seed_text) if seed_text else None
        except ValueError:
            raise SpiceError(f"SIGNOFF_SEED={seed_text!r} is not an integer") from None

        header = Path(required("SIGNOFF_HEADER")).resolve()
        netlist = Path(required("SIGNOFF_NETLIST")).resolve()
        for key, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
            if not path.is_file():
                raise SpiceError(f"{key} names {path}, which does not exist")

        name, process = required("SIGNOFF_CORNER"), required("SIGNOFF_PROCESS")
        vdd, temp = number("SIGNOFF_VDD"), number("SIGNOFF_TEMP")
        run_dir = Path(required("SIGNOFF_DIR")).resolve()

        # Every bench runs on a copy of the header whose xhigh_po body carries its card's TC, which
        # ngspice drops from the kit's own card
        try:
            copy = resistor_tc.card_copy(header, run_dir / resistor_tc.FOLDER)
        except (resistor_tc.ResistorTcError, OSError) as error:
            raise SpiceError(f"SIGNOFF_HEADER gives no xhigh_po card copy: {error}") from None

        return cls(
            name=name,
            process=process,
            vdd=vdd,
            temp=temp,
            seed=seed,
            header=copy,
            netlist=netlist,
            run_dir=run_dir,
            root=Path.cwd().resolve(),
            kit_header=header,
        )

    def includes(self) -> str:
        return f'.include "{self.header}"\n.include "{self.netlist}"\n'

    def cell_path(self, name: str) -> Path:
        path = self.root / "cells" / f"{name}.spice"
        if not path.is_file():
            raise SpiceError(f"no level file {path}")
        return path


def _tail(text: str) -> str:
    return "\n".join(text.splitlines()[-LOG_TAIL_LINES:])


def log_errors(log: str, may_fail=()) -> list[str]:
    if isinstance(may_fail, str):
        may_fail = (may_fail,)
    may_fail = {measure.lower() for measure in may_fail}
    problems = []
    for line in log.splitlines():
        if not any(pattern.search(line) for pattern in ERROR_PATTERNS):
            continue
        failed_measure = None
        for pattern in MEASURE_FAILED:
            match = pattern.search(line)
            if match:
                failed_measure = match.group(1).lower()
        if failed_measure is not None and failed_measure in may_fail:
            continue
        problems.append(line.strip())
    return problems


def _parse_results(log: str) -> dict[str, float]:
    results = {}
    for line in log.splitlines():
        text = line.strip()
        match = RESULT_LINE.match(text) or PRINTED_RESULT.match(text)
        if match is None:
            if re.search(r"\bRESULT\b", text):
                raise SpiceError(f"RESULT line not understood: {text!r}")
            continue
        name, value_text = match.groups()
        if match.re is PRINTED_RESULT:
            name = name.lower()
        try:
            value = float(value_text)
        except ValueError:
            raise SpiceError(f"RESULT {name} has no number: {text!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"RESULT {name} is not finite: {text!r}")
        if name in results:
            raise SpiceError(f"RESULT {name} is printed twice")
        results[name] = value
    return results


# A deck of the whole dco holds about 3.5 GB, so a sign-off run that starts many benches at
# once lets only a few such decks run together. The slots are lock files shared by every
# bench process of the run.
HEAVY_GB = 4.5
SPARE_GB = 5.0


def heavy_slots(environ=None) -> int:
    environ = os.environ if environ is None else environ
    text = environ.get("TXPLL_HEAVY_SLOTS", "").strip()
    if text:
        if not text.isdigit() or int(text) < 1:
            raise ValueError(f"TXPLL_HEAVY_SLOTS must be a whole number of at least 1, got {text!r}")
        return int(text)
    with open("/proc/meminfo") as meminfo:
        for line in meminfo:
            if line.startswith("MemTotal:"):
                total_gb = int(line.split()[1]) / 1024 ** 2
                return max(1, int((total_gb - SPARE_GB) // HEAVY_GB))
    raise SpiceError("/proc/meminfo has no MemTotal line")


@contextmanager
def heavy_slot(folder=None, slots=None):
    """Hold one of the machine's slots for a deck of the whole dco while the block runs."""
    folder = Path(folder or os.environ.get("TXPLL_LOCK_DIR") or Path.cwd() / "build" / "locks")
    folder.mkdir(parents=True, exist_ok=True)
    slots = heavy_slots() if slots is None else slots
    handle = None
    for slot in range(slots):
        candidate = open(folder / f"heavy_{slot}", "w")
        try:
            fcntl.flock(candidate, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            candidate.close()
            continue
        handle = candidate
        break
    if handle is None:
        handle = open(folder / f"heavy_{os.getpid() % slots}", "w")
        fcntl.flock(handle, fcntl.LOCK_EX)
    try:
        yield
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


@contextmanager
def _no_slot():
    yield


# A deck that stops its own transient (stop, alter, resume) makes ngspice print these lines
# at every stop, and report the stop as an interrupted simulation
PAUSE_LINE = re.compile(r"condition met: stop|pause requested|simulation interrupted", re.IGNORECASE)
# Every stop prints both; "pause requested" is missing at the first
PAUSE_MARKERS = ("condition met: stop", "simulation interrupted")


def run(deck: str, name: str, workdir, may_fail=(), heavy=False, pauses=0) -> dict[str, float]:
    """Run one deck in workdir/name/ and return its RESULT figures.

    A deck prints a figure with `echo "RESULT name $&vector"`, which ngspice
    rounds to six significant digits. Where more are needed, name the vector
    result_NAME and `print` it, which gives eleven. Measures listed in
    may_fail may fail without voiding the run, and the deck must then guard
    their echo with `if length(name) > 0`. A deck of the whole dco passes
    heavy=True, so that it waits for one of the machine's heavy slots. A deck
    whose transient stops on its own stop commands passes their count as
    pauses, and must stop exactly that often.
    """
    if not isinstance(name, str) or not RUN_NAME.fullmatch(name):
        raise ValueError(f"run name {name!r} must be a plain file name")

    folder = Path(workdir) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # No time-out here: decks bound their loops by count and signoff has its own.
    slot = heavy_slot() if heavy else _no_slot()
    try:
        with slot:
            process = subprocess.run(
                ["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"],
                cwd=folder, stdin=subprocess.DEVNULL,
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            )
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    (folder / f"{name}.out").write_text(process.stdout)

    log_path = folder / f"{name}.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    everything = log + "\n" + process.stdout
    if pauses:
        for marker in PAUSE_MARKERS:
            count = len(re.findall(marker, log, re.IGNORECASE))
            if count != pauses:
                raise SpiceError(f"{log_path} reports '{marker}' {count} times, not the deck's {pauses} stops")
        everything = "\n".join(line for line in everything.splitlines() if not PAUSE_LINE.search(line))

    problems = log_errors(everything, may_fail)
    if process.returncode != 0:
        first = f", first error: {problems[0]!r}" if problems else ""
        raise SpiceError(
            f"ngspice exited with {process.returncode} in {folder}{first}\n{_tail(everything)}")
    if problems:
        raise SpiceError(
            f"ngspice reported {len(problems)} error line(s) in {log_path}, "
            f"first: {problems[0]!r}\n{_tail(log)}")

    results = _parse_results(log)
    if not results:
        raise SpiceError(f"{log_path} holds no RESULT line\n{_tail(log)}")
    return results


def run_many(jobs, workdir, workers=None, share=3) -> list[dict[str, float]]:
    """Run (deck, name), (deck, name, may_fail) or (deck, name, may_fail, heavy) jobs side by side, results in job order.

    share is the number of runs that split the machine: signoff runs three corners at once, so
    each takes a third of it, and a run made alone outside signoff may pass 1."""
    jobs = [tuple(job) for job in jobs]
    names = [job[1] for job in jobs]
    if len(set(names)) != len(names):
        raise ValueError("run names in one batch must differ")
    if share < 1:
        raise ValueError(f"share must be at least 1, got {share}")

    limit = max(1, (os.cpu_count() or 1) // share)

    # A whole sign-off run starts many benches together, and a dco deck holds about 3 GB, so
    # TXPLL_WORKERS can lower the limit to keep the runs in memory.
    cap = os.environ.get("TXPLL_WORKERS", "").strip()
    if cap:
        if not cap.isdigit() or int(cap) < 1:
            raise ValueError(f"TXPLL_WORKERS must be a whole number of at least 1, got {cap!r}")
        limit = min(limit, int(cap))

    if workers is not None:
        if workers < 1:
            raise ValueError(f"workers must be at least 1, got {workers}")
        limit = min(limit, workers)

    with ThreadPoolExecutor(max_workers=limit) as pool:
        futures = [pool.submit(run, *job[:2], workdir, *job[2:]) for job in jobs]
        wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            future.cancel()

    failures = [future.exception() for future in futures
                if not future.cancelled() and future.exception() is not None]
    if failures:
        raise failures[0]
    return [future.result() for future in futures]


def read_wrdata(path) -> np.ndarray:
    """Read an ngspice wrdata file as a (rows, columns) array.

    Without `set wr_singlescale` ngspice repeats the scale before every
    vector, so a real vector k is column 2k + 1 with its scale in column 2k.
    A complex vector takes three columns (scale, real, imaginary). With
    wr_singlescale the scale is column 0 alone. A header line from
    `set wr_vecnames` is skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"wrdata file {path} does not exist")

    rows = []
    header_allowed = True
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if not header_allowed or any(_is_number(field) for field in fields):
                raise SpiceError(f"{path} line {number} is not numeric: {line.strip()!r}") from None
        header_allowed = False

    if not rows:
        raise SpiceError(f"wrdata file {path} holds no data")
    width = len(rows[0])
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise SpiceError(f"{path} data row {number} has {len(row)} columns, expected {width}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path} holds a value that is not finite")
    return data


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def kit_standard_cells(names, destination, kit_root=None) -> Path:
    """Copy the named cells of the kit's sky130_fd_sc_hd netlist into one file at destination.

    Benches load the logic's inputs with these cells. The kit's file is read from $PDK_ROOT
    unless kit_root names it, and every name must be found exactly once.
    """
    if kit_root is None:
        kit_root = os.environ.get("PDK_ROOT", "").strip()
        if not kit_root:
            raise SpiceError("PDK_ROOT is not set, so the kit's standard cells can't be read")
    source = Path(kit_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not source.is_file():
        raise SpiceError(f"no standard-cell netlist {source}")

    blocks = {}
    current = None
    for line in source.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1:
            current = [line] if words[1] in names else None
            if current is not None:
                if words[1] in blocks:
                    raise SpiceError(f"{source} defines {words[1]} twice")
                blocks[words[1]] = current
            continue
        if current is not None:
            current.append(line)
            if words[:1] and words[0].lower() == ".ends":
                current = None

    missing = [name for name in names if name not in blocks]
    if missing:
        raise SpiceError(f"{source} holds no {', '.join(missing)}")
    unended = [name for name, block in blocks.items() if not block[-1].lower().startswith(".ends")]
    if unended:
        raise SpiceError(f"{source} never ends {', '.join(unended)}")

    destination = Path(destination)
    destination.parent.mkdir(parents=True, exist_ok=True)
    text = [f"* Copied at run time from {source}"]
    for name in names:
        text += blocks[name] + [""]
    destination.write_text("\n".join(text))
    return destination


def fill(template: str, values: dict) -> str:
    """Replace @KEY@ fields of a deck template, failing on any field left over."""
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise SpiceError(f"deck template has unfilled fields {sorted(set(left))}")
    return text


def joined_lines(text: str) -> list[str]:
    """Netlist lines with their + continuation lines joined on."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def held_pwl(levels, starts, vdd, edge_ns):
    """A PWL that holds levels[i] (fractions of vdd) from starts[i] ns, with edge_ns ramps between."""
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], starts[1:]):
        if level != points[-1][1]:
            points.append((start, points[-1][1]))
            points.append((start + edge_ns, level))
    body = " ".join(f"{t:.4f}n {vdd * value:g}" for t, value in points)
    return f"pwl({body})"
