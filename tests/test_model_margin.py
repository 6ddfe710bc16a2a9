# Statistical bathtub of the model lane

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtri

ROOT = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT.parent))
sys.path.insert(0, str(ROOT))

from measure import prbs  # noqa: E402
from model import margin  # noqa: E402
from model_cases import ideal_parameters  # noqa: E402

QUIET = [np.zeros(127, dtype=int)] * 2


def test_zero_jitter_eye_is_a_whole_ui():
    tub = margin.bathtub(ideal_parameters(), prbs.prbs7(127), QUIET, jitter_rms_s=0.0, noise_rms_v=0.0)
    assert tub.margin_ui == pytest.approx(1.0, abs=0.005)


def test_gaussian_jitter_closes_both_sides():
    # 64 of the 127 bits of PRBS7 follow a change, so each side sits where
    # 64 / 127 * Q(x / sigma) = 1e-12
    sigma = 5e-12
    tub = margin.bathtub(ideal_parameters(), prbs.prbs7(127), QUIET, jitter_rms_s=sigma, noise_rms_v=0.0)
    side = -ndtri(1e-12 * 127 / 64) * sigma
    assert tub.margin_ui == pytest.approx(1 - 2 * side / 500e-12, abs=0.005)
    doubled = margin.bathtub(ideal_parameters(), prbs.prbs7(127), QUIET, jitter_rms_s=2 * sigma, noise_rms_v=0.0)
    assert doubled.margin_ui == pytest.approx(1 - 4 * side / 500e-12, abs=0.005)


def test_widest_opening_in_both_orders():
    phase = np.arange(100) / 100
    rate = np.full(100, 1e-3)
    rate[10:30] = 0.0
    rate[50:90] = 0.0
    assert margin.widest_opening_ui(phase, rate, 1e-12) == pytest.approx(0.40)
    assert margin.widest_opening_ui(phase, rate[::-1], 1e-12) == pytest.approx(0.40)
    # a run across the end of the axis wraps round
    wrapped = np.roll(rate, 30)
    assert margin.widest_opening_ui(phase, wrapped, 1e-12) == pytest.approx(0.40)


def test_garbled_inputs_raise():
    with pytest.raises(ValueError):
        margin.bathtub(ideal_parameters(), prbs.prbs7(127), QUIET, jitter_rms_s=-1e-12)
    with pytest.raises(ValueError):
        margin.bathtub(ideal_parameters(), prbs.prbs7(127), QUIET, target=2.0)
    with pytest.raises(ValueError):
        margin.bathtub(ideal_parameters(), np.ones(127, dtype=int), QUIET)
    with pytest.raises(ValueError):
        margin.bathtub(ideal_parameters(), prbs.prbs7(127), QUIET[:1])
