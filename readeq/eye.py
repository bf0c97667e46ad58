# ------------------------------------------------------------------------------
# eye.py                   Eye height about the slicer thresholds
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np


@dataclass
class Eye:
    height: float
    one_margin: float
    zero_margin: float
    limiting_index: int
    limiting_bit: int


def selected_thresholds(previous_bits, vref, centre, h1):
    """Threshold each bit is decided against: vref + centre +/- h1 by the bit before."""
    previous_bits = np.asarray(previous_bits)
    return np.asarray(vref, dtype=float) + centre + np.where(previous_bits == 1, h1, -h1)


def speculative_eye(voltages, bits, thresholds):
    """Eye height as twice the smaller of the worst one and the worst zero margin.

    Margins are v - threshold over ones and threshold - v over zeros, so a
    closed eye comes out negative. The limiting index points into the inputs.
    """
    voltages = np.asarray(voltages, dtype=float)
    bits = np.asarray(bits)
    thresholds = np.broadcast_to(np.asarray(thresholds, dtype=float), voltages.shape)
    if voltages.ndim != 1 or bits.shape != voltages.shape:
        raise ValueError("voltages and bits must be 1-D arrays of equal length")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    if not np.all(np.isfinite(voltages)) or not np.all(np.isfinite(thresholds)):
        raise ValueError("voltages and thresholds must be finite")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise ValueError("an eye needs both ones and zeros")

    margins = np.where(bits == 1, voltages - thresholds, thresholds - voltages)
    ones = np.flatnonzero(bits == 1)
    zeros = np.flatnonzero(bits == 0)
    worst_one = ones[np.argmin(margins[ones])]
    worst_zero = zeros[np.argmin(margins[zeros])]
    limiting = worst_one if margins[worst_one] <= margins[worst_zero] else worst_zero
    return Eye(
        height=2 * float(margins[limiting]),
        one_margin=float(margins[worst_one]),
        zero_margin=float(margins[worst_zero]),
        limiting_index=int(limiting),
        limiting_bit=int(bits[limiting]),
    )


def plain_eye(voltages, bits, threshold):
    """Eye height about one threshold for every bit."""
    return speculative_eye(voltages, bits, float(threshold))
