# ------------------------------------------------------------------------------
# sampling.py              Words, indices and edges from lane waveforms
# ------------------------------------------------------------------------------

import numpy as np

from readeq import waveform
from readeq.decks import START, UI


def word_bits(wave, clock, half, vdd):
    """Bits of one half, oldest first, read at the rising edge of its word clock.

    The deserialiser loads its words on the falling edge, so they are stable
    about the rising one.
    """
    time = wave["time"]
    reads = waveform.crossings(time, wave[clock], vdd / 2, "rising")
    words = [waveform.interpolate(time, wave[f"v(q{half}{bit})"], reads) > vdd / 2
             for bit in (3, 2, 1, 0)]
    return np.stack(words, axis=1).reshape(-1).astype(np.uint8), np.repeat(reads, 4)


def sample_indices(edges, reads, aperture, phase):
    """Index of the sent bit at the slicer when each word bit was sampled.

    At pipeline depth 0, q0 of a word read at time t was sampled on the last
    clock edge before t and q3 three edges before that; the sample lies the
    aperture after its edge. Bit n is at its sampling point phase after
    START + n UI. Returns one index for each bit, oldest first, as
    word_bits orders them.

    The words are read at one phase of their half's clock. Where that phase
    lies within a few ps of a clock edge, the last edge before each read
    alternates between two edges, so every read is taken half a clock period
    past the mean phase before the edge is found.
    """
    edges = np.asarray(edges, dtype=float)
    reads = np.asarray(reads, dtype=float)
    if len(edges) < 2 or len(reads) == 0:
        raise ValueError("no clock edges or no word reads")
    period = float(np.median(np.diff(edges)))
    before = np.searchsorted(edges, reads) - 1
    if np.any(before < 0):
        raise ValueError("a word was read before the first clock edge of its half")
    angle = 2 * np.pi * (reads - edges[before]) / period
    mean_phase = period * np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * np.pi)
    last = np.searchsorted(edges, reads - mean_phase + period / 2) - 1
    if np.any(last < 3):
        raise ValueError("a word was read before four clock edges of its half")
    sampled = edges[last[:, None] + np.array([-3, -2, -1, 0])] + aperture
    return np.rint((sampled - START - phase) / UI).astype(int).reshape(-1)


def aperture_samples(wave, vdd, offsets):
    """Slicer-input voltage and vref at each aperture, in time order, with the half."""
    time = wave["time"]
    samples = []
    for half, clock, vref in ((0, "v(xlane.clk_e)", "v(xlane.vref_e)"),
                              (1, "v(xlane.clk_o)", "v(xlane.vref_o)")):
        edges = waveform.crossings(time, wave[clock], vdd / 2, "rising") + offsets[half]
        edges = edges[(edges > START) & (edges < time[-1])]
        samples += [(t, half) for t in edges]
    samples.sort()
    times = np.array([t for t, _ in samples])
    halves = np.array([h for _, h in samples])
    din = waveform.interpolate(time, wave["v(pad)"], times)
    vref = np.where(halves == 0, waveform.interpolate(time, wave["v(xlane.vref_e)"], times),
                    waveform.interpolate(time, wave["v(xlane.vref_o)"], times))
    return times, halves, din, vref


def track_edges(inputs, outputs, measured, limit):
    """Output edge of each measured input edge, for a delay that drifts slowly.

    The first input edge is taken to cause the first output edge. Each later
    measured edge is matched to the output edge nearest the delay found for
    the one before; a jump larger than the limit raises.
    """
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if len(inputs) == 0 or len(outputs) == 0:
        raise ValueError("no edges to track")
    if max(measured) >= len(inputs):
        raise ValueError(f"edge {max(measured)} asked for, {len(inputs)} input edges found")
    delay = outputs[0] - inputs[0]
    found = []
    for index in measured:
        nearest = outputs[int(np.argmin(np.abs(outputs - inputs[index] - delay)))]
        if abs(nearest - inputs[index] - delay) > limit:
            raise ValueError(f"lost the edge at input edge {index}")
        delay = nearest - inputs[index]
        found.append(nearest)
    return np.array(found)
