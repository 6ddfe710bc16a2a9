"""Receive current of the victim trace from the coupled S-matrix and the real line ends."""

import numpy as np
import skrf

# port order of chan_10mm with its pads
VICTIM_NEAR, VICTIM_FAR, NB1_NEAR, NB1_FAR, NB2_NEAR, NB2_FAR = range(6)
NEIGHBOUR_SOURCE_OHM = 10e3
NEIGHBOUR_FAR_OHM = 50.0


def end_admittance_s(frequency_hz, tx_capacitance_f, rin_ohm):
    """Admittance that each of the six ports sees to ground, shape (frequencies, 6)."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    rin_ohm = np.broadcast_to(np.asarray(rin_ohm, dtype=complex), frequency_hz.shape)
    omega = 2 * np.pi * frequency_hz
    admittance = np.zeros((frequency_hz.size, 6), dtype=complex)
    admittance[:, VICTIM_NEAR] = 1j * omega * tx_capacitance_f
    admittance[:, VICTIM_FAR] = 1 / rin_ohm
    admittance[:, NB1_NEAR] = 1 / NEIGHBOUR_SOURCE_OHM
    admittance[:, NB2_NEAR] = 1 / NEIGHBOUR_SOURCE_OHM
    admittance[:, NB1_FAR] = 1 / NEIGHBOUR_FAR_OHM
    admittance[:, NB2_FAR] = 1 / NEIGHBOUR_FAR_OHM
    return admittance


def receive_current_ratio(network: skrf.Network, tx_capacitance_f, rin_ohm):
    """Current into the RGC per ampere driven at each near end.

    Returns (victim, neighbour 1, neighbour 2), each complex over network.f. The drive is a
    current source into its near-end port, so we solve (Y + Y_ends) V = I port by port.
    """
    if network.nports != 6:
        raise ValueError(f"the channel network has {network.nports} ports, 6 expected")
    rin_ohm = np.broadcast_to(np.asarray(rin_ohm, dtype=complex), network.f.shape)
    if np.any(rin_ohm.real <= 0):
        raise ValueError("Rin must have a positive real part at every frequency")
    nodal = network.y + np.einsum("fi,ij->fij",
                                  end_admittance_s(network.f, tx_capacitance_f, rin_ohm),
                                  np.eye(6))
    ratios = []
    for port in (VICTIM_NEAR, NB1_NEAR, NB2_NEAR):
        drive = np.zeros((network.f.size, 6), dtype=complex)
        drive[:, port] = 1.0
        voltage = np.linalg.solve(nodal, drive[..., None])[..., 0]
        ratios.append(voltage[:, VICTIM_FAR] / rin_ohm)
    return tuple(ratios)


def step_response(frequency_hz, transfer, time_step_s, duration_s, taper_fraction=0.2):
    """Step response of a transfer function known on a linear grid k * df, k = 1..N.

    The DC value is the real part of the first point. A raised-cosine taper over the top
    taper_fraction of the band keeps the ringing of the band edge out of the edges.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    step_hz = frequency_hz[0]
    if frequency_hz.ndim != 1 or frequency_hz.size < 8 or transfer.shape != frequency_hz.shape:
        raise ValueError("frequency and transfer must be 1-D arrays of the same length, 8 points at least")
    if not np.allclose(frequency_hz, step_hz * np.arange(1, frequency_hz.size + 1), rtol=1e-6):
        raise ValueError("step_response needs a linear grid that starts at its step")
    if duration_s > 0.5 / step_hz:
        raise ValueError(f"{duration_s} s is longer than half the period 1/df of the grid")
    if not np.all(np.isfinite(transfer)):
        raise ValueError("transfer holds values that are not finite")

    samples = int(round(1 / (step_hz * time_step_s)))
    bins = samples // 2 + 1
    spectrum = np.zeros(bins, dtype=complex)
    spectrum[0] = transfer[0].real
    used = min(frequency_hz.size, bins - 1)
    taper = np.ones(used)
    edge = int(used * taper_fraction)
    if edge:
        taper[-edge:] = 0.5 * (1 + np.cos(np.pi * np.arange(1, edge + 1) / edge))
    spectrum[1:used + 1] = transfer[:used] * taper

    impulse = np.fft.irfft(spectrum, n=samples)
    keep = int(round(duration_s / time_step_s))
    time_s = np.arange(keep) * time_step_s
    return time_s, np.cumsum(impulse)[:keep]


def delay_at_half_s(time_s, step):
    """First time the step response reaches half its final value."""
    final = step[-1]
    above = np.flatnonzero(step * np.sign(final) >= 0.5 * abs(final))
    if final == 0 or above.size == 0 or above[0] == 0:
        raise ValueError("the step response never crosses half its final value")
    index = above[0]
    fraction = (0.5 * final - step[index - 1]) / (step[index] - step[index - 1])
    return float(time_s[index - 1] + fraction * (time_s[index] - time_s[index - 1]))
