# ------------------------------------------------------------------------------
# test_compare.py          Alignment and bit comparison tests
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from readeq.compare import AlignmentError, compare, compare_lane, half_reference, serial_from_words
from readeq.prbs import prbs7

REFERENCE = prbs7(127)


def received_stream(lead_in, start, count, seed=5):
    """Random lead-in bits, then PRBS7 from phase start."""
    garbage = np.random.default_rng(seed).integers(0, 2, lead_in)
    return np.concatenate([garbage, np.roll(REFERENCE, -start)[np.arange(count) % 127]]).astype(np.uint8)


def words_of(bits):
    return (bits.reshape(-1, 4) * [8, 4, 2, 1]).sum(axis=1)


# ------------------------------------------------------------------------------
# Periodic reference
# ------------------------------------------------------------------------------

def test_clean_stream_after_lead_in():
    received = received_stream(lead_in=23, start=40, count=254)
    result = compare(REFERENCE, received, lead_in=23)
    assert (result.errors, result.bits, result.lead_in) == (0, 254, 23)
    assert (23 - result.offset) % 127 == 40
    # Any wrong phase of a maximal-length sequence differs in 64 of 127 bits
    assert result.second_errors == 128


@pytest.mark.parametrize("flips", [[30, 31, 90], [200, 250, 276]])
def test_errors_in_either_half_all_count(flips):
    received = received_stream(lead_in=23, start=40, count=254)
    received[flips] ^= 1
    result = compare(REFERENCE, received, lead_in=23)
    assert result.errors == 3
    assert list(result.error_positions) == flips


def test_lead_in_errors_are_not_counted_but_the_next_bit_is():
    received = received_stream(lead_in=10, start=0, count=200)
    received[[2, 10]] ^= 1
    result = compare(REFERENCE, received, lead_in=10)
    assert result.errors == 1 and list(result.error_positions) == [10]


def test_slip_midway_is_counted_at_one_offset():
    received = np.concatenate([received_stream(0, 0, 300), received_stream(0, 50, 60)])
    result = compare(REFERENCE, received, lead_in=0)
    direct = np.count_nonzero(received[300:] != REFERENCE[np.arange(300, 360) % 127])
    assert result.offset == 0
    assert result.errors == direct and result.errors > 20


def test_two_equal_segments_are_ambiguous():
    received = np.concatenate([received_stream(0, 0, 200), received_stream(0, 50, 200)])
    with pytest.raises(AlignmentError, match="ambiguous"):
        compare(REFERENCE, received, lead_in=0)


def test_random_bits_are_ambiguous():
    received = np.random.default_rng(9).integers(0, 2, 254)
    with pytest.raises(AlignmentError):
        compare(REFERENCE, received, lead_in=0)


def test_bad_inputs_raise():
    received = received_stream(lead_in=0, start=0, count=127)
    with pytest.raises(AlignmentError):
        compare(REFERENCE, received, lead_in=127)
    with pytest.raises(ValueError):
        compare(REFERENCE, np.where(received == 1, 2, 0), lead_in=0)
    with pytest.raises(ValueError):
        compare(REFERENCE, received.astype(float) * 1.8, lead_in=0)


# ------------------------------------------------------------------------------
# Arbitrary sent bits
# ------------------------------------------------------------------------------

def test_sent_array_with_latency():
    sent = np.random.default_rng(3).integers(0, 2, 400)
    received = np.concatenate([np.ones(17, dtype=int), sent[:300]])
    received[[100, 310]] ^= 1
    result = compare(sent, received, lead_in=20, periodic=False)
    assert (result.offset, result.bits, result.errors) == (17, 297, 2)


def test_sent_array_too_short_raises():
    sent = np.random.default_rng(3).integers(0, 2, 50)
    with pytest.raises(AlignmentError):
        compare(sent, sent[:60], lead_in=0, periodic=False, offsets=[5])


# ------------------------------------------------------------------------------
# Half-rate words
# ------------------------------------------------------------------------------

def test_words_interleave_oldest_first():
    serial = serial_from_words([0b1010], [0b0110])
    assert list(serial) == [1, 0, 0, 1, 1, 1, 0, 0]


def test_words_rebuild_prbs7():
    serial = prbs7(8 * 127)
    rebuilt = serial_from_words(words_of(serial[0::2]), words_of(serial[1::2]))
    assert np.array_equal(rebuilt, serial)


def test_bad_words_raise():
    with pytest.raises(ValueError):
        serial_from_words([16], [0])
    with pytest.raises(ValueError):
        serial_from_words([1, 2], [3])


def test_half_reference_is_shifted_prbs7():
    doubled = np.concatenate([REFERENCE, REFERENCE])
    assert np.array_equal(half_reference(REFERENCE, 0), doubled[63:63 + 127])
    assert np.array_equal(half_reference(REFERENCE, 1), REFERENCE)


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
