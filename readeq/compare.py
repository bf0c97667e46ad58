# ------------------------------------------------------------------------------
# compare.py               Bit comparison with one alignment
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np


class AlignmentError(ValueError):
    pass


@dataclass
class Comparison:
    errors: int
    bits: int
    offset: int
    lead_in: int
    second_errors: int
    second_offset: int
    error_positions: np.ndarray


def as_bits(values, name):
    bits = np.asarray(values)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} must be a 1-D array of 0 and 1")
    return bits.astype(np.uint8)


# ------------------------------------------------------------------------------
# Alignment and count
# ------------------------------------------------------------------------------

def compare(sent, received, lead_in, periodic=True, offsets=None):
    """Count errors in the received bits after the lead-in at one alignment.

    Received bit j is expected to equal sent[j - offset], taken modulo the
    length of sent when it is one period of a periodic pattern. The lead-in
    is measured by the caller and is never moved by the comparison.

    The offset is chosen once, as the candidate with the fewest errors over
    every received bit after the lead-in, and those errors are the ones
    reported. A non-periodic candidate qualifies only if sent covers every
    one of those bits, so no candidate compares fewer bits than another.
    The alignment is ambiguous, and AlignmentError is raised, when the
    second-best candidate has fewer than a quarter of the bits more errors
    than the best.
    """
    sent = as_bits(sent, "sent")
    received = as_bits(received, "received")
    if not 0 <= lead_in < len(received):
        raise AlignmentError(f"lead-in of {lead_in} leaves none of {len(received)} received bits")
    positions = np.arange(lead_in, len(received))

    if periodic:
        candidates = range(len(sent)) if offsets is None else offsets
    else:
        low, high = len(received) - len(sent), lead_in
        candidates = [k for k in (range(low, high + 1) if offsets is None else offsets) if low <= k <= high]
    if len(candidates) < 2:
        raise AlignmentError("fewer than two candidate offsets, so the alignment cannot be judged")

    counts = []
    for offset in candidates:
        index = positions - offset
        expected = sent[index % len(sent)] if periodic else sent[index]
        counts.append(int(np.count_nonzero(expected != received[positions])))

    order = np.argsort(counts, kind="stable")
    best, second = order[0], order[1]
    if counts[second] - counts[best] < len(positions) / 4:
        raise AlignmentError(
            f"ambiguous alignment: offset {candidates[best]} has {counts[best]} errors and"
            f" offset {candidates[second]} has {counts[second]} in {len(positions)} bits")

    offset = candidates[best]
    index = positions - offset
    expected = sent[index % len(sent)] if periodic else sent[index]
    return Comparison(
        errors=counts[best],
        bits=len(positions),
        offset=int(offset),
        lead_in=lead_in,
        second_errors=counts[second],
        second_offset=int(candidates[second]),
        error_positions=positions[expected != received[positions]],
    )


# ------------------------------------------------------------------------------
# Half-rate words
# ------------------------------------------------------------------------------

def serial_from_words(even_words, odd_words):
    """Rebuild the serial stream from the 4-bit words of the two halves.

    Bit 3 of each word (q[3]) is the oldest, and each even bit is placed
    ahead of the odd bit sampled half a clock later.
    """
    even_words = np.asarray(even_words, dtype=int)
    odd_words = np.asarray(odd_words, dtype=int)
    if even_words.shape != odd_words.shape or even_words.ndim != 1:
        raise ValueError("even and odd words must be 1-D arrays of equal length")
    if np.any((even_words < 0) | (even_words > 15) | (odd_words < 0) | (odd_words > 15)):
        raise ValueError("words must lie in 0 to 15")

    shifts = np.array([3, 2, 1, 0])
    even = (even_words[:, None] >> shifts) & 1
    odd = (odd_words[:, None] >> shifts) & 1
    return np.stack([even, odd], axis=2).reshape(-1).astype(np.uint8)


def half_reference(period_bits, phase):
    """One period of the half (phase 0 even, 1 odd) of a periodic pattern.

    For an odd period the half has the same period and holds every bit of
    the pattern once (for PRBS7 it is PRBS7 itself, shifted).
    """
    period_bits = as_bits(period_bits, "period_bits")
    if len(period_bits) % 2:
        return np.concatenate([period_bits, period_bits])[phase::2]
    return period_bits[phase::2]


# ------------------------------------------------------------------------------
# Interleaved lane
# ------------------------------------------------------------------------------

@dataclass
class LaneComparison:
    errors: int
    bits: int
    depth: int
    second_errors: int
    second_depth: int
    errors_even: int
    errors_odd: int
    bits_even: int
    bits_odd: int
    depth_even: int
    depth_odd: int
    error_indices: np.ndarray


def lane_counts(sent, bits, index, step, depths):
    """Errors of every bit at each pipeline depth, or None where sent runs out."""
    counts = []
    for depth in depths:
        shifted = index - step * depth
        if shifted.min() < 0 or shifted.max() >= len(sent):
            counts.append(None)
            continue
        counts.append(int(np.count_nonzero(sent[shifted] != bits)))
    return counts


def best_depth(counts, depths, bits, what):
    usable = [k for k, count in enumerate(counts) if count is not None]
    if len(usable) < 2:
        raise AlignmentError(f"{what}: fewer than two pipeline depths fit the sent bits")
    order = sorted(usable, key=lambda k: counts[k])
    best, second = order[0], order[1]
    if counts[second] - counts[best] < bits / 4:
        raise AlignmentError(
            f"{what}: ambiguous alignment: depth {depths[best]} has {counts[best]} errors and"
            f" depth {depths[second]} has {counts[second]} in {bits} bits")
    return best, second


def compare_lane(sent, even_bits, even_index, odd_bits, odd_index, step=2, depths=range(-8, 9)):
    """Both halves against the sent bits at one pipeline depth common to the lane.

    Every received bit carries the index of the sent bit that was at the
    slicer input when it was sampled, counted with the deserialiser's
    pipeline taken as depth 0. A depth of d moves every index back by d
    clock periods (step bits), the same for both halves. Only the depth is
    searched, so a bit index is never re-labelled by less than a clock
    period, and neither half can be aligned on its own: halves fed swapped,
    one half in both, a slip of one UI or of one half's word all show as
    errors. Each half's own best depth is returned as a check beside it.
    """
    sent = as_bits(sent, "sent")
    halves = []
    for name, bits, index in (("even", even_bits, even_index), ("odd", odd_bits, odd_index)):
        bits = as_bits(bits, f"{name} bits")
        index = np.asarray(index)
        if index.shape != bits.shape or not np.issubdtype(index.dtype, np.integer):
            raise ValueError(f"{name} index must be integers, one for each bit")
        if len(bits) == 0:
            raise AlignmentError(f"no {name} bits to compare")
        halves.append((bits, index))
    depths = list(depths)

    bits = np.concatenate([halves[0][0], halves[1][0]])
    index = np.concatenate([halves[0][1], halves[1][1]])
    counts = lane_counts(sent, bits, index, step, depths)
    best, second = best_depth(counts, depths, len(bits), "lane")
    depth = depths[best]

    own, errors = [], []
    for (half_bits, half_index), name in zip(halves, ("even", "odd")):
        half_counts = lane_counts(sent, half_bits, half_index, step, depths)
        usable = [k for k, count in enumerate(half_counts) if count is not None]
        own.append(depths[min(usable, key=lambda k: half_counts[k])])
        errors.append(half_counts[best])
    wrong = sent[index - step * depth] != bits
    return LaneComparison(
        errors=counts[best],
        bits=len(bits),
        depth=int(depth),
        second_errors=counts[second],
        second_depth=int(depths[second]),
        errors_even=errors[0],
        errors_odd=errors[1],
        bits_even=len(halves[0][0]),
        bits_odd=len(halves[1][0]),
        depth_even=int(own[0]),
        depth_odd=int(own[1]),
        error_indices=np.sort(index[wrong] - step * depth),
    )
