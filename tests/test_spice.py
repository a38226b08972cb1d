import threading
import time
from pathlib import Path

import numpy as np
import pytest

from txpll import spice
from txpll.spice import Corner, SpiceError

CASES = Path(__file__).parent / "cases"

# 1 kOhm into 1 pF, stepped at 1 ns, so tau is 1 ns
RC = """rc step
v1 in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
"""


def deck(body, netlist=RC):
    return f"{netlist}.control\nset num_threads=1\ntran 10p 10n\n{body}\n.endc\n.end\n"


MEASURE_TAU = """meas tran t63 when v(out)=0.6321206 rise=1
let tau = t63 - 1.0005n
echo "RESULT tau $&tau"
"""


# Known answers

def test_rc_time_constant(tmp_path):
    results = spice.run(deck(MEASURE_TAU), "rc", tmp_path)
    assert results["tau"] == pytest.approx(1e-9, rel=0.01)


def test_fall_is_not_rise(tmp_path):
    netlist = RC.replace("pwl(0 0 1n 0 1.001n 1)", "pwl(0 1 1n 1 1.001n 0)")
    body = MEASURE_TAU.replace("v(out)=0.6321206 rise=1", "v(out)=0.3678794 fall=1")
    results = spice.run(deck(body, netlist), "rc_fall", tmp_path)
    assert results["tau"] == pytest.approx(1e-9, rel=0.01)


def test_printed_result_keeps_eleven_digits(tmp_path):
    body = 'let result_Ratio = 1.23456789012\nprint result_Ratio\necho "RESULT coarse $&result_Ratio"'
    results = spice.run(deck(body), "digits", tmp_path)
    assert results["ratio"] == pytest.approx(1.23456789012, abs=1e-10)
    assert results["coarse"] == pytest.approx(1.23457, abs=1e-6)


def test_negative_and_zero_results(tmp_path):
    body = 'echo "RESULT low -3.25e-15"\necho "RESULT none 0"'
    assert spice.run(deck(body), "signs", tmp_path) == {"low": -3.25e-15, "none": 0.0}


def test_run_folder_is_fresh(tmp_path):
    stale = tmp_path / "rc" / "stale.txt"
    stale.parent.mkdir()
    stale.write_text("old run")
    spice.run(deck(MEASURE_TAU), "rc", tmp_path)
    folder = tmp_path / "rc"
    assert not stale.exists()
    assert (folder / "rc.sp").read_text().startswith("rc step")
    assert (folder / "rc.log").is_file()
    init = (folder / ".spiceinit").read_text().splitlines()
    assert init == ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set numdgt=10"]


# Failures found in the log or the exit code

def expect_failure(tmp_path, text, pattern, **options):
    with pytest.raises(SpiceError, match=pattern):
        spice.run(text, "failing", tmp_path, **options)


def test_parameter_syntax_error(tmp_path):
    netlist = RC + ".param gain = {1 +* 2}\nr2 out 0 {gain}\n"
    expect_failure(tmp_path, deck('echo "RESULT a 1"', netlist), "Expression err|exited with")


def test_control_syntax_error(tmp_path):
    # ngspice exits 0 here, so only the log shows it
    expect_failure(tmp_path, deck('let x = (v(out)\necho "RESULT a 1"'), "PPerror|RHS")


def test_unknown_command(tmp_path):
    expect_failure(tmp_path, deck('tram 10p 1n\necho "RESULT a 1"'), "no such command")


def test_missing_subcircuit(tmp_path):
    netlist = RC + "x1 in out nosuchcell\n"
    expect_failure(tmp_path, deck('echo "RESULT a 1"', netlist), "unknown subckt")


def test_missing_model(tmp_path):
    netlist = RC + "m1 out in 0 0 nosuchmodel w=1u l=1u\n"
    expect_failure(tmp_path, deck('echo "RESULT a 1"', netlist), "could not find a valid modelname|can't find model")


def test_initial_condition_on_missing_node(tmp_path):
    netlist = RC + ".ic v(nosuchnode)=1\n"
    expect_failure(tmp_path, deck('echo "RESULT a 1"', netlist), "IC on non-existent node")


def test_missing_include(tmp_path):
    netlist = RC + f'.include "{tmp_path / "absent.spice"}"\n'
    expect_failure(tmp_path, deck('echo "RESULT a 1"', netlist), "Could not find include file")


def test_timestep_too_small(tmp_path):
    # An algebraic loop with no solution once the pulse arrives
    netlist = """stuck loop
v1 in 0 pulse(0 1 1n 10p 10p 1n 2n)
b1 x 0 v = v(in) > 0.5 ? (v(x) > 0.5 ? 0 : 1) : 0
r2 x 0 1k
"""
    text = deck('echo "RESULT a 1"', netlist).replace("tran 10p 10n", "tran 1p 3n")
    expect_failure(tmp_path, text, "Timestep too small")


def test_cosim_library_missing(tmp_path):
    netlist = """cosim
v1 in 0 pulse(0 1.8 0 100p 100p 5n 10n)
abridge [in] [din] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9)
a1 [din] [dout] logic
.model logic d_cosim simulation="./absent_logic.so"
"""
    expect_failure(tmp_path, deck('echo "RESULT a 1"', netlist), "shared library|failed to load")


def test_failed_measure(tmp_path):
    body = 'meas tran never when v(out)=5 rise=1\necho "RESULT never $&never"'
    expect_failure(tmp_path, deck(body), "never")


def test_measure_failing_after_a_good_one(tmp_path):
    # A failed meas leaves the earlier value in place, so the failure line must void the run
    body = ('meas tran level find v(out) at=5n\n'
            'meas tran level find v(out) at=50n\n'
            'echo "RESULT level $&level"')
    expect_failure(tmp_path, deck(body), "out of interval|failed")


def test_measure_allowed_to_fail(tmp_path):
    body = ('meas tran never when v(out)=5 rise=1\n'
            'if length(never) > 0\n echo "RESULT never $&never"\nend\n' + MEASURE_TAU)
    results = spice.run(deck(body), "optional", tmp_path, may_fail=("NEVER",))
    assert set(results) == {"tau"}


def test_allowance_covers_only_its_measure(tmp_path):
    body = ('meas tran never when v(out)=5 rise=1\n'
            'meas tran other when v(out)=6 rise=1\n' + MEASURE_TAU)
    expect_failure(tmp_path, deck(body), "other", may_fail=("never",))


def test_no_result_line(tmp_path):
    expect_failure(tmp_path, deck("print v(out)[0]"), "no RESULT line")


@pytest.mark.parametrize("line", [
    'echo "RESULT gain"',
    'echo "RESULT gain fast"',
    'echo "RESULT gain 1.2 3.4"',
    'echo "RESULT gain nan"',
    'let many = vector(3)\necho "RESULT gain $&many"',
])
def test_garbled_result(tmp_path, line):
    expect_failure(tmp_path, deck(line + '\necho "RESULT other 1"'), "RESULT")


def test_result_printed_twice(tmp_path):
    expect_failure(tmp_path, deck('echo "RESULT a 1"\necho "RESULT a 2"'), "twice")


def test_bad_run_name(tmp_path):
    for name in ("", "..", "a/b", "with space", "name\n", None):
        with pytest.raises(ValueError):
            spice.run(deck('echo "RESULT a 1"'), name, tmp_path)


def test_ngspice_not_installed(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    expect_failure(tmp_path, deck('echo "RESULT a 1"'), "not on PATH")


# Canned logs from runs on the kit

def test_kit_log_without_errors():
    assert spice.log_errors((CASES / "ngspice_kit_clean.log").read_text()) == []


def test_kit_bin_missing():
    problems = spice.log_errors((CASES / "ngspice_kit_narrow.log").read_text())
    assert "could not find a valid modelname" in problems


@pytest.mark.parametrize("line, may_fail, found", [
    ("%Error: txpll_logic_cosim.sv:40: Assertion failed", (), True),
    ("Error: measure  tlock  when(WHEN) : out of interval", "tlock", False),
    (" meas tran tlock when v(lock)=0.9 rise=1 failed!", ("TLOCK",), False),
    (" meas tran tlock when v(lock)=0.9 rise=1 failed!", ("tlock2",), True),
    ("Error: no such vector as v(lock).", ("lock",), True),
    ("Warning: singular matrix:  check node fl2", (), False),
    ("RESULT phase_error_ps 1.5", (), False),
])
def test_log_lines(line, may_fail, found):
    assert bool(spice.log_errors(line, may_fail)) is found


# Several runs

def test_run_many_keeps_job_order(tmp_path):
    jobs = [(deck(f'echo "RESULT index {index}"'), f"job{index}") for index in (3, 1, 2, 0)]
    results = spice.run_many(jobs, tmp_path)
    assert [result["index"] for result in results] == [3, 1, 2, 0]


def test_run_many_raises_after_the_rest_end(tmp_path):
    jobs = [
        (deck('echo "RESULT a 1"'), "first"),
        (deck('tram 1n 1n\necho "RESULT a 1"'), "broken"),
        (deck(MEASURE_TAU), "third", ()),
    ]
    with pytest.raises(SpiceError, match="no such command"):
        spice.run_many(jobs, tmp_path, workers=1)
    assert (tmp_path / "first" / "first.log").is_file()


@pytest.mark.parametrize("cap", ["0", "two", "-1", "1.5"])
def test_run_many_bad_worker_cap(tmp_path, monkeypatch, cap):
    monkeypatch.setenv("TXPLL_WORKERS", cap)
    with pytest.raises(ValueError, match="TXPLL_WORKERS"):
        spice.run_many([(deck('echo "RESULT a 1"'), "one")], tmp_path)


def test_run_many_rejects_shared_names(tmp_path):
    with pytest.raises(ValueError):
        spice.run_many([(deck('echo "RESULT a 1"'), "same")] * 2, tmp_path)
    with pytest.raises(ValueError):
        spice.run_many([(deck('echo "RESULT a 1"'), "one")], tmp_path, workers=0)


@pytest.mark.parametrize("cores, workers, cap, expected", [
    (9, None, "", 3), (9, 2, "", 2), (2, None, "", 1), (6, 5, "", 2),
    (9, None, "1", 1), (9, 2, "3", 2), (9, None, "5", 3),
])
def test_run_many_parallelism(tmp_path, monkeypatch, cores, workers, cap, expected):
    monkeypatch.setenv("TXPLL_WORKERS", cap)
    lock = threading.Lock()
    active = [0]
    peak = [0]

    def fake_run(deck, name, workdir, may_fail=()):
        with lock:
            active[0] += 1
            peak[0] = max(peak[0], active[0])
        time.sleep(0.05)
        with lock:
            active[0] -= 1
        return {"name_length": float(len(name))}

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(spice.os, "cpu_count", lambda: cores)
    jobs = [("", f"job{index}") for index in range(8)]
    spice.run_many(jobs, tmp_path, workers=workers)
    assert peak[0] == expected


# Corner from the environment signoff sets

@pytest.fixture
def environment(tmp_path):
    header = tmp_path / "header.spice"
    card = Path(__file__).parent / "cases" / "xhigh_po_card.spice"
    header.write_text(f".param vdd=1.71\n.param sw_rs=2000\n.include {card}\n.temp 125\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt halver in out vss\nr1 in out 1k\nr2 out vss 1k\n.ends\n")
    return {
        "SIGNOFF_CORNER": "ss",
        "SIGNOFF_PROCESS": "ss",
        "SIGNOFF_VDD": "1.71",
        "SIGNOFF_TEMP": "-40",
        "SIGNOFF_SEED": "",
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(tmp_path / "run"),
    }


def test_corner_from_environment(environment, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    corner = Corner.from_env(environment)
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("ss", "ss", 1.71, -40.0)
    assert corner.seed is None
    assert corner.root == tmp_path.resolve()
    assert corner.run_dir == (tmp_path / "run").resolve()
    assert Corner.from_env({**environment, "SIGNOFF_SEED": "7"}).seed == 7
    assert Corner.from_env({key: value for key, value in environment.items()
                            if key != "SIGNOFF_SEED"}).seed is None


def test_corner_reads_os_environment(environment, monkeypatch):
    for key, value in environment.items():
        monkeypatch.setenv(key, value)
    assert Corner.from_env().vdd == 1.71


@pytest.mark.parametrize("key", [
    "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_corner_missing_variable(environment, key):
    with pytest.raises(SpiceError, match=key):
        Corner.from_env({name: value for name, value in environment.items() if name != key})
    with pytest.raises(SpiceError, match=key):
        Corner.from_env({**environment, key: ""})


@pytest.mark.parametrize("key, value", [
    ("SIGNOFF_VDD", "1.8V"), ("SIGNOFF_TEMP", "hot"), ("SIGNOFF_SEED", "1.5"),
    ("SIGNOFF_VDD", "nan"), ("SIGNOFF_HEADER", "/nonexistent/header.spice")])
def test_corner_garbled_variable(environment, key, value):
    with pytest.raises(SpiceError, match=key):
        Corner.from_env({**environment, key: value})


def test_includes_reach_header_and_netlist(environment, tmp_path):
    corner = Corner.from_env(environment)
    lines = corner.includes().splitlines()
    assert lines == [f'.include "{corner.header}"', f'.include "{corner.netlist}"']

    text = f"""divider through the netlist
{corner.includes()}
v1 in 0 {{vdd}}
x1 in out 0 halver
.control
set num_threads=1
op
let half = v(out)
echo "RESULT half $&half"
.endc
.end
"""
    assert spice.run(text, "halver", corner.run_dir)["half"] == pytest.approx(0.855, abs=1e-6)


def test_cell_path(environment, tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "dco.spice").write_text("* level\n")
    monkeypatch.chdir(tmp_path)
    corner = Corner.from_env(environment)
    path = corner.cell_path("dco")
    assert path.is_absolute() and path == (tmp_path / "cells" / "dco.spice").resolve()
    with pytest.raises(SpiceError, match="mmd"):
        corner.cell_path("mmd")


# wrdata files

def test_wrdata_columns(tmp_path):
    body = "wrdata {out} v(in) v(out)".format(out=tmp_path / "rc.txt")
    spice.run(deck(body + '\necho "RESULT done 1"'), "wrdata", tmp_path)
    data = spice.read_wrdata(tmp_path / "rc.txt")
    assert data.shape[1] == 4
    np.testing.assert_array_equal(data[:, 0], data[:, 2])
    time_axis, v_in, v_out = data[:, 0], data[:, 1], data[:, 3]
    assert v_in[-1] == pytest.approx(1.0)
    assert np.interp(2.0005e-9, time_axis, v_out) == pytest.approx(0.632, abs=0.01)


def test_wrdata_complex_columns(tmp_path):
    netlist = "rc ac\nv1 in 0 dc 0 ac 1\nr1 in out 1k\nc1 out 0 1p\n"
    path = tmp_path / "ac.txt"
    text = deck(f'wrdata {path} v(out)\necho "RESULT done 1"', netlist).replace(
        "tran 10p 10n", "ac lin 1 159.1549431e6 159.1549431e6")
    spice.run(text, "ac", tmp_path)
    data = spice.read_wrdata(path)
    assert data.shape == (1, 3)
    frequency, real, imaginary = data[0]
    assert frequency == pytest.approx(159.1549431e6)
    assert (real, imaginary) == (pytest.approx(0.5, abs=1e-6), pytest.approx(-0.5, abs=1e-6))


def test_wrdata_header_is_skipped():
    data = spice.read_wrdata(CASES / "wrdata_named.txt")
    np.testing.assert_allclose(data, [[0.0, 0.0, 0.0], [1e-13, 0.5, 0.25]])


@pytest.mark.parametrize("case, message", [
    ("absent.txt", "does not exist"),
    ("wrdata_empty.txt", "no data"),
    ("wrdata_garbled.txt", "not numeric"),
    ("wrdata_ragged.txt", "columns"),
    ("wrdata_nan.txt", "not finite"),
    ("wrdata_header_only.txt", "no data"),
    ("wrdata_second_header.txt", "not numeric"),
])
def test_wrdata_bad_file(case, message):
    with pytest.raises(SpiceError, match=message):
        spice.read_wrdata(CASES / case)


def test_fill_replaces_every_field():
    assert spice.fill("v1 a 0 @VDD@\nr1 a b @load_ohm@", {"VDD": 1.8, "load_ohm": 50}) == "v1 a 0 1.8\nr1 a b 50"


@pytest.mark.parametrize("template", ["v1 a 0 @VDD@", "r1 a b @load@", "@a@ @b@"])
def test_fill_refuses_a_field_left_over(template):
    with pytest.raises(spice.SpiceError, match="unfilled"):
        spice.fill(template, {"other": 1})


def test_joined_lines_keeps_continuations_with_their_line():
    text = "x1 a b\n+ c d cell\n* note\n+ stray\nr1 a 0 1k"
    assert spice.joined_lines(text) == ["x1 a b  c d cell", "* note  stray", "r1 a 0 1k"]
    assert spice.joined_lines("+ alone") == ["+ alone"]


def test_heavy_slots_from_the_environment():
    assert spice.heavy_slots({"TXPLL_HEAVY_SLOTS": "3"}) == 3
    with pytest.raises(ValueError):
        spice.heavy_slots({"TXPLL_HEAVY_SLOTS": "0"})
    with pytest.raises(ValueError):
        spice.heavy_slots({"TXPLL_HEAVY_SLOTS": "two"})


def test_heavy_slots_from_memory():
    assert spice.heavy_slots({}) >= 1


def test_heavy_slot_is_exclusive(tmp_path):
    import fcntl
    with spice.heavy_slot(tmp_path, slots=1):
        with open(tmp_path / "heavy_0", "w") as other:
            with pytest.raises(BlockingIOError):
                fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
    with open(tmp_path / "heavy_0", "w") as other:
        fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)


def test_heavy_slot_takes_a_free_one(tmp_path):
    import fcntl
    with open(tmp_path / "heavy_0", "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        with spice.heavy_slot(tmp_path, slots=2):
            with open(tmp_path / "heavy_1", "w") as other:
                with pytest.raises(BlockingIOError):
                    fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)


def test_held_pwl_ramps_only_where_the_level_changes():
    text = spice.held_pwl([0, 1, 1, 0], [0.0, 2.0, 3.0, 5.0], 1.8, 0.1)
    assert text == "pwl(0.0000n 0 2.0000n 0 2.1000n 1.8 5.0000n 1.8 5.1000n 0)"


def test_run_many_share(tmp_path, monkeypatch):
    # A run made alone may take the whole machine, a corner of signoff's a third of it
    seen = []
    real_pool = spice.ThreadPoolExecutor

    class Pool:
        def __init__(self, max_workers):
            seen.append(max_workers)
            self.inner = real_pool(max_workers=max_workers)

        def __enter__(self):
            return self.inner.__enter__()

        def __exit__(self, *args):
            return self.inner.__exit__(*args)

    monkeypatch.setattr(spice, "ThreadPoolExecutor", Pool)
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 8)
    monkeypatch.delenv("TXPLL_WORKERS", raising=False)
    job = [(deck('echo "RESULT a 1"'), "one")]
    spice.run_many(job, tmp_path / "third", workers=6)
    spice.run_many(job, tmp_path / "alone", workers=6, share=1)
    monkeypatch.setenv("TXPLL_WORKERS", "3")
    spice.run_many(job, tmp_path / "capped", workers=6, share=1)
    assert seen == [2, 6, 3]
    with pytest.raises(ValueError, match="share"):
        spice.run_many(job, tmp_path / "none", share=0)


# Standard cells copied from the kit

STANDARD_CELLS = """* a kit netlist in the kit's form
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
.ends

.subckt sky130_fd_sc_hd__buf_12 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
X0 VGND A a_75_212# VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
.ends
"""


def fake_kit(root, text=STANDARD_CELLS):
    folder = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd.spice").write_text(text)
    return root


def subckt_names(text):
    return [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]


def test_standard_cells_copied_in_the_order_asked(tmp_path):
    kit = fake_kit(tmp_path / "kit")
    path = spice.kit_standard_cells(["sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__buf_1"],
                                    tmp_path / "run" / "cells.spice", kit)
    text = path.read_text()
    assert subckt_names(text) == ["sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__buf_1"]
    assert "w=1e+06u" not in text
    assert text.count(".ends") == 2


def test_standard_cell_name_is_matched_whole(tmp_path):
    # buf_1 must not pick up buf_12, whose name starts the same
    kit = fake_kit(tmp_path / "kit")
    text = spice.kit_standard_cells(["sky130_fd_sc_hd__buf_1"], tmp_path / "cells.spice", kit).read_text()
    assert subckt_names(text) == ["sky130_fd_sc_hd__buf_1"]
    assert "w=520000u" in text


def test_standard_cell_missing_fails(tmp_path):
    kit = fake_kit(tmp_path / "kit")
    with pytest.raises(SpiceError, match="clkbuf_4"):
        spice.kit_standard_cells(["sky130_fd_sc_hd__clkbuf_4"], tmp_path / "cells.spice", kit)


def test_standard_cell_netlist_missing_fails(tmp_path):
    with pytest.raises(SpiceError, match="no standard-cell netlist"):
        spice.kit_standard_cells(["sky130_fd_sc_hd__buf_1"], tmp_path / "cells.spice", tmp_path / "nokit")


def test_standard_cell_cut_off_fails(tmp_path):
    kit = fake_kit(tmp_path / "kit", STANDARD_CELLS.rsplit(".ends", 1)[0])
    with pytest.raises(SpiceError, match="never ends"):
        spice.kit_standard_cells(["sky130_fd_sc_hd__clkbuf_1"], tmp_path / "cells.spice", kit)


def test_standard_cells_of_the_installed_kit(tmp_path):
    path = spice.kit_standard_cells(["sky130_fd_sc_hd__clkbuf_4"], tmp_path / "cells.spice")
    assert subckt_names(path.read_text()) == ["sky130_fd_sc_hd__clkbuf_4"]
