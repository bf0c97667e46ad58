# ------------------------------------------------------------------------------
# test_spice.py            ngspice log checks and printed figures
# ------------------------------------------------------------------------------

import pytest

from readeq.spice import fatal_line, printed_figures, slot_count, slot_limit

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
    "tram: no such command available in ngspice",
])
def test_failures_are_fatal(line):
    assert fatal_line(LOG + line + "\n") == line


def test_printed_figures():
    found = printed_figures("low_v = 0.7474\nnot a figure\nodt_ohm = 48.04\nname = nan-ish\n")
    assert found == {"low_v": pytest.approx(0.7474), "odt_ohm": pytest.approx(48.04)}


def test_no_figures_in_a_garbled_log():
    assert printed_figures("low_v: 0.7474\n= 3\n") == {}


GB = 1024 * 1024


@pytest.mark.parametrize("cpus, memory_gb, requested, slots", [
    (8, 24, None, 8),
    (8, 12, None, 4),
    (2, 24, None, 2),
    (8, 2, None, 1),
    (8, 24, "4", 4),
    (8, 12, "6", 4),
    (8, 24, "0", 1),
])
def test_slot_limit_by_cores_memory_and_request(cpus, memory_gb, requested, slots):
    assert slot_limit(cpus, memory_gb * GB, requested) == slots


def test_slot_count_follows_the_request(monkeypatch):
    monkeypatch.setenv("READEQ_SLOTS", "1")
    assert slot_count() == 1
