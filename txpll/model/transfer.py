"""Jitter transfer of a loop in the time domain, from a small sinusoidal reference phase modulation.

Each tone r[k] = A sin(2 pi f k / f_ref) runs on its own, at f = f_ref / P with P whole, so the
response theta / r is taken by correlation over whole periods after the loop has settled. The
bandwidth is where |H|^2 first falls through 1/2 above the largest |H|, interpolated on log
frequency and dB between the measured tones.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from txpll.model.linear import ModelError

# Reference periods a modulation period, 0.25 to 5 MHz at 50 MHz
PERIODS = (200, 100, 67, 50, 40, 33, 28, 25, 22, 20, 16, 13, 10)


@dataclass(frozen=True)
class Transfer:
    frequencies: tuple
    responses: tuple
    bandwidth_hz: float
    peaking_db: float


def tones(f_ref, periods=PERIODS):
    if not periods or any(isinstance(p, bool) or int(p) != p or p < 3 for p in periods):
        raise ModelError(f"modulation periods {periods!r} must be whole counts of three or more cycles")
    return tuple(f_ref / p for p in sorted(set(int(p) for p in periods), reverse=True))


def tone(frequency, f_ref, amplitude, cycles):
    return amplitude * np.sin(2 * np.pi * frequency / f_ref * np.arange(cycles))


def response(theta, reference, frequency, f_ref, settle):
    """theta / r at one tone, by correlation over the whole periods after `settle` cycles."""
    theta = np.asarray(theta, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if theta.shape != reference.shape or theta.ndim != 1:
        raise ModelError(f"{theta.size} phases against {reference.size} reference values")
    if not np.all(np.isfinite(theta)):
        raise ModelError("the loop's phase holds values that are not finite")
    period = f_ref / frequency
    whole = int(math.floor((theta.size - settle) / period) * period)
    if settle < 0 or whole < 2 * period:
        raise ModelError(f"{theta.size - settle} cycles after settling hold under two modulation periods")
    span = slice(theta.size - whole, theta.size)
    phasor = np.exp(-2j * np.pi * frequency / f_ref * np.arange(theta.size))[span]
    drive = np.sum(reference[span] * phasor)
    if abs(drive) == 0:
        raise ModelError("the reference carries no modulation at the tone")
    return complex(np.sum((theta[span] - np.mean(theta[span])) * phasor) / drive)


def bandwidth(frequencies, responses):
    """-3 dB frequency and peaking in dB from tones in rising frequency."""
    f = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(np.asarray(responses, dtype=complex))
    if f.size < 2 or f.size != magnitude.size or np.any(np.diff(f) <= 0):
        raise ModelError("the transfer needs two or more tones in rising frequency, each with a response")
    if not np.all(np.isfinite(magnitude)):
        raise ModelError("a tone's response is not finite")
    db = 20 * np.log10(np.maximum(magnitude, 1e-12))
    top = int(np.argmax(magnitude))
    below = np.flatnonzero((db < -10 * math.log10(2)) & (np.arange(f.size) > top))
    if below.size == 0:
        raise ModelError(f"the transfer stays above -3 dB up to {f[-1] / 1e6:.3g} MHz")
    k = int(below[0])
    level = -10 * math.log10(2)
    share = (db[k - 1] - level) / (db[k - 1] - db[k])
    corner = math.exp(math.log(f[k - 1]) + share * (math.log(f[k]) - math.log(f[k - 1])))
    return corner, max(0.0, float(db[top]))


def measure(simulate, f_ref, amplitude, cycles, settle, periods=PERIODS):
    """The transfer of simulate(reference) -> phase per cycle, one tone a run."""
    if not amplitude > 0:
        raise ModelError(f"a modulation of {amplitude!r} s is not a tone")
    if settle >= cycles:
        raise ModelError(f"{cycles} cycles leave nothing after {settle} cycles of settling")
    frequencies = tones(f_ref, periods)
    responses = []
    for frequency in frequencies:
        reference = tone(frequency, f_ref, amplitude, cycles)
        theta = np.asarray(simulate(reference), dtype=float)[:cycles]
        responses.append(response(theta, reference, frequency, f_ref, settle))
    corner, peak = bandwidth(frequencies, responses)
    return Transfer(frequencies, tuple(responses), corner, peak)
