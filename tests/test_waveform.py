# ------------------------------------------------------------------------------
# test_waveform.py         Reader, interpolation and crossing tests
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from readeq.waveform import (ColumnCountError, EmptyFileError, GarbledLineError, HeaderError, MissingFileError,
                             MissingVectorError, TimeAxisError, crossings, interpolate, read_wrdata)

CASES = Path(__file__).parent / "cases"
TAU = 1e-9
STEP = 0.5005e-9


# ------------------------------------------------------------------------------
# ngspice RC step
# ------------------------------------------------------------------------------

def test_ngspice_file_reads_every_vector():
    wave = read_wrdata(CASES / "wrdata_case.txt", ["v(out)", "V(IN)", "i(vin)"])
    assert list(wave) == ["time", "v(out)", "v(in)", "i(vin)"]
    assert len(wave["time"]) == 121
    assert wave["time"][-1] == pytest.approx(5e-9)
    assert wave["v(in)"][-1] == pytest.approx(1.0)


def test_ngspice_rc_follows_time_constant():
    wave = read_wrdata(CASES / "wrdata_case.txt")
    times = STEP + np.array([0.5, 1, 2, 3]) * TAU
    expected = 1 - np.exp(-(times - STEP) / TAU)
    assert interpolate(wave["time"], wave["v(out)"], times) == pytest.approx(expected, abs=1e-3)


def test_ngspice_rc_crosses_half_once_rising():
    wave = read_wrdata(CASES / "wrdata_case.txt")
    rising = crossings(wave["time"], wave["v(out)"], 0.5, "rising")
    falling = crossings(wave["time"], wave["v(out)"], 0.5, "falling")
    assert rising == pytest.approx([STEP + TAU * np.log(2)], abs=2e-12)
    assert len(falling) == 0


def test_ngspice_source_current_is_negative_while_sourcing():
    wave = read_wrdata(CASES / "wrdata_case.txt")
    after = wave["time"] > 0.6e-9
    charging = (wave["v(in)"][after] - wave["v(out)"][after]) / 1e3
    assert wave["i(vin)"][after] == pytest.approx(-charging, rel=1e-3, abs=1e-9)


# ------------------------------------------------------------------------------
# Triangle crossings
# ------------------------------------------------------------------------------

def test_triangle_crossings_by_direction():
    wave = read_wrdata(CASES / "triangle.txt")
    rising = crossings(wave["time"], wave["v(tri)"], 0.25, "rising")
    falling = crossings(wave["time"], wave["v(tri)"], 0.25, "falling")
    assert rising == pytest.approx([0.25e-9, 3.25e-9], abs=1e-15)
    assert falling == pytest.approx([2.5e-9], abs=1e-15)


def test_crossing_on_a_sample_counts_once():
    times = np.arange(5.0)
    values = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert crossings(times, values, 1.0, "rising") == pytest.approx([1.0])
    assert crossings(times, values, 1.0, "falling") == pytest.approx([3.0])


def test_crossing_direction_must_be_named():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_interpolation_outside_the_axis_raises():
    with pytest.raises(ValueError):
        interpolate([0.0, 1.0], [0.0, 1.0], [1.5])


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, error", [
    ("does_not_exist.txt", MissingFileError),
    ("empty.txt",          EmptyFileError),
    ("header_only.txt",    EmptyFileError),
    ("garbled.txt",        GarbledLineError),
    ("short_row.txt",      ColumnCountError),
    ("time_backwards.txt", TimeAxisError),
    ("no_header.txt",      HeaderError),
    ("repeated_axis.txt",  HeaderError),
])
def test_bad_file_raises(name, error):
    with pytest.raises(error, match=name):
        read_wrdata(CASES / name)


def test_missing_vector_raises():
    with pytest.raises(MissingVectorError, match="v\\(nothing\\)"):
        read_wrdata(CASES / "wrdata_case.txt", ["v(out)", "v(nothing)"])


def test_complex_columns_join(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency      v(out)         v(out)         vdb(out)\n"
                    " 1.0000000e+06  6.0000000e-01 -8.0000000e-01  0.0000000e+00 \n"
                    " 1.0000000e+07  3.0000000e-01 -4.0000000e-01 -6.0205999e+00 \n")
    wave = read_wrdata(path)
    assert list(wave) == ["frequency", "v(out)", "vdb(out)"]
    assert wave["v(out)"] == pytest.approx([0.6 - 0.8j, 0.3 - 0.4j])
