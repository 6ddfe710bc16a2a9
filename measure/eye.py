"""Eye width and height of a differential NRZ waveform."""

from dataclasses import dataclass, field

import numpy as np

MIN_CROSSINGS = 5
MAX_CENTRE_MISMATCH = 0.10


@dataclass(frozen=True)
class Eye:
    width_ui: float
    height_v: float
    centre_s: float
    crossings: int
    centre_times_s: np.ndarray = field(default=None, repr=False, compare=False)
    centre_v: np.ndarray = field(default=None, repr=False, compare=False)


def _checked_waveform(time_s, v_diff, t_start_s, t_stop_s):
    time_s = np.asarray(time_s, dtype=float)
    v_diff = np.asarray(v_diff, dtype=float)
    if time_s.ndim != 1 or time_s.size < 2:
        raise ValueError("time_s must be a 1-D array of at least two points")
    if v_diff.shape != time_s.shape:
        raise ValueError(f"v_diff has {v_diff.shape} points, time_s has {time_s.shape}")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(v_diff))):
        raise ValueError("time_s or v_diff contains NaN or infinite values")
    if np.any(np.diff(time_s) < 0):
        raise ValueError("time_s is not monotonic")
    if not t_start_s < t_stop_s:
        raise ValueError(f"empty window {t_start_s} s to {t_stop_s} s")
    if t_start_s < time_s[0] or t_stop_s > time_s[-1]:
        raise ValueError(
            f"window {t_start_s} s to {t_stop_s} s lies outside the data "
            f"({time_s[0]} s to {time_s[-1]} s)"
        )
    return time_s, v_diff


def zero_crossings_s(time_s, v_diff, t_start_s, t_stop_s) -> np.ndarray:
    """Times at which v_diff changes sign inside the window, linearly interpolated."""
    positive = v_diff >= 0
    index = np.flatnonzero(positive[:-1] != positive[1:])
    t0, t1 = time_s[index], time_s[index + 1]
    v0, v1 = v_diff[index], v_diff[index + 1]
    crossings_s = t0 - v0 * (t1 - t0) / (v1 - v0)
    return crossings_s[(crossings_s >= t_start_s) & (crossings_s <= t_stop_s)]


def eye_centre_times_s(crossing_phase_ui, ui_s, t_start_s, t_stop_s) -> np.ndarray:
    """Eye centres (half a UI after the mean crossing phase) inside the window."""
    centre_phase_s = ((crossing_phase_ui + 0.5) % 1.0) * ui_s
    first = np.ceil((t_start_s - centre_phase_s) / ui_s)
    last = np.floor((t_stop_s - centre_phase_s) / ui_s)
    return centre_phase_s + np.arange(first, last + 1) * ui_s


def eye_opening(time_s, v_diff, ui_s, t_start_s, t_stop_s, bits=None) -> Eye:
    """Eye width (in UI) from the crossing spread and height (in V) at the eye centre.

    bits[k] is the bit expected at the k-th eye centre of the window. Without bits
    each centre sample is classed by its sign.
    """
    if not ui_s > 0:
        raise ValueError(f"ui_s must be positive, got {ui_s}")
    time_s, v_diff = _checked_waveform(time_s, v_diff, t_start_s, t_stop_s)

    # crossing phase and spread
    crossings_s = zero_crossings_s(time_s, v_diff, t_start_s, t_stop_s)
    if crossings_s.size < MIN_CROSSINGS:
        raise ValueError(f"only {crossings_s.size} zero crossings in the window, need {MIN_CROSSINGS}")
    phase_rad = 2 * np.pi * (crossings_s / ui_s)
    mean_phase_ui = (np.angle(np.mean(np.exp(1j * phase_rad))) / (2 * np.pi)) % 1.0
    deviation_ui = (crossings_s / ui_s - mean_phase_ui + 0.5) % 1.0 - 0.5
    width_ui = 1.0 - (deviation_ui.max() - deviation_ui.min())

    # levels at the eye centres
    centres_s = eye_centre_times_s(mean_phase_ui, ui_s, t_start_s, t_stop_s)
    if centres_s.size == 0:
        raise ValueError("no eye centre inside the window")
    centre_v = np.interp(centres_s, time_s, v_diff)
    if bits is None:
        ones = centre_v > 0
    else:
        bits = np.asarray(bits)
        if bits.shape != centre_v.shape:
            raise ValueError(f"{bits.size} bits given for {centre_v.size} eye centres in the window")
        if not np.all((bits == 0) | (bits == 1)):
            raise ValueError("bits hold values other than 0 and 1")
        ones = bits == 1
    if ones.all() or not ones.any():
        raise ValueError("the eye centres hold only one level, no height can be measured")
    height_v = centre_v[ones].min() - centre_v[~ones].max()

    return Eye(
        width_ui=float(width_ui),
        height_v=float(height_v),
        centre_s=float(centres_s[0]),
        crossings=int(crossings_s.size),
        centre_times_s=centres_s,
        centre_v=centre_v,
    )


def expected_centre_bits(time_s, v_diff, ui_s, eye, pattern) -> np.ndarray:
    """Bits of the pattern, at its best shift, that the eye centres of `eye` should hold.

    The signs of the centre samples are matched against every shift of the pattern.
    """
    pattern = np.asarray(pattern)
    if pattern.ndim != 1 or pattern.size == 0:
        raise ValueError("pattern must be a non-empty 1-D bit array")
    if eye.centre_times_s is None:
        raise ValueError("eye carries no centre times")
    time_s = np.asarray(time_s, dtype=float)
    centre_v = np.interp(eye.centre_times_s, time_s, np.asarray(v_diff, dtype=float))
    signs = (centre_v > 0).astype(np.uint8)

    period = pattern.size
    index = (np.arange(period)[:, None] + np.arange(signs.size)[None, :]) % period
    mismatches = np.count_nonzero(pattern[index] != signs, axis=1)
    shift = int(np.argmin(mismatches))
    if mismatches[shift] >= MAX_CENTRE_MISMATCH * signs.size:
        raise ValueError(
            f"no pattern alignment: best shift leaves {mismatches[shift]} of {signs.size} centre samples wrong"
        )
    return pattern[index[shift]].astype(np.uint8)
