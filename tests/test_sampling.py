# ------------------------------------------------------------------------------
# test_sampling.py         Lane waveform sampling tests
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from readeq.decks import START, UI
from readeq.sampling import aperture_samples, sample_indices, track_edges, word_bits

PS = 1e-12
NS = 1e-9
VDD = 1.8
EDGE = 10 * PS


def axis(stop):
    return np.linspace(0.0, stop, int(round(stop / PS)) + 1)


def clock(time, rises, high):
    """Rail-to-rail clock crossing vdd/2 at each rise and high time later."""
    times, volts = [0.0], [0.0]
    for rise in rises:
        times += [rise - EDGE / 2, rise + EDGE / 2, rise + high - EDGE / 2, rise + high + EDGE / 2]
        volts += [0.0, VDD, VDD, 0.0]
    return np.interp(time, times + [time[-1] + 1.0], volts + [0.0])


def held(time, changes, values, first):
    """Digital level that takes each value at its change time."""
    level = np.full(len(time), first * VDD)
    for change, value in zip(changes, values):
        level[time >= change] = value * VDD
    return level


# ------------------------------------------------------------------------------
# Deserializer words
# ------------------------------------------------------------------------------

def test_word_bits_oldest_first_from_own_half():
    time = axis(6 * NS)
    reads = np.array([2.0, 4.5]) * NS
    wave = {"time": time,
            "v(rclk200_o)": clock(time, reads, 0.5 * NS),
            "v(rclk200)": clock(time, reads - 0.4 * NS, 0.5 * NS)}
    words = {"o": [[1, 0, 0, 0], [0, 1, 1, 1]], "e": [[0, 1, 1, 0], [1, 1, 0, 1]]}
    for half, (first, second) in words.items():
        for position, bit in zip((3, 2, 1, 0), zip(first, second)):
            wave[f"v(q{half}{position})"] = held(time, reads - 0.2 * NS, bit, 1 - bit[0])
    bits, times = word_bits(wave, "v(rclk200_o)", "o", VDD)
    assert bits.dtype == np.uint8
    assert list(bits) == [1, 0, 0, 0, 0, 1, 1, 1]
    assert times == pytest.approx(np.repeat(reads, 4), abs=1e-15)


# ------------------------------------------------------------------------------
# Apertures and the lane eye
# ------------------------------------------------------------------------------

OFFSETS = np.array([30 * PS, -20 * PS])
VREF_EVEN, VREF_ODD = 1.27, 1.28


def test_apertures_in_time_order_with_halves():
    time = axis(5.52 * NS)
    rises_even = (0.5 + 1.25 * np.arange(5)) * NS
    rises_odd = (1.125 + 1.25 * np.arange(4)) * NS
    wave = {"time": time,
            "v(xlane.clk_e)": clock(time, rises_even, UI),
            "v(xlane.clk_o)": clock(time, rises_odd, UI),
            "v(xlane.vref_e)": np.full(len(time), VREF_EVEN),
            "v(xlane.vref_o)": np.full(len(time), VREF_ODD),
            "v(pad)": 1.0 + 0.1 * time / NS}
    times, halves, din, vref = aperture_samples(wave, VDD, OFFSETS)
    # the first even aperture precedes START and the last one falls past the end
    expected = np.array([1.105, 1.78, 2.355, 3.03, 3.605, 4.28, 4.855]) * NS
    assert times == pytest.approx(expected, abs=1e-15)
    assert list(halves) == [1, 0, 1, 0, 1, 0, 1]
    assert din == pytest.approx(1.0 + 0.1 * expected / NS, abs=1e-9)
    assert vref == pytest.approx(np.where(halves == 0, VREF_EVEN, VREF_ODD), abs=1e-12)


# ------------------------------------------------------------------------------
# Edge tracking
# ------------------------------------------------------------------------------

PERIOD = 1.25 * NS
INPUTS = PERIOD * np.arange(12)


def drifting_outputs(step, jump_at=None, jump=0.0):
    """Outputs 1.6 ns after each input, more than a period, drifting by step per edge."""
    delays = 1.6 * NS + step * np.arange(len(INPUTS))
    if jump_at is not None:
        delays[jump_at:] += jump
    return INPUTS + delays


def test_tracks_a_drifting_delay_longer_than_a_period():
    outputs = drifting_outputs(30 * PS)
    measured = [2, 4, 6, 8, 10, 11]
    # 60 ps between measured edges, 330 ps over the run
    found = track_edges(INPUTS, outputs, measured, 100 * PS)
    assert found == pytest.approx(outputs[measured], abs=1e-15)


def test_tracks_a_negative_drift():
    outputs = drifting_outputs(-15 * PS)
    found = track_edges(INPUTS, outputs, [0, 4, 9], 0.4 * UI)
    assert found == pytest.approx(outputs[[0, 4, 9]], abs=1e-15)


def test_jump_within_limit_is_followed():
    outputs = drifting_outputs(0.0, jump_at=6, jump=200 * PS)
    found = track_edges(INPUTS, outputs, [3, 6, 9], 0.4 * UI)
    assert found == pytest.approx(outputs[[3, 6, 9]], abs=1e-15)


def test_jump_past_limit_raises():
    outputs = drifting_outputs(0.0, jump_at=6, jump=200 * PS)
    with pytest.raises(ValueError, match="input edge 6"):
        track_edges(INPUTS, outputs, [3, 6, 9], 100 * PS)


@pytest.mark.parametrize("inputs, outputs, measured", [
    ([],     [1.6e-9], [0]),
    (INPUTS, [],       [0]),
    (INPUTS, drifting_outputs(0.0), [3, len(INPUTS)]),
])
def test_missing_edges_raise(inputs, outputs, measured):
    with pytest.raises(ValueError):
        track_edges(inputs, outputs, measured, 0.4 * UI)


# ------------------------------------------------------------------------------
# Sent-bit index of each word bit
# ------------------------------------------------------------------------------

def test_sample_indices_from_edges_before_each_read():
    phase = 300 * PS
    edges = START + phase - 40 * PS + 2 * UI * np.arange(12) + UI
    reads = np.array([edges[5] + 0.3 * NS, edges[9] + 0.1 * NS])
    found = sample_indices(edges, reads, 40 * PS, phase)
    assert list(found) == [5, 7, 9, 11, 13, 15, 17, 19]


def test_sample_indices_before_four_edges_raise():
    edges = START + 2 * UI * np.arange(6)
    with pytest.raises(ValueError, match="four clock edges"):
        sample_indices(edges, [edges[2] + PS], 0.0, 0.0)


def test_sample_indices_hold_for_reads_astride_an_edge():
    # reads alternate 4 ps after and 4 ps before an edge of their half
    phase = 300 * PS
    edges = START + phase + 2 * UI * np.arange(20)
    reads = edges[[6, 10, 14]] + np.array([4, -4, 4]) * PS
    found = sample_indices(edges, reads, 0.0, phase).reshape(3, 4)
    assert np.all(np.diff(found[:, 3]) == 8)
    assert list(found[0]) == [6, 8, 10, 12]


def test_sample_indices_without_edges_raise():
    with pytest.raises(ValueError):
        sample_indices([], [START], 0.0, 0.0)
    with pytest.raises(ValueError):
        sample_indices(START + 2 * UI * np.arange(6), [], 0.0, 0.0)
