# ------------------------------------------------------------------------------
# test_lane.py             Lane and model bench arithmetic tests
# ------------------------------------------------------------------------------

import pytest

from readeq import lane


def training(dqs=None, flags=None):
    dqs = dqs or [dict(codes=[46, 22, 47, 21], offsets=[32, 31, 33, 32], h1=12, centre=2, dly=30)]
    flags = flags or dict(calibration=0, level=0, sum=0, window=0)
    return dict(dqs=dqs, training_us=101.5, flags=flags,
                trace=[[(0.0, [32, 32, 32, 32], 64), (5.0, [46, 22, 47, 21], 30)]])


def test_agreement_is_relative_to_the_transistor_eye():
    assert lane.agreement_pct(300.0, 250.0) == pytest.approx(20.0)
    assert lane.agreement_pct(250.0, 300.0) == pytest.approx(100 * 50 / 300)


@pytest.mark.parametrize("eye", [0.0, -10.0, float("nan")])
def test_agreement_without_an_open_transistor_eye_fails(eye):
    with pytest.raises(ValueError):
        lane.agreement_pct(200.0, eye)


def test_training_figures_of_dq0():
    found = lane.training_figures(training())
    assert found["strobe_code"] == 30
    assert [found[f"code{k}"] for k in range(4)] == [46, 22, 47, 21]
    assert [found[f"offset_code{k}"] for k in range(4)] == [32, 31, 33, 32]
    assert found["clamped_codes"] == 0 and found["training_us"] == pytest.approx(101.5)


def test_flags_are_counted_by_bit():
    flags = dict(calibration=0b1, level=0b1010, sum=0b1000_0000_0000_0001, window=0)
    found = lane.training_figures(training(flags=flags))
    assert (found["calibration_flags"], found["level_flags"], found["clamped_codes"]) == (1, 2, 2)


def test_trace_of_dq0():
    trace = lane.trace_of(training())
    assert trace["time_us"] == [0.0, 5.0]
    assert trace["codes"][1] == [46, 22, 47, 21] and trace["delay"] == [64, 30]


def test_table_figures_name_each_reference():
    found = lane.table_figures({"holdout_mv": {"mission": 0.42, "training": 1.37}})
    assert found == {"table_holdout_mission_mv": 0.42, "table_holdout_training_mv": 1.37}


def test_table_figures_without_the_held_out_check_fail():
    with pytest.raises(KeyError):
        lane.table_figures({"holdout_mv": {"mission": 0.42}})
