# ------------------------------------------------------------------------------
# model.py                 Bit-by-bit link model of one DQ
# ------------------------------------------------------------------------------

import argparse
import contextlib
import functools
import json
import math
import pickle
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from readeq.decks import UI
from readeq.prbs import prbs7, prbs9, prbs11

NOISE = 5e-3
JITTER = 10e-12
BER = 1e-12

CODES = 64
DELAY_CODES = 128
DAC_ZERO = 32

# slicer indices: (upper, lower) threshold of each half
HALVES = ((0, 1), (2, 3))
LINES = ("victim", "aggressor1", "aggressor2")

# the lane bench's aggressor sequences
AGGRESSOR_SEEDS = (0x1A5, 0x3C7)

# Sent on every DQ in time order, 16 bits a period. Its 16 rotations all
# differ, so one period fixes both the bit and the word slip.
MARKER = np.array([0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 1, 1, 0, 1, 0, 1], dtype=np.uint8)

# reference select codes
VREF, VREF_HI, VREF_LO = 0, 1, 2

BATHTUB_STEP = 1e-12
JITTER_SPREAD = 8


class ModelError(ValueError):
    """Block results that are missing, malformed or asked for outside what was measured."""


# ------------------------------------------------------------------------------
# Block results
# ------------------------------------------------------------------------------

def check_blocks(blocks):
    """Raise ModelError unless blocks holds every entry the model reads, well formed."""
    for key in ("grid", "responses", "low", "vref", "vref_hi", "vref_lo", "thresholds",
                "table", "aperture"):
        if key not in blocks:
            raise ModelError(f"blocks have no {key!r}")
    grid = np.asarray(blocks["grid"], dtype=float)
    if grid.ndim != 1 or grid.size < 16 or np.any(np.diff(grid) <= 0) or not np.all(np.isfinite(grid)):
        raise ModelError("grid must be a rising 1-D time axis")
    if grid[-1] - grid[0] < 4 * UI:
        raise ModelError("grid must span at least four UI")
    for key in ("responses", "thresholds"):
        if not isinstance(blocks[key], dict):
            raise ModelError(f"{key} must be a dict")
    for name in LINES:
        response = np.asarray(blocks["responses"].get(name, []), dtype=float)
        if response.shape != grid.shape or not np.all(np.isfinite(response)):
            raise ModelError(f"response {name!r} is missing, of another length or not finite")
    for key in ("low", "vref", "vref_hi", "vref_lo"):
        if not np.isfinite(float(blocks[key])):
            raise ModelError(f"{key} is not finite")
    for name in ("mission", "training"):
        table = np.asarray(blocks["thresholds"].get(name, np.empty(0)), dtype=float)
        if table.shape != (4, CODES):
            raise ModelError(f"{name} thresholds must be an array (4, {CODES})")
        for slicer in range(4):
            measured = np.flatnonzero(np.isfinite(table[slicer]))
            if measured.size < 2:
                raise ModelError(f"{name} thresholds of slicer {slicer} hold fewer than two codes")
            if np.any(np.diff(table[slicer, measured]) <= 0):
                raise ModelError(f"{name} thresholds of slicer {slicer} do not rise with the code")
    table = np.asarray(blocks["table"], dtype=float)
    if table.shape != (DELAY_CODES, 5) or not np.all(np.isfinite(table)):
        raise ModelError(f"strobe table must be a finite array ({DELAY_CODES}, 5)")
    if not np.array_equal(table[:, 0], np.arange(DELAY_CODES)):
        raise ModelError("strobe table rows must be codes 0 to 127 in order")
    aperture = np.asarray(blocks["aperture"], dtype=float)
    if aperture.shape != (2,) or not np.all(np.isfinite(aperture)):
        raise ModelError("aperture must hold two finite times")
    return blocks


def load_blocks(path):
    """Blocks from the lane bench's pickle or from a JSON test case."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    try:
        if path.suffix == ".json":
            text = json.loads(path.read_text())
            blocks = {
                "grid": np.array(text["grid"], dtype=float),
                "responses": {name: np.array(text["responses"][name], dtype=float) for name in LINES},
                "thresholds": {name: np.array(text["thresholds"][name], dtype=float)
                               for name in ("mission", "training")},
                "table": np.array(text["table"], dtype=float),
                "aperture": np.array(text["aperture"], dtype=float),
            }
            for key in ("low", "vref", "vref_hi", "vref_lo", "odt_centre"):
                if key in text:
                    blocks[key] = float(text[key])
        else:
            with open(path, "rb") as stream:
                blocks = pickle.load(stream)
    except (KeyError, TypeError, ValueError, pickle.UnpicklingError, EOFError) as error:
        raise ModelError(f"{path}: unreadable blocks ({error})") from None
    return check_blocks(blocks)


def threshold(blocks, table, slicer, code):
    """Measured threshold (V, about the slicer's own reference) at a code.

    Codes between two measured ones are interpolated; a code outside the
    measured span raises, because the DAC bends there.
    """
    row = np.asarray(blocks["thresholds"][table][slicer], dtype=float)
    measured = np.flatnonzero(np.isfinite(row))
    if not measured[0] <= code <= measured[-1]:
        raise ModelError(f"{table} threshold of slicer {slicer} asked at code {code}, "
                         f"measured from {measured[0]} to {measured[-1]}")
    return float(np.interp(code, measured, row[measured]))


def nearest_code(blocks, table, slicer, level):
    """The measured-span code whose threshold lies nearest a level about the reference."""
    row = np.asarray(blocks["thresholds"][table][slicer], dtype=float)
    measured = np.flatnonzero(np.isfinite(row))
    codes = np.arange(measured[0], measured[-1] + 1)
    values = np.interp(codes, measured, row[measured])
    if not values[0] - 0.5 * (values[1] - values[0]) <= level <= values[-1] + 0.5 * (values[-1] - values[-2]):
        raise ModelError(f"slicer {slicer} needs {1e3 * level:.1f} mV, beyond its measured "
                         f"{table} codes {measured[0]} to {measured[-1]}")
    return int(codes[np.argmin(np.abs(values - level))])


def instants(blocks, delay_code, skew=0.0):
    """Each half's sampling instant after the launch of the bit its clock edge is aligned with.

    DQS leaves the far end edge-aligned with DQ, the rising edge with an even
    bit and the falling one with the next, so the table's times from each
    launch plus the aperture place the even and the odd samples on the pulse.
    """
    if not 0 <= int(delay_code) < DELAY_CODES or int(delay_code) != delay_code:
        raise ModelError(f"delay code {delay_code} outside 0 to {DELAY_CODES - 1}")
    row = np.asarray(blocks["table"], dtype=float)[int(delay_code)]
    aperture = np.asarray(blocks["aperture"], dtype=float)
    return np.array([row[1] + aperture[0] + skew, row[2] + aperture[1] + skew])


# ------------------------------------------------------------------------------
# Pulse sampling: y_n = sum_k h_k x_(n-k)
# ------------------------------------------------------------------------------

def cursors(grid, response, instant, first=None, last=None, slope=None):
    """Cursors h_k = h(instant + k UI) and their slopes dh/dt, over the recorded response.

    Bit n - k adds x_(n-k) h_k to sample n. Negative k are later bits (pre-cursors).
    slope may hold dh/dt on the grid, computed once for many instants.
    """
    grid = np.asarray(grid, dtype=float)
    response = np.asarray(response, dtype=float)
    if first is None:
        first = int(np.ceil((grid[0] - instant) / UI - 1e-9))
    if last is None:
        last = int(np.floor((grid[-1] - instant) / UI + 1e-9))
    ks = np.arange(first, last + 1)
    at = instant + ks * UI
    inside = (at >= grid[0]) & (at <= grid[-1])
    values = np.where(inside, np.interp(at, grid, response), 0.0)
    slope = np.gradient(response, grid) if slope is None else slope
    slopes = np.where(inside, np.interp(at, grid, slope), 0.0)
    return ks, values, slopes


def main_cursor(grid, victim, instant):
    """k of the largest victim cursor: sample n decides bit n - k."""
    grid = np.asarray(grid, dtype=float)
    first = int(np.ceil((grid[0] - instant) / UI - 1e-9))
    last = int(np.floor((grid[-1] - instant) / UI + 1e-9))
    ks = np.arange(first, last + 1)
    at = instant + ks * UI
    inside = (at >= grid[0]) & (at <= grid[-1])
    values = np.where(inside, np.interp(at, grid, np.asarray(victim, dtype=float)), 0.0)
    return int(ks[np.argmax(values)])


@dataclass
class PatternSamples:
    """One PRBS7 period of one half's samples, with the worst crosstalk of each bit.

    With several instants, levels and slopes hold one row and the crosstalk
    one entry per instant.
    """
    bits: np.ndarray          # bit decided
    previous: np.ndarray      # bit before it
    levels: np.ndarray        # victim's level above low at each sample (V)
    slopes: np.ndarray        # its slope (V/s)
    crosstalk_one: np.ndarray   # aggressor sum that lowers a one the most (V)
    crosstalk_zero: np.ndarray  # aggressor sum that raises a zero the most (V)
    crosstalk_mean: np.ndarray  # aggressor sum for random aggressor bits (V)


@functools.cache
def training_pattern():
    pattern = prbs7(127).astype(int)
    pattern.flags.writeable = False
    return pattern


@functools.cache
def rotations(size, first, last):
    """Row k - first holds the indices of np.roll(pattern, k), for k from first to last."""
    index = (np.arange(size)[None, :] - np.arange(first, last + 1)[:, None]) % size
    index.flags.writeable = False
    return index


# samples kept while one training runs, by blocks and instant
remembered = None


@contextlib.contextmanager
def remembering_samples():
    """Keep each instant's pattern samples while the block results stay as they are.

    The training stand-in sweeps the same delay codes in every round, and
    the samples at a code depend on nothing else.
    """
    global remembered
    saved, remembered = remembered, {}
    try:
        yield
    finally:
        remembered = saved


def pattern_samples(blocks, instant, main=None, victim=None):
    """Victim levels over one period of a repeating pattern, sampled at one or more instants.

    The aggressors run on their own sequences, unlocked to the victim, so
    each bit is given their peak-distortion worst case.
    """
    if remembered is not None and main is None and victim is None and np.ndim(instant) == 0:
        key = (id(blocks), float(instant))
        if key not in remembered:
            remembered[key] = sampled_pattern(blocks, instant)
        return remembered[key]
    return sampled_pattern(blocks, instant, main, victim)


def sampled_pattern(blocks, instant, main=None, victim=None):
    grid = np.asarray(blocks["grid"], dtype=float)
    times = np.atleast_1d(np.asarray(instant, dtype=float))
    victim = training_pattern() if victim is None else np.asarray(victim, dtype=int)
    main = main_cursor(grid, blocks["responses"]["victim"], times[0]) if main is None else main
    first = int(np.ceil((grid[0] - times.max()) / UI - 1e-9))
    last = int(np.floor((grid[-1] - times.min()) / UI + 1e-9))
    ks = np.arange(first, last + 1)
    at = times[:, None] + ks[None, :] * UI
    inside = (at >= grid[0]) & (at <= grid[-1])

    def sampled(response, slope=False):
        response = np.asarray(response, dtype=float)
        if slope:
            response = np.gradient(response, grid)
        return np.where(inside, np.interp(at, grid, response), 0.0)

    # bit j - k of the pattern under cursor k at sample j
    shifted = victim[rotations(victim.size, first, last)].astype(float)
    levels = sampled(blocks["responses"]["victim"]) @ shifted
    slopes = sampled(blocks["responses"]["victim"], slope=True) @ shifted
    crosstalk = [sampled(blocks["responses"][name]) for name in LINES[1:]]
    one = sum(np.minimum(values, 0).sum(axis=1) for values in crosstalk)
    zero = sum(np.maximum(values, 0).sum(axis=1) for values in crosstalk)
    mean = sum(0.5 * values.sum(axis=1) for values in crosstalk)
    if np.ndim(instant) == 0:
        levels, slopes, one, zero, mean = levels[0], slopes[0], one[0], zero[0], mean[0]
    return PatternSamples(np.roll(victim, main), np.roll(victim, main + 1), levels, slopes,
                          one, zero, mean)


def selected(samples, upper, lower):
    """Each bit's threshold: the upper one after a one, the lower after a zero."""
    return np.where(samples.previous == 1, upper, lower)


def margins(samples, upper, lower):
    """Noiseless distance of each bit from its selected threshold, both above low."""
    thresholds = selected(samples, upper, lower)
    one = np.asarray(samples.crosstalk_one)[..., None]
    zero = np.asarray(samples.crosstalk_zero)[..., None]
    return np.where(samples.bits == 1, samples.levels + one - thresholds,
                    thresholds - samples.levels - zero)


# ------------------------------------------------------------------------------
# Eyes
# ------------------------------------------------------------------------------

def half_eye(blocks, instant, upper, lower, main=None):
    """Eye height of one half about its thresholds (V, absolute), worst bit and crosstalk."""
    samples = pattern_samples(blocks, instant, main)
    low = float(blocks["low"])
    return 2 * float(np.min(margins(samples, upper - low, lower - low)))


def mission_thresholds(blocks, codes, offsets=(0, 0, 0, 0), scales=(1, 1, 1, 1)):
    """Absolute threshold (V) of each slicer at its code, on vref.

    A DAC step scale other than 1 acts about the DAC's zero, as in Dq.
    """
    values = []
    for slicer in range(4):
        value = threshold(blocks, "mission", slicer, codes[slicer])
        if scales[slicer] != 1:
            zero = threshold(blocks, "mission", slicer, DAC_ZERO)
            value = zero + scales[slicer] * (value - zero)
        values.append(float(blocks["vref"]) + value + offsets[slicer])
    return values


@dataclass
class Eye:
    height: float             # the smaller half (V)
    even: float
    odd: float


def dfe_eye(blocks, codes, delay_code, offsets=(0, 0, 0, 0), skew=0.0):
    """Eye of each half about the thresholds its mux selects, at given codes."""
    thresholds = mission_thresholds(blocks, codes, offsets)
    heights = [half_eye(blocks, instant, thresholds[upper], thresholds[lower])
               for instant, (upper, lower) in zip(instants(blocks, delay_code, skew), HALVES)]
    return Eye(min(heights), *heights)


def dfe_eye_mv(blocks, codes, delay_code):
    return 1e3 * dfe_eye(blocks, codes, delay_code).height


def plain_eye_at(blocks, delay_code, level=None):
    """Eye of a plain slicer (no DFE) at vref, or at another level, both halves."""
    level = float(blocks["vref"]) if level is None else level
    heights = [half_eye(blocks, instant, level, level) for instant in instants(blocks, delay_code)]
    return Eye(min(heights), *heights)


def widest_window(codes, passing):
    """First and last code of the widest run of passing codes, or None."""
    best, start = None, None
    for index, ok in enumerate(list(passing) + [False]):
        if ok and start is None:
            start = index
        elif not ok and start is not None:
            if best is None or codes[index - 1] - codes[start] > best[1] - best[0]:
                best = (codes[start], codes[index - 1])
            start = None
    return best


def centre_code(window):
    return int(math.floor(0.5 * (window[0] + window[1]) + 0.5))


@dataclass
class PlainEye:
    height: float             # V
    delay_code: int
    window: tuple             # first and last passing code of the coarse sweep


def plain_eye(blocks, step=4, level=None):
    """Plain-slicer eye at vref (or at another level), with the strobe where the coarse centring places it.

    Every step-th delay code is tried with both halves deciding against the
    level, and the strobe is set in the middle of the widest run of codes
    whose noiseless eye is open on both halves.
    """
    check_blocks(blocks)
    codes = list(range(0, DELAY_CODES, step))
    heights = [plain_eye_at(blocks, code, level).height for code in codes]
    window = widest_window(codes, [height > 0 for height in heights])
    if window is None:
        best = codes[int(np.argmax(heights))]
        return PlainEye(max(heights), best, (best, best))
    code = centre_code(window)
    return PlainEye(plain_eye_at(blocks, code, level).height, code, window)


def plain_eye_mv(blocks):
    return 1e3 * plain_eye(blocks).height


def sequence_eye(blocks, codes, delay_code, victim, aggressors, start=0):
    """Eye at given codes over given bit sequences, as the transistor lane sends them.

    Bit n of each sequence is launched n UI after bit 0, with even n aligned
    with a rising DQS edge. Samples from start on whose whole pulse history
    lies inside the sequences are counted, each against the threshold that the
    bit before it selects. Returns (Eye, bits counted).
    """
    check_blocks(blocks)
    thresholds = mission_thresholds(blocks, codes)
    lines = [np.asarray(bits, dtype=float) for bits in (victim, *aggressors)]
    if len(lines) != 3 or len({line.size for line in lines}) != 1:
        raise ModelError("sequence eye needs a victim and two aggressors of one length")
    grid, low = blocks["grid"], float(blocks["low"])
    heights = []
    counted = 0
    for half, instant in enumerate(instants(blocks, delay_code)):
        ks, _, _ = cursors(grid, blocks["responses"]["victim"], instant)
        main = main_cursor(grid, blocks["responses"]["victim"], instant)
        level = np.full(lines[0].size, low)
        for line, name in zip(lines, LINES):
            _, values, _ = cursors(grid, blocks["responses"][name], instant, ks[0], ks[-1])
            full = np.convolve(line, values)
            # sample n takes bit n - k under cursor k, from k = ks[0]
            level += full[np.arange(level.size) - ks[0]] if ks[0] <= 0 else \
                np.concatenate([np.zeros(ks[0]), full[:level.size - ks[0]]])
        n = np.arange(level.size)
        keep = (n % 2 == half) & (n >= start) & (n - ks[-1] >= 0) & (n - ks[0] < level.size) \
            & (n - main - 1 >= 0)
        bits, previous = lines[0][n[keep] - main], lines[0][n[keep] - main - 1]
        upper, lower = thresholds[HALVES[half][0]], thresholds[HALVES[half][1]]
        selected_levels = np.where(previous == 1, upper, lower)
        margin = np.where(bits == 1, level[keep] - selected_levels, selected_levels - level[keep])
        if margin.size == 0 or not (np.any(bits == 1) and np.any(bits == 0)):
            raise ModelError("sequences too short for an eye after the pulse history")
        heights.append(2 * float(margin.min()))
        counted += int(margin.size)
    return Eye(min(heights), *heights), counted


# ------------------------------------------------------------------------------
# Training stand-in: the codes the logic converges to, noiseless
# ------------------------------------------------------------------------------

def conditional_levels(blocks, instant):
    """Median level above low of each (bit, previous bit) class, with mean crosstalk.

    Sign-sign LMS on one class settles where half its samples lie above,
    which is the median.
    """
    samples = pattern_samples(blocks, instant)
    return {(bit, before): float(np.median(samples.levels[(samples.bits == bit)
                                                          & (samples.previous == before)]))
            + samples.crosstalk_mean
            for bit in (0, 1) for before in (0, 1)}


def dfe_terms(blocks, delay_code):
    """h1 and the centre (V, the centre absolute), as the adaptation finds them."""
    return terms_at(blocks, *instants(blocks, delay_code))


def terms_at(blocks, even_instant, odd_instant):
    """h1 and the centre from the conditional levels at each half's instant.

    The even half follows the two levels of a one on vref_hi and the odd half
    the two levels of a zero on vref_lo. Each half's h1 is half the
    difference of its levels and both are averaged; the centre is the mean
    of the four levels.
    """
    even, odd = conditional_levels(blocks, even_instant), conditional_levels(blocks, odd_instant)
    h1 = 0.25 * ((even[1, 1] - even[1, 0]) + (odd[0, 1] - odd[0, 0]))
    centre = 0.25 * (even[1, 1] + even[1, 0] + odd[0, 1] + odd[0, 0])
    return float(h1), float(blocks["low"]) + float(centre)


def centred_eye(grid, responses, dfe=False, steps=125):
    """Eye at the middle of the widest run of open instants, for pulses without a strobe table.

    The instants cover one UI about the victim's peak. A plain slicer sits at
    the data centre (half of every line's DC level), and with dfe the
    thresholds are the centre and h1 that the adaptation finds at each
    instant. Returns (height in V, instant).
    """
    blocks = {"grid": np.asarray(grid, dtype=float), "responses": responses, "low": 0.0}
    victim = np.asarray(responses["victim"], dtype=float)
    peak = blocks["grid"][int(np.argmax(victim))]
    times = peak + np.linspace(-UI / 2, UI / 2, steps + 1)
    heights = []
    for instant in times:
        if dfe:
            h1, centre = terms_at(blocks, instant, instant)
        else:
            samples = pattern_samples(blocks, instant)
            _, values, _ = cursors(blocks["grid"], victim, instant)
            h1, centre = 0.0, 0.5 * values.sum() + float(samples.crosstalk_mean)
        heights.append(half_eye(blocks, instant, centre + h1, centre - h1))
    window = widest_window(list(range(len(times))), [height > 0 for height in heights])
    middle = int(np.argmax(heights)) if window is None else centre_code(window)
    return heights[middle], float(times[middle])


def codes_for(blocks, h1, centre):
    vref = float(blocks["vref"])
    targets = (centre + h1 - vref, centre - h1 - vref)
    return [nearest_code(blocks, "mission", slicer, targets[slicer % 2]) for slicer in range(4)]


@dataclass
class Training:
    delay_code: int
    codes: list
    h1: float                 # V
    centre: float             # V, absolute
    eye: Eye
    window: tuple
    rounds: int


def train(blocks, rounds=8):
    """Coarse centring, then adaptation and fine centring until the code settles."""
    with remembering_samples():
        return training_rounds(blocks, rounds)


def training_rounds(blocks, rounds):
    code = plain_eye(blocks).delay_code
    window = (code, code)
    for round_ in range(1, rounds + 1):
        h1, centre = dfe_terms(blocks, code)
        slicer_codes = codes_for(blocks, h1, centre)
        sweep = list(range(DELAY_CODES))
        opened = [dfe_eye(blocks, slicer_codes, other).height > 0 for other in sweep]
        window = widest_window(sweep, opened)
        if window is None:
            raise ModelError(f"no delay code opens the DFE eye at codes {slicer_codes}")
        moved, code = abs(centre_code(window) - code), centre_code(window)
        if moved <= 1:
            break
    h1, centre = dfe_terms(blocks, code)
    slicer_codes = codes_for(blocks, h1, centre)
    return Training(code, slicer_codes, h1, centre, dfe_eye(blocks, slicer_codes, code), window, round_)


# ------------------------------------------------------------------------------
# Bathtub at a bit error rate
# ------------------------------------------------------------------------------

def q_function(x):
    return np.asarray(0.5 * np.frompyfunc(math.erfc, 1, 1)(np.asarray(x, dtype=float) / math.sqrt(2)),
                      dtype=float)


def q_inverse(rate):
    """x with Q(x) = rate, by bisection (7.034 at 1e-12)."""
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if 0.5 * math.erfc(middle / math.sqrt(2)) > rate:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@dataclass
class Bathtub:
    shifts: np.ndarray        # strobe shift from the sample (s)
    rates: np.ndarray         # estimated bit error rate of the worst bit
    left: float               # open span before the sample at the rate asked (s)
    right: float              # and after it


def bathtub(blocks, instant, upper, lower, noise=NOISE, jitter=JITTER, rate=BER, span=UI):
    """Worst-bit error rate of one half against a shift of its sampling instant.

    At each shift, the vertical noise gives every bit of the pattern the rate
    Q(margin / noise), and the random jitter spreads the instant, so that
    rate is averaged over a Gaussian of the jitter's rms about the shift. The
    worst bit gives the bathtub, and where it crosses the rate asked gives
    the open span on each side of the sample. Thresholds are absolute (V).
    """
    low = float(blocks["low"])
    main = main_cursor(blocks["grid"], blocks["responses"]["victim"], instant)
    reach = JITTER_SPREAD * jitter
    steps = int(round((span + reach) / BATHTUB_STEP))
    fine = BATHTUB_STEP * np.arange(-steps, steps + 1)

    # noiseless distance of every bit from its threshold, at each shift
    distances = margins(pattern_samples(blocks, instant + fine, main), upper - low, lower - low)

    # vertical noise: each bit's error rate at each shift
    vertical = q_function(distances / noise) if noise > 0 else (distances <= 0).astype(float)

    # random jitter: each rate averaged over the Gaussian spread of the instant
    if jitter > 0:
        offsets = BATHTUB_STEP * np.arange(-int(round(reach / BATHTUB_STEP)),
                                           int(round(reach / BATHTUB_STEP)) + 1)
        weights = np.exp(-0.5 * (offsets / jitter) ** 2)
        weights /= weights.sum()
        spread = np.array([np.convolve(column, weights, mode="valid") for column in vertical.T]).T
        shifts = fine[len(offsets) // 2:len(fine) - len(offsets) // 2]
    else:
        spread, shifts = vertical, fine

    # the worst bit, and where it crosses the rate asked
    rates = spread.max(axis=1)

    left = right = 0.0
    centre = int(np.argmin(np.abs(shifts)))
    if rates[centre] <= rate:
        right = edge(shifts[centre:], rates[centre:], rate)
        left = -edge(shifts[centre::-1], rates[centre::-1], rate)
    return Bathtub(shifts, rates, left, right)


def edge(shifts, rates, rate):
    """Where the rate first rises past the rate asked, interpolated in log rate."""
    above = np.flatnonzero(rates > rate)
    if above.size == 0:
        return float(shifts[-1])
    k = int(above[0])
    low, high = math.log10(max(rates[k - 1], 1e-300)), math.log10(rates[k])
    fraction = (math.log10(rate) - low) / (high - low)
    return float(shifts[k - 1] + fraction * (shifts[k] - shifts[k - 1]))


@dataclass
class Margin:
    margin: float             # UI, both halves' common open span about the sample
    left: float               # UI before the sample, the smaller half
    right: float              # UI after it
    halves: list = field(default_factory=list)


def margin(blocks, codes, delay_code, noise=NOISE, jitter=JITTER, rate=BER,
           offsets=(0, 0, 0, 0), skew=0.0, scales=(1, 1, 1, 1)):
    """Estimated timing margin about the trained delay code and thresholds.

    A delay code moves both halves together, so the margin is the span the
    strobe can move both ways with each half at the rate asked: the smaller
    half's span before the sample plus the smaller half's span after it. A
    duty-cycle error therefore shows as the two halves' spans disagreeing.
    """
    check_blocks(blocks)
    thresholds = mission_thresholds(blocks, codes, offsets, scales)
    halves = [bathtub(blocks, instant, thresholds[upper], thresholds[lower], noise, jitter, rate)
              for instant, (upper, lower) in zip(instants(blocks, delay_code, skew), HALVES)]
    left = min(half.left for half in halves)
    right = min(half.right for half in halves)
    return Margin((left + right) / UI, left / UI, right / UI, halves)


def margin_ui(blocks, codes, delay_code, noise=NOISE, jitter=JITTER, rate=BER):
    return margin(blocks, codes, delay_code, noise, jitter, rate).margin


# ------------------------------------------------------------------------------
# One DQ for the logic bench
# ------------------------------------------------------------------------------

PATTERNS = ("idle", "prbs7", "marker")
HISTORY = 64

# calls of up to this many samples take their levels from windows, longer ones by convolution
SHORT = 256
SHORT_LOOP = 64


def speculative_decisions(upper, lower, previous):
    """Mux outputs d_n = upper_n if d_(n-1) else lower_n, from the previous d.

    Where both slicers agree, d_n is known outright. Between such samples each
    d_n copies d_(n-1) (upper 1, lower 0) or inverts it (upper 0, lower 1), so
    d_n is the last known decision XOR the parity of the inversions since it.
    """
    upper = np.asarray(upper, dtype=bool)
    lower = np.asarray(lower, dtype=bool)
    if upper.size <= SHORT_LOOP:
        decided = []
        state = bool(previous)
        for top, bottom in zip(upper.tolist(), lower.tolist()):
            state = top if state else bottom
            decided.append(state)
        return np.array(decided, dtype=bool)

    # the previous decision leads as a known sample
    upper = np.concatenate([[bool(previous)], upper])
    lower = np.concatenate([[bool(previous)], lower])
    parity = np.logical_xor.accumulate(~upper & lower)
    anchor = np.where(upper == lower, np.arange(upper.size, dtype=np.int32), 0)
    np.maximum.accumulate(anchor, out=anchor)
    return ((upper ^ parity)[anchor] ^ parity)[1:]


def cyclic(sequence, start, count):
    """count bits of a repeating sequence from position start."""
    begin = start % sequence.size
    if begin + count <= sequence.size:
        return sequence[begin:begin + count]
    return np.resize(np.roll(sequence, -begin), count)


class Dq:
    """One DQ: far-end patterns through the measured pulses into four slicers, two muxes and 1:4 deserialisers."""

    def __init__(self, blocks, seed, offset_mv=(0, 0, 0, 0), skew_ps=0.0, step_scale=(1, 1, 1, 1),
                 divider_phase=0, noise=NOISE, jitter=JITTER, prbs_start=None):
        self.blocks = check_blocks(blocks)
        if len(offset_mv) != 4 or len(step_scale) != 4:
            raise ModelError("offset_mv and step_scale need one value for each of the four slicers")
        if not 0 <= divider_phase <= 3:
            raise ModelError(f"divider phase {divider_phase} outside 0 to 3")
        self.offsets = 1e-3 * np.asarray(offset_mv, dtype=float)
        self.scales = np.asarray(step_scale, dtype=float)
        self.skew = 1e-12 * skew_ps
        self.noise, self.jitter = noise, jitter
        self.random = np.random.default_rng(seed)
        self.starts = (int(self.random.integers(127)) if prbs_start is None else int(prbs_start) % 127,
                       int(self.random.integers(511)), int(self.random.integers(2047)))
        self.sequences = (prbs7(127), prbs9(511, seed=AGGRESSOR_SEEDS[0]),
                          prbs11(2047, seed=AGGRESSOR_SEEDS[1]))

        # bits sent before `position`, oldest first; the line idles high
        self.sent = np.ones((3, HISTORY))
        self.position = 0
        self.previous = 0
        self.skip = 2 * int(divider_phase)
        self.strobe_active = True
        self.cache = {}

    # --------------------------------------------------------------------------
    # what the far end sends

    def bits(self, pattern, start, count):
        """Victim and aggressor bits at UI indices start .. start + count - 1."""
        # A far end that does not drive leaves the pad at the ODT's level, the
        # level of a long run of ones. An undriven pad with the ODT off is taken
        # as high too, because no response was measured for it.
        if pattern == "idle":
            return np.ones((3, count))
        sent = np.empty((3, count))
        if pattern == "marker":
            sent[:] = cyclic(MARKER, start, count)
            return sent
        for line, (sequence, offset) in enumerate(zip(self.sequences, self.starts)):
            sent[line] = cyclic(sequence, start + offset, count)
        return sent

    # --------------------------------------------------------------------------
    # what the slicers see

    def timing(self, delay_code):
        """Cursors and slopes of the three lines for each half at a delay code, on one k range."""
        key = ("timing", delay_code)
        if key not in self.cache:
            grid = self.blocks["grid"]
            times = instants(self.blocks, delay_code, self.skew)
            first = min(int(np.ceil((grid[0] - t) / UI - 1e-9)) for t in times)
            last = max(int(np.floor((grid[-1] - t) / UI + 1e-9)) for t in times)
            if last > HISTORY or first < -HISTORY:
                raise ModelError("pulse responses reach further than the model's bit history")
            # kernels (half, line, k from first to last, value or slope)
            kernels = np.array([[np.stack(cursors(grid, self.blocks["responses"][name], instant,
                                                  first, last, self.slope(name))[1:], axis=1)
                                 for name in LINES] for instant in times])
            # windows hold k from last down to first: (line, k, even value and slope, odd value and slope)
            windows = kernels[:, :, ::-1, :].transpose(1, 2, 0, 3).reshape(3, last - first + 1, 4)
            self.cache[key] = (first, last, kernels, np.ascontiguousarray(windows))
        return self.cache[key]

    def slope(self, name):
        key = ("slope", name)
        if key not in self.cache:
            grid = np.asarray(self.blocks["grid"], dtype=float)
            self.cache[key] = np.gradient(np.asarray(self.blocks["responses"][name], dtype=float), grid)
        return self.cache[key]

    def threshold(self, table, slicer, code):
        key = ("threshold", table, slicer, code)
        if key not in self.cache:
            self.cache[key] = threshold(self.blocks, table, slicer, code)
        return self.cache[key]

    def thresholds(self, codes, sel_e, sel_o):
        """Absolute threshold of each slicer (V), with its offset and DAC step scale."""
        key = ("thresholds", tuple(codes), sel_e, sel_o)
        if key not in self.cache:
            values = []
            for slicer in range(4):
                select = sel_e if slicer < 2 else sel_o
                if select == VREF:
                    table, reference = "mission", self.blocks["vref"]
                elif (select, slicer < 2) in ((VREF_HI, True), (VREF_LO, False)):
                    table = "training"
                    reference = self.blocks["vref_hi"] if slicer < 2 else self.blocks["vref_lo"]
                else:
                    raise ModelError(f"slicer {slicer} has no thresholds measured on select {select}")
                value = self.threshold(table, slicer, codes[slicer])
                if self.scales[slicer] != 1:
                    # the step scales about the DAC's zero, which must then be measured
                    zero = self.threshold(table, slicer, DAC_ZERO)
                    value = zero + self.scales[slicer] * (value - zero)
                values.append(float(reference) + value + self.offsets[slicer])
            self.cache[key] = np.array(values)
        return self.cache[key]

    def levels(self, sent, kernels, windows, count):
        """Slicer-input samples n = 0 .. count - 1 and their slopes, from the bits about them.

        sent holds bits from n = -last to n = count - 1 - first. Each half takes
        its own samples, even n on the rising strobe edge.
        """
        if count <= SHORT:
            return self.window_levels(sent, windows, count)
        values = np.full(count, float(self.blocks["low"]))
        slopes = np.zeros(count)
        for half in (0, 1):
            for line in range(3):
                # np.convolve flips the kernel, which lines k up with bit n - k
                values[half::2] += np.convolve(sent[line], kernels[half, line, :, 0], mode="valid")[half::2]
                slopes[half::2] += np.convolve(sent[line], kernels[half, line, :, 1], mode="valid")[half::2]
        return values, slopes

    def window_levels(self, sent, windows, count):
        """levels() from the windows, one row of bits for each sample."""
        values = np.full(count, float(self.blocks["low"]))
        slopes = np.zeros(count)
        length = sent.shape[1] - count + 1
        # row n of the windows holds bits n - last .. n - first
        index = np.arange(count)[:, None] + np.arange(length)[None, :]
        result = np.tensordot(sent[:, index], windows, axes=([0, 2], [0, 1]))
        for half in (0, 1):
            values[half::2] += result[half::2, 2 * half]
            slopes[half::2] += result[half::2, 2 * half + 1]
        return values, slopes

    # --------------------------------------------------------------------------
    # words

    def snapshot(self):
        """Where the far end, the mux and the noise stand, to return to with rewind()."""
        return (self.sent, self.position, self.previous, self.skip, self.strobe_active,
                self.random.bit_generator.state)

    def rewind(self, snapshot):
        self.sent, self.position, self.previous, self.skip, self.strobe_active, state = snapshot
        self.random.bit_generator.state = state

    def resume(self, snapshot, controls, count, last):
        """Return to a snapshot, then pass count words with running dividers whose last decision was last.

        Nothing is sliced, so a testbench can take back words it made ahead
        and did not use at a fraction of their cost. The noise drawn for the
        words passed is drawn again and dropped, which leaves the generator
        exactly where making them in calls of whole words had left it.
        """
        self.sent, self.position, self.previous, self.skip, self.strobe_active, state = snapshot
        self.random.bit_generator.state = state
        if not count:
            return
        samples = 8 * count + self.skip
        self.random.standard_normal(2 * samples)
        upcoming = self.bits(controls["pattern"], self.position, samples)
        self.sent = np.concatenate([self.sent, upcoming], axis=1)[:, -HISTORY:]
        self.position += samples
        self.skip = 0
        self.previous = int(last)
        self.strobe_active = bool(controls["ck_sel"]) or controls["pattern"] != "idle"

    def paired_words(self, controls, pairs):
        """pairs calls of sampled_words(controls, 2) in a row, made at once.

        The words, the samples, the noise drawn and the state left are exactly
        those of the calls, so a testbench that asks for two words at a time
        can make many ahead. The pulse sums of all pairs are one matrix
        product, whose rows the BLAS sums as in a product of their own.
        """
        running = bool(controls["ck_sel"]) or controls["pattern"] != "idle"
        if controls["div_rst"] or not running or pairs < 1:
            parts = [self.sampled_words(controls, 2) for _ in range(pairs)]
            if not parts:
                return self.sampled_words(controls, 0)
            return tuple(np.concatenate(part) for part in zip(*parts))
        codes = self.check(controls)
        skip = self.skip
        total = 16 * pairs + skip
        self.strobe_active = True

        first, last, kernels, windows = self.timing(int(controls["dly"]))
        upcoming = self.bits(controls["pattern"], self.position, total + max(0, -first))
        line = np.concatenate([self.sent, upcoming], axis=1)
        self.sent = line[:, total:total + HISTORY]
        self.position += total

        # call i takes samples start .. start + length - 1, the first with the skip
        starts = [0] + [skip + 16 * i for i in range(1, pairs)]
        lengths = [16 + skip] + [16] * (pairs - 1)
        if controls["cal_en"]:
            values, slopes = np.full(total, float(self.blocks["vref"])), np.zeros(total)
        else:
            values, slopes = self.window_levels(line[:, HISTORY - last:HISTORY + total - first], windows, total)

        # each call draws its noise, then its jitter
        drawn = self.random.standard_normal(2 * total)
        noise, jitter = np.empty(total), np.empty(total)
        for start, length in zip(starts, lengths):
            noise[start:start + length] = drawn[2 * start:2 * start + length]
            jitter[start:start + length] = drawn[2 * start + length:2 * (start + length)]
        values += self.noise * noise
        values += self.jitter * slopes * jitter

        upper, lower, decided = self.decisions(values, codes, controls, self.previous)
        self.skip = 0
        q, obs = sliced(decided[skip:], upper[skip:], lower[skip:], 2 * pairs)
        return q, obs, values[skip:].reshape(2 * pairs, 8)

    def check(self, controls):
        for key in ("codes", "dly", "sel_e", "sel_o", "cal_en", "ck_sel", "odt_en_n", "div_rst", "pattern"):
            if key not in controls:
                raise ModelError(f"controls have no {key!r}")
        if controls["pattern"] not in PATTERNS:
            raise ModelError(f"pattern {controls['pattern']!r} is not one of {PATTERNS}")
        codes = [int(code) for code in controls["codes"]]
        if len(codes) != 4 or not all(0 <= code < CODES for code in codes):
            raise ModelError(f"slicer codes {controls['codes']} must be four codes 0 to 63")
        if controls["odt_en_n"] and controls["pattern"] != "idle" and not controls["cal_en"]:
            raise ModelError("the pulse responses were measured with the ODT on")
        return codes

    def words(self, controls, count):
        """q (count, 8) and obs (count, 4) for count rclk200 words, 8 UI each."""
        q, obs, _ = self.sampled_words(controls, count)
        return q, obs

    def sampled_words(self, controls, count):
        """words(), and the eight slicer-input samples (V) of each word for retuned()."""
        codes = self.check(controls)
        if int(count) != count or count < 0:
            raise ModelError(f"word count {count} must be a whole number, 0 or more")
        count = int(count)
        pattern = controls["pattern"]
        if controls["div_rst"]:
            # dividers held: no word clock, and the first word after release starts on the next rising edge
            self.skip = 0
        samples = 8 * count + self.skip
        self.strobe_active = bool(controls["ck_sel"]) or pattern != "idle"

        first, last, kernels, windows = self.timing(int(controls["dly"]))
        upcoming = self.bits(pattern, self.position, samples + max(0, -first))
        sent = np.concatenate([self.sent, upcoming], axis=1)[:, HISTORY - last:HISTORY + samples - first]
        self.sent = np.concatenate([self.sent, upcoming[:, :samples]], axis=1)[:, -HISTORY:]
        self.position += samples

        empty = (np.zeros((0, 8), dtype=np.uint8), np.zeros((0, 4), dtype=np.uint8), np.zeros((0, 8)))
        if not self.strobe_active or samples == 0:
            return empty

        if controls["cal_en"]:
            values, slopes = np.full(samples, float(self.blocks["vref"])), np.zeros(samples)
        else:
            values, slopes = self.levels(sent, kernels, windows, samples)
        noise, jitter = self.random.standard_normal((2, samples))
        values += self.noise * noise
        values += self.jitter * slopes * jitter

        upper, lower, decided = self.decisions(values, codes, controls, self.previous)
        if controls["div_rst"]:
            return empty
        skip, self.skip = self.skip, 0
        q, obs = sliced(decided[skip:], upper[skip:], lower[skip:], count)
        return q, obs, values[skip:].reshape(count, 8)

    def retuned(self, controls, values, previous):
        """Words from samples already taken, decided against the thresholds of controls.

        A DAC code settles well within a word, so a code that changes after
        words were made ahead changes only their decisions. values holds each
        word's eight samples, as sampled_words() gives them, and previous is
        the decision before the first.
        """
        codes = self.check(controls)
        upper, lower, decided = self.decisions(values.reshape(-1), codes, controls, previous)
        return sliced(decided, upper, lower, values.shape[0])

    def decisions(self, values, codes, controls, previous):
        """Both slicers of each half and the mux output, which the model then takes as its last."""
        samples = values.size
        limits = self.thresholds(codes, int(controls["sel_e"]), int(controls["sel_o"]))
        upper = np.empty(samples, dtype=bool)
        lower = np.empty(samples, dtype=bool)
        for half, (top, bottom) in enumerate(HALVES):
            np.greater(values[half::2], limits[top], out=upper[half::2])
            np.greater(values[half::2], limits[bottom], out=lower[half::2])
        decided = speculative_decisions(upper, lower, previous)
        self.previous = int(decided[-1])
        return upper, lower, decided


def sliced(decided, upper, lower, count):
    """q and obs of count words from their samples' decisions."""
    words = decided.reshape(count, 8).astype(np.uint8)
    q = np.concatenate([words[:, 0::2], words[:, 1::2]], axis=1)
    obs = np.stack([upper[6::8], lower[6::8], upper[7::8], lower[7::8]], axis=1).astype(np.uint8)
    return q, obs


# ------------------------------------------------------------------------------
# Figures of the model bench
# ------------------------------------------------------------------------------

def figures(blocks, codes=None, delay_code=None):
    """The model's figures at one corner, about given codes or the training stand-in's."""
    check_blocks(blocks)
    plain = plain_eye(blocks)
    training = train(blocks)
    if codes is None or delay_code is None:
        codes, delay_code = training.codes, training.delay_code
    found = margin(blocks, codes, delay_code)
    eye = dfe_eye(blocks, codes, delay_code)
    values = {
        "plain_eye_mv":         1e3 * plain.height,
        "plain_code":           plain.delay_code,
        "plain_eye_centre_mv":  1e3 * plain_eye(blocks, level=training.centre).height,
        "dfe_eye_mv":           1e3 * eye.height,
        "dfe_eye_even_mv":      1e3 * eye.even,
        "dfe_eye_odd_mv":       1e3 * eye.odd,
        "margin_ui":            found.margin,
        "margin_left_ui":       found.left,
        "margin_right_ui":      found.right,
        "strobe_code":          int(delay_code),
        "h1_mv":                1e3 * training.h1,
        "centre_mv":            1e3 * (training.centre - float(blocks["vref"])),
        "ideal_code":           training.delay_code,
    }
    for slicer in range(4):
        values[f"code{slicer}"] = int(codes[slicer])
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m readeq.model",
                                     description="Link model figures from one corner's block results")
    parser.add_argument("blocks", help="blocks.pickle of the lane bench, or a JSON case")
    arguments = parser.parse_args(argv)
    try:
        found = figures(load_blocks(arguments.blocks))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
