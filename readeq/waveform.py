# ------------------------------------------------------------------------------
# waveform.py              ngspice wrdata reader and crossings
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

class WaveformError(Exception):
    pass


class MissingFileError(WaveformError, FileNotFoundError):
    pass


class EmptyFileError(WaveformError):
    pass


class GarbledLineError(WaveformError):
    pass


class ColumnCountError(WaveformError):
    pass


class TimeAxisError(WaveformError):
    pass


class HeaderError(WaveformError):
    pass


class MissingVectorError(WaveformError, KeyError):
    def __str__(self):
        return str(self.args[0])


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def vector_key(name):
    # ngspice names are case-insensitive, and a quoted node name keeps its quotes
    return name.strip().strip('"').lower()


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from lower-case vector name to array, the first column
    under its own name (time or frequency). A complex vector, written by
    ngspice as two columns of the same name, comes back as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise MissingFileError(f"{path}: no such waveform file")

    text = path.read_text().splitlines()
    lines = [line for line in text if line.strip()]
    if not lines:
        raise EmptyFileError(f"{path}: file is empty")
    header = [vector_key(word) for word in lines[0].split()]
    if all(is_number(word) for word in header):
        raise HeaderError(f"{path}: first line holds numbers, not names (set wr_vecnames)")
    if len(lines) < 2:
        raise EmptyFileError(f"{path}: header but no data rows")

    rows = []
    numbers = [number for number, line in enumerate(text, start=1) if line.strip()]
    for number, line in zip(numbers[1:], lines[1:]):
        words = line.split()
        if len(words) != len(header):
            raise ColumnCountError(
                f"{path}:{number}: {len(words)} columns, header has {len(header)}"
                " (a vector name written with spaces also causes this)")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise GarbledLineError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not np.all(np.isfinite(values)):
            raise GarbledLineError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    table = np.array(rows).T

    axis = table[0]
    steps = np.diff(axis)
    if np.any(steps <= 0):
        number = numbers[int(np.argmax(steps <= 0)) + 2]
        raise TimeAxisError(f"{path}:{number}: {header[0]} does not increase")

    waveform = {header[0]: axis}
    column = 1
    while column < len(header):
        name = header[column]
        if name in waveform:
            raise HeaderError(f"{path}: {name} appears twice (set wr_singlescale)")
        if column + 1 < len(header) and header[column + 1] == name:
            waveform[name] = table[column] + 1j * table[column + 1]
            column += 2
        else:
            waveform[name] = table[column]
            column += 1

    missing = [name for name in names if vector_key(name) not in waveform]
    if missing:
        raise MissingVectorError(f"{path}: no vector {', '.join(missing)} (has {', '.join(waveform)})")
    return waveform


# ------------------------------------------------------------------------------
# Sampling and crossings
# ------------------------------------------------------------------------------

def interpolate(times, values, at):
    """Linear interpolation of a signal at the given times, which must lie on the axis."""
    times = np.asarray(times, dtype=float)
    at = np.asarray(at, dtype=float)
    if np.any(at < times[0]) or np.any(at > times[-1]):
        raise ValueError(f"sample times outside the waveform ({times[0]:g} to {times[-1]:g} s)")
    return np.interp(at, times, np.asarray(values, dtype=float))


def crossings(times, values, threshold, direction):
    """Times at which the signal crosses the threshold, rising or falling.

    A rising crossing lies between samples v[k] < threshold <= v[k+1]
    (falling: v[k] > threshold >= v[k+1]), placed by linear interpolation.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float) - threshold
    before, after = values[:-1], values[1:]
    if direction == "rising":
        found = (before < 0) & (after >= 0)
    elif direction == "falling":
        found = (before > 0) & (after <= 0)
    else:
        raise ValueError(f"direction must be 'rising' or 'falling', not {direction!r}")

    k = np.flatnonzero(found)
    fraction = -values[k] / (values[k + 1] - values[k])
    return times[k] + fraction * (times[k + 1] - times[k])
