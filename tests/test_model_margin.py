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


def synthetic_tub(open_from, open_to, count=500):
    """A bathtub open (rate 0) from open_from to open_to UI and closed (rate 1) elsewhere."""
    phase = np.arange(count) / count
    rate = np.where((phase >= open_from) & (phase < open_to), 0.0, 1.0)
    return margin.Bathtub(phase_ui=phase, error_rate=rate, margin_ui=open_to - open_from, target=1e-12,
                          jitter_rms_s=5e-12, noise_rms_v=1e-3, offset_v=0.0)


def test_distances_to_the_walls():
    tub = synthetic_tub(0.1, 0.9)
    left, right = margin.open_distances_ui(tub, 0.5)
    assert left == pytest.approx(0.4, abs=0.003)
    assert right == pytest.approx(0.4, abs=0.003)
    # 0.1 UI late: 0.5 to the left wall, 0.3 to the right; the order says which side is which
    left, right = margin.open_distances_ui(tub, 0.6)
    assert (left, right) == (pytest.approx(0.5, abs=0.003), pytest.approx(0.3, abs=0.003))
    assert margin.open_distances_ui(tub, 0.95) == (0.0, 0.0)


def test_margin_takes_the_worse_slicer_in_either_order():
    tub = synthetic_tub(0.1, 0.9)
    # slicer at 0.5 leaves 0.4 a side, one at 0.7 only 0.2: twice 0.2, less twice the 0.05 guard
    for instants in ([0.5, 0.7], [0.7, 0.5]):
        assert margin.margin_at_instants_ui(tub, instants, 0.05) == pytest.approx(0.3, abs=0.006)
    # a guard larger than the distance leaves nothing, never a negative margin
    assert margin.margin_at_instants_ui(tub, [0.7], 0.3) == 0.0


def test_margin_wraps_round_the_ui():
    # open from 0.6 to 0.2 across the wrap, the centre at 0.9
    phase = np.arange(500) / 500
    rate = np.where((phase >= 0.6) | (phase < 0.2), 0.0, 1.0)
    tub = margin.Bathtub(phase_ui=phase, error_rate=rate, margin_ui=0.6, target=1e-12, jitter_rms_s=5e-12,
                         noise_rms_v=1e-3, offset_v=0.0)
    assert margin.margin_at_instants_ui(tub, [0.9], 0.0) == pytest.approx(0.6, abs=0.006)


def test_margin_bad_input_fails():
    tub = synthetic_tub(0.1, 0.9)
    with pytest.raises(ValueError):
        margin.margin_at_instants_ui(tub, [], 0.0)
    with pytest.raises(ValueError):
        margin.margin_at_instants_ui(tub, [0.5], -0.01)
    with pytest.raises(ValueError):
        margin.open_distances_ui(tub, float("nan"))
