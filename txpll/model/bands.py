"""Jitter transfer over bands, each with its own gain calibration.

At every band the logic calibrates on counts at fine 12 and 36, so Kp follows that band's mean
gain over the span and its count error (one count either way at each code). The loop then runs
on the local gain between neighbouring measured codes, which can differ from the mean. Each band
is analysed at the lowest and highest local gain with the count errors that push Kp g lowest and
highest. The oscillator's noise is measured at one band, near f_noise, and is scaled to each
band's frequency as L ~ f0^2 at a given offset (an estimate). With the Kp adaptation on, each
band and local gain instead runs the adaptation in the time-domain loop at that band's noise,
and is analysed at the lowest and highest Kp that it held once settled.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from txpll.model import adaptation, calibration, linear, timedomain
from txpll.model.linear import ModelError


@dataclass(frozen=True)
class Band:
    name: str
    codes: tuple
    frequencies: tuple
    ratio: int

    def local_gains_ppm(self):
        codes = np.asarray(self.codes, dtype=float)
        logs = np.log(np.asarray(self.frequencies, dtype=float))
        if codes.size < 3 or np.any(np.diff(codes) <= 0):
            raise ModelError(f"band {self.name} needs three or more increasing codes")
        slopes = -1e6 * np.diff(logs) / np.diff(codes)
        if np.any(slopes <= 0):
            raise ModelError(f"band {self.name}: the frequency does not fall as the code rises")
        return float(slopes.min()), float(slopes.max())

    def frequency_at(self, code):
        return float(np.exp(np.interp(code, self.codes, np.log(self.frequencies))))


@dataclass(frozen=True)
class BandResult:
    band: str
    gain_ppm: float
    calibrated_ppm: float
    kp: int
    result: linear.Result


def scaled_sources(sources, f0, f_noise):
    factor = (f0 / f_noise) ** 2
    return tuple(source.scaled(factor) for source in sources)


def analyse_band(band: Band, f_ref, sources, f_noise, pd_sigma):
    if band.codes[0] > calibration.LOW_CODE or band.codes[-1] < calibration.HIGH_CODE:
        raise ModelError(f"band {band.name} is not measured over fine 12 to 36")
    f0 = band.ratio * f_ref
    results = []
    for gain in band.local_gains_ppm():
        for errors in calibration.worst_counts():
            cal = calibration.calibrate(band.frequency_at, band.ratio, f_ref, errors)
            loop = linear.Loop(f_ref, f0, gain, cal.kp, scaled_sources(sources, f0, f_noise), pd_sigma)
            results.append(BandResult(band.name, gain, cal.gain_ppm, cal.kp, linear.analyse(loop)))
    return results


@dataclass(frozen=True)
class AdaptedBand:
    band: str
    gain_ppm: float
    calibrated_kp: int
    settled: adaptation.Settled


def analyse_adapted_band(band: Band, f_ref, sources, f_noise, pd_sigma, metastable, settings, drift_units, seed):
    """The adaptation settled at each local gain, from the error-free calibration, and the loop at its Kp span."""
    if band.codes[0] > calibration.LOW_CODE or band.codes[-1] < calibration.HIGH_CODE:
        raise ModelError(f"band {band.name} is not measured over fine 12 to 36")
    f0 = band.ratio * f_ref
    scaled = scaled_sources(sources, f0, f_noise)
    cal = calibration.calibrate(band.frequency_at, band.ratio, f_ref)
    cycles = (adaptation.SETTLE_WINDOWS + adaptation.SPAN_WINDOWS) * adaptation.window_cycles() + 8
    results, settled = [], []
    for number, gain in enumerate(band.local_gains_ppm()):
        noise = timedomain.frequency_noise(scaled, f0, f_ref, cycles, np.random.default_rng(seed + number))
        found = adaptation.settle(timedomain.Oscillator.linear(gain, drift_units), cal.kp, f_ref, noise, settings,
                                  pd_sigma=pd_sigma, metastable=metastable, seed=seed + 50 + number)
        settled.append(AdaptedBand(band.name, gain, cal.kp, found))
        for kp in sorted({found.kp_low, found.kp_high}):
            loop = linear.Loop(f_ref, f0, gain, kp, scaled, pd_sigma)
            results.append(BandResult(band.name, gain, kp * gain / 65536, kp, linear.analyse(loop)))
    return results, settled


def worst_adapted(bands, f_ref, sources, f_noise, pd_sigma, metastable, settings, drift_units, seed=41):
    """As worst, with Kp adapted at every band: the three worst cases and every band's settled Kp."""
    if not bands:
        raise ModelError("no band to analyse")
    cases, settled = [], []
    for number, band in enumerate(bands):
        found, held = analyse_adapted_band(band, f_ref, sources, f_noise, pd_sigma, metastable, settings,
                                           drift_units, seed + 10 * number)
        cases += found
        settled += held
    low = min(cases, key=lambda case: case.result.bandwidth_hz)
    high = max(cases, key=lambda case: case.result.bandwidth_hz)
    peak = max(cases, key=lambda case: case.result.peaking_db)
    return low, high, peak, settled


def worst(bands, f_ref, sources, f_noise, pd_sigma):
    """Lowest and highest bandwidth and highest peaking over every band, each with its case."""
    if not bands:
        raise ModelError("no band to analyse")
    cases = [case for band in bands for case in analyse_band(band, f_ref, sources, f_noise, pd_sigma)]
    low = min(cases, key=lambda case: case.result.bandwidth_hz)
    high = max(cases, key=lambda case: case.result.bandwidth_hz)
    peak = max(cases, key=lambda case: case.result.peaking_db)
    return low, high, peak
