# ------------------------------------------------------------------------------
# test_codes.py            Code search tests
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from readeq.codes import (choose_phase, choose_strobe, clamp_code, conditional_terms, dfe_eye,
                          model_levels, threshold)
from readeq.decks import UI
from readeq.prbs import prbs7
from readeq.spice import SimulationError

PS = 1e-12
LOW = 0.746
VREF = 1.273
GRID = 5 * PS * np.arange(500)


def response(points):
    """Pulse response through the given (time, volts) corners, zero at the ends."""
    times, volts = zip(*points)
    return np.interp(GRID, [0.0, *times, GRID[-1]], [0.0, *volts, 0.0])


def plateaus(first, second, rest=-0.05):
    """Response of value rest except on two flat windows (start, stop, height) in ps."""
    values = np.full(len(GRID), rest)
    for start, stop, height in (first, second):
        inside = (GRID > (start - 1) * PS) & (GRID < (stop + 1) * PS)
        values[inside] = height
    return {"victim": values, "aggressor1": np.zeros(len(GRID)), "aggressor2": np.zeros(len(GRID))}


# ------------------------------------------------------------------------------
# DAC thresholds and clamping
# ------------------------------------------------------------------------------

TABLE = [(0.0080, 0.003), (0.0078, -0.002), (0.0082, 0.001), (0.0079, -0.004)]


@pytest.mark.parametrize("index, code, expected", [
    (2, 40,  0.001 + 8 * 0.0082),
    (1, 20, -0.002 - 12 * 0.0078),
    (3, 32, -0.004),
])
def test_threshold_from_slope_and_midscale(index, code, expected):
    assert threshold(TABLE, index, code) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("value, code, flagged", [
    (-3, 0,  True),
    (0,  0,  False),
    (41, 41, False),
    (63, 63, False),
    (70, 63, True),
])
def test_clamp_code(value, code, flagged):
    flags = [1]
    assert clamp_code(value, flags, 3) == code
    assert flags == ([1, 3] if flagged else [1])


# ------------------------------------------------------------------------------
# Link model levels
# ------------------------------------------------------------------------------

def test_levels_add_main_cursor_post_cursors_and_crosstalk():
    phase = 400 * PS
    responses = {
        "victim":     response([(phase, 0.6), (phase + UI, 0.2), (phase + 2 * UI, -0.05), (phase + 3 * UI, 0.0)]),
        "aggressor1": response([(phase, 0.03), (phase + UI, 0.01), (phase + 2 * UI, 0.0)]),
        "aggressor2": response([(phase, 0.0), (phase + UI, 0.0), (phase + 2 * UI, -0.02), (phase + 3 * UI, 0.0)]),
    }
    victim = np.array([1, 0, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1])
    aggressor1 = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 0, 0, 1])
    aggressor2 = np.array([1, 1, 0, 0, 0, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1, 0])

    levels = model_levels(GRID, responses, LOW, phase, victim, (aggressor1, aggressor2))

    # the pattern repeats, so bit n - k wraps round the end
    expected = [LOW + 0.6 * victim[n] + 0.2 * victim[n - 1] - 0.05 * victim[n - 2]
                + 0.03 * aggressor1[n] + 0.01 * aggressor1[n - 1] - 0.02 * aggressor2[n - 2]
                for n in range(len(victim))]
    assert levels == pytest.approx(expected, abs=1e-9)


# ------------------------------------------------------------------------------
# h1, centre and the DFE eye
# ------------------------------------------------------------------------------

def two_tap_levels(bits, main, post):
    return LOW + main * bits + post * np.roll(bits, 1)


@pytest.mark.parametrize("post", [0.2, -0.12])
def test_h1_and_centre_of_a_balanced_pattern(post):
    bits = np.tile([0, 0, 1, 1], 8)
    h1, centre = conditional_terms(two_tap_levels(bits, 0.6, post), bits)
    assert h1 == pytest.approx(post / 2, abs=1e-9)
    assert centre == pytest.approx(LOW + 0.3 + post / 2, abs=1e-9)


def test_centre_of_prbs7_is_the_mean_of_four_levels():
    bits = prbs7(127)
    _, centre = conditional_terms(two_tap_levels(bits, 0.6, 0.2), bits)
    assert centre == pytest.approx(LOW + 0.4, abs=1e-9)


def test_h1_of_prbs7_two_tap_channel():
    bits = prbs7(127)
    h1, _ = conditional_terms(two_tap_levels(bits, 0.6, 0.2), bits)
    assert h1 == pytest.approx(0.1, abs=1e-4)


EYE_BITS = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1])
CENTRE = 1.273
H1 = 0.09


def ideal_levels():
    previous = np.roll(EYE_BITS, 1)
    return CENTRE + np.where(EYE_BITS == 1, 0.2, -0.2) + np.where(previous == 1, H1, -H1)


@pytest.mark.parametrize("one_change, zero_change, height", [
    (-0.05, +0.03, 0.30),
    (-0.03, +0.08, 0.24),
])
def test_dfe_eye_limited_by_ones_or_by_zeros(one_change, zero_change, height):
    levels = ideal_levels()
    levels[3] += one_change
    levels[5] += zero_change
    assert dfe_eye(levels, EYE_BITS, CENTRE, H1) == pytest.approx(height, abs=1e-9)


def test_dfe_eye_closed_is_negative():
    levels = ideal_levels()
    levels[3] -= 0.05
    assert dfe_eye(levels, EYE_BITS, CENTRE + 0.25, H1) == pytest.approx(-0.2, abs=1e-9)


def test_dfe_eye_with_h1_of_wrong_sign_shrinks():
    assert dfe_eye(ideal_levels(), EYE_BITS, CENTRE, -H1) == pytest.approx(0.04, abs=1e-9)


# ------------------------------------------------------------------------------
# Phase: centre of the widest open window
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, phase", [
    ((1000, 1100, 0.5), (1200, 1400, 0.3), 1300),
    ((1000, 1200, 0.3), (1300, 1400, 0.5), 1100),
])
def test_phase_at_centre_of_wider_window(first, second, phase):
    model = choose_phase(GRID, plateaus(first, second), LOW, VREF)
    assert model["phase"] == pytest.approx(phase * PS, abs=0.1 * PS)
    assert model["window"] == pytest.approx(200 * PS, abs=0.1 * PS)
    assert model["eye"] > 0


def test_phase_with_no_open_eye_raises():
    responses = {"victim": np.full(len(GRID), -0.05),
                 "aggressor1": np.zeros(len(GRID)), "aggressor2": np.zeros(len(GRID))}
    with pytest.raises(SimulationError, match="no open DFE eye"):
        choose_phase(GRID, responses, LOW, VREF)


# ------------------------------------------------------------------------------
# Strobe code
# ------------------------------------------------------------------------------

APERTURE = (20 * PS, -30 * PS)
TARGET = 300 * PS

# clk_e and clk_o delays in ps by code, ideally 280 and 330
CANDIDATES = {
    5: (280, 370),
    6: (290, 340),
    7: (250, 330),
}


def strobe_table(codes):
    return np.array([(code, CANDIDATES[code][0] * PS, CANDIDATES[code][1] * PS, 0.0, 0.0)
                     for code in codes])


@pytest.mark.parametrize("codes", [[6, 5, 7], [5, 7, 6]])
def test_strobe_code_with_smallest_worse_edge(codes):
    code, error = choose_strobe(strobe_table(codes), APERTURE, TARGET)
    assert code == 6
    assert error == pytest.approx(10 * PS, abs=1e-15)


def test_strobe_error_wraps_by_one_ui():
    table = np.array([(1, (280 - 3) * PS - UI, (330 + 3) * PS + UI, 0.0, 0.0),
                      (2, 290 * PS, 340 * PS, 0.0, 0.0)])
    code, error = choose_strobe(table, APERTURE, TARGET)
    assert code == 1
    assert error == pytest.approx(3 * PS, abs=1e-15)
