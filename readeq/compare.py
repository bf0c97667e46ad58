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


def compare_halves(period_bits, even_bits, odd_bits, lead_in):
    """Compare each half on its own against its decimation of the pattern.

    The odd half's lead-in is the same count of half-rate bits as the even
    half's. Returns the even and the odd Comparison.
    """
    even = compare(half_reference(period_bits, 0), even_bits, lead_in)
    odd = compare(half_reference(period_bits, 1), odd_bits, lead_in)
    return even, odd
