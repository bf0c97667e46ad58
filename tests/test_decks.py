# ------------------------------------------------------------------------------
# test_decks.py            Far-end driver calibration tests
# ------------------------------------------------------------------------------

import pytest

from readeq import decks, spice

DOWN = decks.PULL_DOWN_PAD


def currents(ohms):
    """Pad currents (A) of a pull-down with these resistances by leg count."""
    return {count: DOWN / ohm for count, ohm in ohms.items()}


def test_the_count_nearest_34_ohm_is_taken():
    table = currents({64: 35.22, 65: 34.68, 66: 34.15, 67: 33.64, 68: 33.15})
    assert decks.nearest_legs(table, DOWN) == (66, 34.15)


def test_a_tie_in_tenths_goes_to_fewer_legs():
    # the locked slow corner: 34.20 and 33.83 ohm are both 0.2 ohm off
    table = currents({90: 34.58, 91: 34.20, 92: 33.83, 93: 33.47})
    assert decks.nearest_legs(table, DOWN) == (91, 34.2)


def test_a_table_that_never_reaches_34_ohm_fails():
    with pytest.raises(spice.SimulationError):
        decks.nearest_legs(currents({64: 35.22, 65: 34.68}), DOWN)
    with pytest.raises(spice.SimulationError):
        decks.nearest_legs(currents({67: 33.64, 68: 33.15}), DOWN)


@pytest.mark.parametrize("current", [0.0, -0.02, float("nan")])
def test_a_dead_driver_fails(current):
    with pytest.raises(spice.SimulationError):
        decks.nearest_legs({65: DOWN / 34.68, 66: current, 67: DOWN / 33.64}, DOWN)


def test_the_prediction_scales_with_the_legs():
    assert decks.predicted_legs(DOWN / 35.22, DOWN, legs=64) == 66


def log(down, up):
    lines = [f"down_current_{count} = {value:.6e}" for count, value in down.items()]
    lines += [f"up_current_{count} = {value:.6e}" for count, value in up.items()]
    return "\n".join(lines) + "\n"


def test_the_log_is_read_by_count():
    text = log({66: 0.0218}, {60: 0.0155})
    assert decks.calibration_currents(text, [66], [60]) == {"down": {66: 0.0218}, "up": {60: 0.0155}}


@pytest.mark.parametrize("text", [
    "",
    "down_current_66 = 2.18e-02\n",
    "down_current_66 = 2.18e-02\nup_current_60 = nan-ish\n",
    "down_current_66 = 2.18e-02\nup_current_60 2.18e-02\n",
])
def test_a_missing_or_garbled_log_fails(text):
    with pytest.raises(spice.SimulationError):
        decks.calibration_currents(text, [66], [60])


def test_the_deck_holds_a_forced_driver_for_each_count():
    corner = {"header": "header.spice", "vdd": 1.8}
    deck = decks.calibration_deck(corner, [65, 66], [60])
    assert "xdown_66 zero one pad_down_66 vddq 0 pod_driver legs=66 legs_up=66" in deck
    assert f"vup_60 pad_up_60 0 {decks.PULL_UP_PAD}" in deck
    assert deck.count(" pod_driver ") == 3 and "\nop\n" in deck


def test_the_odt_deck_takes_the_calibrated_counts():
    body = decks.calibrated_odt_body(decks.ODT_DECK.read_text(), 66, 55)
    assert ".param legs_drv = 66" in body and ".param legs_up_drv = 55" in body
    assert "legs_fast    : legs_typ" not in body
    with pytest.raises(spice.SimulationError):
        decks.calibrated_odt_body("* no rule here\n", 66, 55)
