"""Loop bench: the dco, detector and temperature figures that the phase-domain model needs, then the model."""

from __future__ import annotations

import argparse
import importlib
import importlib.util
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from txpll import core, merge, osc, pd, spice
from txpll.model import bands, blocks, calibration, drift, fixed, linear, spur, timedomain, transfer
from txpll.model.inputs import FINE_CODES, F_REF, TARGET_RATIO, by_code, load_inputs, save_inputs
from txpll.report import cpu_minutes, figure

TEMPLATES = Path(__file__).with_name("loop")
CHANNEL_RATIOS = (16, 20, 22)

# Coarse scan at fine 24, each band a fixed segment. The ends of the array are in it because
# 1.1 GHz at ss and 0.8 GHz at ff lie near them.
SCAN_BANDS = (0, 16, 48, 80, 112, 144, 176, 208, 240, 255)
SCAN_SEGMENT = 8e-9
SCAN_SETTLE = 3e-9
# A coarse step is enough to pick a band, and the band figures come from later decks
SCAN_STEP = 25e-12

STEPS_PER_CYCLE = 50
STARTUP = 3e-9
SETTLE_BAND_PERIODS = 4
SETTLE_FINE_PERIODS = 3
WINDOW_PERIODS = 10
TEMPERATURE_WINDOW_PERIODS = 20
EDGE = 100e-12
SUPPLY_STEP = 0.03

# The drift cell that switches is cell 16 (row 2, column 0), written once in the deck
WRITE_ROW = 2
WRITE_COLUMN = 0

# Series resistance of the shared supply from the pad to the ring, through which the detector's
# charge pulse returns. The benches use an ideal supply, so this is an estimate of the package
# and grid, and the spur figure depends on it linearly.
SUPPLY_RESISTANCE = 2.0

# Locked cycles for the run-length statistics of tracking gear
LOCKED_CYCLES = 1_000_000

# Hand-off residual applied to every drift cell at 3 sigma: the bound that the specification's
# hand-off row holds, in both signs
RESIDUAL_3SIGMA = 1.0


class BenchError(RuntimeError):
    pass


# Deck text

def fine_levels(code):
    if code not in FINE_CODES:
        raise BenchError(f"fine code {code} is not one of {FINE_CODES}")
    return {"fine_a": 1, "fine_b": int(code >= 24), "fine_c": int(code >= 36), "fine_d": 0}


def pwl(points, vdd, scale=True):
    """PWL from (time, level) holds with EDGE ramps, levels as fractions of vdd when scaled."""
    out = [(0.0, points[0][1])]
    for start, level in points[1:]:
        if level != out[-1][1]:
            out.append((start, out[-1][1]))
            out.append((start + EDGE, level))
    body = " ".join(f"{t:.5e} {(vdd * v if scale else v):.6g}" for t, v in out)
    return f"pwl({body})"


def line_nets():
    """Each driven group of control lines and the dco ports it feeds."""
    groups = {f"fine_{name}": [f"fine_{k}" for k in range(12 * index, 12 * index + 12)]
              for index, name in enumerate("abcd")}
    groups["drift_sel"] = [f"drift_row_{WRITE_ROW}", f"drift_col_{WRITE_COLUMN}"]
    groups["drift_off"] = ([f"drift_row_{k}" for k in range(4) if k != WRITE_ROW]
                           + [f"drift_col_{k}" for k in range(8) if k != WRITE_COLUMN])
    return groups


def merge_map():
    return {port: group for group, ports in line_nets().items() for port in ports}


def sources(segments, vdd, whole):
    """Band, fine and drift sources. The merged deck drives each group through 1 kohm over its count."""
    lines = []
    starts = [segment["start"] for segment in segments]
    for bit in range(8):
        levels = [(start, (segment["band"] >> bit) & 1) for start, segment in zip(starts, segments)]
        lines.append(f"vband{bit} band_src_{bit} 0 {pwl(levels, vdd)}")
        lines.append(f"rband{bit} band_src_{bit} band_{bit} 1k")
    for group, ports in line_nets().items():
        if group.startswith("fine_"):
            levels = [(start, fine_levels(segment["code"])[group]) for start, segment in zip(starts, segments)]
        elif group == "drift_sel":
            levels = [(start, int(segment["drift"])) for start, segment in zip(starts, segments)]
        else:
            levels = [(0.0, 0)]
        lines.append(f"v{group} {group}_src 0 {pwl(levels, vdd)}")
        if whole:
            lines += [f"r{port} {group}_src {port} 1k" for port in ports]
        else:
            lines.append(f"r{group} {group}_src {group} {1000 / len(ports):.6g}")

    # Data high throughout, strobe pulsed once the row and column of the written cell are up
    lines.append("vdrift_data drift_data 0 {vdd}")
    written = [segment["start"] for segment in segments if segment["drift"]]
    if written:
        rise = written[0] + 2 * EDGE
        lines.append(f"vdrift_strobe drift_strobe 0 {pwl([(0.0, 0), (rise, 1), (rise + 4 * EDGE, 0)], vdd)}")
    else:
        lines.append("vdrift_strobe drift_strobe 0 0")
    return "\n".join(lines)


def supply(segments, vdd):
    stepped = [segment["start"] for segment in segments if segment["supply"]]
    if not stepped:
        return "{vdd}"
    return pwl([(0.0, vdd), (stepped[0], vdd + SUPPLY_STEP)], 1.0, scale=False)


def drift_initial(instances, vdd):
    """.ic lines for the drift latches at mid code, one per instance (a merged group by its first member)."""
    lines = []
    for name in instances:
        cell = int(name[len("xd"):])
        level = vdd if cell < 16 else 0.0
        lines.append(f".ic v(xdco.{name}.state)={level:g} v(xdco.{name}.store)={vdd - level:g}")
    lines.append(f".ic v(xdco.s1p)={vdd:g} v(xdco.s1n)={vdd - 0.6:g}")
    return "\n".join(lines)


def ring_deck(corner, segments, step, stop, merged, header=None):
    vdd = corner.vdd
    if merged is None:
        dco = f'.include "{corner.cell_path("dco")}"'
        cell = "dco"
        ports = merge.ports(corner.cell_path("dco").read_text(), "dco")
        drift_cells = [f"xd{k}" for k in range(32)]
    else:
        text, groups = merged
        dco = text
        cell = "dco_merged"
        ports = merge.ports(text, "dco_merged")
        drift_cells = [name for name in groups if re.fullmatch(r"xd\d+", name)]
    inner = [port for port in ports if port not in ("outp", "outn", "nbias", "vdd", "vss")]
    includes = corner.includes() if header is None else f'.include "{header}"\n.include "{corner.netlist}"\n'
    return spice.fill((TEMPLATES / "ring.sp").read_text(), {
        "INCLUDES": includes.rstrip(),
        "DCO": dco,
        "SUPPLY": supply(segments, vdd),
        "PORTS": " ".join(inner),
        "CELL": cell,
        "SOURCES": sources(segments, vdd, merged is None),
        "INITIAL": drift_initial(drift_cells, vdd),
        "STEP": f"{step:.4e}",
        "STOP": f"{stop:.4e}",
        "WAVE": "wave.txt",
    })


def plan(steps):
    """Segments from (band, code, drift, supply, period, settle periods, window periods) in order."""
    segments = []
    now = 0.0
    for band, code, drift_set, supply_step, period, settle, window in steps:
        length = (settle + window) * period
        start = now
        first = start if segments else STARTUP
        segments.append({"band": band, "code": code, "drift": drift_set, "supply": supply_step, "start": start,
                         "window": (first + settle * period, first + length)})
        now = first + length
    return segments, now + EDGE


def frequencies(run_dir, name, segments):
    data = spice.read_wrdata(Path(run_dir) / name / "wave.txt")
    return osc.window_frequencies(data[:, 0], data[:, 1], [segment["window"] for segment in segments])


def temperature_header(corner, temperature, folder, source=None):
    """The corner's header, or source, at another temperature."""
    source = corner.header if source is None else source
    text = source.read_text()
    if not re.search(r"^\.temp\s+\S+", text, re.MULTILINE):
        raise BenchError(f"{source} sets no .temp to replace")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{'m' if temperature < 0 else ''}{abs(temperature):g}.spice"
    path.write_text(re.sub(r"^\.temp\s+\S+", f".temp {temperature:g}", text, flags=re.MULTILINE))
    return path


# Measurements

def scan(corner, merged):
    steps = [(band, 24, False, False, SCAN_SEGMENT, 0.0, 1.0) for band in SCAN_BANDS]
    segments, stop = plan(steps)
    for segment in segments:
        segment["window"] = (segment["window"][0] + SCAN_SETTLE, segment["window"][1])
    spice.run(ring_deck(corner, segments, SCAN_STEP, stop, merged), "loop_scan", corner.run_dir)
    return frequencies(corner.run_dir, "loop_scan", segments)


def band_steps(band, f_guess, extras):
    period = 1 / f_guess
    steps = [(band, 24, False, False, period, SETTLE_BAND_PERIODS, WINDOW_PERIODS),
             (band, 12, False, False, period, SETTLE_FINE_PERIODS, WINDOW_PERIODS),
             (band, 36, False, False, period, SETTLE_FINE_PERIODS, WINDOW_PERIODS)]
    if extras:
        steps += [(band, 24, True, False, period, SETTLE_FINE_PERIODS, WINDOW_PERIODS),
                  (band, 24, True, True, period, SETTLE_FINE_PERIODS, WINDOW_PERIODS)]
    return steps


def step_for(f_guess):
    # fine 12 runs about 4% above fine 24
    return 1 / (STEPS_PER_CYCLE * 1.05 * f_guess)


def load_pd_bench():
    path = Path(__file__).with_name("pd.py")
    specification = importlib.util.spec_from_file_location("pd_bench", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def detector(corner):
    bench = load_pd_bench()
    results = spice.run(bench.deck(corner, pd.ZERO_PASSES), "loop_pd", corner.run_dir)
    trials = pd.trials_from(results)
    offset = pd.balance_skew(trials, corner.vdd)
    zero = pd.zero_skew(results, corner.vdd)

    # The bisection resolved every trial, so any metastable window lies inside its last bracket
    ordered = sorted(trial.pin for trial in trials)
    window = min(b - a for a, b in zip(ordered[:-1], ordered[1:]) if b > a)
    return {"offset": offset, "window": window, "kickback": zero.kickback, "supply_charge": zero.supply_charge}


def measure(corner):
    leaves = corner.netlist.read_text()
    level = corner.cell_path("dco").read_text()
    merged = core.merge_level(level, "dco", leaves, merge_map(), "dco_merged")
    seconds = {}

    def timed(name, function, *arguments):
        begin = time.monotonic()
        result = function(*arguments)
        seconds[name] = time.monotonic() - begin
        return result

    # The detector and the temperature decks run beside the band decks
    with ThreadPoolExecutor(max_workers=1) as pool:
        detector_job = pool.submit(timed, "pd", detector, corner)
        scanned = timed("scan", scan, corner, merged)
        chosen = {ratio: blocks.band_for(SCAN_BANDS, scanned, ratio * F_REF) for ratio in CHANNEL_RATIOS}
        guess = {ratio: float(np.exp(np.interp(chosen[ratio], SCAN_BANDS, np.log(scanned))))
                 for ratio in CHANNEL_RATIOS}
        target = chosen[TARGET_RATIO]

        def band_run(ratio, name, extras):
            steps = band_steps(chosen[ratio], guess[ratio], extras)
            segments, stop = plan(steps)
            spice.run(ring_deck(corner, segments, step_for(guess[ratio]), stop, merged), name, corner.run_dir)
            return frequencies(corner.run_dir, name, segments)

        def temperature_run(temperature, flat_body=False):
            if flat_body:
                header = temperature_header(corner, temperature, corner.run_dir / "headers_flat_body",
                                            corner.kit_header)
            else:
                header = temperature_header(corner, temperature, corner.run_dir / "headers")
            period = 1 / guess[TARGET_RATIO]
            segments, stop = plan([(target, 24, False, False, period, SETTLE_BAND_PERIODS,
                                    TEMPERATURE_WINDOW_PERIODS)])
            name = f"loop_temp_{'flat_' if flat_body else ''}{'m' if temperature < 0 else ''}{abs(temperature):g}"
            spice.run(ring_deck(corner, segments, step_for(guess[TARGET_RATIO]), stop, merged, header), name,
                      corner.run_dir)
            return float(frequencies(corner.run_dir, name, segments)[0])

        # the temperature decks queue behind the detector
        temperatures = sorted({drift.RANGE_C[0], corner.temp, drift.RANGE_C[1]})
        hot_cold_jobs = {temperature: pool.submit(timed, f"temp_{temperature:g}", temperature_run, temperature)
                         for temperature in temperatures if temperature != corner.temp}
        # The same ring on signoff's own header, whose xhigh_po body keeps no TC, for the TC without the copy
        flat_jobs = {temperature: pool.submit(timed, f"temp_flat_body_{temperature:g}", temperature_run,
                                              temperature, True)
                     for temperature in temperatures}
        target_run = timed("target", band_run, TARGET_RATIO, "loop_target", True)
        others = {}
        for ratio in CHANNEL_RATIOS:
            if ratio != TARGET_RATIO:
                others[ratio] = timed(f"band_{ratio}", band_run, ratio, f"loop_band_{ratio}", False)
        hot_cold = {temperature: job.result() for temperature, job in hot_cold_jobs.items()}
        flat_body = {temperature: job.result() for temperature, job in flat_jobs.items()}
        found = detector_job.result()

    hot_cold[corner.temp] = float(target_run[0])
    return {"scan": scanned, "chosen": chosen, "target": target_run, "others": others,
            "step": step_for(guess[TARGET_RATIO]), "temperatures": hot_cold, "temperatures_flat_body": flat_body,
            "detector": found, "seconds": seconds}


# Model

NOISE_OFFSETS = (1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 2.5e7)


def oscillator_noise(corner, band, step):
    """The dco's noise by source from the ISF and .noise runs, at the target band, fine 24, drift mid.

    The whole dco runs at the target deck's step, so its count is the merge check and the
    bench needs no whole deck of its own. Each source is fitted as
    (a/f^2 + b/f^3) / (1 + (f/pole)^2) over the offsets, with a and b held at their 1 MHz
    values, because the filtered bias line falls faster than 1/f^2 above its pole and a fit
    at 1 MHz alone would understate it below.
    """
    noise = importlib.import_module("txpll.noise")
    found = noise.dco_phase_noise(corner, corner.run_dir / "noise", band, 24, 16, NOISE_OFFSETS, step)
    if not found.check.ok:
        raise BenchError(f"the collapsed ring departs from the whole dco by {found.check.frequency_error_pct:.2f}% "
                         f"in frequency and {found.check.swing_error_pct:.1f}% in swing")
    for line in found.describe():
        print(line, file=sys.stderr)
    sources = []
    for name, source in found.sources.items():
        if not (source.white_a > 0 or source.flicker_b > 0):
            continue
        fitted, misfit = linear.NoiseSource.fit(name, source.offsets, source.white, source.flicker)
        print(f"{name}: fitted a {fitted.a:.4g} Hz, b {fitted.b:.4g} Hz^2, pole {fitted.pole:.4g} Hz, "
              f"largest misfit {misfit:.2f} dB", file=sys.stderr)
        sources.append(fitted)
    return found, tuple(sources)


def model(corner, measured, sources, f_noise, detector_sigma, adapt=fixed.ADAPT_RESET):
    codes = np.array(FINE_CODES, dtype=float)
    target = measured["target"]
    band_list = [bands.Band(f"band {measured['chosen'][TARGET_RATIO]}", tuple(codes), by_code(target),
                            TARGET_RATIO)]
    for ratio, found in measured["others"].items():
        band_list.append(bands.Band(f"band {measured['chosen'][ratio]}", tuple(codes), by_code(found), ratio))

    window = measured["detector"]["window"]
    pd_sigma = math.hypot(detector_sigma, window / math.sqrt(12))
    f_target = TARGET_RATIO * F_REF
    target_band = band_list[0]
    cal = calibration.calibrate(target_band.frequency_at, TARGET_RATIO, F_REF)
    mean_gain = blocks.gain_ppm(12, target[1], 36, target[2])
    drift_step = blocks.drift_units(target[0], target[3], mean_gain)
    scaled = bands.scaled_sources(sources, f_target, f_noise)

    # Jitter transfer and jitter at the Kp that the adaptation holds
    low, high, peak, settled = bands.worst_adapted(band_list, F_REF, sources, f_noise, pd_sigma, window, adapt,
                                                   drift_step)
    held = [item for item in settled if item.band == target_band.name]
    kp_start = round(float(np.mean([item.settled.kp_mean for item in held])))
    loops = [linear.Loop(F_REF, f_target, item.gain_ppm, kp, scaled, pd_sigma)
             for item in held for kp in (item.settled.kp_low, item.settled.kp_high)]
    results = [linear.analyse(loop) for loop in loops]
    worst_jitter = max(range(len(results)), key=lambda k: results[k].jitter)
    jitter, loop = results[worst_jitter], loops[worst_jitter]

    sensitivity = blocks.supply_sensitivity(target[3], target[4], SUPPLY_STEP)
    spur_dbc = spur.detector_spur_dbc(measured["detector"]["supply_charge"], measured["detector"]["kickback"],
                                      SUPPLY_RESISTANCE, sensitivity, F_REF)

    # Drift runs and the locked run adapt from the settled Kp, with the calibrated word as the start's base
    temperatures = sorted(measured["temperatures"])
    curve = drift.TemperatureCurve.fit(temperatures, [measured["temperatures"][t] for t in temperatures])
    flat = measured.get("temperatures_flat_body") or {}
    flat_curve = drift.TemperatureCurve.fit(sorted(flat), [flat[t] for t in sorted(flat)]) if flat else None
    oscillator = timedomain.Oscillator.from_table(codes, by_code(target), f_target, drift_step)
    runs = drift.run_all(oscillator, cal.kp, F_REF, curve, RESIDUAL_3SIGMA, scaled, f_target, pd_sigma, window,
                         adapt=adapt, kp_start=kp_start)
    unlocks, spare = drift.summary(runs)
    noise = timedomain.frequency_noise(scaled, f_target, F_REF, LOCKED_CYCLES, np.random.default_rng(29))
    locked = timedomain.run(oscillator, cal.kp, F_REF, LOCKED_CYCLES, integral=cal.preset, noise=noise,
                            pd_sigma=pd_sigma, metastable=window, seed=31, tracker_on=False, adapt=adapt,
                            kp_start=kp_start)
    measured_runs = drift.run_measured(oscillator, cal.kp, F_REF, curve, scaled, f_target, pd_sigma, window,
                                       adapt=adapt, kp_start=kp_start)
    timed = time_transfer(held[worst_jitter // 2], f_target, scaled, pd_sigma, window, drift_step, jitter.sigma)
    return {"low": low, "high": high, "peak": peak, "jitter": jitter, "loop": loop, "cal": cal, "mean_gain": mean_gain,
            "drift_step": drift_step, "sensitivity": sensitivity, "spur": spur_dbc, "curve": curve,
            "flat_curve": flat_curve,
            "runs": runs, "unlocks": unlocks, "spare": spare, "measured_runs": measured_runs,
            "locked": locked, "settled": settled, "kp_start": kp_start, "timed": timed}


# Time-domain jitter transfer: the settled Kp held fixed, one tone of TRANSFER_SHARE of the
# loop's own jitter at a time
TRANSFER_SHARE = 0.5
TRANSFER_CYCLES = 64_000
TRANSFER_SETTLE = 4_000


def time_transfer(held, f0, sources, pd_sigma, window, drift_step, sigma, seed=61):
    """Jitter transfer of the time-domain loop at one band's local gain and settled Kp, beside its linearisation."""
    kp = round(held.settled.kp_mean)
    oscillator = timedomain.Oscillator.linear(held.gain_ppm, drift_step)
    noise = timedomain.frequency_noise(sources, f0, F_REF, TRANSFER_CYCLES, np.random.default_rng(seed))

    def simulate(reference):
        trace = timedomain.run(oscillator, kp, F_REF, TRANSFER_CYCLES, noise=noise, pd_sigma=pd_sigma,
                               metastable=window, seed=seed + 1, tracker_on=False, reference=reference)
        if trace.unlocks:
            raise BenchError(f"the loop lost lock under the reference modulation at Kp {kp}")
        return trace.theta[:-1]

    found = transfer.measure(simulate, F_REF, TRANSFER_SHARE * sigma, TRANSFER_CYCLES, TRANSFER_SETTLE)
    linearised = linear.analyse(linear.Loop(F_REF, f0, held.gain_ppm, kp, sources, pd_sigma))
    return {"kp": kp, "gain_ppm": held.gain_ppm, "transfer": found, "linear": linearised}


def print_adaptation(result):
    """Settled Kp by band and the time-domain jitter transfer beside the linearised one."""
    settled = result["settled"]
    figure("kp_settled_word", result["kp_start"])
    figure("kp_g_settled_min_ppm", min(item.settled.kp_low * item.gain_ppm / 65536 for item in settled))
    figure("kp_g_settled_max_ppm", max(item.settled.kp_high * item.gain_ppm / 65536 for item in settled))
    for item in settled:
        found = item.settled
        print(f"{item.band}, local {item.gain_ppm:.1f} ppm: Kp from {found.kp_start} settled at {found.kp_low} to "
              f"{found.kp_high} (mean {found.kp_mean:.0f}, Kp g {found.kp_mean * item.gain_ppm / 65536:.1f} ppm), "
              f"correlation ratio {found.ratio:.4f}", file=sys.stderr)
    timed = result["timed"]
    figure("jtf_bw_time_mhz", timed["transfer"].bandwidth_hz / 1e6)
    figure("jtf_bw_lin_same_mhz", timed["linear"].bandwidth_hz / 1e6)
    figure("jtf_peaking_time_db", timed["transfer"].peaking_db)
    for frequency, response in zip(timed["transfer"].frequencies, timed["transfer"].responses):
        print(f"time-domain transfer at {frequency / 1e6:.3f} MHz: {20 * math.log10(abs(response)):.2f} dB, "
              f"{math.degrees(np.angle(response)):.1f} deg", file=sys.stderr)
    kp_runs = [run for run in result["runs"] if run.kp_low is not None]
    if kp_runs:
        print(f"drift runs held Kp from {min(run.kp_low for run in kp_runs)} to {max(run.kp_high for run in kp_runs)}",
              file=sys.stderr)


def print_model(result):
    """Every figure of the model."""
    figure("jtf_bw_min_mhz", result["low"].result.bandwidth_hz / 1e6)
    figure("jtf_bw_max_mhz", result["high"].result.bandwidth_hz / 1e6)
    figure("jtf_peaking_db", result["peak"].result.peaking_db)
    figure("jitter_ps", result["jitter"].jitter * 1e12)
    figure("sigma_pd_ps", result["jitter"].sigma * 1e12)
    figure("ref_spur_dbc", result["spur"])
    figure("drift_unlocks", result["unlocks"])
    figure("drift_spare_pct", result["spare"])
    figure("drift_unlocks_measured_step", drift.summary(result["measured_runs"])[0])
    figure("drift_longest_run", max(run.longest_run for run in result["runs"]))
    figure("tc_sim_ppm_per_k", result["curve"].ppm_per_k())
    if result["flat_curve"] is None:
        print("tc_flat_body_ppm_per_k not given: the saved inputs hold no run on signoff's own header",
              file=sys.stderr)
    else:
        figure("tc_flat_body_ppm_per_k", result["flat_curve"].ppm_per_k())
    figure("locked_longest_run", result["locked"].longest_run)
    figure("locked_unlocks", result["locked"].unlocks)
    figure("kp_word", result["cal"].kp)
    figure("cal_gain_ppm", result["cal"].gain_ppm)
    for case, label in ((result["low"], "lowest"), (result["high"], "highest"), (result["peak"], "peaking")):
        print(f"{label}: {case.band}, local {case.gain_ppm:.1f} ppm, Kp g {case.calibrated_ppm:.1f} ppm, "
              f"Kp {case.kp}", file=sys.stderr)
    for name, value in result["jitter"].jitter_by_source.items():
        print(f"jitter from {name}: {value * 1e12:.2f} ps", file=sys.stderr)
    print_adaptation(result)


def rerun_model(inputs):
    """The model alone on a saved run's block figures, with every figure printed as the bench prints it."""
    measured, sources, f_noise = load_inputs(inputs)
    result = model(None, measured, sources, f_noise, 0.0)
    print_model(result)
    return result


def write_noise(path, found, result):
    """Free-running L(f) by source and the locked output's L(f) by source, dBc/Hz, for the plot."""
    jitter = result["jitter"]
    loop = result["loop"]
    offsets = np.geomspace(1e4, 2.5e7, 61)
    shaped = linear.output_psd(loop, jitter.detector_gain, offsets)
    names = [source.name for source in loop.sources]
    rows = ["offset_hz," + ",".join(f"free_{name}" for name in names) + ","
            + ",".join(f"locked_{name}" for name in shaped)]
    for k, offset in enumerate(offsets):
        free = [float(source.dbc(offset)) for source in loop.sources]
        locked = [10 * np.log10(psd[k] * (2 * np.pi * loop.f0) ** 2 / 2) for psd in shaped.values()]
        rows.append(f"{offset:.6g}," + ",".join(f"{value:.3f}" for value in free + locked))
    path.write_text("\n".join(rows) + "\n")


def print_blocks(corner, measured):
    target = measured["target"]
    figure("band_target", measured["chosen"][TARGET_RATIO])
    for ratio in CHANNEL_RATIOS:
        figure(f"band_n{ratio}", measured["chosen"][ratio])
    figure("f24_ghz", target[0] / 1e9)
    figure("fine_ppm_12_24", blocks.gain_ppm(12, target[1], 24, target[0]))
    figure("fine_ppm_24_36", blocks.gain_ppm(24, target[0], 36, target[2]))
    mean_gain = blocks.gain_ppm(12, target[1], 36, target[2])
    figure("drift_step_units", blocks.drift_units(target[0], target[3], mean_gain))
    figure("supply_mhz_per_v", blocks.supply_sensitivity(target[3], target[4], SUPPLY_STEP) / 1e6)
    for temperature, frequency in sorted(measured["temperatures"].items()):
        name = f"f_{'m' if temperature < 0 else ''}{abs(temperature):g}c_ghz".replace(".", "p")
        figure(name, frequency / 1e9)
    for temperature, frequency in sorted(measured["temperatures_flat_body"].items()):
        name = f"f_flat_body_{'m' if temperature < 0 else ''}{abs(temperature):g}c_ghz".replace(".", "p")
        figure(name, frequency / 1e9)
    found = measured["detector"]
    figure("pd_offset_ps", found["offset"] * 1e12)
    figure("pd_window_ps", found["window"] * 1e12)
    figure("pd_kickback_fc", found["kickback"] * 1e15)
    figure("pd_supply_charge_fc", found["supply_charge"] * 1e15)
    for name, value in measured["seconds"].items():
        print(f"{name}: {value:.0f} s", file=sys.stderr)


def plot(csv_path, png_path):
    """Phase noise by source, free-running and locked, from a run's phase_noise.csv."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lines = Path(csv_path).read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{csv_path} holds no phase noise")
    names = lines[0].split(",")
    if names[0] != "offset_hz":
        raise BenchError(f"{csv_path} does not start with an offset column")
    rows = [line.split(",") for line in lines[1:]]
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise BenchError(f"{csv_path} line {number} has {len(row)} fields under {len(names)} names")
    data = np.array([[float(field) for field in row] for row in rows])

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    colours = {}
    locked = np.zeros(data.shape[0])
    for k, name in enumerate(names[1:], 1):
        kind, _, source = name.partition("_")
        colour = colours.setdefault(source, f"C{len(colours) % 10}")
        if kind == "free":
            axes.semilogx(data[:, 0], data[:, k], "--", color=colour, linewidth=0.9)
        else:
            axes.semilogx(data[:, 0], data[:, k], "-", color=colour, linewidth=1.0, label=source)
            locked += 10 ** (data[:, k] / 10)
    axes.semilogx(data[:, 0], 10 * np.log10(locked), "-", color="black", linewidth=1.6, label="locked total")
    axes.set_xlabel("offset from 1.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise by source, dashed free-running, solid locked\n"
                   "(model estimate from ISF and .noise on the schematic)", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", action="store_true",
                        help="measure the blocks and print their figures only, without the model or the "
                             "merge check, which takes the noise run's whole dco")
    parser.add_argument("--plot", nargs=2, metavar=("CSV", "PNG"),
                        help="plot a run's phase noise by source and stop")
    parser.add_argument("--model", metavar="INPUTS",
                        help="rerun the model alone on a run's model_inputs.json and stop (not a sign-off figure)")
    args = parser.parse_args(argv)
    if args.model:
        try:
            rerun_model(args.model)
        except (linear.ModelError, BenchError, ValueError, OSError) as error:
            print(f"loop model failed: {error}", file=sys.stderr)
            return 1
        return 0
    if args.plot:
        try:
            plot(*args.plot)
        except (BenchError, ValueError, OSError) as error:
            print(f"loop plot failed: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        corner = spice.Corner.from_env()
        if corner.seed is not None:
            raise BenchError("the loop bench has no mismatch form; run it without SIGNOFF_SEED")
        if not args.blocks:
            # Fail before an hour of simulation when the noise can't be had
            importlib.import_module("txpll.noise")
        measured = measure(corner)
        print_blocks(corner, measured)
        if args.blocks:
            return 0
        found, sources = oscillator_noise(corner, measured["chosen"][TARGET_RATIO], measured["step"])
        # fine 24 in the merged target deck against the whole dco in the noise run, same codes and step
        merge_check = blocks.merge_check_ppm([measured["target"][0]], [found.check.whole_hz])
        figure("merge_check_ppm", merge_check)
        if abs(merge_check) > 100:
            raise BenchError("the merged dco departs from the whole dco by more than 100 ppm")
        # No bench gives the device noise of the detector and divider, so only the metastable
        # window stands for them in the model
        save_inputs(corner.run_dir / "model_inputs.json", measured, sources, found.f0)
        result = model(corner, measured, sources, found.f0, 0.0)
        write_noise(corner.run_dir / "phase_noise.csv", found, result)
    except ModuleNotFoundError as error:
        print(f"loop bench failed: {error.name} is not built yet, so the oscillator's noise is unknown and no "
              "loop figure can be given", file=sys.stderr)
        return 1
    except (spice.SpiceError, merge.MergeError, osc.OscError, pd.PdError, linear.ModelError, BenchError,
            ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    figure("dco_l_1mhz_dbc", found.total.l_1mhz_dbc)
    print_model(result)
    figure("cpu_minutes", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
