# ------------------------------------------------------------------------------
# test_eye.py              Eye height tests
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from readeq.eye import plain_eye, selected_thresholds, speculative_eye

VREF = 1.273
H1 = 0.09


def test_thresholds_follow_previous_bit():
    thresholds = selected_thresholds([1, 0, 1], VREF, 0.004, H1)
    assert thresholds == pytest.approx([1.367, 1.187, 1.367])


def test_thresholds_take_one_vref_per_bit():
    thresholds = selected_thresholds([0, 1], [1.27, 1.28], 0.0, H1)
    assert thresholds == pytest.approx([1.18, 1.37])


@pytest.mark.parametrize("voltages, height, index, bit", [
    ([1.45, 1.40, 1.10, 1.13], 0.06, 1, 1),
    ([1.45, 1.50, 1.10, 1.15], 0.08, 3, 0),
])
def test_limited_by_ones_or_by_zeros(voltages, height, index, bit):
    bits = [1, 1, 0, 0]
    thresholds = [1.36, 1.37, 1.18, 1.19]
    eye = speculative_eye(voltages, bits, thresholds)
    assert eye.height == pytest.approx(height)
    assert (eye.limiting_index, eye.limiting_bit) == (index, bit)


def test_margins_of_each_level():
    eye = speculative_eye([1.45, 1.40, 1.10, 1.13], [1, 1, 0, 0], [1.36, 1.37, 1.18, 1.19])
    assert eye.one_margin == pytest.approx(0.03)
    assert eye.zero_margin == pytest.approx(0.06)


def test_closed_eye_is_negative():
    eye = speculative_eye([1.35, 1.50, 1.10], [1, 1, 0], [1.37, 1.37, 1.18])
    assert eye.height == pytest.approx(-0.04)
    assert eye.limiting_index == 0


def test_speculative_eye_opens_where_plain_eye_is_closed():
    previous = np.array([0, 1, 0, 1])
    bits = np.array([1, 1, 0, 0])
    voltages = np.array([1.233, 1.463, 1.083, 1.303])
    thresholds = selected_thresholds(previous, VREF, 0.0, H1)
    assert speculative_eye(voltages, bits, thresholds).height == pytest.approx(0.1)
    assert plain_eye(voltages, bits, VREF).height == pytest.approx(-0.08)
    # Thresholds chosen from the wrong previous bit close the eye
    assert speculative_eye(voltages, bits, selected_thresholds(1 - previous, VREF, 0.0, H1)).height < 0


@pytest.mark.parametrize("voltages, bits, thresholds", [
    ([1.4, 1.1], [1, 0, 1], 1.27),
    ([1.4, 1.1], [1, 2], 1.27),
    ([1.4, 1.5], [1, 1], 1.27),
    ([1.4, np.nan], [1, 0], 1.27),
    ([1.4, 1.1], [1, 0], [1.27, 1.27, 1.27]),
])
def test_bad_inputs_raise(voltages, bits, thresholds):
    with pytest.raises(ValueError):
        speculative_eye(voltages, bits, thresholds)
