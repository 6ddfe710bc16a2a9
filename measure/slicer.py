"""Bits at the two slicer outputs, taken half a clock after each slicer decides."""

import numpy as np

from measure import compare


def slicer_bits(time_s, clock_v, a_v, b_v, vdd_v, t_start_s) -> tuple[np.ndarray, np.ndarray]:
    """Slicer A's output at each falling edge of clk and slicer B's at the rising edge after it.

    Slicer A decides on the rising edge of clk and slicer B on the falling edge, so B's k-th bit
    is the one sent just after A's. rx_deser's input latches close a whole clock after each
    decision, so this read, half a clock after it, is the stricter one.
    Both streams start at the first falling edge at or after t_start_s and have equal length.
    """
    time_s = compare._time_axis(time_s)
    clock_v = compare._waveform(clock_v, time_s, "clock_v")
    a_v = compare._waveform(a_v, time_s, "a_v")
    b_v = compare._waveform(b_v, time_s, "b_v")
    if not vdd_v > 0:
        raise ValueError(f"vdd_v must be positive, got {vdd_v}")

    falling_s = compare.clock_edges_s(time_s, clock_v, vdd_v, edge="falling")
    rising_s = compare.clock_edges_s(time_s, clock_v, vdd_v, edge="rising")
    falling_s = falling_s[falling_s >= t_start_s]
    if falling_s.size == 0:
        raise ValueError(f"no falling clock edge after {t_start_s * 1e9:.3f} ns")
    rising_s = rising_s[rising_s > falling_s[0]]
    count = min(falling_s.size, rising_s.size)
    if count == 0:
        raise ValueError(f"no rising clock edge after {falling_s[0] * 1e9:.3f} ns")

    # each B capture must fall between two A captures
    falling_s, rising_s = falling_s[:count], rising_s[:count]
    following_s = np.append(falling_s[1:], np.inf)
    if np.any(rising_s >= following_s):
        bad = int(np.argmax(rising_s >= following_s))
        raise ValueError(f"two falling clock edges without a rising edge between them near "
                         f"{falling_s[bad] * 1e9:.3f} ns")

    return _levels(time_s, a_v, falling_s, vdd_v, "a_v"), _levels(time_s, b_v, rising_s, vdd_v, "b_v")


def _levels(time_s, signal_v, sample_s, vdd_v, name):
    level_v = np.interp(sample_s, time_s, signal_v)
    undecided = (level_v > compare.UNDECIDED_LOW * vdd_v) & (level_v < compare.UNDECIDED_HIGH * vdd_v)
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise ValueError(f"{name} is undecided ({level_v[first]:.3f} V) at t = {sample_s[first] * 1e9:.4f} ns; "
                         f"{np.count_nonzero(undecided)} samples in all")
    return (level_v >= vdd_v / 2).astype(np.uint8)


def clock_settling_s(time_s, clock_v, vdd_v, period_s, tolerance_s, window=8, noise_sigmas=3.0) -> float:
    """Time of the first rising edge from which the mean phase of every run of `window`
    edges stays within a band of where the last quarter of the record puts it.

    Phases are edge times modulo period_s, and the final phase is their circular mean over
    the last quarter. The band is tolerance_s, or noise_sigmas standard errors of a window's
    mean where the edges of the last quarter scatter from one to the next more than that
    allows, because no mean can be placed closer than its own noise. The running mean keeps
    jitter from posing as a slow drift. Raises when the last quarter holds fewer than
    2 * window edges or when the last run of edges is itself off.
    """
    if not period_s > 0 or not tolerance_s > 0:
        raise ValueError(f"period_s and tolerance_s must be positive, got {period_s} and {tolerance_s}")
    if isinstance(window, bool) or not isinstance(window, int) or window < 1:
        raise ValueError(f"window must be a positive integer, got {window!r}")
    time_s = compare._time_axis(time_s)
    clock_v = compare._waveform(clock_v, time_s, "clock_v")
    edges_s = compare.clock_edges_s(time_s, clock_v, vdd_v, edge="rising")
    final = edges_s[edges_s >= time_s[0] + 0.75 * (time_s[-1] - time_s[0])]
    if final.size < 2 * window:
        raise ValueError(f"{final.size} rising edges in the last quarter of the record, need {2 * window}")

    angles = 2 * np.pi * final / period_s
    phase_s = (np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi)) % 1.0 * period_s
    error_s = (edges_s - phase_s + period_s / 2) % period_s - period_s / 2
    # edge-to-edge differences leave out a slow drift, so a clock still moving is not taken for noise
    scatter_s = np.std(np.diff(error_s[edges_s >= final[0]])) / np.sqrt(2)
    band_s = max(tolerance_s, noise_sigmas * scatter_s / np.sqrt(window))
    running_s = np.convolve(error_s, np.ones(window) / window, mode="valid")
    outside = np.flatnonzero(np.abs(running_s) > band_s)
    if outside.size == 0:
        return float(edges_s[0])
    if outside[-1] == running_s.size - 1:
        raise ValueError(f"the last {window} clock edges sit {running_s[-1] * 1e12:.1f} ps from the settled phase")
    return float(edges_s[outside[-1] + 1])


def stream_errors(received, sent) -> tuple[int, int]:
    """Fewest mismatches of `received` against any run of `sent` of its length, and where that run starts.

    A tie goes to the earliest start.
    """
    received = compare._bits(received, "received")
    sent = compare._bits(sent, "sent")
    if received.size == 0:
        raise ValueError("received holds no bits")
    if received.size > sent.size:
        raise ValueError(f"received holds {received.size} bits, more than the {sent.size} sent")
    starts = np.arange(sent.size - received.size + 1)
    windows = sent[starts[:, None] + np.arange(received.size)[None, :]]
    mismatches = np.count_nonzero(windows != received[None, :], axis=1)
    best = int(np.argmin(mismatches))
    return int(mismatches[best]), best
