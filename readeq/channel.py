# ------------------------------------------------------------------------------
# channel.py               Channel loss, pulse, crosstalk and eye figures
# ------------------------------------------------------------------------------
"""Channel bench: loss, crosstalk, pulse check and the link model's eyes.

``python -m readeq.channel --dir DIR`` simulates bench/channel_ac.sp and
bench/channel_pulse.sp in DIR and prints the channel's figures.
``python -m readeq.channel --plot doc/img/channel_loss.png`` generates that
figure from a fresh AC simulation.
"""

import argparse
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from readeq import model, spice, waveform

BENCH = Path(__file__).resolve().parents[1] / "bench"
MODEL = "channel.spice"
AC_DECK = "channel_ac.sp"
AC_DATA = "channel_ac.txt"
PULSE_DECK = "channel_pulse.sp"
PULSE_DATA = "channel_pulse.txt"
OUTPUTS = {AC_DECK: AC_DATA, PULSE_DECK: PULSE_DATA}

NYQUIST = 800e6
UI = 625e-12
VDD = 1.8

# pulse of channel_pulse.sp
PULSE_RISE = 50e-12

# edge of the linear driver stand-in, 0 to 100 %
LINK_RISE = 80e-12

# AC vectors written by channel_ac.sp
THRU = "v(thru_out)"
FEXT = ("v(fext1_out)", "v(fext2_out)")
NEXT = ("v(next1_out)", "v(next2_out)")
LINK = "v(link_out)"
LINK_AGGRESSORS = ("v(linkx1_out)", "v(linkx2_out)")
PULSE_OUT = "v(ctrl_v)"


class ChannelDataError(ValueError):
    """A simulation result is missing, empty or malformed."""


# ------------------------------------------------------------------------------
# ngspice results
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """The scale column and a dict of vectors by name, from the shared reader."""
    try:
        vectors = waveform.read_wrdata(path)
    except waveform.WaveformError as error:
        raise ChannelDataError(str(error)) from None
    scale = vectors.pop(next(iter(vectors)))
    return scale, vectors


def pick(vectors, name, path):
    """One vector by name, failing with the file's name if it is absent."""
    if name not in vectors:
        raise ChannelDataError(f"{path}: no vector {name}")
    return vectors[name]


def run_deck(deck, directory):
    """Run one bench deck in batch mode with directory as working folder.

    The deck's output file is removed first, so a failed run can never
    leave an older result behind.
    """
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    output = directory / OUTPUTS[deck]
    output.unlink(missing_ok=True)
    include = f".include {MODEL}\n"
    text = (BENCH / deck).read_text()
    if text.count(include) != 1:
        raise ChannelDataError(f"{deck} does not include {MODEL} exactly once")
    try:
        spice.run(text.replace(include, f".include {BENCH / MODEL}\n"), directory, Path(deck).stem)
    except spice.SimulationError as error:
        raise ChannelDataError(f"ngspice failed on {deck}: {error}") from None
    if not output.is_file():
        raise ChannelDataError(f"ngspice wrote no {output.name}, see {directory / Path(deck).stem}.log")
    return output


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
    """Spectrum of a unit trapezoid pulse that starts at t = 0.

    The pulse ramps linearly over rise and is width long at half height, so
    it is a width-long rectangle convolved with a rise-long box of unit area.
    """
    freq = np.asarray(freq, dtype=float)
    rectangle = width * np.sinc(freq * width) * np.exp(-1j * np.pi * freq * width)
    ramp = np.sinc(freq * rise) * np.exp(-1j * np.pi * freq * rise)
    return rectangle * ramp


def pulse_response(freq, response, width=UI, rise=PULSE_RISE, taper=0.2, oversample=1):
    """Pulse response from a transfer function sampled from df to fmax.

    freq must be the uniform grid df, 2 df, ... N df. The DC point is the
    magnitude extrapolated as a + b f^2 through the first two points (the
    magnitude of a real network is even in f), with the sign of the first
    point's real part. A complex extrapolation would carry the delay's phase
    into the DC gain. A raised-cosine taper over the top
    fraction taper of the band suppresses Gibbs ringing. The record is 1/df
    long and starts with the input pulse at t = 0, so a causal channel puts
    nothing before t = 0 and the response must die out well before 1/df.
    oversample zero-pads the spectrum for a finer time step. Returns (t, v).
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.size < 8 or response.shape != freq.shape:
        raise ValueError("need at least 8 frequency points with one response each")
    step = freq[0]
    if step <= 0 or not np.allclose(freq, step * np.arange(1, freq.size + 1), rtol=1e-6, atol=0):
        raise ValueError("frequencies must be the uniform grid df, 2 df, ... N df")

    dc = np.sign(response[0].real) * (4 * abs(response[0]) - abs(response[1])) / 3
    grid = np.concatenate(([0.0], freq))
    spectrum = np.concatenate(([dc], response)) * pulse_spectrum(grid, width, rise)

    if taper > 0:
        start = grid[-1] * (1 - taper)
        band = grid > start
        spectrum[band] *= 0.5 * (1 + np.cos(np.pi * (grid[band] - start) / (grid[-1] - start)))

    points = 2 * (grid.size - 1) * oversample
    voltage = np.fft.irfft(spectrum, points) * points * step
    time = np.arange(points) / (points * step)
    return time, voltage


def sample(time, voltage, instants):
    """Linear interpolation of a waveform at the given instants."""
    return np.interp(instants, time, voltage, left=0.0, right=0.0)


def cursors(time, voltage, main, ui=UI, before=2, after=40):
    """Offsets and cursors h[-before] .. h[after] of a pulse sampled about main."""
    offsets = np.arange(-before, after + 1)
    return offsets, sample(time, voltage, main + offsets * ui)


def compare_pulses(time_a, pulse_a, time_b, pulse_b, ui=UI):
    """Relative differences in % of peak and of h1, each at its own peak.

    Returns (peak error, h1 error), both taken relative to the second pulse.
    """
    peak_a, peak_b = np.argmax(pulse_a), np.argmax(pulse_b)
    h1_a = sample(time_a, pulse_a, time_a[peak_a] + ui)
    h1_b = sample(time_b, pulse_b, time_b[peak_b] + ui)
    if pulse_b[peak_b] <= 0 or h1_b == 0:
        raise ValueError("reference pulse has no positive peak or no h1")
    peak_error = 100 * abs(pulse_a[peak_a] - pulse_b[peak_b]) / pulse_b[peak_b]
    h1_error = 100 * abs(h1_a - h1_b) / abs(h1_b)
    return float(peak_error), float(h1_error)


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------

def ac_figures(ac_path):
    """Loss, crosstalk and link figures from the AC result.

    The cursors and eyes come from the linear driver stand-in of the deck at
    typical levels (34 ohm, 48 ohm ODT, VDD 1.8 V), through the link model
    with the strobe centred in the open window and worst-case crosstalk.
    """
    freq, vectors = read_wrdata(ac_path)
    thru = pick(vectors, THRU, ac_path)
    figures = {
        "loss_db": insertion_loss_db(freq, thru),
        "fext_db": crosstalk_db(freq, [pick(vectors, name, ac_path) for name in FEXT]),
        "next_db": crosstalk_db(freq, [pick(vectors, name, ac_path) for name in NEXT]),
    }

    # a full-swing bit of the driver stand-in over a low background
    time, victim = pulse_response(freq, pick(vectors, LINK, ac_path), rise=LINK_RISE)
    responses = {"victim": victim * VDD}
    for line, name in zip(("aggressor1", "aggressor2"), LINK_AGGRESSORS):
        responses[line] = pulse_response(freq, pick(vectors, name, ac_path), rise=LINK_RISE)[1] * VDD
    eye, main = model.centred_eye(time, responses)
    dfe_eye = model.centred_eye(time, responses, dfe=True)[0]

    # cursors of +/-1 symbols, half those of a full-swing bit
    offsets, values = cursors(time, victim * VDD / 2, main)
    crosstalk = sum(np.sum(np.abs(cursors(time, responses[line] / 2, main)[1]))
                    for line in ("aggressor1", "aggressor2"))
    figures.update({
        "h0_mv": 1e3 * values[offsets == 0][0],
        "h1_mv": 1e3 * values[offsets == 1][0],
        "h2_mv": 1e3 * values[offsets == 2][0],
        "tail_mv": 1e3 * np.sum(np.abs(values[offsets >= 2])),
        "precursor_mv": 1e3 * np.sum(np.abs(values[offsets < 0])),
        "crosstalk_mv": 1e3 * crosstalk,
        "eye_typ_mv": 1e3 * eye,
        "dfe_eye_typ_mv": 1e3 * dfe_eye,
    })
    return freq, thru, figures


def bench(directory):
    """Run both decks in directory and return the figures."""
    ac_path = run_deck(AC_DECK, directory)
    freq, thru, figures = ac_figures(ac_path)

    pulse_path = run_deck(PULSE_DECK, directory)
    time, vectors = read_wrdata(pulse_path)
    transient = pick(vectors, PULSE_OUT, pulse_path)
    # the deck's source is 2 V behind 50 ohm, so its output is the S21 pulse
    fft_time, fft_pulse = pulse_response(freq, thru, rise=PULSE_RISE, oversample=4)
    peak_error, h1_error = compare_pulses(fft_time, fft_pulse, time, transient)
    figures["pulse_peak_error_pct"] = peak_error
    figures["pulse_h1_error_pct"] = h1_error
    return figures


def plot(path, directory):
    """Generate the insertion loss and crosstalk figure from a fresh AC run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ac_path = run_deck(AC_DECK, directory)
    freq, vectors = read_wrdata(ac_path)
    band = freq <= 3e9
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(freq[band] / 1e9, 20 * np.log10(np.abs(pick(vectors, THRU, ac_path)[band])),
              label="insertion (S21)")
    for label, names in (("FEXT, both aggressors", FEXT), ("NEXT, both aggressors", NEXT)):
        power = sum(np.abs(pick(vectors, name, ac_path)[band]) ** 2 for name in names)
        axes.plot(freq[band] / 1e9, 10 * np.log10(power), label=label)
    loss = insertion_loss_db(freq, pick(vectors, THRU, ac_path))
    axes.axvline(NYQUIST / 1e9, color="grey", linestyle=":")
    axes.annotate(f"{loss:.2f} dB at 800 MHz", (NYQUIST / 1e9, -loss),
                  xytext=(1.0, -8), arrowprops={"arrowstyle": "->"})
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain (dB), 50 ohm ports")
    axes.set_xlim(0, 3)
    axes.set_ylim(-70, 2)
    axes.grid(True)
    axes.legend(loc="lower left")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m readeq.channel", description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="working folder for the simulations (default: $SIGNOFF_DIR)")
    parser.add_argument("--plot", help="write the loss and crosstalk PNG here")
    arguments = parser.parse_args(argv)
    if not arguments.dir and not arguments.plot:
        parser.error("give --dir or --plot")

    try:
        if arguments.plot:
            if arguments.dir:
                plot(arguments.plot, arguments.dir)
            else:
                with tempfile.TemporaryDirectory() as scratch:
                    plot(arguments.plot, scratch)
        if arguments.dir:
            for name, value in bench(arguments.dir).items():
                print(f"{name} = {value:.4g}")
            print(f"kit_transistors = {spice.kit_transistors()}")
            print(*spice.count_lines(), sep="\n")
    except (ChannelDataError, ValueError, OSError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
