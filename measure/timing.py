"""Where a clock's edges sit against a period, and against the eye centre of a data signal."""

import numpy as np

from measure import compare


def clock_phase(time_s, clock_v, vdd_v, t_start_s, t_stop_s, period_s) -> float:
    """Circular mean of the rising-edge times modulo period_s, as a fraction of the period in [0, 1)."""
    if not period_s > 0:
        raise ValueError(f"period must be positive, got {period_s}")
    edges_s = compare.clock_edges_s(time_s, clock_v, vdd_v, edge="rising")
    edges_s = edges_s[(edges_s >= t_start_s) & (edges_s <= t_stop_s)]
    if edges_s.size < 3:
        raise ValueError("fewer than three rising clock edges in the window")
    angles = 2 * np.pi * edges_s / period_s
    mean = np.mean(np.exp(1j * angles))
    if abs(mean) < 0.5:
        raise ValueError("clock edges are spread over the period, no phase to report")
    return float((np.angle(mean) / (2 * np.pi)) % 1.0)


def sampling_offset_ui(clock_phase_ui, eye_centre_s, ui_s) -> float:
    """Clock edge minus eye centre, in UI, wrapped to [-0.5, 0.5): positive samples late."""
    centre_ui = (eye_centre_s / ui_s) % 1.0
    return float(((clock_phase_ui - centre_ui + 0.5) % 1.0) - 0.5)
