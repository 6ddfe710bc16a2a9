"""Delay-line timing: stage delays of a clock running through a chain, and pulse widths."""

import numpy as np


def _checked(time_s, values, name):
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_s.ndim != 1 or time_s.size < 2:
        raise ValueError("time_s must be a 1-D array of at least two points")
    if values.shape != time_s.shape:
        raise ValueError(f"{name} has {values.shape} points, time_s has {time_s.shape}")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name} or time_s contains NaN or infinite values")
    if np.any(np.diff(time_s) < 0):
        raise ValueError("time_s is not monotonic")
    return time_s, values


def crossings_s(time_s, values, level, rising):
    """Times at which values cross level upwards (rising) or downwards, by linear interpolation."""
    time_s, values = _checked(time_s, values, "values")
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    t0, t1 = time_s[index], time_s[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulse_widths_s(time_s, values, vdd_v, t_start_s, t_stop_s):
    """Widths of the high and of the low pulses that lie wholly inside the window, at vdd/2.

    A runt that crosses vdd/2 shows as a short pulse. A window with no whole pulse of either
    level raises.
    """
    rises = crossings_s(time_s, values, vdd_v / 2, True)
    falls = crossings_s(time_s, values, vdd_v / 2, False)
    rises = rises[(rises >= t_start_s) & (rises <= t_stop_s)]
    falls = falls[(falls >= t_start_s) & (falls <= t_stop_s)]
    edges = np.concatenate([rises, falls])
    levels = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(edges)
    edges, levels = edges[order], levels[order]
    widths = np.diff(edges)
    high = widths[levels[:-1]]
    low = widths[~levels[:-1]]
    if high.size == 0 or low.size == 0:
        raise ValueError("no whole high and low pulse in the window")
    return high, low


def _edge_after(edges, t):
    position = np.searchsorted(edges, t, side="right")
    return edges[position] if position < edges.size else np.inf


def chain_delays_s(time_s, nodes, inverting, vdd_v, windows):
    """Delay of a chain for an input rising and an input falling edge in each window.

    nodes are the waveforms from the chain's input to its output, and inverting[k] says whether
    the stage from nodes[k] to nodes[k + 1] inverts. In each window (t_start, t_stop) every stage
    is timed on edges that enter it inside the window and leave it before the window ends, and
    the chain's delay is the sum of the stage delays. The clock can then keep running while the
    code changes between windows, and every stage is timed after the change has settled. Returns
    two arrays (rising input, falling input) with one delay a window. A stage that sees no whole
    edge of either direction in a window raises.
    """
    if len(nodes) < 2 or len(inverting) != len(nodes) - 1:
        raise ValueError("need at least two nodes and one inverting flag a stage")
    level = vdd_v / 2
    edges = [(crossings_s(time_s, node, level, True), crossings_s(time_s, node, level, False))
             for node in nodes]
    rise = np.zeros(len(windows))
    fall = np.zeros(len(windows))
    for w, (t_start, t_stop) in enumerate(windows):
        for direction, result in ((True, rise), (False, fall)):
            entering = direction
            for stage, flips in enumerate(inverting):
                leaving = entering != flips
                into = edges[stage][0 if entering else 1]
                out_of = edges[stage + 1][0 if leaving else 1]
                into = into[(into >= t_start) & (into < t_stop)]
                delays = []
                for t_in in into:
                    t_out = _edge_after(out_of, t_in)
                    if t_out < t_stop:
                        delays.append(t_out - t_in)
                if not delays:
                    raise ValueError(f"stage {stage} has no whole {'rising' if entering else 'falling'} "
                                     f"edge in the window {t_start * 1e9:.3f} to {t_stop * 1e9:.3f} ns")
                result[w] += np.mean(delays)
                entering = leaving
    return rise, fall
