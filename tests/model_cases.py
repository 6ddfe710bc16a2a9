"""Link parameters with known answers, shared by the model tests."""

import numpy as np
import skrf

from model import link

DELAY_S = 300e-12
STEP_S = 5e-12


def ideal_step(delay_s=DELAY_S, length=1600):
    time_s = np.arange(length) * STEP_S
    return (time_s >= delay_s).astype(float).tolist()


def ideal_parameters(**changes):
    """A lossless lane: the step arrives whole after DELAY_S, no crosstalk, 1 ps clock steps."""
    current_a = np.linspace(-600e-6, 600e-6, 241)
    values = dict(
        corner="ideal", run="test case",
        tx_current_a=0.5e-3, tx_ramp_s=50e-12, tx_capacitance_f=0.0,
        response_step_s=STEP_S, victim_step=ideal_step(),
        neighbour_steps=[[0.0] * 1600, [0.0] * 1600],
        la_input_a=current_a.tolist(), la_output_v=(0.5 * np.tanh(current_a / 40e-6)).tolist(),
        rin_ohm_1ghz=50.0, trim_step_v=2.5e-3, slicer_offset_v=0.0,
        delay_codes=[0, 1, 2, 4, 8, 248, 255],
        delay_s=[2e-9 + code * 10e-12 for code in (0, 1, 2, 4, 8, 248, 255)],
        delay_source="test", clock_path_delay_full_s=2e-9, clock_path_delay_half_s=2e-9,
        data_path_delay_s=DELAY_S, settle_s=100e-9, jitter_rms_s=0.0, noise_rms_v=0.0,
    )
    values.update(changes)
    return link.LinkParameters(**values)


def matched_line_network(delay_s=DELAY_S, points=1000, step_hz=20e6):
    """Three lossless 50 ohm lines with no coupling, as the six ports of chan_10mm."""
    frequency = step_hz * np.arange(1, points + 1)
    through = np.exp(-2j * np.pi * frequency * delay_s)
    s = np.zeros((points, 6, 6), dtype=complex)
    for near, far in ((0, 1), (2, 3), (4, 5)):
        s[:, far, near] = through
        s[:, near, far] = through
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)
