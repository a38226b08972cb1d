"""Model parameters from the loop bench's block measurements.

Band for a target from a coarse scan, interpolated on ln f against band code. Local fine gain
g = -d ln f / d code in ppm, one drift cell in fine units D = ln(f_clear / f_set) / ln(1 + g_mean),
supply sensitivity K_v = (f_high - f_low) / dV, and the merged deck's agreement with the whole
deck in ppm.
"""

from __future__ import annotations

import math

import numpy as np

from txpll.model.linear import ModelError


def _positive_array(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ModelError(f"{name} needs {minimum} or more values")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ModelError(f"{name} must be positive and finite")
    return array


def band_for(bands, frequencies, target):
    """Band code at which the scanned curve meets the target, nearest whole band."""
    bands = np.asarray(bands, dtype=float)
    frequencies = _positive_array("scan frequencies", frequencies, 2)
    if bands.size != frequencies.size or np.any(np.diff(bands) <= 0):
        raise ModelError("the scan needs increasing bands with a frequency each")
    if np.any(np.diff(frequencies) >= 0):
        raise ModelError("the scanned frequency must fall as the band code rises")
    if not frequencies[-1] <= target <= frequencies[0]:
        raise ModelError(f"{target / 1e9:.4g} GHz is outside the scan's {frequencies[-1] / 1e9:.4g} to "
                         f"{frequencies[0] / 1e9:.4g} GHz")
    band = np.interp(math.log(target), np.log(frequencies[::-1]), bands[::-1])
    return int(round(float(band)))


def gain_ppm(code_low, f_low, code_high, f_high):
    if code_high <= code_low:
        raise ModelError("the gain needs two codes in rising order")
    _positive_array("gain frequencies", [f_low, f_high], 2)
    return -1e6 * math.log(f_high / f_low) / (code_high - code_low)


def drift_units(f_clear, f_set, mean_gain_ppm):
    _positive_array("drift frequencies", [f_clear, f_set], 2)
    if not mean_gain_ppm > 0:
        raise ModelError(f"a fine gain of {mean_gain_ppm} ppm can't scale the drift step")
    units = math.log(f_clear / f_set) / math.log1p(mean_gain_ppm * 1e-6)
    if units <= 0:
        raise ModelError(f"setting a drift cell raised the frequency ({units:.3g} units)")
    return units


def supply_sensitivity(f_low, f_high, step_v):
    _positive_array("supply frequencies", [f_low, f_high], 2)
    if not step_v > 0:
        raise ModelError("the supply step must be positive")
    return (f_high - f_low) / step_v


def merge_check_ppm(merged, whole):
    """Largest disagreement of the merged deck with the whole deck over the shared windows."""
    merged = _positive_array("merged frequencies", merged)
    whole = _positive_array("whole-deck frequencies", whole)
    if merged.size != whole.size:
        raise ModelError(f"{merged.size} merged windows against {whole.size} whole-deck windows")
    errors = 1e6 * (merged / whole - 1)
    return float(errors[np.argmax(np.abs(errors))])
