import numpy as np
import pytest

from measure.timing import (clock_phase, edge_scatter_s, instant_offset_ui, sampling_offset_ui,
                            supply_sensitivity_ui_per_mv, worst_phase_difference_ui)

VDD_V = 1.8


def square_clock(period_s, first_edge_s, stop_s, jitter_s=None, step_s=1e-12):
    time_s = np.arange(0.0, stop_s, step_s)
    edges_s = first_edge_s + period_s * np.arange(int(stop_s / period_s) + 2)
    if jitter_s is not None:
        edges_s = edges_s + np.resize(jitter_s, edges_s.size)
    clock_v = np.zeros_like(time_s)
    for rise_s in edges_s:
        clock_v[(time_s >= rise_s) & (time_s < rise_s + period_s / 2)] = VDD_V
    return time_s, clock_v


def test_known_phase():
    time_s, clock_v = square_clock(1e-9, 0.3e-9, 20e-9)
    assert clock_phase(time_s, clock_v, VDD_V, 2e-9, 18e-9, 1e-9) == pytest.approx(0.3, abs=0.002)
    # the same clock against a 0.5 ns UI sits at 0.6 UI
    assert clock_phase(time_s, clock_v, VDD_V, 2e-9, 18e-9, 0.5e-9) == pytest.approx(0.6, abs=0.004)


def test_phase_wraps_across_zero():
    # edges alternate 20 ps either side of a period boundary, so the mean is 0, never 0.5
    time_s, clock_v = square_clock(1e-9, 1e-9, 20e-9, jitter_s=[-20e-12, 20e-12])
    phase = clock_phase(time_s, clock_v, VDD_V, 2e-9, 18e-9, 1e-9)
    assert min(phase, 1 - phase) < 0.002


def test_falling_edges_are_not_counted():
    time_s, clock_v = square_clock(1e-9, 0.1e-9, 20e-9)
    inverted_v = VDD_V - clock_v
    assert clock_phase(time_s, inverted_v, VDD_V, 2e-9, 18e-9, 1e-9) == pytest.approx(0.6, abs=0.002)


@pytest.mark.parametrize("clock_ui, centre_ui, offset_ui", [(0.30, 0.10, 0.20), (0.10, 0.30, -0.20),
                                                            (0.95, 0.05, -0.10), (0.05, 0.95, 0.10)])
def test_sampling_offset_sign_and_wrap(clock_ui, centre_ui, offset_ui):
    ui_s = 0.5e-9
    centre_s = (7 + centre_ui) * ui_s
    assert sampling_offset_ui(clock_ui, centre_s, ui_s) == pytest.approx(offset_ui, abs=1e-9)


def test_bad_input_fails():
    time_s, clock_v = square_clock(1e-9, 0.3e-9, 20e-9)
    with pytest.raises(ValueError):
        clock_phase(time_s, clock_v, VDD_V, 2e-9, 3.5e-9, 1e-9)
    with pytest.raises(ValueError):
        clock_phase(time_s, np.zeros_like(clock_v), VDD_V, 2e-9, 18e-9, 1e-9)
    with pytest.raises(ValueError):
        clock_phase(time_s, clock_v, VDD_V, 2e-9, 18e-9, 0.0)
    # edges spread evenly over the period have no phase
    with pytest.raises(ValueError):
        clock_phase(time_s, clock_v, VDD_V, 2e-9, 18e-9, 0.75e-9)


def test_instant_offset_adds_the_instant_after_the_clock():
    # clock edge 0.1 UI before a centre at 0.4 UI, the slicer sampling 100 ps (0.2 UI) after it
    assert instant_offset_ui(0.3, 100e-12, 0.2e-9, 0.5e-9) == pytest.approx(0.1, abs=1e-9)
    # an instant before the clock's crossing moves it the other way
    assert instant_offset_ui(0.3, -100e-12, 0.2e-9, 0.5e-9) == pytest.approx(-0.3, abs=1e-9)
    # past the next eye the result wraps to the nearest centre
    assert instant_offset_ui(0.9, 150e-12, 0.2e-9, 0.5e-9) == pytest.approx(-0.2, abs=1e-9)


def test_instant_offset_bad_ui_fails():
    with pytest.raises(ValueError):
        instant_offset_ui(0.3, 100e-12, 0.2e-9, 0.0)


@pytest.mark.parametrize("first, second", [([0.02, -0.01], [0.05, 0.03]), ([0.05, 0.03], [0.02, -0.01])])
def test_worst_phase_difference_picks_the_larger_in_either_order(first, second):
    assert worst_phase_difference_ui(first, second) == pytest.approx(0.04, abs=1e-12)


def test_worst_phase_difference_wraps():
    # -0.48 and +0.49 UI lie 0.03 UI apart across the wrap, not 0.97
    assert worst_phase_difference_ui([-0.48], [0.49]) == pytest.approx(0.03, abs=1e-12)


@pytest.mark.parametrize("first, second", [([], []), ([0.1], [0.1, 0.2]), ([float("nan")], [0.0])])
def test_worst_phase_difference_bad_input_fails(first, second):
    with pytest.raises(ValueError):
        worst_phase_difference_ui(first, second)


def test_edge_scatter_of_known_jitter():
    # +-3 ps alternating is 3 ps rms about the line and about the mean phase
    time_s, clock_v = square_clock(1e-9, 0.3e-9, 40e-9, jitter_s=[-3e-12, 3e-12], step_s=0.1e-12)
    line_s, phase_s = edge_scatter_s(time_s, clock_v, VDD_V, 2e-9, 38e-9, 1e-9)
    assert line_s == pytest.approx(3e-12, abs=0.1e-12)
    assert phase_s == pytest.approx(3e-12, abs=0.1e-12)


def test_edge_scatter_leaves_a_drift_out_of_the_line_figure():
    # 0.5 ps a period of drift over 36 edges: nothing about the line, about 5 ps rms about the phase
    time_s, clock_v = square_clock(1e-9, 0.3e-9, 40e-9, jitter_s=0.5e-12 * np.arange(42), step_s=0.1e-12)
    line_s, phase_s = edge_scatter_s(time_s, clock_v, VDD_V, 2e-9, 38e-9, 1e-9)
    assert line_s < 0.1e-12
    assert phase_s == pytest.approx(0.5e-12 * 36 / np.sqrt(12), rel=0.05)


def test_edge_scatter_bad_input_fails():
    time_s, clock_v = square_clock(1e-9, 0.3e-9, 20e-9)
    with pytest.raises(ValueError):
        edge_scatter_s(time_s, clock_v, VDD_V, 2e-9, 3.5e-9, 1e-9)
    with pytest.raises(ValueError):
        edge_scatter_s(time_s, clock_v, VDD_V, 2e-9, 18e-9, 0.0)


def test_supply_sensitivity_known_answer_and_sign():
    # clock 0.10 UI later against the data after a 50 mV rise: +0.002 UI/mV
    assert supply_sensitivity_ui_per_mv(-0.02, 0.08, 0.05) == pytest.approx(0.002)
    # the same move on a droop is the opposite sign, and an earlier clock is negative
    assert supply_sensitivity_ui_per_mv(-0.02, 0.08, -0.05) == pytest.approx(-0.002)
    assert supply_sensitivity_ui_per_mv(0.08, -0.02, 0.05) == pytest.approx(-0.002)


def test_supply_sensitivity_wraps_across_the_ui():
    assert supply_sensitivity_ui_per_mv(0.48, -0.47, 0.025) == pytest.approx(0.05 / 25)


@pytest.mark.parametrize("before, after, step", [(0.0, 0.1, 0.0), (np.nan, 0.1, 0.05), (0.0, np.inf, 0.05)])
def test_supply_sensitivity_bad_input_fails(before, after, step):
    with pytest.raises(ValueError):
        supply_sensitivity_ui_per_mv(before, after, step)
