# ------------------------------------------------------------------------------
# test_prbs.py             PRBS generator and check tests
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from readeq.prbs import PatternError, TAPS, check_prbs, check_prbs7, expected_runs, prbs, prbs7, run_lengths


def test_prbs7_first_bits_from_all_ones():
    # Register 1111111 shifts in six zeros before the first one
    first = "000000100000110000101000111100"
    assert "".join(map(str, prbs7(30))) == first


@pytest.mark.parametrize("order", sorted(TAPS))
def test_recurrence_and_period(order):
    period = 2 ** order - 1
    bits = prbs(order, 2 * period + order, seed=0b1011)
    n = np.arange(order, len(bits))
    assert np.array_equal(bits[n], bits[n - order] ^ bits[n - TAPS[order]])
    assert np.count_nonzero(bits[:period]) == 2 ** (order - 1)
    check_prbs(bits, order)


def test_prbs7_runs():
    runs = run_lengths(prbs7(127))
    assert runs[(1, 7)] == 1 and runs[(0, 6)] == 1
    assert runs[(1, 1)] == 16 and runs[(0, 1)] == 16
    assert sum(runs.values()) == 64
    assert runs == expected_runs(7)


def test_seed_shifts_the_sequence():
    reference = prbs7(254)
    shifted = prbs7(127, seed=0b0000001)
    matches = [k for k in range(127) if np.array_equal(reference[k:k + 127], shifted)]
    assert len(matches) == 1 and matches[0] != 0


def test_each_half_of_prbs7_is_prbs7():
    bits = prbs7(4 * 127)
    check_prbs7(bits[0::2])
    check_prbs7(bits[1::2])


def test_check_rejects_bad_patterns():
    bits = prbs7(254)
    flipped = bits.copy()
    flipped[130] ^= 1
    with pytest.raises(PatternError, match="period"):
        check_prbs7(flipped)
    with pytest.raises(PatternError, match="run lengths"):
        check_prbs7(np.roll(prbs(9, 254), 3)[:127])
    with pytest.raises(PatternError, match="less than one period"):
        check_prbs7(bits[:100])
    with pytest.raises(PatternError):
        check_prbs7(np.zeros(254, dtype=np.uint8))


def test_bad_order_and_seed_raise():
    with pytest.raises(ValueError):
        prbs(8, 10)
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs7(10, seed=128)
