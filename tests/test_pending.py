# ------------------------------------------------------------------------------
# test_pending.py          Missed rows of one bench run against pending
# ------------------------------------------------------------------------------

import pytest

from readeq import pending

SIM = """\
lane tt_25C_1v80: errors=0, bits=140
row prbs_tt, met on the schematic: 0 bits (at most 0) at tt_25C_1v80
row ami_agreement, not measured: 1 of 1 runs gave no value
row energy, missed: 9.1 pJ/bit (at most 8) at tt_25C_1v80
"""

PENDING = """\
# lane
readeq:spec:ami_agreement     the IBIS-AMI model is not built yet
"""


def test_missed_row_not_in_pending_is_named():
    assert pending.unlisted_misses(SIM, PENDING) == ["energy"]


def test_every_miss_listed_passes():
    listed = PENDING + "readeq:spec:energy            the energy is over its row\n"
    assert pending.unlisted_misses(SIM, listed) == []


def test_met_row_needs_no_pending():
    assert pending.unlisted_misses("row prbs_tt, met on the schematic: 0 bits", "") == []


def test_a_row_met_at_one_corner_and_missed_at_another_is_a_miss():
    text = "row prbs, met on the schematic: 0 bits\nrow prbs, missed: 2 bits\n"
    assert pending.unlisted_misses(text, "") == ["prbs"]
    text = "row prbs, missed: 2 bits\nrow prbs, met on the schematic: 0 bits\n"
    assert pending.unlisted_misses(text, "") == ["prbs"]


def test_output_without_rows_fails():
    with pytest.raises(ValueError):
        pending.unlisted_misses("error: ngspice exited 1\n", PENDING)


def test_pending_row_without_reason_fails():
    with pytest.raises(ValueError):
        pending.unlisted_misses(SIM, "readeq:spec:energy  too high\n")


def test_missing_file_fails(tmp_path):
    assert pending.main([str(tmp_path / "none.log"), str(tmp_path / "pending")]) == 1
