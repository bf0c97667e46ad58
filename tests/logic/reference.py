# ------------------------------------------------------------------------------
# reference.py             Expected codes from the blocks alone
# ------------------------------------------------------------------------------

import numpy as np


def mission_step(blocks, slicer, scale):
    table = np.asarray(blocks["thresholds"]["mission"])
    return (table[slicer, 40] - table[slicer, 24]) / 16 * scale


def offset_code(blocks, slicer, offset_mv, scale):
    """Lowest code whose threshold sits above the slicer's own offset."""
    table = np.asarray(blocks["thresholds"]["mission"])[slicer] * scale
    above = np.nonzero(table + offset_mv * 1e-3 > 0)[0]
    return int(above[0]) if above.size else 63


def model_centre(blocks, skew_ps):
    """The model's own trained delay code and h1 (V) for a DQ with this skew."""
    from readeq import model

    skewed = dict(blocks)
    table = np.array(blocks["table"], dtype=float)
    table[:, 1:3] += skew_ps * 1e-12
    skewed["table"] = table
    training = model.train(skewed)
    return training.delay_code, training.h1
