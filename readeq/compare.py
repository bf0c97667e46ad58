# ------------------------------------------------------------------------------
# compare.py               Bit comparison with one alignment
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np


class AlignmentError(ValueError):
    pass


def as_bits(values, name):
    bits = np.asarray(values)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} must be a 1-D array of 0 and 1")
    return bits.astype(np.uint8)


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
