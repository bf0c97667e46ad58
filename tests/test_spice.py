# ------------------------------------------------------------------------------
# test_spice.py            ngspice log checks and printed figures
# ------------------------------------------------------------------------------

import pytest

from readeq.spice import fatal_line, printed_figures, slot_count

LOG = """Circuit: * offset search
Warning: singular matrix:  check node dqs_c
Note: Starting dynamic gmin stepping
centre_error_mv = -37.74
ngspice 4 -> echo error_count
"""


def test_figure_named_error_is_not_fatal():
    assert fatal_line(LOG) is None


@pytest.mark.parametrize("line", [
    "Error: Transient op failed, timestep too small",
    "doanalyses: TRAN:  Timestep too small; time = 4.5975e-08",
    "Error: no such vector 0",
    "run simulation(s) aborted",
])
def test_failures_are_fatal(line):
    assert fatal_line(LOG + line + "\n") == line


def test_printed_figures():
    found = printed_figures("low_v = 0.7474\nnot a figure\nodt_ohm = 48.04\nname = nan-ish\n")
    assert found == {"low_v": pytest.approx(0.7474), "odt_ohm": pytest.approx(48.04)}


def test_no_figures_in_a_garbled_log():
    assert printed_figures("low_v: 0.7474\n= 3\n") == {}


def test_slot_count_is_positive():
    assert slot_count() >= 1
