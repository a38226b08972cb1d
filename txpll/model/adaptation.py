"""Kp adaptation in the time-domain loop: where it settles, and the decisions' correlations it acts on."""

from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass

import numpy as np

from txpll.model import bands, blocks, calibration, fixed, inputs, linear, timedomain
from txpll.model.linear import ModelError

# Windows an adaptation run holds before its settled span, and the span itself. At the reset
# rate Kp wanders over about a hundred windows once settled, so the span is longer than that.
SETTLE_WINDOWS = 256
SPAN_WINDOWS = 128
# Largest difference between the means of the span's halves for a settled run
SETTLED_DRIFT = 0.08


@dataclass(frozen=True)
class Settled:
    """Kp words that the adaptation held over its settled span, and the ratio of the lag-2 to the lag-1
    correlation there."""

    kp_start: int
    kp_low: int
    kp_high: int
    kp_mean: float
    ratio: float
    cycles: int


def correlation(decisions, lag):
    """Mean of e[k] e[k - lag] over a run of +1 and -1 decisions."""
    e = np.asarray(decisions, dtype=float)
    if e.ndim != 1 or lag < 1 or e.size <= lag:
        raise ModelError(f"{e.size} decisions hold no pair at lag {lag}")
    if not np.all(np.abs(e) == 1):
        raise ModelError("decisions must be +1 or -1")
    return float(np.mean(e[lag:] * e[:-lag]))


def correlation_ratio(decisions):
    """Lag-2 correlation of the decisions over their lag-1 correlation, the ratio the adaptation holds."""
    near = correlation(decisions, 1)
    if near <= 0:
        raise ModelError(f"the decisions' lag-1 correlation is {near:.3g}, so their ratio means nothing")
    return correlation(decisions, 2) / near


def window_cycles():
    return 1 << fixed.ADAPT_WINDOW_BITS


def settle(oscillator, kp, f_ref, noise, settings, *, pd_sigma=0.0, metastable=0.0, integral=24.0, seed=1,
           kp_start=None, settle_windows=SETTLE_WINDOWS, span_windows=SPAN_WINDOWS,
           settled_drift=SETTLED_DRIFT) -> Settled:
    """Adaptation run in tracking gear from kp_start (the calibrated kp if None) at the given noise.

    The drift tracker is off, so that the run stays in tracking gear throughout, and the noise
    array must cover settle_windows + span_windows windows. Kp held at one of its bounds is
    settled there, as in the logic.
    """
    if not settings.on:
        raise ModelError("the adaptation is off in these settings")
    cycles = (settle_windows + span_windows) * window_cycles() + fixed.ADAPT_FILL
    trace = timedomain.run(oscillator, kp, f_ref, cycles, integral=integral, noise=noise, pd_sigma=pd_sigma,
                           metastable=metastable, seed=seed, tracker_on=False, adapt=settings, kp_start=kp_start)
    if trace.unlocks:
        raise ModelError(f"the loop lost lock {trace.unlocks} times while Kp adapted")
    start = settle_windows * window_cycles()
    span = trace.kp[start:]
    halves = np.array_split(span.astype(float), 2)
    if abs(halves[1].mean() / halves[0].mean() - 1) > settled_drift:
        raise ModelError(f"Kp moved from a mean of {halves[0].mean():.0f} to {halves[1].mean():.0f} over the span "
                         f"that should be settled")
    return Settled(int(kp if kp_start is None else kp_start), int(span.min()), int(span.max()), float(span.mean()),
                   correlation_ratio(trace.decisions[start:]), cycles)


def sweep_fixed(oscillator, kps, f_ref, noise, *, pd_sigma=0.0, metastable=0.0, integral=24.0, seed=1,
                lags=(1, 2, 3, 4)):
    """Lag correlations of the decisions at fixed Kp words, one run each on the same noise."""
    rows = []
    for kp in kps:
        trace = timedomain.run(oscillator, kp, f_ref, noise.size, integral=integral, noise=noise,
                               pd_sigma=pd_sigma, metastable=metastable, seed=seed, tracker_on=False)
        rows.append((kp, {lag: correlation(trace.decisions[4096:], lag) for lag in lags}, trace.unlocks))
    return rows


def main(argv):
    """Sweep of Kp g against the lag correlations and the linearised loop, on a loop bench's saved inputs."""
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("inputs", help="model_inputs.json of a loop bench run")
    parser.add_argument("--targets", default="30,35,40,44,50,55,60,70", help="Kp g in ppm")
    parser.add_argument("--noise-db", default="0", help="noise changes in dB to sweep, comma-separated")
    parser.add_argument("--cycles", type=int, default=200_000)
    parser.add_argument("--settle", metavar="TARGET,RATE",
                        help="run the adaptation at these register fields instead of the fixed-Kp sweep")
    arguments = parser.parse_args(argv)
    measured, sources, f_noise = inputs.load_inputs(arguments.inputs)
    f_ref, ratio = inputs.F_REF, inputs.TARGET_RATIO
    f0 = ratio * f_ref
    target = measured["target"]
    codes = np.array(inputs.FINE_CODES, dtype=float)
    drift_step = blocks.drift_units(target[0], target[3], blocks.gain_ppm(12, target[1], 36, target[2]))
    window = measured["detector"]["window"]
    pd_sigma = window / math.sqrt(12)
    band = bands.Band("target", tuple(codes), inputs.by_code(target), ratio)
    if arguments.settle:
        target_word, rate = (int(value) for value in arguments.settle.split(","))
        settings = fixed.AdaptSettings(True, target_word, rate)
        print("noise_db,gain_ppm,kp_start,kp_low,kp_high,kp_mean,kp_g_ppm,ratio,bw_low_mhz,bw_high_mhz,"
              "peaking_db")
    else:
        print("noise_db,gain_ppm,kp_g_ppm,kp,r1,r2,r3,r4,unlocks,bw_mhz,peaking_db,sigma_ps")
    for change in [float(value) for value in arguments.noise_db.split(",")]:
        scaled = tuple(source.scaled(10 ** (change / 10)) for source in bands.scaled_sources(sources, f0,
                                                                                                   f_noise))
        if arguments.settle:
            cycles = (SETTLE_WINDOWS + SPAN_WINDOWS) * window_cycles() + 8
            noise = timedomain.frequency_noise(scaled, f0, f_ref, cycles, np.random.default_rng(41))
            kp = calibration.calibrate(band.frequency_at, ratio, f_ref).kp
            for gain in band.local_gains_ppm():
                found = settle(timedomain.Oscillator.linear(gain, drift_step), kp, f_ref, noise, settings,
                               pd_sigma=pd_sigma, metastable=window, seed=91)
                results = [linear.analyse(linear.Loop(f_ref, f0, gain, word, scaled, pd_sigma))
                           for word in (found.kp_low, found.kp_high)]
                print(f"{change:g},{gain:.1f},{kp},{found.kp_low},{found.kp_high},{found.kp_mean:.0f},"
                      f"{found.kp_mean * gain / 65536:.1f},{found.ratio:.4f},{results[0].bandwidth_hz / 1e6:.3f},"
                      f"{results[1].bandwidth_hz / 1e6:.3f},{max(r.peaking_db for r in results):.3f}", flush=True)
            continue
        noise = timedomain.frequency_noise(scaled, f0, f_ref, arguments.cycles, np.random.default_rng(29))
        for gain in band.local_gains_ppm():
            oscillator = timedomain.Oscillator.linear(gain, drift_step)
            kps = [round(float(value) / gain * 65536) for value in arguments.targets.split(",")]
            for kp, lags, unlocks in sweep_fixed(oscillator, kps, f_ref, noise, pd_sigma=pd_sigma, metastable=window):
                result = linear.analyse(linear.Loop(f_ref, f0, gain, kp, scaled, pd_sigma))
                print(f"{change:g},{gain:.1f},{kp * gain / 65536:.1f},{kp},{lags[1]:.4f},{lags[2]:.4f},{lags[3]:.4f},"
                      f"{lags[4]:.4f},{unlocks},{result.bandwidth_hz / 1e6:.3f},{result.peaking_db:.3f},"
                      f"{result.sigma * 1e12:.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
