# ------------------------------------------------------------------------------
# test_spice_counts.py     Time point and kit transistor counts of runs
# ------------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from readeq import spice, waveform
from readeq.spice import (COUNT_BEGIN, COUNT_END, SimulationError, counted, read_count,
                          split_counts)

# ------------------------------------------------------------------------------
# ledger
# ------------------------------------------------------------------------------


@pytest.fixture(autouse=True)
def empty_ledger(monkeypatch):
    monkeypatch.setattr(spice, "LEDGER", {"runs": [], "uncounted": []})
    monkeypatch.setenv("READEQ_SLOTS", "1")


def block(*lines):
    return [COUNT_BEGIN, *lines, COUNT_END]


BATCH = "\n".join([
    "No. of Data Rows : 2062",
    *block("", "Circuit Inventory", "", "BSIM4v5: 281", "Capacitor: 40", "Diode: 4",
           "Resistor: 7", "Vsource: 33", "", "Transient timepoints = 2062"),
    "Reset re-loads circuit * quad",
    *block("", "Circuit Inventory", "", "BSIM4v5: 281", "Mos1: 2", "Vsource: 33", "",
           "Transient timepoints = 500"),
    "ngspice-45 done",
]) + "\n"

PIPE = "\n".join([
    "ngspice 259 -> echo readeq_count_begin",
    *block("ngspice 260 -> inventory", "", "Circuit Inventory", "", "BSIM4v5: 389",
           "Resistor: 12", "", "ngspice 261 -> rusage tranpoints", "Transient timepoints = 1234",
           "ngspice 262 -> echo readeq_count_end"),
]) + "\n"


def test_batch_log_gives_each_count():
    text, blocks = split_counts(BATCH, "quad")
    assert blocks == [(2062, 281), (500, 283)]
    assert COUNT_BEGIN not in text and "Inventory" not in text
    assert "No. of Data Rows : 2062" in text and "ngspice-45 done" in text


def test_pipe_log_skips_the_prompts():
    assert split_counts(PIPE, "quad")[1] == [(1234, 389)]


def test_only_mosfets_are_kit_transistors():
    lines = ["Circuit Inventory", "Diode: 30", "Resistor: 4300", "Capacitor: 900", "BJT: 2",
             "Transient timepoints = 10"]
    assert read_count(lines, "lane") == (10, 0)


@pytest.mark.parametrize("lines", [
    ["Circuit Inventory", "BSIM4v5: 3"],
    ["BSIM4v5: 3", "Transient timepoints = 10"],
    ["Circuit Inventory", "BSIM4v5: 3", "Transient timepoints = 10", "Transient timepoints = 10"],
    ["Circuit Inventory", "BSIM4v5: 3", "Transient timepoints = ten"],
    ["Circuit Inventory", "BSIM4v5: three", "Transient timepoints = 10"],
    ["Circuit Inventory", "BSIM4v5: 3", "Error: no circuit loaded", "Transient timepoints = 10"],
])
def test_garbled_count_fails(lines):
    with pytest.raises(SimulationError):
        read_count(lines, "quad")


@pytest.mark.parametrize("text", [
    "\n".join(block("Circuit Inventory", "Transient timepoints = 1")[:-1]),
    "\n".join([COUNT_BEGIN, *block("Circuit Inventory", "Transient timepoints = 1")]),
    "\n".join([*block("Circuit Inventory", "Transient timepoints = 1"), COUNT_END]),
])
def test_unbalanced_count_fails(text):
    with pytest.raises(SimulationError):
        split_counts(text, "quad")


def test_ledger_sums_points_times_transistors():
    spice.record("threshold", [(1000, 389), (200, 0)])
    spice.record("lane_1", [(17974, 1719)])
    assert spice.totals() == (1000 + 200 + 17974, 1000 * 389 + 17974 * 1719)
    assert spice.count_lines() == ["time_points = 19174", "device_points = 31286306"]
    assert spice.kit_transistors() == 1719


def test_bench_without_runs_counts_zero():
    assert spice.count_lines() == ["time_points = 0", "device_points = 0"]


def test_uncounted_run_fails_the_bench():
    spice.record("threshold", [(1000, 389)])
    spice.uncounted("training_up", "ngspice had exited")
    with pytest.raises(SimulationError, match="training_up"):
        spice.count_lines()


# ------------------------------------------------------------------------------
# counted decks
# ------------------------------------------------------------------------------

DECK = """* deck
r1 a 0 1k
.control
run
if failed > 0
  quit 1
end
alterparam tstep=2p
reset
run
quit 0
.endc
.end
"""


def test_count_before_reset_and_quit_and_at_the_end():
    lines = counted(DECK).splitlines()
    begins = [index for index, line in enumerate(lines) if line == f"echo {COUNT_BEGIN}"]
    assert [lines[index + 4].strip() for index in begins] == ["quit 1", "reset", "quit 0", ".endc"]


@pytest.mark.parametrize("deck", [
    "* no control\nr1 a 0 1k\n.tran 1p 1n\n.end\n",
    "* two blocks\n.control\nrun\n.endc\n.control\nrun\n.endc\n.end\n",
    "* open block\n.control\nrun\n.end\n",
    "* another circuit\n.control\nsource other.sp\nrun\n.endc\n.end\n",
])
def test_uncountable_deck_is_refused(deck):
    with pytest.raises(SimulationError):
        counted(deck)


def test_session_keeps_its_circuit():
    session = spice.Session.__new__(spice.Session)
    with pytest.raises(ValueError):
        session.command("source other.sp")


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

RC = "* rc\nvin a 0 PULSE(0 1 0.1n 20p 20p 0.3n 1n)\nr1 a c 1k\ncc c 0 0.2p\n"


def test_batch_run_counts_its_time_points(tmp_path):
    data = tmp_path / "rc.txt"
    deck = RC + spice.control(["tran 10p 1n", f"wrdata {data} v(c)"], []) + "\n.end\n"
    spice.run(deck, tmp_path, "rc")
    rows = len(waveform.read_wrdata(data, ["v(c)"])["time"])
    # a linear RC rejects no step, so every point solved is a row written
    assert spice.totals() == (rows, 0)
    assert rows > 100


def test_session_counts_every_transient_and_resume(tmp_path):
    lengths = []
    with spice.Session(RC + ".end\n", tmp_path, "rc", "10p 1n") as session:
        for step, command in enumerate(["run", "run", "resume"]):
            data = tmp_path / f"rc_{step}.txt"
            stop = "stop when time > 0.5n" if step == 1 else "delete all"
            session.command(stop, command, f"wrdata {data} v(c)")
            lengths.append(len(waveform.read_wrdata(data, ["v(c)"])["time"]))
    # the resumed plot holds the paused points too
    assert spice.totals() == (lengths[0] + lengths[2], 0)
    assert lengths[2] > lengths[1] > 10


def test_session_counts_across_a_reset(tmp_path):
    with spice.Session(RC + ".end\n", tmp_path, "rc", "10p 1n") as session:
        session.command("run")
        session.command("reset", "run")
    points, _ = spice.totals()
    with spice.Session(RC + ".end\n", tmp_path, "rc_once", "10p 1n") as session:
        session.command("run")
    assert spice.totals()[0] == 3 * points // 2


def test_session_whose_ngspice_died_is_uncounted(tmp_path):
    session = spice.Session(RC + ".end\n", tmp_path, "rc", "10p 1n")
    session.process.kill()
    session.process.wait()
    session.close()
    with pytest.raises(SimulationError, match="rc"):
        spice.totals()


# ------------------------------------------------------------------------------
# kit transistors against `listing expand`
# ------------------------------------------------------------------------------

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
KIT_TT = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
          "continuous/models_fet.spice", "continuous/models_bjt.spice",
          "continuous/models_diodes.spice", "continuous/models_resistors.spice",
          "continuous/models_capacitors.spice", "corners/tt.spice",
          "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
          "rescap/res_typical__cap_typical__lin.spice"]
DAC_CELLS = ("dac6", "dac_bias")
LISTED_LINE = re.compile(r"^\s*\d+\s*:\s*")


def dac_corner(folder):
    header = folder / "header.spice"
    switches = "".join(f".param {name}={value}\n" for name, value in
                       (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
                        ("process_mc_factor", 1), ("mismatch_factor", 1)))
    header.write_text(f"* tt\n{switches}" + "".join(f".include {KIT / name}\n" for name in KIT_TT)
                      + ".temp 25\n.param vdd=1.8\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((spice.ROOT / "spice" / f"{cell}.spice").read_text()
                               for cell in DAC_CELLS))
    return {"header": header, "netlist": netlist}


def dac_deck(corner):
    """One DAC at code 32 with its bias, into two kit loads at the slicer's reset level."""
    return "\n".join([
        "* DAC listing deck",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        "vdd vdd 0 1.8",
        *(f"vb{bit} b{bit} 0 {1.8 if bit == 5 else 0}" for bit in range(6)),
        "xbias ib3 ib2 ib1 ib0 vdd 0 dac_bias",
        "xdac b5 b4 b3 b2 b1 b0 inj_p inj_n ib0 vdd 0 dac6",
        "xloadp inj_p 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1",
        "xloadn inj_n 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1",
        ".end", ""])


def test_inventory_agrees_with_the_expanded_listing(tmp_path):
    corner = dac_corner(tmp_path)
    body = dac_deck(corner).rpartition(".end")[0]
    listing = tmp_path / "expanded.txt"
    spice.run(body + spice.control(["op", f"listing expand > {listing}"], []) + "\n.end\n",
              tmp_path, "dac_listing")
    expanded = [LISTED_LINE.sub("", line) for line in listing.read_text(errors="replace").splitlines()]
    listed = sum(1 for line in expanded if line.startswith("m."))
    text = body + Path(corner["netlist"]).read_text()
    instances = sum(1 for line in text.splitlines()
                    if not line.startswith("*") and re.search(r"\bsky130_fd_pr__[np]fet_", line.split("$")[0]))
    assert spice.totals() == (0, 0)
    assert spice.LEDGER["runs"][0][3] == listed
    # one M element for each kit FET line of the deck and of its two flat cells
    assert listed == instances and listed > 2
