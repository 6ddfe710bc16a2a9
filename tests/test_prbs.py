import numpy as np
import pytest

from measure.prbs import PRBS7_PERIOD, prbs7


def test_period_is_127():
    bits = prbs7(3 * PRBS7_PERIOD)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:PRBS7_PERIOD], bits[PRBS7_PERIOD:2 * PRBS7_PERIOD])
    assert np.array_equal(bits[:PRBS7_PERIOD], bits[2 * PRBS7_PERIOD:])

    # no shorter period
    period = bits[:PRBS7_PERIOD]
    for shift in range(1, PRBS7_PERIOD):
        assert not np.array_equal(np.roll(period, shift), period)


def test_64_ones_a_period():
    assert int(prbs7(PRBS7_PERIOD).sum()) == 64
    assert int(prbs7(PRBS7_PERIOD, seed=0x35).sum()) == 64


def test_first_bits_of_default_seed():
    # The state holds the next seven output bits, so b[n] = b[n-7] xor b[n-6].
    # From 1111111: b7..b12 = 1^1 = 0, b13 = b6^b7 = 1, b14..b18 = 0,
    # b19 = b12^b13 = 1, b20 = b13^b14 = 1, b21..b24 = 0, b25 = b18^b19 = 1.
    expected = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1]
    assert prbs7(len(expected)).tolist() == expected


def test_other_seed_is_shifted_copy():
    reference = prbs7(2 * PRBS7_PERIOD)
    for seed in (0x01, 0x40, 0x35, 0x7E):
        bits = prbs7(PRBS7_PERIOD, seed=seed)
        seed_bits = [(seed >> (6 - k)) & 1 for k in range(7)]
        assert bits[:7].tolist() == seed_bits

        shifts = [s for s in range(PRBS7_PERIOD) if np.array_equal(reference[s:s + PRBS7_PERIOD], bits)]
        assert len(shifts) == 1


def test_every_nonzero_seed_gives_a_different_phase():
    shifts = set()
    reference = prbs7(2 * PRBS7_PERIOD)
    for seed in range(1, 128):
        window = prbs7(7, seed=seed)
        for s in range(PRBS7_PERIOD):
            if np.array_equal(reference[s:s + 7], window):
                shifts.add(s)
    assert len(shifts) == PRBS7_PERIOD


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.5, True])
def test_bad_seed_fails(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


def test_bad_length_fails():
    with pytest.raises(ValueError):
        prbs7(-1)
    assert prbs7(0).size == 0
