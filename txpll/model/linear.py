"""The loop linearised at its own jitter.

Bang-bang detector gain at the rms timing error sigma of its input:  K = sqrt(2/pi) / sigma.
Loop gain per reference cycle, with one cycle of latency and fine gain G = g T_ref (s a unit):
    L(z) = K G (Kp + Ki / (z - 1)) z^-1 / (z - 1),   H = L / (1 + L).
Timing noise (one-sided, s^2/Hz) of the oscillator  S_dco = 2 L_dco(f) / (2 pi f0)^2  with
L_dco(f) = sum over sources of (a/f^2 + b/f^3) / (1 + (f/p)^2), where only a source filtered
ahead of the ring (the bias line) has a finite pole p, of the dithered first-order sigma-delta
2 (G^2/4) / f_ref (three times the plain modulator's G^2/12), of the detector and divider
2 sigma_pd^2 / f_ref, and of the detector's own quantisation  2 (1 - 2/pi) / (K^2 f_ref). At the
detector input
    sigma^2 = int_0^{f_ref/2} (S_dco,aliased + S_sd + S_pd) |1/(1+L)|^2 + S_q |H|^2 df,
solved together with K. At the output
    S_out = (S_dco + S_sd) |1 - H|^2 + (S_pd + S_q) |H|^2,
integrated from 10 kHz to 25 MHz for the rms jitter. The reference is taken as noiseless.
These are estimates from simulated sensitivities and device noise.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy import optimize

from txpll.model import fixed

JITTER_BAND = (10e3, 25e6)
ALIASES = 16
GRID_POINTS = 3000
# Phase variance of the dithered first-order modulator, in fine-unit steps squared
SIGMA_DELTA_SHARE = 1 / 4


class ModelError(ValueError):
    pass


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def _non_negative(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ModelError(f"{name} must be a number of at least zero, got {value!r}")
    return float(value)


@dataclass(frozen=True)
class NoiseSource:
    """One source of the oscillator's phase noise, L(f) = (a/f^2 + b/f^3) / (1 + (f/pole)^2), linear."""

    name: str
    a: float
    b: float = 0.0
    pole: float = math.inf

    def __post_init__(self):
        _non_negative(f"{self.name} a", self.a)
        _non_negative(f"{self.name} b", self.b)
        if self.pole != math.inf:
            _positive(f"{self.name} pole", self.pole)

    @classmethod
    def from_dbc(cls, name, dbc_at_1mhz, flicker_corner_hz=0.0):
        """A source from its level at 1 MHz offset in the 1/f^2 region and its 1/f^3 corner."""
        a = 10 ** (dbc_at_1mhz / 10) * 1e12
        return cls(name, a, a * flicker_corner_hz)

    @classmethod
    def fit(cls, name, offsets, white, flicker, anchor=1e6):
        """A source from L(f) tables of its white and flicker parts.

        a and b hold the tables at the anchor offset, and the pole is the one that fits the
        tables best on log axes over every offset, or none where no pole fits better. Returns
        the source and the largest misfit in dB.
        """
        offsets = np.asarray(offsets, dtype=float)
        parts = [np.asarray(white, dtype=float), np.asarray(flicker, dtype=float)]
        if offsets.ndim != 1 or offsets.size < 3 or any(part.shape != offsets.shape for part in parts):
            raise ModelError(f"{name} needs white and flicker tables over three or more offsets")
        if np.any(offsets <= 0) or any(np.any(part < 0) or not np.all(np.isfinite(part)) for part in parts):
            raise ModelError(f"{name} tables must be finite and not negative")
        if not offsets[0] <= anchor <= offsets[-1]:
            raise ModelError(f"the anchor {anchor:g} Hz lies outside {name}'s offsets")
        log_offsets = np.log(offsets)

        def at_anchor(part):
            if not np.any(part > 0):
                return 0.0
            return float(np.exp(np.interp(math.log(anchor), log_offsets, np.log(np.maximum(part, 1e-300)))))

        white_1, flicker_1 = at_anchor(parts[0]), at_anchor(parts[1])
        total = parts[0] + parts[1]
        if not np.all(total > 0):
            raise ModelError(f"{name} has no noise at some offset")

        def model(pole):
            shape = (1 + (anchor / pole) ** 2) / (1 + (offsets / pole) ** 2)
            return (white_1 * (anchor / offsets) ** 2 + flicker_1 * (anchor / offsets) ** 3) * shape

        def misfit(pole):
            return float(np.max(np.abs(10 * np.log10(model(pole) / total))))

        best, error = math.inf, misfit(math.inf)
        for pole in np.geomspace(offsets[0] / 10, offsets[-1] * 10, 400):
            trial = misfit(pole)
            if trial < error - 0.05:
                best, error = float(pole), trial
        if best != math.inf:
            refined = optimize.minimize_scalar(lambda x: misfit(math.exp(x)), method="bounded",
                                               bounds=(math.log(best) - 0.1, math.log(best) + 0.1))
            if refined.fun < error:
                best, error = math.exp(refined.x), float(refined.fun)
        scale = 1e12 * (1 + (anchor / best) ** 2)
        return cls(name, white_1 * scale, flicker_1 * scale * anchor, best), error

    def level(self, f):
        """L(f), linear."""
        f = np.asarray(f, dtype=float)
        return (self.a / f**2 + self.b / f**3) / (1 + (f / self.pole) ** 2)

    def dbc(self, f):
        return 10 * np.log10(self.level(f))

    def scaled(self, factor):
        return replace(self, a=self.a * factor, b=self.b * factor)


@dataclass(frozen=True)
class Loop:
    """Loop parameters at one band: reference, output, local fine gain and the filter words."""

    f_ref: float
    f0: float
    gain_ppm: float
    kp: int
    sources: tuple
    pd_sigma: float = 0.0
    track: bool = True
    ki: int | None = None

    def __post_init__(self):
        _positive("f_ref", self.f_ref)
        _positive("f0", self.f0)
        _positive("gain_ppm", self.gain_ppm)
        _non_negative("pd_sigma", self.pd_sigma)
        if not self.sources:
            raise ModelError("the oscillator has no noise source")
        for source in self.sources:
            if not isinstance(source, NoiseSource):
                raise ModelError(f"{source!r} is not a noise source")
        if isinstance(self.kp, bool) or not isinstance(self.kp, int) or not 0 < self.kp < 1 << 16:
            raise ModelError(f"Kp word {self.kp!r} must be a whole number from 1 to 65535")

    @property
    def period(self):
        return 1 / self.f_ref

    @property
    def step(self):
        """Timing step at the detector per fine unit per cycle (s)."""
        return self.gain_ppm * 1e-6 * self.period

    @property
    def gains(self):
        """Proportional and integral gains in fine units per decision."""
        ki = (self.kp >> fixed.INTEGRAL_SHIFT) if self.ki is None else self.ki
        if self.track:
            return self.kp / 65536, ki / 65536
        return 4 * self.kp / 65536, 16 * ki / 65536


def open_loop(loop: Loop, detector_gain, f):
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / loop.f_ref)
    kp, ki = loop.gains
    return detector_gain * loop.step * (kp + ki / (z - 1)) / (z * (z - 1))


def closed_loop(loop: Loop, detector_gain, f):
    gain = open_loop(loop, detector_gain, f)
    return gain / (1 + gain)


def poles(loop: Loop, detector_gain):
    """Closed-loop poles:  z (z - 1)^2 + K G (Kp (z - 1) + Ki) = 0."""
    kp, ki = loop.gains
    kg = detector_gain * loop.step
    return np.roots([1.0, -2.0, 1.0 + kg * kp, kg * (ki - kp)])


def dco_timing_psd(loop: Loop, f, sources=None):
    """One-sided timing noise of the free-running oscillator (s^2/Hz)."""
    f = np.asarray(f, dtype=float)
    total = np.zeros_like(f)
    for source in sources or loop.sources:
        total += 2 * source.level(f)
    return total / (2 * np.pi * loop.f0) ** 2


def dco_sampled_psd(loop: Loop, f):
    """Oscillator timing noise sampled once a reference cycle, folded into 0 to f_ref/2."""
    f = np.asarray(f, dtype=float)
    fr = loop.f_ref
    plain = [source for source in loop.sources if source.pole == math.inf]
    filtered = [source for source in loop.sources if source.pole != math.inf]
    a = sum(source.a for source in plain)
    b = sum(source.b for source in plain)
    white = 2 * a * (np.pi / fr) ** 2 / np.sin(np.pi * f / fr) ** 2
    folded = np.zeros_like(f)
    if b > 0 or filtered:
        for m in range(-ALIASES, ALIASES + 1):
            image = np.abs(f + m * fr)
            folded += 2 * b / image**3
            # a filtered source falls at least as 1/f^4 beyond its pole, so its images converge
            for source in filtered:
                folded += 2 * source.level(image)
    return (white + folded) / (2 * np.pi * loop.f0) ** 2


def white_psd(loop: Loop, variance):
    return 2 * variance / loop.f_ref


def _grid(low, high, points=GRID_POINTS):
    return np.geomspace(low, high, points)


def _integrate(f, values):
    return float(np.trapezoid(values, f))


def sigma_at(loop: Loop, sigma):
    """rms timing error at the detector input when the detector is linearised at sigma."""
    gain = math.sqrt(2 / math.pi) / sigma
    if np.any(np.abs(poles(loop, gain)) >= 1):
        raise ModelError(f"the loop is unstable at sigma {sigma * 1e12:.3g} ps")
    f = _grid(1.0, loop.f_ref / 2)
    response = closed_loop(loop, gain, f)
    error = 1 - response
    quantisation = white_psd(loop, (1 - 2 / math.pi) / gain**2)
    inner = (dco_sampled_psd(loop, f) + white_psd(loop, SIGMA_DELTA_SHARE * loop.step**2) + white_psd(loop, loop.pd_sigma**2))
    variance = _integrate(f, inner * np.abs(error) ** 2 + quantisation * np.abs(response) ** 2)
    return math.sqrt(variance)


def solve_sigma(loop: Loop, start=10e-12, tolerance=1e-6, iterations=200):
    """The loop's own jitter, sigma = sigma_at(sigma), by damped iteration."""
    sigma = start
    for _ in range(iterations):
        new = sigma_at(loop, sigma)
        if abs(new / sigma - 1) < tolerance:
            return new
        sigma = math.sqrt(sigma * new)
    raise ModelError(f"the loop's jitter did not converge in {iterations} iterations")


def bandwidth(loop: Loop, detector_gain):
    """-3 dB frequency of the jitter transfer, and its peaking in dB."""
    f = _grid(1e3, loop.f_ref / 2, 4000)
    magnitude = np.abs(closed_loop(loop, detector_gain, f))
    top = int(np.argmax(magnitude))
    peak_db = max(0.0, 20 * math.log10(magnitude[top]))
    if 0 < top < f.size - 1:
        refined = optimize.minimize_scalar(
            lambda x: -abs(closed_loop(loop, detector_gain, x)), bounds=(f[top - 1], f[top + 1]), method="bounded")
        peak_db = max(peak_db, 20 * math.log10(-refined.fun))
    below = np.flatnonzero((magnitude ** 2 < 0.5) & (np.arange(f.size) > top))
    if below.size == 0:
        raise ModelError("the jitter transfer never falls 3 dB below the reference rate's half")
    k = int(below[0])
    corner = optimize.brentq(lambda x: abs(closed_loop(loop, detector_gain, x)) ** 2 - 0.5, f[k - 1], f[k])
    return corner, peak_db


@dataclass
class Result:
    sigma: float
    detector_gain: float
    bandwidth_hz: float
    peaking_db: float
    jitter: float
    jitter_by_source: dict = field(default_factory=dict)


def output_psd(loop: Loop, result_gain, f):
    """Output timing noise by source over f (s^2/Hz), each already shaped by the loop."""
    response = closed_loop(loop, result_gain, f)
    error = np.abs(1 - response) ** 2
    shaped = {source.name: dco_timing_psd(loop, f, [source]) * error for source in loop.sources}
    shaped["sigma-delta"] = white_psd(loop, SIGMA_DELTA_SHARE * loop.step**2) * error * np.ones_like(f)
    shaped["detector and divider"] = white_psd(loop, loop.pd_sigma**2) * np.abs(response) ** 2
    shaped["detector quantisation"] = white_psd(loop, (1 - 2 / math.pi) / result_gain**2) * np.abs(response) ** 2
    return shaped


def analyse(loop: Loop, band=JITTER_BAND) -> Result:
    sigma = solve_sigma(loop)
    gain = math.sqrt(2 / math.pi) / sigma
    corner, peak = bandwidth(loop, gain)
    f = _grid(*band)
    parts = {name: math.sqrt(_integrate(f, psd)) for name, psd in output_psd(loop, gain, f).items()}
    total = math.sqrt(sum(value**2 for value in parts.values()))
    return Result(sigma, gain, corner, peak, total, parts)
