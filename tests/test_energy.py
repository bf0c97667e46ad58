# ------------------------------------------------------------------------------
# test_energy.py           Energy per bit tests
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from readeq.energy import energy_per_bit, supply_energy
from readeq.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"


def triangle_case():
    wave = read_wrdata(CASES / "triangle.txt", ["i(vdd)"])
    return wave["time"], wave["i(vdd)"]


def test_triangle_current_known_answer():
    # 1 mA plus a 0-1 mA triangle, window 0.55-3.05 ns holds 2.5 + 1.35 pC
    times, current = triangle_case()
    assert energy_per_bit(times, [(current, 1.8)], 0.55e-9, 3.05e-9, 4) == pytest.approx(1.8 * 3.85 / 4, rel=1e-6)


def test_supplies_are_summed():
    times, current = triangle_case()
    single = energy_per_bit(times, [(current, 1.8)], 0.55e-9, 3.05e-9, 4)
    both = energy_per_bit(times, [(current, 1.8), (current / 2, 0.9)], 0.55e-9, 3.05e-9, 4)
    assert both == pytest.approx(1.25 * single, rel=1e-9)


def test_sinking_current_gives_negative_energy():
    times, current = triangle_case()
    assert supply_energy(times, -current, 1.8, 0.0, 4e-9) < 0


def test_ngspice_rc_charge_energy():
    # A source charging 1 pF through a resistor to 1 V delivers C*V^2 in all
    wave = read_wrdata(CASES / "wrdata_case.txt", ["i(vin)", "v(in)"])
    expected = 1.0 * (1 - np.exp(-(5e-9 - 0.5005e-9) / 1e-9)) / 8
    per_bit = energy_per_bit(wave["time"], [(wave["i(vin)"], wave["v(in)"])], 0.0, 5e-9, 8)
    assert per_bit == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("start, stop, bits", [
    (-1e-9, 2e-9, 4),
    (1e-9, 5e-9, 4),
    (2e-9, 1e-9, 4),
    (0.0, 2e-9, 0),
])
def test_bad_window_or_count_raises(start, stop, bits):
    times, current = triangle_case()
    with pytest.raises(ValueError):
        energy_per_bit(times, [(current, 1.8)], start, stop, bits)


def test_no_supply_raises():
    times, _ = triangle_case()
    with pytest.raises(ValueError):
        energy_per_bit(times, [], 0.0, 2e-9, 4)
