# ------------------------------------------------------------------------------
# test_logic.py            Logic bench cases, summary and expected codes
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np
import pytest

from readeq import logic

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
import reference  # noqa: E402
import training_cases  # noqa: E402


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_cases_cover_the_required_set():
    table = logic.jobs()
    assert "reset" in table
    checks = [job["case"]["check"] for job in table.values()]
    for check in ("normal", "offset_beyond_trim", "parked", "no_window", "centre", "level_flag", "sum_flag"):
        assert check in checks
    corners = {job["case"]["corner"] for name, job in table.items() if job["case"]["check"] == "normal"}
    assert corners == {"tt", "ss", "ff"}
    starts = sorted(job["case"]["start_code"] for job in table.values() if job["case"]["check"] == "centre")
    assert starts == [0, 32, 64, 96]
    for name, job in table.items():
        if name != "reset":
            assert len(job["dqs"]) == 8


def test_short_delay_line_scales_every_step():
    plain = logic.load_blocks("tt")["table"]
    case = dict(corner="tt", delay_scale=0.1)
    short = logic.case_blocks(case)["table"]
    assert np.allclose(short[:, 0], plain[:, 0])
    assert np.allclose(np.diff(short[:, 1:], axis=0), 0.1 * np.diff(plain[:, 1:], axis=0))
    assert np.allclose(short[0, 1:], plain[0, 1:])


def test_centre_shift_moves_only_the_data_levels():
    plain = logic.load_blocks("ff")
    shifted = logic.case_blocks(dict(corner="ff", centre_shift_mv=36.0))
    assert shifted["low"] - plain["low"] == pytest.approx(0.036)
    assert shifted["vref"] == plain["vref"] and shifted["vref_hi"] == plain["vref_hi"]
    assert np.array_equal(shifted["responses"]["victim"], plain["responses"]["victim"])


def test_closed_plain_eye_case_is_closed_at_vref():
    from readeq import model

    job = logic.jobs()["closed_plain_ff"]
    assert job["case"]["check"] == "normal"
    assert model.plain_eye(job["blocks"]).height < 0
    assert model.plain_eye(logic.load_blocks("ff")).height > 0


# ------------------------------------------------------------------------------
# Controls of the bench
# ------------------------------------------------------------------------------

def test_controls_decoded_per_dq():
    code = sum((7 * d + k) << (24 * d + 6 * k) for d in range(8) for k in range(4))
    dly = sum((100 + d) << (7 * d) for d in range(8))
    # marker, div_rst 0, odt_en_n 1, ck_sel 0, cal_en 1, sel_o 2, sel_e 1
    rest = 2 << 8 | 1 << 6 | 1 << 4 | 2 << 2 | 1
    controls = training_cases.decoded(rest << 248 | dly << 192 | code)
    assert [c["codes"] for c in controls] == [[7 * d + k for k in range(4)] for d in range(8)]
    assert [c["dly"] for c in controls] == [100 + d for d in range(8)]
    for c in controls:
        assert (c["sel_e"], c["sel_o"], c["cal_en"], c["ck_sel"], c["odt_en_n"], c["div_rst"]) == (1, 2, 1, 0, 1, 0)
        assert c["pattern"] == "marker"
    assert training_cases.decoded(1 << 255)[0]["div_rst"] == 1
    assert training_cases.decoded(1 << 253)[0]["ck_sel"] == 1


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases"
PASS = dict(misses=[], training_us=80.0)
MISS = dict(misses=["DQ3 h1 4 codes"], training_us=90.0)


def summary(results, table, capsys, tmp_path, listed=None):
    status = logic.report(table, results, tmp_path, listed or {})
    output = capsys.readouterr().out
    figures = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
    return status, figures, output


def test_summary_counts_misses_and_unknown_bits(capsys, tmp_path):
    table = {"a": None, "b": None, "reset": None}
    results = {"a": PASS, "b": MISS, "reset": dict(misses=["3 unknown output bits"], unknown_outputs=3)}
    status, figures, _ = summary(results, table, capsys, tmp_path)
    assert status == 0
    assert figures == {"failures": 2, "listed_misses": 0, "listed_passes": 0, "cases": 3, "unknown_outputs": 3}


@pytest.mark.parametrize("order", [("listed", "other"), ("other", "listed")])
def test_listed_miss_is_counted_apart(capsys, tmp_path, order):
    table = dict.fromkeys(order)
    results = {"listed": MISS, "other": dict(misses=["DQ6 code 25 against 27"], training_us=70.0)}
    status, figures, output = summary(results, table, capsys, tmp_path, {"listed": "spread of h1"})
    assert status == 0
    assert (figures["failures"], figures["listed_misses"], figures["listed_passes"]) == (1, 1, 0)
    assert "case listed: listed MISS (90.0 us), spread of h1\n    DQ3 h1 4 codes\n" in output
    assert "case other: MISS (70.0 us)\n    DQ6 code 25 against 27\n" in output


def test_listed_case_that_passes_is_named_and_fails_nothing(capsys, tmp_path):
    table = {"a": None, "b": None}
    status, figures, output = summary({"a": PASS, "b": PASS}, table, capsys, tmp_path, {"b": "spread of h1"})
    assert status == 0
    assert (figures["failures"], figures["listed_misses"], figures["listed_passes"]) == (0, 0, 1)
    assert "case b: pass (80.0 us), but listed as a miss; take it off the list" in output
    assert "case a: pass (80.0 us)\n" in output


def test_case_that_cannot_run_fails_the_bench(capsys, tmp_path):
    table = {"a": None, "b": None}
    status, figures, _ = summary({"a": PASS, "b": None}, table, capsys, tmp_path)
    assert status == 1
    assert figures["failures"] == 1


def test_listed_case_that_cannot_run_is_a_failure(capsys, tmp_path):
    table = {"a": None, "b": None}
    status, figures, _ = summary({"a": MISS}, table, capsys, tmp_path, {"a": "spread", "b": "spread"})
    assert status == 1
    assert (figures["failures"], figures["listed_misses"], figures["listed_passes"]) == (1, 1, 0)


# ------------------------------------------------------------------------------
# List of misses
# ------------------------------------------------------------------------------

def test_committed_list_parses_and_is_empty():
    assert logic.listed_misses(logic.jobs()) == {}


@pytest.mark.parametrize("name, complaint", [
    ("logic_listed_no_reason.txt", "needs its reason"),
    ("logic_listed_unknown_case.txt", "no case is named start_69_ss"),
    ("logic_listed_twice.txt", "listed twice"),
])
def test_garbled_list_fails(name, complaint):
    with pytest.raises(ValueError, match=complaint):
        logic.listed_misses(logic.jobs(), CASES / name)


def test_missing_list_fails():
    with pytest.raises(FileNotFoundError):
        logic.listed_misses(logic.jobs(), CASES / "logic_listed_absent.txt")


def test_bench_stops_on_a_garbled_list_before_it_builds(monkeypatch, tmp_path):
    def build(*arguments, **options):
        raise AssertionError("built with a garbled list")

    monkeypatch.setattr(logic, "LISTED", CASES / "logic_listed_no_reason.txt")
    monkeypatch.setattr(logic, "build", build)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["logic"])
    with pytest.raises(ValueError, match="needs its reason"):
        logic.main()


# ------------------------------------------------------------------------------
# Process count
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cores, requested, count", [
    (8, None, 2),
    (1, None, 1),
    (8, "6", 6),
    (8, "1", 1),
])
def test_process_count(monkeypatch, cores, requested, count):
    monkeypatch.setattr(os, "cpu_count", lambda: cores)
    if requested:
        monkeypatch.setenv("READEQ_SLOTS", requested)
    else:
        monkeypatch.delenv("READEQ_SLOTS", raising=False)
    assert logic.slots() == count


@pytest.mark.parametrize("requested", ["0", "two"])
def test_garbled_process_count_fails(monkeypatch, requested):
    monkeypatch.setenv("READEQ_SLOTS", requested)
    with pytest.raises(ValueError):
        logic.slots()


# ------------------------------------------------------------------------------
# Expected offset codes
# ------------------------------------------------------------------------------

@pytest.fixture
def linear_blocks():
    codes = np.arange(64)
    table = np.array([8e-3 * (codes - 32)] * 4)
    return {"thresholds": {"mission": table, "training": table}}


def test_offset_code_is_the_code_above_the_flip(linear_blocks):
    # thresholds (c - 32) 8 mV: +20 mV flips between 29 and 30, -20 mV between 34 and 35,
    # and at half the step +20 mV between 27 and 28
    assert reference.offset_code(linear_blocks, 0, 20.0, 1.0) == 30
    assert reference.offset_code(linear_blocks, 0, -20.0, 1.0) == 35
    assert reference.offset_code(linear_blocks, 0, 20.0, 0.5) == 28


def test_offset_beyond_the_trim_pins_the_code(linear_blocks):
    assert reference.offset_code(linear_blocks, 1, 300.0, 1.0) == 0
    assert reference.offset_code(linear_blocks, 1, -300.0, 1.0) == 63
