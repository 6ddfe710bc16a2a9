"""Statistical bathtub of the model lane: deterministic ISI and crosstalk, Gaussian jitter and noise."""

from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

from model import link


@dataclass(frozen=True)
class Bathtub:
    phase_ui: np.ndarray
    error_rate: np.ndarray
    margin_ui: float
    target: float
    jitter_rms_s: float
    noise_rms_v: float
    offset_v: float


def gaussian_kernel(sigma_s, step_s, reach=10.0):
    """Probability weights of a normal time shift on a grid of step_s, out to reach sigmas."""
    if sigma_s == 0:
        return np.ones(1)
    half = int(np.ceil(reach * sigma_s / step_s))
    shift = np.arange(-half, half + 1) * step_s
    weight = np.exp(-0.5 * (shift / sigma_s) ** 2)
    return weight / weight.sum()


def error_probability(la_output_v, symbols, offset_v, noise_rms_v):
    """Probability that noise turns each sample to the wrong side of the slicer threshold."""
    distance = symbols * (la_output_v + offset_v)
    if noise_rms_v == 0:
        return (distance <= 0).astype(float)
    return ndtr(-distance / noise_rms_v)


def widest_opening_ui(phase_ui, error_rate, target):
    """Width of the longest run of phases below the target, on a circular phase axis."""
    good = error_rate < target
    if not good.any():
        return 0.0
    if good.all():
        return 1.0
    start = int(np.argmin(good))
    rolled = np.roll(good, -start)
    longest = run = 0
    for value in rolled:
        run = run + 1 if value else 0
        longest = max(longest, run)
    return longest * (phase_ui[1] - phase_ui[0])


def crossing_delay_s(output_v, start, ui, near_s):
    """Mean zero-crossing time of the LA output, as a delay after the bit's own slot.

    It is the circular mean of the crossings after sample start, taken as the phase nearest
    near_s, so that each bit's UI runs from one mean crossing to the next.
    """
    tail = output_v[start:]
    index = np.flatnonzero(np.signbit(tail[:-1]) != np.signbit(tail[1:]))
    if index.size < 2:
        raise ValueError("the LA output does not cross zero, the pattern needs transitions")
    angle = 2 * np.pi * ((index + 0.5) * link.FINE_STEP_S / ui)
    phase_s = (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)) % 1.0 * ui
    return near_s + ((phase_s - near_s + ui / 2) % ui - ui / 2)


def bathtub(parameters, bits, neighbour_bits, half_rate=False, target=1e-12, offset_v=0.0,
            jitter_rms_s=None, noise_rms_v=None, settle_bits=None):
    """Error rate against sampling phase over one UI, for a periodic pattern and its neighbours.

    Each bit's LA output is taken on a 1 ps grid around its own UI. The noise turns it into a
    probability of error at every phase, and the jitter spreads that probability along time
    by a Gaussian convolution, which holds the tails down to 1e-12 and below.
    """
    jitter = parameters.jitter_rms_s if jitter_rms_s is None else jitter_rms_s
    noise = parameters.noise_rms_v if noise_rms_v is None else noise_rms_v
    if jitter < 0 or noise < 0:
        raise ValueError("jitter and noise must not be negative")
    if not 0 < target < 1:
        raise ValueError(f"target error rate {target} is outside (0, 1)")
    bits = np.asarray(bits)
    ui = link.ui_s(half_rate)
    per_ui = int(round(ui / link.FINE_STEP_S))
    repeats = 3
    pattern = np.tile(bits, repeats)
    neighbours = [np.tile(np.asarray(stream), repeats) for stream in neighbour_bits]
    time_s, current = link.la_input_waveform_a(parameters, pattern, neighbours, half_rate)
    output = link.la_output_v(parameters, current)

    # the last period, each bit seen from half a UI before its slot to half a UI after
    first = (repeats - 1) * bits.size
    kernel = gaussian_kernel(jitter, link.FINE_STEP_S)
    reach = kernel.size // 2
    window = np.arange(-per_ui - reach, 2 * per_ui + reach)
    rates = np.zeros(3 * per_ui)
    delay = int(round(crossing_delay_s(output, first * per_ui, ui, parameters.data_path_delay_s)
                      / link.FINE_STEP_S))
    for index in range(first, first + bits.size):
        samples = index * per_ui + delay + window
        samples = np.clip(samples, 0, output.size - 1)
        probability = error_probability(output[samples], 2.0 * pattern[index] - 1, offset_v, noise)
        rates += np.convolve(probability, kernel, mode="valid")
    rates /= bits.size

    # the middle UI of the window, from one mean crossing to the next
    phase_rate = np.maximum(rates[per_ui:2 * per_ui], 0.0)
    phase_ui = np.arange(per_ui) / per_ui
    return Bathtub(phase_ui=phase_ui, error_rate=phase_rate,
                   margin_ui=float(widest_opening_ui(phase_ui, phase_rate, target)), target=target,
                   jitter_rms_s=jitter, noise_rms_v=noise, offset_v=offset_v)


def open_distances_ui(tub, phase_ui):
    """Distances in UI from a phase to the bathtub's walls on either side, on its circular axis.

    A wall is the first phase whose error rate reaches the target. A phase whose own rate
    does gives (0, 0); a bathtub open over the whole UI gives half a UI each way.
    """
    count = tub.phase_ui.size
    if count < 2 or tub.error_rate.shape != tub.phase_ui.shape:
        raise ValueError("the bathtub needs two or more phases with a rate each")
    if not np.isfinite(phase_ui):
        raise ValueError(f"phase {phase_ui} is not finite")
    step = tub.phase_ui[1] - tub.phase_ui[0]
    start = int(round((phase_ui % 1.0) / step)) % count
    closed = tub.error_rate >= tub.target
    if closed[start]:
        return 0.0, 0.0
    if not closed.any():
        return 0.5, 0.5
    left = next(k for k in range(1, count + 1) if closed[(start - k) % count])
    right = next(k for k in range(1, count + 1) if closed[(start + k) % count])
    # the wall lies between the last open phase and the first closed one
    return (left - 0.5) * step, (right - 0.5) * step


def margin_at_instants_ui(tub, instants_ui, guard_ui):
    """Twice the least distance from any slicer's sampling phase to a bathtub wall, each distance
    shortened by guard_ui for errors of either sign, and never below 0.

    instants_ui are phases on the bathtub's axis, on which the eye's centre lies at 0.5 UI.
    """
    if guard_ui < 0:
        raise ValueError(f"guard {guard_ui} UI is negative")
    instants_ui = list(instants_ui)
    if not instants_ui:
        raise ValueError("no sampling phase given")
    least = min(min(open_distances_ui(tub, phase)) for phase in instants_ui)
    return max(0.0, 2 * (least - guard_ui))
