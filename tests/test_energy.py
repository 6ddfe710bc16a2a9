import numpy as np
import pytest

from measure.energy import energy_per_bit_pj

VDD_V = 1.8
BIT_RATE_HZ = 2e9


def uneven_time_s(stop_s, seed=11):
    steps_s = np.random.default_rng(seed).uniform(1e-12, 20e-12, int(2 * stop_s / 10e-12))
    time_s = np.concatenate(([0.0], np.cumsum(steps_s)))
    return time_s[time_s <= stop_s]


def test_constant_current():
    time_s = uneven_time_s(30e-9)
    current_a = np.full_like(time_s, 1e-3)
    # 1.8 V x 1 mA x 10 ns over 20 bits
    assert energy_per_bit_pj(time_s, current_a, VDD_V, BIT_RATE_HZ, 5e-9, 15e-9) == pytest.approx(0.9)


def test_ramp_with_window_between_time_points():
    time_s = uneven_time_s(30e-9)
    slope_a_per_s = 1e-3 / 10e-9
    start_s, stop_s = 3.3331e-9, 17.7777e-9
    charge = slope_a_per_s * (stop_s**2 - start_s**2) / 2
    expected_pj = VDD_V * charge / ((stop_s - start_s) * BIT_RATE_HZ) * 1e12
    result = energy_per_bit_pj(time_s, slope_a_per_s * time_s, VDD_V, BIT_RATE_HZ, start_s, stop_s)
    assert result == pytest.approx(expected_pj, rel=1e-9)


@pytest.mark.parametrize("burst_s, counted", [(5.2e-9, True), (14.8e-9, True), (4.8e-9, False), (15.2e-9, False)])
def test_burst_counted_only_inside_window(burst_s, counted):
    # A 10 mA burst of 100 ps carries 1 pC, so 1.8 pJ or 0.09 pJ a bit over the 20 bits.
    corners_s = burst_s + np.array([-55e-12, -45e-12, 45e-12, 55e-12])
    time_s = np.union1d(uneven_time_s(30e-9), corners_s)
    current_a = np.interp(time_s, corners_s, [0.0, 10e-3, 10e-3, 0.0])
    result = energy_per_bit_pj(time_s, current_a, VDD_V, BIT_RATE_HZ, 5e-9, 15e-9)
    assert result == pytest.approx(0.09 if counted else 0.0, abs=1e-12)


def test_swapped_sign_and_bad_window_fail():
    time_s = uneven_time_s(30e-9)
    current_a = np.full_like(time_s, 1e-3)
    with pytest.raises(ValueError, match="negative"):
        energy_per_bit_pj(time_s, -current_a, VDD_V, BIT_RATE_HZ, 5e-9, 15e-9)
    with pytest.raises(ValueError, match="outside"):
        energy_per_bit_pj(time_s, current_a, VDD_V, BIT_RATE_HZ, 5e-9, 40e-9)
    with pytest.raises(ValueError, match="outside"):
        energy_per_bit_pj(time_s, current_a, VDD_V, BIT_RATE_HZ, -1e-9, 15e-9)
    with pytest.raises(ValueError, match="empty"):
        energy_per_bit_pj(time_s, current_a, VDD_V, BIT_RATE_HZ, 15e-9, 15e-9)
    with pytest.raises(ValueError, match="NaN"):
        energy_per_bit_pj(time_s, np.where(time_s > 9e-9, np.nan, current_a), VDD_V, BIT_RATE_HZ, 5e-9, 15e-9)
    with pytest.raises(ValueError):
        energy_per_bit_pj(time_s, current_a[:-1], VDD_V, BIT_RATE_HZ, 5e-9, 15e-9)
    with pytest.raises(ValueError):
        energy_per_bit_pj(time_s, current_a, 0.0, BIT_RATE_HZ, 5e-9, 15e-9)
