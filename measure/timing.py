"""Where a clock's edges sit against a period, and against the eye centre of a data signal."""

import numpy as np

from measure import compare


def rising_edges_s(time_s, clock_v, vdd_v, t_start_s, t_stop_s, period_s):
    """The clock's rising mid-supply crossings in [t_start_s, t_stop_s], three at least."""
    if not period_s > 0:
        raise ValueError(f"period must be positive, got {period_s}")
    edges_s = compare.clock_edges_s(time_s, clock_v, vdd_v, edge="rising")
    edges_s = edges_s[(edges_s >= t_start_s) & (edges_s <= t_stop_s)]
    if edges_s.size < 3:
        raise ValueError("fewer than three rising clock edges in the window")
    return edges_s


def clock_phase(time_s, clock_v, vdd_v, t_start_s, t_stop_s, period_s) -> float:
    """Circular mean of the rising-edge times modulo period_s, as a fraction of the period in [0, 1)."""
    edges_s = rising_edges_s(time_s, clock_v, vdd_v, t_start_s, t_stop_s, period_s)
    angles = 2 * np.pi * edges_s / period_s
    mean = np.mean(np.exp(1j * angles))
    if abs(mean) < 0.5:
        raise ValueError("clock edges are spread over the period, no phase to report")
    return float((np.angle(mean) / (2 * np.pi)) % 1.0)


def sampling_offset_ui(clock_phase_ui, eye_centre_s, ui_s) -> float:
    """Clock edge minus eye centre, in UI, wrapped to [-0.5, 0.5): positive samples late."""
    centre_ui = (eye_centre_s / ui_s) % 1.0
    return float(((clock_phase_ui - centre_ui + 0.5) % 1.0) - 0.5)


def instant_offset_ui(clock_phase_ui, instant_s, eye_centre_s, ui_s) -> float:
    """A slicer's sampling instant minus the eye centre, in UI, wrapped to [-0.5, 0.5).

    The slicer samples instant_s after its clock's edge, whose phase is clock_phase_ui of a UI.
    """
    if not ui_s > 0:
        raise ValueError(f"ui_s must be positive, got {ui_s}")
    return sampling_offset_ui((clock_phase_ui + instant_s / ui_s) % 1.0, eye_centre_s, ui_s)


def worst_phase_difference_ui(first_ui, second_ui) -> float:
    """Largest magnitude of the pairwise differences of two equal-length lists of phases in UI,
    each difference wrapped to [-0.5, 0.5)."""
    first_ui, second_ui = list(first_ui), list(second_ui)
    if not first_ui or len(first_ui) != len(second_ui):
        raise ValueError(f"{len(first_ui)} and {len(second_ui)} phases given, equal non-zero counts needed")
    values = np.asarray(first_ui + second_ui, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a phase is not finite")
    return float(max(abs((a - b + 0.5) % 1.0 - 0.5) for a, b in zip(first_ui, second_ui)))


def edge_scatter_s(time_s, clock_v, vdd_v, t_start_s, t_stop_s, period_s) -> tuple[float, float]:
    """Rms of the rising-edge times in [t_start_s, t_stop_s] about a straight line fitted to them
    against their period count, and about their circular mean phase, in seconds.

    The line takes out the mean phase and a slow drift of the clock (or a period a little off
    period_s), so the first figure is the scatter that is left; the second counts the drift too.
    """
    edges_s = rising_edges_s(time_s, clock_v, vdd_v, t_start_s, t_stop_s, period_s)
    count = np.round((edges_s - edges_s[0]) / period_s)
    if np.any(np.diff(count) < 1):
        raise ValueError("two rising edges within one period")
    line_s = np.polyval(np.polyfit(count, edges_s, 1), count)
    phase = clock_phase(time_s, clock_v, vdd_v, t_start_s, t_stop_s, period_s)
    about_phase_s = (edges_s / period_s - phase + 0.5) % 1.0 * period_s - period_s / 2
    return float(np.std(edges_s - line_s)), float(np.sqrt(np.mean(about_phase_s ** 2)))


def supply_sensitivity_ui_per_mv(offset_before_ui, offset_after_ui, step_v) -> float:
    """Change of a clock-to-data offset per mV of a supply step, in UI/mV, signed.

    The offsets are clock edge minus eye centre in UI, as sampling_offset_ui gives them, before
    and after a step of step_v; their difference is wrapped to [-0.5, 0.5).
    """
    values = np.asarray([offset_before_ui, offset_after_ui, step_v], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("an offset or the step is not finite")
    if abs(step_v) < 1e-4:
        raise ValueError(f"a supply step of {step_v * 1e3:.3f} mV is too small to divide by")
    moved = (offset_after_ui - offset_before_ui + 0.5) % 1.0 - 0.5
    return float(moved / (step_v * 1e3))
