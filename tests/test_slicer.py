import numpy as np
import pytest

from measure.prbs import prbs7
from measure.slicer import clock_settling_s, slicer_bits, stream_errors

VDD_V = 1.8
PERIOD_S = 1e-9
EDGE_S = 40e-12


def logic_waveform(time_s, levels, start_s, step_s):
    """Logic signal taking levels[k] from start_s + k * step_s, with linear edges."""
    corners_s, corners_v = [time_s[0]], [levels[0] * VDD_V]
    for k in range(1, len(levels)):
        edge_s = start_s + k * step_s
        corners_s += [edge_s - EDGE_S / 2, edge_s + EDGE_S / 2]
        corners_v += [levels[k - 1] * VDD_V, levels[k] * VDD_V]
    corners_s.append(time_s[-1])
    corners_v.append(levels[-1] * VDD_V)
    return np.interp(time_s, corners_s, corners_v)


@pytest.fixture
def lane():
    # clk rises at 0, 1, 2 ... ns and falls half a period later. Each slicer output changes
    # 150 ps after its own deciding edge: A after a rising edge, B after a falling edge.
    time_s = np.arange(0, 8.2e-9, 1e-12)
    clock = logic_waveform(time_s, [0, 1] * 9, -0.5e-9, PERIOD_S / 2)
    a_levels = [0, 1, 1, 0, 1, 0, 0, 1, 1]
    b_levels = [1, 0, 0, 0, 1, 1, 0, 1, 0]
    a = logic_waveform(time_s, a_levels, -1e-9 + 150e-12, PERIOD_S)
    b = logic_waveform(time_s, b_levels, -0.5e-9 + 150e-12, PERIOD_S)
    return time_s, clock, a, b, a_levels, b_levels


def test_each_slicer_is_taken_on_its_own_capture_edge(lane):
    time_s, clock, a, b, a_levels, b_levels = lane
    a_bits, b_bits = slicer_bits(time_s, clock, a, b, VDD_V, 0.0)
    # A's decision at k ns is held until k + 1.15 ns and captured at k + 0.5 ns,
    # B's decision at k + 0.5 ns is captured at k + 1 ns
    assert a_bits.tolist() == a_levels[1:]
    assert b_bits.tolist() == b_levels[1:]


def test_start_time_drops_early_bits(lane):
    time_s, clock, a, b, a_levels, b_levels = lane
    a_bits, b_bits = slicer_bits(time_s, clock, a, b, VDD_V, 2.2e-9)
    assert a_bits.tolist() == a_levels[3:]
    assert b_bits.tolist() == b_levels[3:]


def test_swapped_slicers_give_other_bits(lane):
    time_s, clock, a, b, a_levels, b_levels = lane
    a_bits, b_bits = slicer_bits(time_s, clock, b, a, VDD_V, 0.0)
    assert a_bits.tolist() != a_levels[1:]
    assert b_bits.tolist() != b_levels[1:]


def test_undecided_output_raises(lane):
    time_s, clock, a, b, *_ = lane
    a = np.where((time_s > 2.4e-9) & (time_s < 2.6e-9), VDD_V / 2, a)
    with pytest.raises(ValueError, match="a_v is undecided"):
        slicer_bits(time_s, clock, a, b, VDD_V, 0.0)


def test_garbled_inputs_raise(lane):
    time_s, clock, a, b, *_ = lane
    with pytest.raises(ValueError):
        slicer_bits(time_s, clock, a[:-1], b, VDD_V, 0.0)
    with pytest.raises(ValueError, match="NaN"):
        slicer_bits(time_s, clock, np.where(time_s > 3e-9, np.nan, a), b, VDD_V, 0.0)
    with pytest.raises(ValueError, match="no falling clock edge"):
        slicer_bits(time_s, clock, a, b, VDD_V, 9e-9)
    with pytest.raises(ValueError, match="no falling clock edge"):
        slicer_bits(time_s, np.zeros_like(time_s), a, b, VDD_V, 0.0)


def settling_clock(time_s, tau_s, step_s, jitter_s=0.0):
    """1 GHz clock whose edges start step_s late and relax towards 0.25 ns with tau_s, each
    rising edge jitter_s early or late in turn, or moved by jitter_s[k] when it is an array."""
    levels, edges = [0], [time_s[0]]
    for k in range(int(time_s[-1] / PERIOD_S)):
        wander_s = jitter_s[k] if np.ndim(jitter_s) else jitter_s * (-1) ** k
        late_s = step_s * np.exp(-k * PERIOD_S / tau_s) + wander_s
        edges += [k * PERIOD_S + 0.25e-9 + late_s - EDGE_S / 2, k * PERIOD_S + 0.75e-9 - EDGE_S / 2]
        levels += [1, 0]
    corners_s, corners_v = [time_s[0]], [0.0]
    for edge_s, level, before in zip(edges[1:], levels[1:], levels[:-1]):
        corners_s += [edge_s, edge_s + EDGE_S]
        corners_v += [before * VDD_V, level * VDD_V]
    corners_s.append(time_s[-1])
    corners_v.append(levels[-1] * VDD_V)
    return np.interp(time_s, corners_s, corners_v)


def test_settling_time_of_an_exponential_phase():
    time_s = np.arange(0, 80e-9, 1e-12)
    clock = settling_clock(time_s, 5e-9, 100e-12)
    # The mean lateness of edges k to k + 7 is 100 ps * exp(-k / 5) * (1 - exp(-8 / 5)) /
    # (8 * (1 - exp(-1 / 5))) = 55.04 ps * exp(-k / 5). It falls below 2 ps from k = 17 and
    # below 20 ps from k = 6, so those edges, each still a little late, are returned.
    assert clock_settling_s(time_s, clock, VDD_V, PERIOD_S, 2e-12) == pytest.approx(17.25e-9 + 3.34e-12, abs=0.1e-12)
    assert clock_settling_s(time_s, clock, VDD_V, PERIOD_S, 20e-12) == pytest.approx(6.25e-9 + 30.12e-12, abs=0.1e-12)


def test_jitter_is_averaged_out():
    time_s = np.arange(0, 80e-9, 1e-12)
    clock = settling_clock(time_s, 5e-9, 100e-12, jitter_s=3e-12)
    # +-3 ps in turn cancels in a window mean of 8 edges
    assert clock_settling_s(time_s, clock, VDD_V, PERIOD_S, 2.5e-12, noise_sigmas=0.0) == \
        pytest.approx(16.25e-9, abs=0.02e-9)
    with pytest.raises(ValueError, match="last 1 clock edges"):
        clock_settling_s(time_s, clock, VDD_V, PERIOD_S, 2.5e-12, window=1, noise_sigmas=0.0)


def test_noisy_edges_widen_the_band():
    time_s = np.arange(0, 140e-9, 1e-12)
    noise_s = np.random.default_rng(7).normal(0.0, 12e-12, 140)
    clock = settling_clock(time_s, 5e-9, 100e-12, jitter_s=noise_s)
    # 12 ps rms puts the band near 3 * 12 / 4 = 9 ps, which the 55 ps * exp(-k / 5) decay of
    # the window mean meets near k = 9, against k = 17 for a 2 ps band on a clean clock
    settled_s = clock_settling_s(time_s, clock, VDD_V, PERIOD_S, 2e-12, window=16)
    assert 5e-9 < settled_s < 16e-9
    assert clock_settling_s(time_s, clock, VDD_V, PERIOD_S, 2e-12, window=16, noise_sigmas=0.0) > 60e-9


def test_settling_raises_on_a_clock_still_moving():
    time_s = np.arange(0, 80e-9, 1e-12)
    clock = settling_clock(time_s, 200e-9, 100e-12)
    with pytest.raises(ValueError, match="last 8 clock edges"):
        clock_settling_s(time_s, clock, VDD_V, PERIOD_S, 1e-12)


def test_settling_raises_on_a_short_record():
    time_s = np.arange(0, 40e-9, 1e-12)
    clock = settling_clock(time_s, 5e-9, 100e-12)
    with pytest.raises(ValueError, match="need 16"):
        clock_settling_s(time_s, clock, VDD_V, PERIOD_S, 2e-12)
    with pytest.raises(ValueError, match="window"):
        clock_settling_s(time_s, clock, VDD_V, PERIOD_S, 2e-12, window=0)


def test_stream_errors_finds_the_run_and_counts_flips():
    sent = prbs7(127)
    assert stream_errors(sent[30:70], sent) == (0, 30)
    received = sent[50:90].copy()
    received[[1, 17]] ^= 1
    assert stream_errors(received, sent) == (2, 50)


def test_stream_errors_takes_the_better_of_two_starts_in_either_order():
    sent = np.array([1, 1, 1, 1, 0, 0, 0, 0])
    assert stream_errors(np.array([1, 1, 0, 0]), sent) == (0, 2)
    assert stream_errors(np.array([0, 0, 1, 1]), sent[::-1]) == (0, 2)


def test_stream_errors_rejects_bad_streams():
    with pytest.raises(ValueError, match="no bits"):
        stream_errors(np.array([], dtype=int), np.array([0, 1]))
    with pytest.raises(ValueError, match="more than"):
        stream_errors(np.array([0, 1, 1]), np.array([0, 1]))
    with pytest.raises(ValueError, match="other than 0 and 1"):
        stream_errors(np.array([0, 2]), np.array([0, 1, 1]))
