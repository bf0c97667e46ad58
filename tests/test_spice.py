# ------------------------------------------------------------------------------
# test_spice.py            ngspice log checks and printed figures
# ------------------------------------------------------------------------------

import subprocess
import sys

import pytest

from readeq import spice
from readeq.spice import (MIN_BREAK, Session, SimulationError, control, fatal_line,
                          printed_figures, slot_count, slot_limit, transient_card)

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


def test_slot_folder_can_be_shared(monkeypatch, tmp_path):
    monkeypatch.setenv("READEQ_SLOT_FOLDER", str(tmp_path / "slots"))
    assert spice.slot_folder() == tmp_path / "slots"
    spice.give_slot(spice.take_slot())
    assert (tmp_path / "slots" / "slot0").is_file()
    monkeypatch.delenv("READEQ_SLOT_FOLDER")
    assert spice.slot_folder() == spice.ROOT / "build" / "ngspice-slots"


def test_transient_becomes_the_deck_card():
    text = control(["save v(pad)", "tran 5p 6.6000e-08", "wrdata out.txt v(pad)"], [])
    lines = text.splitlines()
    assert lines[0] == ".tran 5p 6.6000e-08"
    assert lines.index("run") == lines.index("wrdata out.txt v(pad)") - 1
    assert not any(line.startswith("tran") for line in lines)
    assert f"option minbreak={MIN_BREAK}" in lines[:lines.index("run")]


def test_control_without_a_transient_keeps_its_lines():
    assert transient_card(["op", "print all"]) == ([], ["op", "print all"])


def test_two_transients_in_one_deck_are_refused():
    with pytest.raises(ValueError):
        control(["tran 5p 1n", "tran 2p 1n"], [])


def test_minimum_breakpoint_sits_between_rounding_and_the_step():
    assert 1e-19 < float(MIN_BREAK) <= 1e-15


def test_session_refuses_a_typed_transient():
    session = Session.__new__(Session)
    with pytest.raises(ValueError):
        session.command("alter vdin dc=0.9", "tran 2p 1n")


def test_session_needs_a_closed_deck(tmp_path):
    with pytest.raises(SimulationError):
        Session("* open deck\nr1 a 0 1k\n", tmp_path, "open", "5p 1n")


def test_cpu_minutes_counts_a_waited_child():
    before = spice.cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    after = spice.cpu_minutes()
    assert after > before
    assert after - before < 1.0
