# ------------------------------------------------------------------------------
# channel.py               Channel loss, pulse and eye figures
# ------------------------------------------------------------------------------
"""Channel loss, pulse response, crosstalk and plain-eye estimate.

Run as ``python -m readeq.channel --dir DIR`` to simulate the channel in DIR
and print its figures, or ``python -m readeq.channel --plot
doc/img/channel_loss.png`` to generate that figure from a fresh simulation.
"""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parents[1] / "bench"
AC_DECK = "channel_ac.sp"
AC_DATA = "channel_ac.txt"
PULSE_DECK = "channel_pulse.sp"
PULSE_DATA = "channel_pulse.txt"

NYQUIST = 800e6
UI = 625e-12
VDD = 1.8

# AC columns, as written by channel_ac.sp
THRU = "v(thru_out)"
FEXT = ("v(fext1_out)", "v(fext2_out)")
NEXT = ("v(next1_out)", "v(next2_out)")
LINK = "v(link_out)"
LINK_AGGRESSORS = ("v(linkx1_out)", "v(linkx2_out)")


class ChannelDataError(ValueError):
    """A simulation result is missing, empty or malformed."""


# ------------------------------------------------------------------------------
# reading ngspice results
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale column and a dict of vectors by name. A name that
    appears twice in a row (real and imaginary part of an AC vector) is
    returned as one complex vector.
    """
    path = Path(path)
    if not path.is_file():
        raise ChannelDataError(f"{path}: no such result file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ChannelDataError(f"{path}: fewer than two data rows")

    header = lines[0]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise ChannelDataError(f"{path}: non-numeric data ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise ChannelDataError(f"{path}: rows do not match the {len(header)} header names")
    if not np.all(np.isfinite(rows)):
        raise ChannelDataError(f"{path}: data holds nan or inf")
    scale = rows[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise ChannelDataError(f"{path}: scale column is not increasing")

    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            vectors[name] = rows[:, column]
            column += 1
    return scale, vectors


def vector(vectors, name, path=""):
    """Fetch one vector, failing with the file's name if it is absent."""
    if name not in vectors:
        raise ChannelDataError(f"{path}: no vector {name}")
    return vectors[name]


# ------------------------------------------------------------------------------
# frequency-domain figures
# ------------------------------------------------------------------------------

def gain_db(freq, response, frequency):
    """Gain in dB of a complex response at one frequency, interpolated in dB."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= frequency <= freq[-1]:
        raise ValueError(f"{frequency:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    magnitude = np.abs(np.asarray(response))
    if np.any(magnitude <= 0):
        raise ValueError("response has a zero magnitude")
    return float(np.interp(frequency, freq, 20 * np.log10(magnitude)))


def insertion_loss_db(freq, s21, frequency=NYQUIST):
    """Insertion loss in dB (a positive number) at one frequency."""
    return -gain_db(freq, s21, frequency)


def crosstalk_db(freq, responses, frequency=NYQUIST):
    """Power sum of several crosstalk responses at one frequency, in dB."""
    power = sum(10 ** (gain_db(freq, response, frequency) / 10) for response in responses)
    return float(10 * np.log10(power))


# ------------------------------------------------------------------------------
# pulse response
# ------------------------------------------------------------------------------

def pulse_spectrum(freq, width, rise):
    """Spectrum of a trapezoid pulse starting at t = 0.

    The pulse ramps linearly over rise, is width long at half height and has
    unit height, so it is a width-long rectangle convolved with a rise-long
    box of unit area.
    """
    freq = np.asarray(freq, dtype=float)
    rectangle = width * np.sinc(freq * width) * np.exp(-1j * np.pi * freq * width)
    ramp = np.sinc(freq * rise) * np.exp(-1j * np.pi * freq * rise)
    return rectangle * ramp


def pulse_response(freq, response, width=UI, rise=50e-12, taper=0.2, oversample=1):
    """Pulse response from a transfer function sampled from df to fmax.

    freq must be the uniform grid df, 2 df, ... N df. The DC point is taken as
    the real part of a linear extrapolation through the first two points,
    because a passive channel has a real DC gain. A raised-cosine taper over
    the top fraction taper of the band suppresses Gibbs ringing. The time
    record is 1/df long, starts at the pulse's own start (t = 0) and is
    returned as (t, v).
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.size < 8 or response.shape != freq.shape:
        raise ValueError("need at least 8 frequency points with one response each")
    step = freq[0]
    if step <= 0 or not np.allclose(freq, step * np.arange(1, freq.size + 1), rtol=1e-6, atol=0):
        raise ValueError("frequencies must be the uniform grid df, 2 df, ... N df")

    dc = (2 * response[0] - response[1]).real
    grid = np.concatenate(([0.0], freq))
    spectrum = np.concatenate(([dc], response)) * pulse_spectrum(grid, width, rise)

    window = np.ones_like(grid)
    start = grid[-1] * (1 - taper)
    band = grid > start
    if taper > 0:
        window[band] = 0.5 * (1 + np.cos(np.pi * (grid[band] - start) / (grid[-1] - start)))
    spectrum *= window

    points = 2 * (grid.size - 1) * oversample
    voltage = np.fft.irfft(spectrum, points) * points * step
    time = np.arange(points) / (points * step)
    return time, voltage


def sample(time, voltage, instants):
    """Linear interpolation of a waveform at the given instants."""
    return np.interp(instants, time, voltage, left=0.0, right=0.0)


def cursors(time, voltage, main, ui=UI, before=2, after=40):
    """Cursors h[-before] .. h[after] of a pulse response sampled about main."""
    offsets = np.arange(-before, after + 1)
    return offsets, sample(time, voltage, main + offsets * ui)


# ------------------------------------------------------------------------------
# eye estimates
# ------------------------------------------------------------------------------

def prbs7(length, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits as 0/1, from a nonzero seed."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be nonzero")
    bits = np.empty(length, dtype=int)
    for index in range(length):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def eye_from_cursors(victim, aggressors=(), offset=0.0, dfe_taps=0):
    """Worst-case eye height from cursor arrays, for +/-1 symbols.

    victim holds h[-before] .. h[after] with the main cursor at index before,
    given as (offsets, values). Each aggressor is the same at the victim's
    sampling instant. dfe_taps post-cursors are taken as cancelled. offset is
    the threshold's distance from the data centre. The result is twice the
    smaller distance from the threshold to the lowest one and the highest zero,
    and is negative when the eye is shut.
    """
    offsets, values = victim
    offsets = np.asarray(offsets)
    values = np.asarray(values, dtype=float)
    main = values[offsets == 0]
    if main.size != 1:
        raise ValueError("victim cursors need exactly one main cursor")
    cancelled = (offsets >= 1) & (offsets <= dfe_taps)
    residual = values[(offsets != 0) & ~cancelled]
    distortion = np.sum(np.abs(residual))
    for _, crosstalk in aggressors:
        distortion += np.sum(np.abs(crosstalk))
    return float(2 * (main[0] - distortion - abs(offset)))


def eye_prbs7(victim, aggressors=(), offset=0.0, dfe_taps=0):
    """Eye height over every bit of a PRBS7 with worst-case crosstalk.

    The victim's ISI comes from the PRBS7 pattern itself. Crosstalk is added
    at its peak-distortion worst case, because the aggressors' patterns are
    not locked to the victim's.
    """
    offsets, values = victim
    offsets = np.asarray(offsets)
    values = np.asarray(values, dtype=float)
    symbols = 2 * prbs7(127) - 1
    level = np.zeros(127)
    for offset_k, h in zip(offsets, values):
        if 1 <= offset_k <= dfe_taps:
            continue
        level += h * np.roll(symbols, offset_k)
    crosstalk = sum(np.sum(np.abs(x)) for _, x in aggressors)
    ones = level[symbols > 0].min() - crosstalk
    zeros = level[symbols < 0].max() + crosstalk
    return float(2 * min(ones - offset, offset - zeros))


def centred_eye(time, victim, aggressors=(), ui=UI, offset=0.0, dfe_taps=0,
                method="worst", steps=64):
    """Eye at the sampling phase that opens it most (delay-centred strobe).

    victim and each aggressor are pulse responses on the time axis, already
    scaled to +/-1 symbols. Returns (eye, main instant, victim cursors). The
    search covers one UI about the victim's peak.
    """
    estimate = eye_from_cursors if method == "worst" else eye_prbs7
    peak = time[int(np.argmax(victim))]
    best = None
    for main in peak + np.linspace(-ui / 2, ui / 2, steps + 1):
        victim_cursors = cursors(time, victim, main, ui)
        aggressor_cursors = [cursors(time, x, main, ui) for x in aggressors]
        eye = estimate(victim_cursors, aggressor_cursors, offset, dfe_taps)
        if best is None or eye > best[0]:
            best = (eye, main, victim_cursors)
    return best
