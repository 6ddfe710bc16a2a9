import numpy as np
import pytest

from measure.eye import eye_opening, expected_centre_bits
from measure.prbs import prbs7

UI_S = 500e-12
EDGE_S = 60e-12
AMPLITUDE_V = 0.2
PHASE_UI = 0.1
BITS = prbs7(80)


def nrz_waveform(levels_v, jitter_ui=None):
    """Trapezoidal NRZ whose k-th zero crossing lies at (k + PHASE_UI + jitter_ui[k]) UI.

    Every level is flat across its bit, and each edge is a straight line of EDGE_S
    through its crossing, so both the crossings and the centre levels are exact.
    """
    levels_v = np.asarray(levels_v, dtype=float)
    if jitter_ui is None:
        jitter_ui = np.zeros(len(levels_v))
    corners_s, corners_v = [0.0], [levels_v[0]]
    for k in range(1, len(levels_v)):
        before, after = levels_v[k - 1], levels_v[k]
        boundary_s = (k + PHASE_UI + jitter_ui[k]) * UI_S
        if np.sign(before) != np.sign(after):
            rise_before_s = EDGE_S * abs(before) / (abs(before) + abs(after))
        else:
            rise_before_s = EDGE_S / 2
        corners_s += [boundary_s - rise_before_s, boundary_s - rise_before_s + EDGE_S]
        corners_v += [before, after]
    corners_s.append(len(levels_v) * UI_S)
    corners_v.append(levels_v[-1])

    # a coarse uniform grid merged in, as a simulator's time points would be
    time_s = np.union1d(corners_s, np.arange(0, corners_s[-1], 37e-12))
    return time_s, np.interp(time_s, corners_s, corners_v)


def levels_of(bits):
    return np.where(np.asarray(bits) == 1, AMPLITUDE_V, -AMPLITUDE_V)


WINDOW_S = (2 * UI_S, 76 * UI_S)


# clean and jittered eyes

def test_clean_eye():
    time_s, v = nrz_waveform(levels_of(BITS))
    eye = eye_opening(time_s, v, UI_S, *WINDOW_S)
    assert eye.width_ui == pytest.approx(1.0, abs=1e-9)
    assert eye.height_v == pytest.approx(2 * AMPLITUDE_V, abs=1e-9)
    assert (eye.centre_s / UI_S) % 1 == pytest.approx(PHASE_UI + 0.5, abs=1e-6)
    assert eye.crossings == np.count_nonzero(np.diff(BITS[1:76]))


def test_deterministic_jitter_sets_width():
    jitter_ui = np.where(np.arange(len(BITS)) % 3 == 0, 0.06, -0.04)
    time_s, v = nrz_waveform(levels_of(BITS), jitter_ui)
    eye = eye_opening(time_s, v, UI_S, *WINDOW_S)
    assert eye.width_ui == pytest.approx(0.9, abs=1e-6)
    assert eye.height_v == pytest.approx(2 * AMPLITUDE_V, abs=1e-9)


def first_and_last_transition():
    boundaries = np.flatnonzero(np.diff(BITS)) + 1
    inside = boundaries[(boundaries > 2) & (boundaries < 76)]
    return inside[0], inside[-1]


@pytest.mark.parametrize("which", ["first", "last"])
@pytest.mark.parametrize("shift_ui", [0.15, -0.15])
def test_worst_crossing_early_or_late(which, shift_ui):
    first, last = first_and_last_transition()
    jitter_ui = np.zeros(len(BITS))
    jitter_ui[first if which == "first" else last] = shift_ui
    time_s, v = nrz_waveform(levels_of(BITS), jitter_ui)
    eye = eye_opening(time_s, v, UI_S, *WINDOW_S)
    assert eye.width_ui == pytest.approx(0.85, abs=1e-6)


# lowest level in the first and in the last UI

def test_lowest_one_in_first_or_last_ui():
    last_one = max(k for k in range(3, 76) if BITS[k] == 1)
    window_s = (2 * UI_S, (last_one + PHASE_UI + 0.6) * UI_S)
    for weak in (2, last_one):
        levels_v = levels_of(BITS)
        levels_v[weak] = 0.6 * AMPLITUDE_V
        time_s, v = nrz_waveform(levels_v)
        eye = eye_opening(time_s, v, UI_S, *window_s)
        assert eye.height_v == pytest.approx(1.6 * AMPLITUDE_V, abs=1e-9), weak


def test_expected_bits_give_negative_height_when_closed():
    # A 1 that sits below zero and a 0 that sits above it.
    levels_v = levels_of(BITS)
    sunk = next(k for k in range(10, 70) if BITS[k] == 1)
    raised = next(k for k in range(sunk + 5, 70) if BITS[k] == 0)
    levels_v[sunk] = -0.5 * AMPLITUDE_V
    levels_v[raised] = 0.2 * AMPLITUDE_V
    time_s, v = nrz_waveform(levels_v)

    by_sign = eye_opening(time_s, v, UI_S, *WINDOW_S)
    assert by_sign.height_v == pytest.approx(0.7 * AMPLITUDE_V, abs=1e-9)

    expected = BITS[2:76]
    by_bits = eye_opening(time_s, v, UI_S, *WINDOW_S, bits=expected)
    assert by_bits.height_v == pytest.approx(-0.7 * AMPLITUDE_V, abs=1e-9)

    with pytest.raises(ValueError, match="bits given"):
        eye_opening(time_s, v, UI_S, *WINDOW_S, bits=expected[:-1])


def test_expected_centre_bits_follow_the_pattern():
    pattern = prbs7(127)
    sent = np.roll(pattern, -37)[:80]
    time_s, v = nrz_waveform(levels_of(sent))
    eye = eye_opening(time_s, v, UI_S, *WINDOW_S)
    bits = expected_centre_bits(time_s, v, UI_S, eye, pattern)
    assert bits.tolist() == sent[2:76].tolist()

    noise = np.random.default_rng(5).normal(0, AMPLITUDE_V, time_s.size)
    with pytest.raises(ValueError, match="no pattern alignment"):
        expected_centre_bits(time_s, noise, UI_S, eye, pattern)


# bad input

def test_bad_input_fails():
    time_s, v = nrz_waveform(levels_of(BITS))
    with pytest.raises(ValueError, match="zero crossings"):
        eye_opening(time_s, np.full_like(v, 0.1), UI_S, *WINDOW_S)
    with pytest.raises(ValueError, match="zero crossings"):
        eye_opening(time_s, v, UI_S, 2 * UI_S, 5 * UI_S)
    with pytest.raises(ValueError, match="outside"):
        eye_opening(time_s, v, UI_S, 2 * UI_S, 90 * UI_S)
    with pytest.raises(ValueError, match="empty window"):
        eye_opening(time_s, v, UI_S, 20 * UI_S, 10 * UI_S)
    with pytest.raises(ValueError, match="monotonic"):
        eye_opening(time_s[::-1], v, UI_S, *WINDOW_S)
    with pytest.raises(ValueError):
        eye_opening(np.array([]), np.array([]), UI_S, *WINDOW_S)
    with pytest.raises(ValueError, match="NaN"):
        eye_opening(time_s, np.where(time_s > 30 * UI_S, np.nan, v), UI_S, *WINDOW_S)
    with pytest.raises(ValueError):
        eye_opening(time_s, v, 0.0, *WINDOW_S)
