"""Bit comparison of the received words against the sent pattern."""

from dataclasses import dataclass

import numpy as np

UNDECIDED_LOW = 0.3
UNDECIDED_HIGH = 0.7
SLICER_BITS_PER_WORD = 8


@dataclass(frozen=True)
class Alignment:
    phase_a: int
    phase_b: int
    training_errors: int = 0


def _time_axis(time_s):
    time_s = np.asarray(time_s, dtype=float)
    if time_s.ndim != 1 or time_s.size < 2:
        raise ValueError("time_s must be a 1-D array of at least two points")
    if not np.all(np.isfinite(time_s)):
        raise ValueError("time_s contains NaN or infinite values")
    if np.any(np.diff(time_s) < 0):
        raise ValueError("time_s is not monotonic")
    return time_s


def _waveform(values, time_s, name):
    values = np.asarray(values, dtype=float)
    if values.shape != time_s.shape:
        raise ValueError(f"{name} has {values.shape} points, time_s has {time_s.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return values


def _bits(values, name):
    values = np.asarray(values)
    if values.ndim != 1:
        raise ValueError(f"{name} must be a 1-D bit array")
    if not np.all((values == 0) | (values == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return values.astype(np.uint8)


def clock_edges_s(time_s, clock_v, vdd_v, edge="rising") -> np.ndarray:
    """Times of the clock's vdd/2 crossings on full swings of the given direction.

    A swing runs from below 0.3 vdd to above 0.7 vdd (or back), and its edge is the
    first vdd/2 crossing in it, so ringing about vdd/2 inside one swing gives one
    edge. A pulse that crosses vdd/2 without reaching the far level is a runt and
    raises.
    """
    if edge not in ("rising", "falling"):
        raise ValueError(f"edge must be 'rising' or 'falling', got {edge!r}")
    threshold_v = vdd_v / 2
    low = clock_v < UNDECIDED_LOW * vdd_v
    high = clock_v > UNDECIDED_HIGH * vdd_v
    decided = np.flatnonzero(low | high)
    if decided.size < 2:
        return np.empty(0)

    # runts between two samples of the same level
    level = high[decided]
    last_decided = np.maximum.accumulate(np.where(low | high, np.arange(clock_v.size), -1))
    middle = np.flatnonzero(~(low | high) & (last_decided >= 0) & (np.arange(clock_v.size) < decided[-1]))
    if middle.size:
        before = high[last_decided[middle]]
        after = high[decided[np.searchsorted(decided, middle)]]
        runt = (before == after) & ((clock_v[middle] >= threshold_v) != before)
        if np.any(runt):
            runt_s = time_s[middle[np.argmax(runt)]]
            raise ValueError(f"runt clock pulse at t = {runt_s * 1e9:.4f} ns")

    # first threshold crossing of each full swing
    swings = np.flatnonzero(level[1:] != level[:-1])
    swings = swings[level[swings + 1] == (edge == "rising")]
    edges_s = []
    for swing in swings:
        start, stop = decided[swing], decided[swing + 1]
        above = clock_v[start:stop + 1] >= threshold_v
        step = start + np.flatnonzero(above[:-1] != above[1:])[0]
        t0, t1 = time_s[step], time_s[step + 1]
        v0, v1 = clock_v[step], clock_v[step + 1]
        edges_s.append(t0 + (threshold_v - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges_s)


def sample_logic(time_s, clock_v, signals_v, vdd_v, edge="rising", delay_s=0.0) -> np.ndarray:
    """Logic levels of signals_v at every clock edge (vdd/2 crossing) plus delay_s.

    Returns an array [n_edges, n_signals] of 0 and 1. Edges whose sample time falls
    past the end of the record are left out.
    """
    time_s = _time_axis(time_s)
    clock_v = _waveform(clock_v, time_s, "clock_v")
    if isinstance(signals_v, np.ndarray) and signals_v.ndim == 1:
        raise ValueError("signals_v must be a list of arrays, not one array")
    signals_v = [_waveform(s, time_s, f"signals_v[{k}]") for k, s in enumerate(signals_v)]
    if not signals_v:
        raise ValueError("signals_v is empty")
    if not vdd_v > 0:
        raise ValueError(f"vdd_v must be positive, got {vdd_v}")

    edges_s = clock_edges_s(time_s, clock_v, vdd_v, edge)
    sample_s = edges_s + delay_s
    sample_s = sample_s[(sample_s >= time_s[0]) & (sample_s <= time_s[-1])]
    if sample_s.size == 0:
        raise ValueError(f"no {edge} clock edges to sample on")

    levels_v = np.column_stack([np.interp(sample_s, time_s, s) for s in signals_v])

    undecided = (levels_v > UNDECIDED_LOW * vdd_v) & (levels_v < UNDECIDED_HIGH * vdd_v)
    if np.any(undecided):
        edge_index, signal_index = np.argwhere(undecided)[0]
        raise ValueError(
            f"signal {signal_index} is undecided ({levels_v[edge_index, signal_index]:.3f} V) "
            f"at t = {sample_s[edge_index] * 1e9:.4f} ns; {np.count_nonzero(undecided)} samples in all"
        )
    return (levels_v >= vdd_v / 2).astype(np.uint8)


def slicer_streams(words) -> tuple[np.ndarray, np.ndarray]:
    """Split 16-bit words (d0..d15 as columns) into slicer A and slicer B bits in time order."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != 2 * SLICER_BITS_PER_WORD:
        raise ValueError(f"words must have shape (n_words, 16), got {words.shape}")
    if not np.all((words == 0) | (words == 1)):
        raise ValueError("words hold values other than 0 and 1")

    a_bits = words[:, :SLICER_BITS_PER_WORD].reshape(-1).astype(np.uint8)
    b_bits = words[:, SLICER_BITS_PER_WORD:].reshape(-1).astype(np.uint8)
    return a_bits, b_bits


def expected_stream(pattern, phase, n_bits) -> np.ndarray:
    """Bits pattern[(phase + 2k) mod P] that one half-rate slicer should take."""
    return pattern[(phase + 2 * np.arange(n_bits)) % len(pattern)]


def find_alignment(a_bits, b_bits, pattern, train_bits=32) -> Alignment:
    """Pattern phases of slicers A and B with the fewest mismatches over the training bits."""
    a_bits = _bits(a_bits, "a_bits")
    b_bits = _bits(b_bits, "b_bits")
    pattern = _bits(pattern, "pattern")
    period = len(pattern)
    if period == 0:
        raise ValueError("pattern is empty")
    if not isinstance(train_bits, (int, np.integer)) or train_bits < 1:
        raise ValueError(f"train_bits must be at least 1, got {train_bits}")
    if len(a_bits) < train_bits or len(b_bits) < train_bits:
        raise ValueError(
            f"streams of {len(a_bits)} and {len(b_bits)} bits are shorter than {train_bits} training bits"
        )

    # mismatches of each stream at every phase
    phases = np.arange(period)
    index = (phases[:, None] + 2 * np.arange(train_bits)[None, :]) % period
    mismatches_a = np.count_nonzero(pattern[index] != a_bits[:train_bits], axis=1)
    mismatches_b = np.count_nonzero(pattern[index] != b_bits[:train_bits], axis=1)

    # slicer B takes the bit just after or just before slicer A
    candidates = []
    for step in (1, -1):
        phase_b = (phases + step) % period
        total = mismatches_a + mismatches_b[phase_b]
        best = int(np.argmin(total))
        candidates.append((int(total[best]), best, int(phase_b[best])))
    errors, phase_a, phase_b = min(candidates)

    if errors > 2 * train_bits / 4:
        raise ValueError(
            f"no lock: best alignment leaves {errors} of {2 * train_bits} training bits wrong"
        )
    return Alignment(phase_a=phase_a, phase_b=phase_b, training_errors=errors)


def count_errors(a_bits, b_bits, pattern, alignment) -> tuple[int, int]:
    """Bit errors and bits compared over both whole streams with a held alignment."""
    a_bits = _bits(a_bits, "a_bits")
    b_bits = _bits(b_bits, "b_bits")
    pattern = _bits(pattern, "pattern")
    if len(pattern) == 0:
        raise ValueError("pattern is empty")
    if len(a_bits) + len(b_bits) == 0:
        raise ValueError("no bits to compare")
    for phase in (alignment.phase_a, alignment.phase_b):
        if not 0 <= phase < len(pattern):
            raise ValueError(f"alignment phase {phase} lies outside the pattern of {len(pattern)} bits")

    errors_a = np.count_nonzero(a_bits != expected_stream(pattern, alignment.phase_a, len(a_bits)))
    errors_b = np.count_nonzero(b_bits != expected_stream(pattern, alignment.phase_b, len(b_bits)))
    return int(errors_a + errors_b), len(a_bits) + len(b_bits)
