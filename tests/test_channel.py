# ------------------------------------------------------------------------------
# test_channel.py          Channel figures and eye estimate
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from readeq import channel, model

CASES = Path(__file__).resolve().parent / "cases"

DF = 10e6
FREQ = DF * np.arange(1, 2001)


# ------------------------------------------------------------------------------
# reading results
# ------------------------------------------------------------------------------

def test_reads_complex_vector():
    freq, vectors = channel.read_wrdata(CASES / "channel_ac_synthetic.txt")
    assert freq.size == 8
    assert np.iscomplexobj(vectors["v(thru_out)"])
    assert channel.insertion_loss_db(freq, vectors["v(thru_out)"], 35e6) == pytest.approx(10.5, abs=1e-5)


@pytest.mark.parametrize("name", ["channel_ac_garbled.txt", "channel_ac_ragged.txt",
                                  "channel_ac_backwards.txt", "channel_ac_header_only.txt",
                                  "channel_ac_absent.txt"])
def test_bad_result_fails(name):
    with pytest.raises(channel.ChannelDataError):
        channel.read_wrdata(CASES / name)


def test_missing_vector_fails():
    freq, vectors = channel.read_wrdata(CASES / "channel_ac_synthetic.txt")
    with pytest.raises(channel.ChannelDataError, match="v\\(link_out\\)"):
        channel.pick(vectors, "v(link_out)", "channel_ac_synthetic.txt")


def test_failed_simulation_exits_nonzero(tmp_path, monkeypatch, capsys):
    bench = tmp_path / "bench"
    bench.mkdir()
    (bench / channel.AC_DECK).write_text("broken deck\nR1 a\n.end\n")
    monkeypatch.setattr(channel, "BENCH", bench)
    assert channel.main(["--dir", str(tmp_path / "run")]) != 0
    assert "channel:" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# loss and crosstalk
# ------------------------------------------------------------------------------

def test_insertion_loss_known_answer():
    s21 = 10 ** (-10.5 / 20) * np.exp(-2j * np.pi * FREQ * 1.3e-9)
    assert channel.insertion_loss_db(FREQ, s21) == pytest.approx(10.5, abs=1e-9)


def test_loss_interpolates_in_db():
    s21 = 10 ** (-(FREQ / 1e9) * 10 / 20)
    assert channel.insertion_loss_db(FREQ, s21, 805e6) == pytest.approx(8.05, abs=1e-9)


def test_loss_outside_sweep_fails():
    with pytest.raises(ValueError):
        channel.insertion_loss_db(FREQ, np.ones(FREQ.size), 30e9)


def test_crosstalk_power_sum():
    thirty = np.full(FREQ.size, 10 ** (-30 / 20))
    forty = np.full(FREQ.size, 10 ** (-40 / 20))
    assert channel.crosstalk_db(FREQ, [thirty, thirty]) == pytest.approx(-26.9897, abs=1e-3)
    assert channel.crosstalk_db(FREQ, [thirty, forty]) == pytest.approx(-29.5861, abs=1e-3)
    assert channel.crosstalk_db(FREQ, [forty, thirty]) == pytest.approx(-29.5861, abs=1e-3)


# ------------------------------------------------------------------------------
# pulse response
# ------------------------------------------------------------------------------

def crossings(time, voltage, level):
    above = voltage > level
    index = np.flatnonzero(above[1:] != above[:-1])
    return [np.interp(level, sorted(voltage[i:i + 2]), time[i:i + 2][np.argsort(voltage[i:i + 2])])
            for i in index]


def test_pulse_of_delay_line():
    gain, delay = 0.4, 1.3e-9
    time, pulse = channel.pulse_response(FREQ, gain * np.exp(-2j * np.pi * FREQ * delay), oversample=4)
    step = time[1] - time[0]
    assert pulse.max() == pytest.approx(gain, rel=0.02)
    assert np.sum(pulse) * step == pytest.approx(gain * channel.UI, rel=0.005)
    rising, falling = crossings(time, pulse, gain / 2)
    assert rising == pytest.approx(delay + channel.PULSE_RISE / 2, abs=3e-12)
    assert falling - rising == pytest.approx(channel.UI, abs=3e-12)


def test_pulse_dc_of_low_pass():
    gain, corner = 0.6, 200e6
    response = gain / (1 + 1j * FREQ / corner)
    time, pulse = channel.pulse_response(FREQ, response, width=20e-9)
    settled = channel.sample(time, pulse, 15e-9)
    assert settled == pytest.approx(gain * (1 - np.exp(-2 * np.pi * corner * 15e-9)), rel=0.005)
    assert np.abs(pulse[time > 80e-9]).max() < 0.002


def test_pulse_needs_grid_from_df():
    with pytest.raises(ValueError):
        channel.pulse_response(FREQ + 1e6, np.ones(FREQ.size))


def test_compare_pulses():
    time = np.linspace(0, 5e-9, 1001)
    pulse = np.exp(-((time - 2e-9) / 0.4e-9) ** 2)
    assert channel.compare_pulses(time, pulse, time, pulse) == (0.0, 0.0)
    peak, h1 = channel.compare_pulses(time, 1.02 * pulse, time, pulse)
    assert peak == pytest.approx(2.0, abs=1e-9)
    assert h1 == pytest.approx(2.0, abs=1e-9)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_transient_pulse_matches_fft(tmp_path):
    figures = channel.bench(tmp_path)
    assert figures["pulse_peak_error_pct"] < 2
    assert figures["pulse_h1_error_pct"] < 3


# ------------------------------------------------------------------------------
# eye estimates through the link model
# ------------------------------------------------------------------------------

def two_triangles(step=2.5e-12):
    """0.3 V and 0.1 V triangles one UI apart, each one UI to either foot."""
    time = np.arange(0, 10e-9, step)
    shape = lambda centre: np.clip(1 - np.abs(time - centre) / channel.UI, 0, None)
    victim = 0.3 * shape(3e-9) + 0.1 * shape(3e-9 + channel.UI)
    return time, {"victim": victim, "aggressor1": np.zeros(time.size), "aggressor2": np.zeros(time.size)}


def test_centred_eye_known_answer():
    # cursors 0.3u, 0.3 - 0.2u, 0.1 - 0.1u at u = t/UI after the peak, 0.3 - 0.3u and so on before it:
    # the plain eye 2 (0.1 - 0.2u) is open from -UI/3 to UI/2, and the sweep's centre is 52.5 ps late
    time, responses = two_triangles()
    eye, instant = model.centred_eye(time, responses)
    assert instant == pytest.approx(3e-9 + 52.5e-12, abs=1e-13)
    assert eye == pytest.approx(2 * (0.1 - 0.2 * 52.5 / 625), abs=1e-6)


def test_centred_eye_counts_crosstalk():
    time, responses = two_triangles()
    responses["aggressor1"] = 0.02 * np.clip(1 - np.abs(time - 3e-9) / channel.UI, 0, None)
    eye, instant = model.centred_eye(time, responses)
    assert eye < 2 * (0.1 - 0.2 * 52.5 / 625) - 0.015


def test_centred_dfe_eye_cancels_h1():
    time, responses = two_triangles()
    plain = model.centred_eye(time, responses)[0]
    dfe, instant = model.centred_eye(time, responses, dfe=True)
    # at the peak the DFE eye is the whole main cursor
    assert dfe > plain + 0.05
    assert dfe <= 0.3 + 1e-9
