# ------------------------------------------------------------------------------
# prbs.py                  PRBS generators and pattern checks
# ------------------------------------------------------------------------------

import numpy as np

# Feedback taps: x^order + x^tap + 1
TAPS = {
    7:  6,
    9:  5,
    11: 9,
    15: 14,
}


class PatternError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Generators
# ------------------------------------------------------------------------------

def prbs(order, length, seed=None):
    """PRBS of the given order as a 0/1 array.

    The register holds the last `order` bits with the newest in bit 0, and
    each new bit is the XOR of the bits `order` and `tap` places back
    (bits order-1 and tap-1 of the register). The bits emitted are the new
    bits. The seed is the starting register and defaults to all ones.
    """
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order} (have {sorted(TAPS)})")
    mask = (1 << order) - 1
    state = mask if seed is None else seed
    if not 0 < state <= mask:
        raise ValueError(f"seed {seed} must lie in 1 to {mask}")

    period = mask
    one_period = np.empty(period, dtype=np.uint8)
    for k in range(period):
        bit = ((state >> (order - 1)) ^ (state >> (TAPS[order] - 1))) & 1
        state = ((state << 1) | bit) & mask
        one_period[k] = bit
    return np.resize(one_period, length)


def prbs7(length, seed=None):
    return prbs(7, length, seed)


def prbs9(length, seed=None):
    return prbs(9, length, seed)


def prbs11(length, seed=None):
    return prbs(11, length, seed)


def prbs15(length, seed=None):
    return prbs(15, length, seed)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def run_lengths(bits):
    """Cyclic runs of one period as a dict (bit value, length) -> count."""
    bits = np.asarray(bits)
    if np.all(bits == bits[0]):
        return {(int(bits[0]), len(bits)): 1}
    start = int(np.flatnonzero(bits != bits[-1])[0])
    rotated = np.roll(bits, -start)
    edges = np.flatnonzero(np.diff(rotated)) + 1
    counts = {}
    for run in np.split(rotated, edges):
        key = (int(run[0]), len(run))
        counts[key] = counts.get(key, 0) + 1
    return counts


def expected_runs(order):
    """Runs of one period of a maximal-length sequence of the given order."""
    counts = {(0, order - 1): 1, (1, order): 1}
    for length in range(1, order - 1):
        counts[(0, length)] = counts[(1, length)] = 2 ** (order - length - 2)
    return counts


def check_prbs(bits, order=7):
    """Raise PatternError unless the bits are a maximal-length PRBS of this order."""
    bits = np.asarray(bits)
    period = 2 ** order - 1
    if len(bits) < period:
        raise PatternError(f"{len(bits)} bits is less than one period of {period}")
    if not np.array_equal(bits[period:], bits[:-period]):
        raise PatternError(f"bits do not repeat with period {period}")

    one_period = bits[:period]
    for factor in range(1, period):
        if period % factor == 0 and np.array_equal(np.roll(one_period, factor), one_period):
            raise PatternError(f"bits repeat with period {factor}, not {period}")
    runs = run_lengths(one_period)
    if runs != expected_runs(order):
        raise PatternError(f"run lengths {sorted(runs.items())} differ from PRBS{order}")


def check_prbs7(bits):
    check_prbs(bits, 7)
