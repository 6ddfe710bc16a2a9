import numpy as np
import pytest

from measure.compare import (
    Alignment,
    count_errors,
    find_alignment,
    sample_logic,
    slicer_streams,
)
from measure.prbs import prbs7

VDD_V = 1.8
PERIOD_S = 1e-9
EDGE_S = 40e-12
PATTERN = prbs7(127)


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
def clock_and_data():
    # Clock rises at 0.5, 1.5, 2.5 ... ns and falls at 1.0, 2.0 ... ns.
    # Data changes at 0.25 + 0.5 k ns, so each level sits across one clock edge.
    time_s = np.arange(0, 6e-9, 1e-12)
    clock = logic_waveform(time_s, [0, 1] * 6, 0.0, PERIOD_S / 2)
    data_levels = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1]
    data = logic_waveform(time_s, data_levels, -0.25e-9, PERIOD_S / 2)
    return time_s, clock, data, data_levels


# sampling

def test_rising_and_falling_edges_pick_known_bits(clock_and_data):
    time_s, clock, data, levels = clock_and_data
    inverted = VDD_V - data

    rising = sample_logic(time_s, clock, [data, inverted], VDD_V, edge="rising")
    assert rising[:, 0].tolist() == levels[1::2]
    assert rising[:, 1].tolist() == [1 - b for b in levels[1::2]]

    falling = sample_logic(time_s, clock, [data], VDD_V, edge="falling")
    assert falling[:, 0].tolist() == levels[2::2][:5]


def test_delay_moves_sample_to_next_bit(clock_and_data):
    time_s, clock, data, levels = clock_and_data
    late = sample_logic(time_s, clock, [data], VDD_V, delay_s=0.5e-9)
    assert late[:, 0].tolist() == levels[2::2][: late.shape[0]]


def test_undecided_level_fails(clock_and_data):
    time_s, clock, data, _ = clock_and_data
    with pytest.raises(ValueError, match="undecided"):
        sample_logic(time_s, clock, [data], VDD_V, delay_s=0.25e-9)

    # the same fault in the last sample only
    half = data.copy()
    half[time_s > 5.3e-9] = VDD_V / 2
    with pytest.raises(ValueError, match="undecided"):
        sample_logic(time_s, clock, [data, half], VDD_V)


def test_missing_edges_and_bad_input_fail(clock_and_data):
    time_s, clock, data, _ = clock_and_data
    with pytest.raises(ValueError, match="no rising"):
        sample_logic(time_s, np.zeros_like(time_s), [data], VDD_V)
    with pytest.raises(ValueError):
        sample_logic(time_s, clock, [data], VDD_V, edge="both")
    with pytest.raises(ValueError):
        sample_logic(time_s, clock, [data[:-1]], VDD_V)
    with pytest.raises(ValueError):
        sample_logic(time_s[::-1], clock, [data], VDD_V)


def test_ringing_about_threshold_gives_one_edge(clock_and_data):
    time_s, clock, data, levels = clock_and_data
    ringing = clock.copy()
    # a dip back to 0.4 vdd 5 ps after each rising edge, before the clock reaches 0.7 vdd
    for edge_s in np.arange(0.5e-9, 6e-9, 1e-9):
        dip = np.abs(time_s - (edge_s + 5e-12)) < 1.5e-12
        ringing[dip] = 0.4 * VDD_V
    rising = sample_logic(time_s, ringing, [data], VDD_V)
    assert rising[:, 0].tolist() == levels[1::2]


@pytest.mark.parametrize("runt_s", [1.25e-9, 5.25e-9])
def test_runt_clock_pulse_fails(clock_and_data, runt_s):
    time_s, clock, data, _ = clock_and_data
    runt = clock.copy()
    runt[np.abs(time_s - runt_s) < 10e-12] = 0.6 * VDD_V
    with pytest.raises(ValueError, match="runt"):
        sample_logic(time_s, runt, [data], VDD_V, edge="falling")


# words to slicer streams

def test_slicer_streams_split_each_word():
    words = np.zeros((2, 16), dtype=np.uint8)
    words[0, 0] = 1
    words[0, 9] = 1
    words[1, 7] = 1
    words[1, 15] = 1
    a_bits, b_bits = slicer_streams(words)
    assert a_bits.tolist() == [1, 0, 0, 0, 0, 0, 0, 0] + [0, 0, 0, 0, 0, 0, 0, 1]
    assert b_bits.tolist() == [0, 1, 0, 0, 0, 0, 0, 0] + [0, 0, 0, 0, 0, 0, 0, 1]

    with pytest.raises(ValueError):
        slicer_streams(np.zeros((2, 8)))
    with pytest.raises(ValueError):
        slicer_streams(np.full((2, 16), 2))


# alignment and errors

def received_streams(phase_a, step_b, n_bits):
    index = phase_a + 2 * np.arange(n_bits)
    return PATTERN[index % 127], PATTERN[(index + step_b) % 127]


@pytest.mark.parametrize("phase_a, step_b", [(0, 1), (0, -1), (40, 1), (126, -1), (77, 1)])
def test_alignment_found_for_both_slicer_orders(phase_a, step_b):
    a_bits, b_bits = received_streams(phase_a, step_b, 200)
    alignment = find_alignment(a_bits, b_bits, PATTERN)
    assert (alignment.phase_a, alignment.phase_b) == (phase_a, (phase_a + step_b) % 127)
    assert count_errors(a_bits, b_bits, PATTERN, alignment) == (0, 400)


def test_errors_counted_in_both_streams_after_training():
    a_bits, b_bits = received_streams(10, 1, 200)
    a_bits, b_bits = a_bits.copy(), b_bits.copy()
    a_bits[150] ^= 1
    b_bits[199] ^= 1
    b_bits[3] ^= 1
    alignment = find_alignment(a_bits, b_bits, PATTERN)
    assert (alignment.phase_a, alignment.phase_b) == (10, 11)
    assert count_errors(a_bits, b_bits, PATTERN, alignment) == (3, 400)

    # a wrong held alignment counts about half the bits
    shifted = Alignment(phase_a=11, phase_b=12)
    errors, bits = count_errors(a_bits, b_bits, PATTERN, shifted)
    assert 0.3 * bits < errors < 0.7 * bits


def test_no_lock_and_short_input_fail():
    rng = np.random.default_rng(3)
    noise_a = rng.integers(0, 2, 64).astype(np.uint8)
    noise_b = rng.integers(0, 2, 64).astype(np.uint8)
    with pytest.raises(ValueError, match="no lock"):
        find_alignment(noise_a, noise_b, PATTERN)

    a_bits, b_bits = received_streams(0, 1, 20)
    with pytest.raises(ValueError, match="shorter"):
        find_alignment(a_bits, b_bits, PATTERN)
    with pytest.raises(ValueError, match="empty"):
        find_alignment(*received_streams(0, 1, 40), [])
