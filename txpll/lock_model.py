"""The model's replay of the lock bench's ten transistor cycles, on its own block run of the dco."""

from __future__ import annotations

import importlib.util
import math
import resource
from pathlib import Path

import numpy as np

from txpll import core, merge, osc, spice
from txpll.model import blocks, fixed, replay
from txpll.model.linear import ModelError

FINE_CODES = (12, 24, 36)
PRESET_CODE = 24
WINDOW_CYCLES = 20
STEPS_PER_CYCLE = 50
# Ring periods before each window. After the start the period still creeps by 0.2 ps over
# the first 20 cycles (the first window read 27 ppm slow after 6), while a step of the fine
# lines settles within 4.
SETTLE_START = 12
SETTLE_STEP = 5
# Two periods of slack keep 20 whole periods inside a window when the ring runs slow
WINDOW_SLACK = 2
MERGE_LIMIT_PPM = 100.0
# The deck's decision register comes out of reset low (late), and the logic registers the
# first cycle's code from it on the first edge, before any decision of the run.
FIRST_DECISION = False


def load_loop_bench(root):
    """The loop bench's deck builders, loaded from its script."""
    path = Path(root) / "benches" / "loop.py"
    if not path.is_file():
        raise ModelError(f"no loop bench at {path}")
    specification = importlib.util.spec_from_file_location("loop_bench", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def window_codes(preset):
    """Codes of the block run's windows: 24, the code on the preset's side of it, then the other."""
    return (24, 36, 12) if preset >= PRESET_CODE else (24, 12, 36)


def local_gain(frequencies, preset):
    """Fine gain in ppm a unit over the measured span that holds the preset.

    frequencies maps each of the codes 12, 24 and 36 to its frequency.
    """
    missing = [code for code in FINE_CODES if code not in frequencies]
    if missing:
        raise ModelError(f"no frequency at fine {missing}")
    low, high = (PRESET_CODE, FINE_CODES[2]) if preset >= PRESET_CODE else (FINE_CODES[0], PRESET_CODE)
    return blocks.gain_ppm(low, frequencies[low], high, frequencies[high])


def _numbers(name, values, count=None):
    if isinstance(values, (str, bytes)) or values is None:
        raise ModelError(f"{name} must be numbers, got {values!r}")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be numbers, got {values!r}") from None
    if array.ndim != 1 or (count is not None and array.size != count):
        raise ModelError(f"{name} must be {count} values in a row, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    return array


def _number(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return float(value)


def transistor_inputs(band, preset, start_phase_ps, offset_ppm, phases_ps):
    """The figures taken from the transistor deck, checked before any simulation."""
    if isinstance(band, (bool, np.bool_)) or not isinstance(band, (int, np.integer)) or not 0 <= band <= 255:
        raise ModelError(f"the band must be a whole number from 0 to 255, got {band!r}")
    preset = _number("preset code", preset)
    if not 0 <= preset <= 48:
        raise ModelError(f"the preset {preset} lies outside the fine array's 0 to 48")
    start = _number("start phase", start_phase_ps)
    offset = _number("preset offset", offset_ppm)
    phases = _numbers("transistor phases", phases_ps, replay.CYCLES)
    # The comparison is from the same start, so the start must be the run's first phase
    if not math.isclose(start, phases[0], abs_tol=1e-3):
        raise ModelError(f"the start phase {start} ps is not the transistor run's first phase {phases[0]} ps")
    return int(band), preset, start, offset, phases


def agreement(start_phase_ps, offset_ppm, phases_ps, gain_ppm, preset, ratio, f_ref, first_decision=FIRST_DECISION,
              kp_word=None):
    """Replay from the transistor run's start and the figures that compare the two."""
    phases = _numbers("transistor phases", phases_ps, replay.CYCLES)
    model = replay.replay(start_phase_ps * 1e-12, offset_ppm, gain_ppm, preset, f_ref, ratio,
                          first_decision=first_decision, kp=kp_word)
    transistor = float(phases[0] - phases[-1])
    model_fall = model.correction * 1e12
    figures = {
        "model_gain_ppm": model.gain_ppm,
        "model_calibrated_gain_ppm": model.calibrated_gain_ppm,
        "model_kp_units": model.kp_units,
        "model_calibrated_kp_units": model.calibrated_kp / fixed.ONE,
    }
    for k, value in enumerate(model.phases):
        figures[f"model_phase_ps_{k}"] = value * 1e12
    figures["model_phase_fall_ps"] = model_fall
    figures["transistor_phase_fall_ps"] = transistor
    figures["model_error_pct"] = replay.model_error_pct(model_fall, transistor)
    return figures


def window_steps(band, preset, f_target):
    """Steps of the block run in the loop bench's form, one a fine code."""
    period = 1 / f_target
    return [(band, code, False, False, period, SETTLE_START if k == 0 else SETTLE_STEP, WINDOW_CYCLES + WINDOW_SLACK)
            for k, code in enumerate(window_codes(preset))]


def window_frequency(t, v, window):
    """Frequency over the first 20 whole cycles of a differential waveform inside a window."""
    start, stop = window
    try:
        edges = osc.window_edges(t, v, start, stop, WINDOW_CYCLES)
    except osc.OscError as error:
        raise ModelError(str(error)) from None
    return WINDOW_CYCLES / (edges[-1] - edges[0])


def block_run(corner, band, preset, ratio, f_ref, steps_per_cycle=STEPS_PER_CYCLE, workers=2):
    """Open-loop counts of the dco alone at the band, merged and whole, at the ten cycles' steps.

    The merged deck counts 20 cycles at each of fine 24, 36 and 12. The whole deck repeats
    the first two windows, which hold the span around the preset, in the same run.
    """
    if corner.seed is not None:
        raise ModelError("the replay's block run has no mismatch form; run it without SIGNOFF_SEED")
    loop = load_loop_bench(corner.root)
    f_target = ratio * f_ref
    step = 1 / (steps_per_cycle * f_target)
    codes = window_codes(preset)
    steps = window_steps(band, preset, f_target)
    merged_segments, merged_stop = loop.plan(steps)
    whole_segments, whole_stop = loop.plan(steps[:2])

    try:
        level = corner.cell_path("dco").read_text()
        merged = core.merge_level(level, "dco", corner.netlist.read_text(), loop.merge_map(), "dco_merged")
    except merge.MergeError as error:
        raise ModelError(f"the dco can't be merged: {error}") from None
    work = corner.run_dir / "lock_model"
    jobs = [
        (loop.ring_deck(corner, merged_segments, step, merged_stop, merged), "model_merged", (), False),
        (loop.ring_deck(corner, whole_segments, step, whole_stop, None), "model_whole", (), True),
    ]
    spice.run_many(jobs, work, workers=workers)

    def counted(name, segments):
        data = spice.read_wrdata(work / name / "wave.txt")
        try:
            return np.array([window_frequency(data[:, 0], data[:, 1], segment["window"]) for segment in segments])
        except ModelError as error:
            raise ModelError(f"{name}: {error}") from None

    merged_f = counted("model_merged", merged_segments)
    whole_f = counted("model_whole", whole_segments)
    frequencies = dict(zip(codes, merged_f))
    low, high = sorted(codes[:2])
    whole = dict(zip(codes[:2], whole_f))
    return {
        "codes": codes, "frequencies": frequencies,
        "gain_ppm": local_gain(frequencies, preset),
        "whole_gain_ppm": blocks.gain_ppm(low, whole[low], high, whole[high]),
        "merge_check_ppm": blocks.merge_check_ppm(merged_f[:2], whole_f),
    }


def block_figures(corner, band, preset, *, ratio, f_ref, steps_per_cycle=STEPS_PER_CYCLE, workers=2):
    """The model's block run of the dco at the corner and band, for a preset on either side of 24.

    It needs nothing of the ten cycles but the side of 24 that the preset lies on, so the lock
    bench can run it beside them. Returns the block run and its figures.
    """
    if isinstance(band, (bool, np.bool_)) or not isinstance(band, (int, np.integer)) or not 0 <= band <= 255:
        raise ModelError(f"the band must be a whole number from 0 to 255, got {band!r}")
    preset = _number("preset code", preset)
    if not 0 <= preset <= 48:
        raise ModelError(f"the preset {preset} lies outside the fine array's 0 to 48")
    block = block_run(corner, int(band), preset, ratio, f_ref, steps_per_cycle, workers)

    figures = {"model_band": int(band)}
    for code in FINE_CODES:
        figures[f"model_fine{code}_ghz"] = block["frequencies"][code] / 1e9
    figures["model_merge_check_ppm"] = block["merge_check_ppm"]
    figures["model_whole_gain_ppm"] = block["whole_gain_ppm"]
    if abs(block["merge_check_ppm"]) > MERGE_LIMIT_PPM:
        raise ModelError(f"the merged dco counts {block['merge_check_ppm']:.1f} ppm from the whole dco, "
                         f"more than {MERGE_LIMIT_PPM:g}")
    return block, figures


def replay_figures(block, band, preset, start_phase_ps, offset_ppm, phases_ps, *, ratio, f_ref,
                   first_decision=FIRST_DECISION, kp_word=None):
    """The replay of the ten cycles on a block run made for the same band and preset side.

    first_decision is the decision the logic held from reset when the run started (True for
    early), and kp_word the Kp word written to it, part of the start state like the start phase.
    """
    band, preset, start, offset, phases = transistor_inputs(band, preset, start_phase_ps, offset_ppm, phases_ps)
    if not isinstance(first_decision, (bool, np.bool_)):
        raise ModelError(f"the first decision must be True (early) or False (late), got {first_decision!r}")
    if window_codes(preset) != tuple(block["codes"]):
        raise ModelError(f"the block run stepped fine {block['codes']}, not the codes for a preset of {preset:g}")
    return agreement(start, offset, phases, block["gain_ppm"], preset, ratio, f_ref, bool(first_decision), kp_word)


def model_agreement(corner, band, preset, start_phase_ps, offset_ppm, phases_ps, *, ratio, f_ref,
                    steps_per_cycle=STEPS_PER_CYCLE):
    """Figures of the row model_agreement for the lock bench's ten transistor cycles.

    The model's parameters come from its own block run of the dco at the corner and band.
    From the transistor deck it takes only the start phase (ps) and the preset's frequency
    offset (ppm), and its ten phases (ps) serve only for the comparison.
    """
    transistor_inputs(band, preset, start_phase_ps, offset_ppm, phases_ps)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    block, figures = block_figures(corner, band, preset, ratio=ratio, f_ref=f_ref, steps_per_cycle=steps_per_cycle)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    figures["model_block_cpu_minutes"] = cpu / 60
    figures.update(replay_figures(block, band, preset, start_phase_ps, offset_ppm, phases_ps, ratio=ratio, f_ref=f_ref))
    return figures
