# ------------------------------------------------------------------------------
# test_compare.py          Alignment and bit comparison tests
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from readeq.compare import AlignmentError, compare_lane
from readeq.prbs import prbs7


# ------------------------------------------------------------------------------
# Interleaved lane at one common depth
# ------------------------------------------------------------------------------

LANE_SENT = prbs7(176)
DEPTH = 2
FIRST = 24


def lane_halves(delay=(0, 0)):
    """Words of a lane whose deserialisers lag by DEPTH clock periods.

    Each half's index is what its sampling times give at depth 0; the bits
    held are those sent delay[half] bits earlier than a correct lane holds.
    """
    halves = []
    for half in (0, 1):
        sent_index = np.arange(FIRST + half, 160, 2)
        index = sent_index + 2 * DEPTH
        halves += [LANE_SENT[sent_index - delay[half]].copy(), index]
    return halves


def is_caught(*halves):
    try:
        result = compare_lane(LANE_SENT, *halves)
    except AlignmentError:
        return True
    return result.errors > 0


def test_correct_lane_passes_at_its_depth():
    result = compare_lane(LANE_SENT, *lane_halves())
    assert (result.errors, result.depth, result.bits) == (0, DEPTH, 136)
    assert (result.bits_even, result.bits_odd) == (68, 68)
    assert (result.depth_even, result.depth_odd) == (DEPTH, DEPTH)
    assert result.second_errors > 136 / 4


@pytest.mark.parametrize("half, count", [(0, 2), (1, 3)])
def test_each_half_counts_its_own_errors(half, count):
    halves = lane_halves()
    halves[2 * half][[3, 30, 50][:count]] ^= 1
    result = compare_lane(LANE_SENT, *halves)
    assert result.errors == count
    assert (result.errors_even, result.errors_odd) == ((count, 0) if half == 0 else (0, count))


def test_swapped_halves_are_caught():
    even, even_index, odd, odd_index = lane_halves()
    assert is_caught(odd, even_index, even, odd_index)


@pytest.mark.parametrize("copy", [0, 1])
def test_one_half_in_both_is_caught(copy):
    halves = lane_halves()
    bits = halves[2 * copy]
    assert is_caught(bits, halves[1], bits, halves[3])


@pytest.mark.parametrize("slip", [1, -1])
def test_one_ui_slip_of_the_lane_is_caught(slip):
    assert is_caught(*lane_halves(delay=(slip, slip)))


@pytest.mark.parametrize("delay", [(8, 0), (0, 8), (0, -8)])
def test_one_word_slip_of_one_half_is_caught(delay):
    assert is_caught(*lane_halves(delay=delay))


def test_lane_garbled_inputs_raise():
    even, even_index, odd, odd_index = lane_halves()
    with pytest.raises(ValueError):
        compare_lane(LANE_SENT, even * 2, even_index, odd, odd_index)
    with pytest.raises(ValueError):
        compare_lane(LANE_SENT, even, even_index[:-1], odd, odd_index)
    with pytest.raises(ValueError):
        compare_lane(LANE_SENT, even, even_index.astype(float), odd, odd_index)
    with pytest.raises(AlignmentError):
        compare_lane(LANE_SENT, even[:0], even_index[:0], odd, odd_index)
    with pytest.raises(AlignmentError, match="depths"):
        compare_lane(LANE_SENT[:100], even, even_index, odd, odd_index)
