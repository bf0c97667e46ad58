# ------------------------------------------------------------------------------
# test_channel.py          Channel figures and eye estimate
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from readeq import channel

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
# eye estimates
# ------------------------------------------------------------------------------

VICTIM = (np.array([-1, 0, 1, 2]), np.array([0.02, 0.3, 0.1, -0.05]))
AGGRESSOR = (np.array([-1, 0, 1]), np.array([0.0, 0.01, -0.005]))


def test_worst_eye_known_answer():
    assert channel.eye_worst(VICTIM) == pytest.approx(2 * (0.3 - 0.17))
    assert channel.eye_worst(VICTIM, [AGGRESSOR]) == pytest.approx(2 * (0.3 - 0.17 - 0.015))
    assert channel.eye_worst(VICTIM, [AGGRESSOR], dfe_taps=1) == pytest.approx(2 * (0.3 - 0.07 - 0.015))
    for offset in (0.02, -0.02):
        assert channel.eye_worst(VICTIM, offset=offset) == pytest.approx(2 * (0.3 - 0.17 - 0.02))


def test_prbs_eye_known_answer():
    # PRBS7 holds every 4-bit pattern, so it meets the peak-distortion worst case
    assert channel.eye_prbs7(VICTIM) == pytest.approx(channel.eye_worst(VICTIM))
    assert channel.eye_prbs7(VICTIM, [AGGRESSOR], dfe_taps=1) == pytest.approx(2 * (0.3 - 0.07 - 0.015))
    for offset in (0.03, -0.03):
        assert channel.eye_prbs7(VICTIM, offset=offset) == pytest.approx(2 * (0.3 - 0.17 - 0.03))


def test_prbs_eye_below_worst_for_long_tail():
    offsets = np.arange(0, 12)
    values = np.array([0.3] + [0.02] * 11)
    # eleven ones in a row never occur in PRBS7, so the pattern eye is wider
    assert channel.eye_prbs7((offsets, values)) > channel.eye_worst((offsets, values)) + 0.05


def test_centred_eye_finds_peak():
    time = np.arange(0, 10e-9, 1e-12)
    early = np.clip(1 - np.abs(time - 3e-9) / channel.UI, 0, None)
    victim = 0.3 * early + 0.1 * np.clip(1 - np.abs(time - 3.625e-9) / channel.UI, 0, None)
    eye, instant, (offsets, values) = channel.centred_eye(time, victim, steps=250)
    assert instant == pytest.approx(3e-9, abs=2e-12)
    assert values[offsets == 0][0] == pytest.approx(0.3, abs=1e-3)
    assert eye == pytest.approx(2 * (0.3 - 0.1), abs=2e-3)
