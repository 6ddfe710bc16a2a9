"""Supply energy per bit."""

import numpy as np


def charge_c(time_s, current_a, t_start_s, t_stop_s) -> float:
    """Integral of current_a over the window, trapezoidal on the given time points."""
    inside = (time_s > t_start_s) & (time_s < t_stop_s)
    window_s = np.concatenate(([t_start_s], time_s[inside], [t_stop_s]))
    window_a = np.interp(window_s, time_s, current_a)
    return float(np.trapezoid(window_a, window_s))


def energy_per_bit_pj(time_s, supply_current_a, vdd_v, bit_rate_hz, t_start_s, t_stop_s) -> float:
    """Supply energy vdd * integral(i dt) over the window divided by the bits sent in it, in pJ.

    supply_current_a is positive when the supply delivers power.
    """
    time_s = np.asarray(time_s, dtype=float)
    supply_current_a = np.asarray(supply_current_a, dtype=float)
    if time_s.ndim != 1 or time_s.size < 2:
        raise ValueError("time_s must be a 1-D array of at least two points")
    if supply_current_a.shape != time_s.shape:
        raise ValueError(
            f"supply_current_a has {supply_current_a.shape} points, time_s has {time_s.shape}"
        )
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(supply_current_a))):
        raise ValueError("time_s or supply_current_a contains NaN or infinite values")
    if np.any(np.diff(time_s) < 0):
        raise ValueError("time_s is not monotonic")
    if not vdd_v > 0 or not bit_rate_hz > 0:
        raise ValueError(f"vdd_v and bit_rate_hz must be positive, got {vdd_v} and {bit_rate_hz}")
    if not t_start_s < t_stop_s:
        raise ValueError(f"empty window {t_start_s} s to {t_stop_s} s")
    if t_start_s < time_s[0] or t_stop_s > time_s[-1]:
        raise ValueError(
            f"window {t_start_s} s to {t_stop_s} s lies outside the data "
            f"({time_s[0]} s to {time_s[-1]} s)"
        )

    bits = (t_stop_s - t_start_s) * bit_rate_hz
    if bits < 1:
        raise ValueError(f"the window holds {bits:.3g} bits, less than one")

    charge = charge_c(time_s, supply_current_a, t_start_s, t_stop_s)
    if charge < 0:
        mean_a = charge / (t_stop_s - t_start_s)
        raise ValueError(
            f"mean supply current is negative ({mean_a:.3e} A); "
            "ngspice gives i(vsource) < 0 for a delivering supply, so negate it"
        )
    return vdd_v * charge / bits * 1e12
