# Receive current from the coupled S-matrix and its step response

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT.parent))
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402
from model_cases import DELAY_S, matched_line_network  # noqa: E402


def test_matched_line_pulse_area_and_delay():
    network = matched_line_network()
    victim, near, far = channel.receive_current_ratio(network, 0.0, 50.0)
    time_s, step = channel.step_response(network.f, victim, 1e-12, 5e-9)

    # a one-UI pulse of 1 A arrives whole, DELAY_S late
    width = 500
    pulse = step - np.concatenate([np.zeros(width), step[:-width]])
    assert np.sum(pulse) * 1e-12 == pytest.approx(500e-12, rel=0.02)
    assert channel.delay_at_half_s(time_s, step) == pytest.approx(DELAY_S, abs=3e-12)
    assert np.max(np.abs(near)) < 1e-12 and np.max(np.abs(far)) < 1e-12


def test_mismatched_end_reflects_from_the_current_source():
    # Rin of 25 ohm on a 50 ohm line: the far end takes 4/3 of the wave, the echo comes back
    # from the open source end and adds -1/3 * 4/3 two delays later
    network = matched_line_network()
    victim, _, _ = channel.receive_current_ratio(network, 0.0, 25.0)
    time_s, step = channel.step_response(network.f, victim, 1e-12, 5e-9)
    first = step[int(round(1.5 * DELAY_S / 1e-12))]
    second = step[int(round(3.5 * DELAY_S / 1e-12))]
    assert first == pytest.approx(4 / 3, rel=0.03)
    assert second == pytest.approx(4 / 3 * (1 - 1 / 3), rel=0.03)
    assert step[-1] == pytest.approx(1.0, rel=0.02)


def test_driver_capacitance_slows_the_edge():
    network = matched_line_network()
    bare, _, _ = channel.receive_current_ratio(network, 0.0, 50.0)
    loaded, _, _ = channel.receive_current_ratio(network, 1e-12, 50.0)
    time_s, step_bare = channel.step_response(network.f, bare, 1e-12, 5e-9)
    _, step_loaded = channel.step_response(network.f, loaded, 1e-12, 5e-9)
    # 1 pF against 50 ohm is a 50 ps time constant, which moves the half point by 35 ps
    shift = channel.delay_at_half_s(time_s, step_loaded) - channel.delay_at_half_s(time_s, step_bare)
    assert shift == pytest.approx(50e-12 * np.log(2), rel=0.15)


def test_garbled_inputs_raise():
    network = matched_line_network()
    with pytest.raises(ValueError):
        channel.receive_current_ratio(network.subnetwork([0, 1]), 0.0, 50.0)
    with pytest.raises(ValueError):
        channel.receive_current_ratio(network, 0.0, -5.0)
    frequency = network.f.copy()
    frequency[3] *= 1.5
    with pytest.raises(ValueError):
        channel.step_response(frequency, np.ones(frequency.size), 1e-12, 5e-9)
    with pytest.raises(ValueError):
        channel.step_response(network.f, np.full(network.f.size, np.nan), 1e-12, 5e-9)
    with pytest.raises(ValueError):
        channel.delay_at_half_s(np.arange(10.0), np.zeros(10))
