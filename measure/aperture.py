"""Where a clocked comparator samples: its decision, the flip point of a data step, the aperture.

Times are in seconds. A trial is one data step against one clock edge; its delay is the data's
crossing of the slicer threshold minus the clock's mid-supply crossing, positive when the data
crosses after the clock.
"""

from dataclasses import dataclass

import numpy as np

from measure import delay

# A decision is read from a rail-to-rail output and counts only within 10 % of a rail.
DECIDED_FRACTION = 0.1


@dataclass
class Flip:
    """Last bracket of a bisection: the decision differs between delays early_s and late_s."""
    early_s: float
    late_s: float
    early_result: object
    late_result: object

    @property
    def delay_s(self):
        return (self.early_s + self.late_s) / 2

    @property
    def width_s(self):
        return self.late_s - self.early_s


def _waveform(time_s, signal_v, name):
    """The delay line's checks of a waveform, and a strictly increasing time axis, since a
    crossing is interpolated between neighbouring points."""
    time_s, signal_v = delay._checked(time_s, signal_v, name)
    if np.any(np.diff(time_s) <= 0):
        raise ValueError("time axis is not increasing")
    return time_s, signal_v


def crossing_s(time_s, signal_v, level_v, edge, start_s, stop_s, name="signal"):
    """First crossing of level_v in the given direction ("rising" or "falling") within [start_s, stop_s]."""
    if edge not in ("rising", "falling"):
        raise ValueError(f"edge must be 'rising' or 'falling', got {edge!r}")
    time_s, signal_v = _waveform(time_s, signal_v, name)
    inside = np.flatnonzero((time_s >= start_s) & (time_s <= stop_s))
    if inside.size < 2:
        raise ValueError(f"{name}: fewer than two points between {start_s * 1e9:.4f} and {stop_s * 1e9:.4f} ns")
    v = signal_v[inside] - level_v
    if edge == "falling":
        v = -v
    found = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    if found.size == 0:
        raise ValueError(f"{name}: no {edge} crossing of {level_v:.4g} V between "
                         f"{start_s * 1e9:.4f} and {stop_s * 1e9:.4f} ns")
    k = inside[found[0]]
    v0, v1 = signal_v[k] - level_v, signal_v[k + 1] - level_v
    return float(time_s[k] + (time_s[k + 1] - time_s[k]) * v0 / (v0 - v1))


def mid_supply_crossing_s(time_s, clock_v, vdd_v, start_s, stop_s):
    """The clock's first rising crossing of vdd/2 within [start_s, stop_s]."""
    if not vdd_v > 0:
        raise ValueError(f"vdd must be positive, got {vdd_v}")
    return crossing_s(time_s, clock_v, vdd_v / 2, "rising", start_s, stop_s, name="clock")


def decision(time_s, output_v, vdd_v, at_s):
    """The output's logic level at at_s; an output more than 10 % of vdd from both rails raises."""
    time_s, output_v = _waveform(time_s, output_v, "output")
    if not time_s[0] <= at_s <= time_s[-1]:
        raise ValueError(f"decision read at {at_s * 1e9:.4f} ns, outside the run "
                         f"({time_s[0] * 1e9:.4f} to {time_s[-1] * 1e9:.4f} ns)")
    level_v = float(np.interp(at_s, time_s, output_v))
    if level_v > (1 - DECIDED_FRACTION) * vdd_v:
        return True
    if level_v < DECIDED_FRACTION * vdd_v:
        return False
    raise ValueError(f"output undecided ({level_v:.3f} V) at {at_s * 1e9:.4f} ns")


def bisect_flips(decide, brackets, steps):
    """Flip point of each trial by bisection, every trial advanced together.

    brackets maps a trial's name to (early, late) delays. decide takes {name: delay} and
    returns {name: (decision, result)}, where result is kept for the final bracket. The ends
    are tried first and must decide differently; then each of `steps` runs halves every
    bracket. Returns {name: Flip}.
    """
    if steps < 1:
        raise ValueError(f"steps must be at least 1, got {steps}")
    names = list(brackets)
    for name, (early, late) in brackets.items():
        if not late > early:
            raise ValueError(f"{name}: bracket ({early}, {late}) is not increasing")
    at_early = _decide(decide, {name: brackets[name][0] for name in names})
    at_late = _decide(decide, {name: brackets[name][1] for name in names})
    state = {}
    for name in names:
        if at_early[name][0] == at_late[name][0]:
            raise ValueError(f"{name}: the decision is {at_early[name][0]} at both ends of the bracket, "
                             f"so no flip lies inside it")
        state[name] = [brackets[name][0], at_early[name], brackets[name][1], at_late[name]]
    for _ in range(steps):
        middle = {name: (state[name][0] + state[name][2]) / 2 for name in names}
        found = _decide(decide, middle)
        for name in names:
            if found[name][0] == state[name][1][0]:
                state[name][0], state[name][1] = middle[name], found[name]
            else:
                state[name][2], state[name][3] = middle[name], found[name]
    return {name: Flip(state[name][0], state[name][2], state[name][1][1], state[name][3][1]) for name in names}


def _decide(decide, delays):
    found = decide(delays)
    missing = set(delays) - set(found)
    if missing:
        raise ValueError("no decision for " + ", ".join(sorted(missing)))
    for name in delays:
        if not isinstance(found[name][0], (bool, np.bool_)):
            raise ValueError(f"{name}: decision {found[name][0]!r} is not a bool")
    return found


def sampling_instant_s(rising_s, falling_s):
    """Effective sampling instant: the mean of the rising and falling steps' flip delays."""
    return (rising_s + falling_s) / 2


def aperture_s(early_s, late_s):
    """Impulse-sensitivity window: the flip delay of a step that starts just short of the threshold
    (late_s) minus that of a step that ends just past it (early_s). A negative window means the two
    were swapped or the comparator is not causal, and raises."""
    window = late_s - early_s
    if window < 0:
        raise ValueError(f"aperture negative ({window * 1e12:.2f} ps): the late flip comes before the early one")
    return window
