"""Reference spur from the detector's supply pulse, as narrow-band FM of the oscillator.

A charge Q drawn each reference cycle through the supply's series resistance R_s moves the
supply by a pulse of area R_s Q (V s). With the oscillator's supply sensitivity K_v (Hz/V)
that is a frequency pulse of area  Phi = K_v R_s Q  (cycles) each period, whose fundamental
at f_ref has peak deviation  2 Phi f_ref, so beta = 2 Phi and
    spur = 20 log10(beta / 2)  dBc.
The loop samples once a reference cycle, so it sees the periodic pulse only as its mean
frequency offset, which the integral removes. The fundamental passes with no suppression.
"""

from __future__ import annotations

import math

from txpll.model.linear import ModelError


def fm_spur_dbc(peak_deviation_hz: float, f_modulation: float) -> float:
    """Sideband of sinusoidal FM in the narrow-band limit, 20 log10(beta/2)."""
    if not f_modulation > 0:
        raise ModelError("the modulation frequency must be positive")
    beta = abs(peak_deviation_hz) / f_modulation
    if beta == 0:
        raise ModelError("no frequency deviation, so the spur has no level")
    if beta > 0.2:
        raise ModelError(f"beta {beta:.3g} is outside the narrow-band limit")
    return 20 * math.log10(beta / 2)


def pulse_deviation_hz(area_cycles: float, f_ref: float) -> float:
    """Peak deviation of the fundamental of a frequency pulse train of `area_cycles` each period."""
    return 2 * abs(area_cycles) * f_ref


def detector_spur_dbc(supply_charge: float, kickback_charge: float, supply_resistance: float,
                      supply_sensitivity_hz_v: float, f_ref: float) -> float:
    """Spur of the detector's supply charge and kickback, both drawn through the shared supply.

    The kickback charge on the divided clock returns through the retiming flop's supply, so it
    is added to the detector's own supply charge.
    """
    for name, value in (("supply charge", supply_charge), ("kickback charge", kickback_charge),
                        ("supply resistance", supply_resistance)):
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"{name} must be finite and at least zero, got {value!r}")
    if not math.isfinite(supply_sensitivity_hz_v):
        raise ModelError("the supply sensitivity is not finite")
    area = supply_sensitivity_hz_v * supply_resistance * (supply_charge + kickback_charge)
    return fm_spur_dbc(pulse_deviation_hz(area, f_ref), f_ref)
