import math

import pytest

from txpll.model import blocks
from txpll.model.linear import ModelError


def test_band_for_interpolates_on_log_frequency():
    bands = [16, 48, 80, 112]
    frequencies = [1.4e9, 1.2e9, 1.0e9, 0.9e9]
    assert blocks.band_for(bands, frequencies, 1.0e9) == 80
    assert blocks.band_for(bands, frequencies, 1.1e9) == 63


def test_band_for_rejects_a_target_outside_the_scan_and_a_rising_curve():
    with pytest.raises(ModelError, match="outside"):
        blocks.band_for([16, 48], [1.4e9, 1.2e9], 1.0e9)
    with pytest.raises(ModelError, match="fall"):
        blocks.band_for([16, 48], [1.2e9, 1.4e9], 1.3e9)


def test_gain_sign_and_size():
    # 300 ppm a unit over 12 units
    f_high = 1e9 * math.exp(-300e-6 * 12)
    assert blocks.gain_ppm(24, 1e9, 36, f_high) == pytest.approx(300.0)
    assert blocks.gain_ppm(24, f_high, 36, 1e9) == pytest.approx(-300.0)
    with pytest.raises(ModelError):
        blocks.gain_ppm(36, 1e9, 24, f_high)


def test_drift_units():
    f_set = 1e9 / (1 + 300e-6) ** 15.9
    assert blocks.drift_units(1e9, f_set, 300.0) == pytest.approx(15.9)
    with pytest.raises(ModelError, match="raised"):
        blocks.drift_units(f_set, 1e9, 300.0)


def test_supply_sensitivity():
    assert blocks.supply_sensitivity(1.0e9, 1.0015e9, 0.03) == pytest.approx(50e6)
    with pytest.raises(ModelError):
        blocks.supply_sensitivity(1.0e9, 1.0015e9, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_merge_check_takes_the_worst_window_in_both_orders(order):
    merged = [1.00002e9, 0.99995e9][::order]
    whole = [1.0e9, 1.0e9]
    assert blocks.merge_check_ppm(merged, whole) == pytest.approx(-50.0)


def test_merge_check_needs_matching_windows():
    with pytest.raises(ModelError):
        blocks.merge_check_ppm([1e9, 1e9], [1e9])
    with pytest.raises(ModelError):
        blocks.merge_check_ppm([float("nan")], [1e9])
