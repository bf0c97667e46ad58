# ------------------------------------------------------------------------------
# reference.py             Expected codes from the blocks alone
# ------------------------------------------------------------------------------

import numpy as np

UI = 625e-12


def prbs7_period():
    state, bits = 0x7F, []
    for _ in range(127):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=float)


def mission_step(blocks, slicer, scale):
    table = np.asarray(blocks["thresholds"]["mission"])
    return (table[slicer, 40] - table[slicer, 24]) / 16 * scale


def offset_code(blocks, slicer, offset_mv, scale):
    """Lowest code whose threshold sits above the slicer's own offset."""
    table = np.asarray(blocks["thresholds"]["mission"])[slicer] * scale
    above = np.nonzero(table + offset_mv * 1e-3 > 0)[0]
    return int(above[0]) if above.size else 63


def instants(blocks, code, skew_ps):
    table = np.asarray(blocks["table"])
    aperture = blocks["aperture"]
    return [table[code, 1 + half] + aperture[half] + skew_ps * 1e-12 for half in range(2)]


def half_eye(blocks, instant, bits, fixed_h1=None):
    """DFE eye of one half at one instant: margin, h1 and centre in volts."""
    grid = np.asarray(blocks["grid"])
    k = np.arange(-2, 38)
    times = instant + k * UI
    inside = (times >= grid[0]) & (times <= grid[-1])
    cursors = np.where(inside, np.interp(times, grid, blocks["responses"]["victim"]), 0.0)
    crosstalk = sum(np.abs(np.where(inside, np.interp(times, grid, blocks["responses"][name]), 0.0)).sum()
                    for name in ("aggressor1", "aggressor2"))
    main = int(np.argmax(cursors))
    h1 = cursors[main + 1] / 2
    n = np.arange(bits.size)
    levels = blocks["low"] + (bits[(n[:, None] - k[None, :]) % bits.size] * cursors).sum(axis=1)
    decided = bits[(n - k[main]) % bits.size]
    previous = bits[(n - k[main] - 1) % bits.size]
    centre = blocks["low"] + cursors.sum() / 2
    tap = h1 if fixed_h1 is None else fixed_h1
    threshold = centre + np.where(previous > 0, tap, -tap)
    margin = np.where(decided > 0, levels - threshold, threshold - levels).min() - crosstalk
    return margin, h1, centre


def eye_map(blocks, skew_ps, fixed_h1=None):
    bits = prbs7_period()
    margins, h1s = [], []
    for code in range(128):
        results = [half_eye(blocks, instant, bits, fixed_h1) for instant in instants(blocks, code, skew_ps)]
        margins.append(min(r[0] for r in results))
        h1s.append(np.mean([r[1] for r in results]))
    return np.array(margins), np.array(h1s)


def widest_window(open_):
    best = None
    code = 0
    while code < 128:
        if open_[code]:
            first = code
            while code < 128 and open_[code]:
                code += 1
            last = code - 1
            if first > 0 and code < 128 and (best is None or last - first > best[1] - best[0]):
                best = (first, last)
        code += 1
    return best


def eye_centre(blocks, skew_ps, floor=0.005):
    """Centre code and h1 (V) of the eye seen with h1 frozen at its value there.

    The plain eye gives the first centre; the window with the tap frozen at
    the centre's h1 then moves it, until it stays within one code.
    """
    margins, h1s = eye_map(blocks, skew_ps, fixed_h1=0.0)
    best = widest_window(margins > floor)
    if best is None:
        return None, None
    centre = (best[0] + best[1]) / 2
    for _ in range(6):
        tap = h1s[int(round(centre))]
        margins, _ = eye_map(blocks, skew_ps, fixed_h1=tap)
        best = widest_window(margins > floor)
        if best is None:
            return None, None
        moved = abs((best[0] + best[1]) / 2 - centre)
        centre = (best[0] + best[1]) / 2
        if moved <= 1:
            break
    return centre, h1s[int(round(centre))]
