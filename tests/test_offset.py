# ------------------------------------------------------------------------------
# test_offset.py           Slicer offset bench searches and readers
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from readeq import offset

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VREF = 1.2731707
LSB = 8e-3


def comparator(threshold):
    """above(level) of an ideal slicer with its flip at threshold."""
    return lambda level: level > threshold


def slicer_ones(offset_volts, lsb=LSB):
    """ones_at(code) of a slicer at din = vref: all 16 bits high below the flip."""
    return lambda code: offset.OBSERVATIONS if offset_volts + (code - 32) * lsb < 0 else 0


# ------------------------------------------------------------------------------
# din search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [+3.7e-3, -11.2e-3, +0.26e-3, -41.9e-3])
def test_threshold_search_finds_a_known_flip(shift):
    found = offset.threshold_search(comparator(VREF + shift), VREF, offset.OFFSET_SPANS)
    assert found == pytest.approx(VREF + shift, abs=offset.RESOLUTION / 2)


def test_threshold_search_widens_to_a_far_flip():
    found = offset.threshold_search(comparator(VREF - 0.150), VREF, offset.OFFSET_SPANS)
    assert found == pytest.approx(VREF - 0.150, abs=offset.RESOLUTION / 2)


def test_threshold_search_fails_beyond_every_span():
    with pytest.raises(offset.SearchError):
        offset.threshold_search(comparator(VREF + 0.300), VREF, offset.OFFSET_SPANS)


def test_threshold_search_fails_on_a_swapped_decision():
    with pytest.raises(offset.SearchError):
        offset.threshold_search(lambda level: level < VREF + 2e-3, VREF, offset.OFFSET_SPANS)


def test_threshold_search_counts_its_halvings():
    levels = []

    def above(level):
        levels.append(level)
        return level > VREF + 5e-3

    offset.threshold_search(above, VREF, offset.RESIDUAL_SPANS)
    # two ends of the first span, then 32 mV halved to 1 mV
    assert len(levels) == 2 + 5


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_mv, code", [(-13.0, 34), (+13.0, 31), (+0.5, 32), (-0.5, 33),
                                             (-150.0, 51), (+200.0, 7)])
def test_trim_keeps_the_code_above_the_flip(offset_mv, code):
    found, pinned, trials = offset.trim_search(slicer_ones(1e-3 * offset_mv))
    assert (found, pinned) == (code, False)
    residual = 1e-3 * offset_mv + (found - 32) * LSB
    assert 0 <= residual < LSB
    assert [trial for trial, _ in trials[:3]] == [0, 63, 31]
    assert len(trials) == offset.STEPS


def test_trim_pins_beyond_the_range_at_either_end():
    assert offset.trim_search(slicer_ones(+0.300))[:2] == (0, True)
    assert offset.trim_search(slicer_ones(-0.300))[:2] == (63, True)


def test_trim_majority_needs_more_than_half():
    # at code 33 the bits split: 8 of 16 is no majority, 9 is
    def split(ones):
        return lambda code: 16 if code < 33 else (ones if code == 33 else 0)

    assert offset.trim_search(split(8))[0] == 33
    assert offset.trim_search(split(9))[0] == 34


def test_trim_rejects_a_count_beyond_the_bits():
    with pytest.raises(offset.SearchError):
        offset.trim_search(lambda code: 17)
    with pytest.raises(offset.SearchError):
        offset.trim_search(lambda code: -1)


@pytest.fixture(scope="module")
def offset_cal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset_cal")
    binary = folder / "offset_cal"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "tests" / "logic" / "offset_cal_tb.sv"),
                    str(ROOT / "rtl" / "rq_offset_cal.sv")], check=True)

    def run(flips, ties):
        arguments = [f"+flip{k}={flip}" for k, flip in enumerate(flips)]
        arguments += [f"+tie{k}={tie}" for k, tie in enumerate(ties) if tie is not None]
        text = subprocess.run(["vvp", "-n", str(binary), *arguments], check=True,
                              capture_output=True, text=True).stdout
        found = []
        for line in text.splitlines():
            words = line.split()
            if words[:1] == ["slicer"]:
                found.append((int(words[3]), bool(int(words[5]))))
        assert len(found) == 4, text
        return found

    return run


def test_trim_matches_the_logic_at_every_flip(offset_cal):
    cases = [(flip, None) for flip in range(65)] + [(flip, flip - 1) for flip in range(2, 64, 3)]
    for start in range(0, len(cases), 4):
        group = cases[start:start + 4]
        group += [(32, None)] * (4 - len(group))
        flips = [flip for flip, _ in group]
        ties = [tie for _, tie in group]
        logic = offset_cal(flips, ties)
        for (flip, tie), expected in zip(group, logic):

            def ones_at(code):
                if code == tie:
                    return offset.CAL_WORDS
                return offset.OBSERVATIONS if code < flip else 0

            code, pinned, _ = offset.trim_search(ones_at)
            assert (code, pinned) == expected, (flip, tie)


# ------------------------------------------------------------------------------
# DNL
# ------------------------------------------------------------------------------

def test_dnl_of_a_straight_line_is_zero():
    assert offset.dnl([4.8e-6 * (code - 32) for code in range(28, 37)]) == pytest.approx(0, abs=1e-12)


def test_dnl_of_a_known_step():
    # one step of 1.5 LSB among eight; the mean step stays 1 when another is 0.5
    steps = [1, 1, 1, 1.5, 0.5, 1, 1, 1]
    currents = [0.0]
    for step in steps:
        currents.append(currents[-1] + 4.8e-6 * step)
    assert offset.dnl(currents) == pytest.approx(0.5)
    steps[3] = 2.0
    steps[4] = 0.0
    currents = [0.0]
    for step in steps:
        currents.append(currents[-1] + 4.8e-6 * step)
    assert offset.dnl(currents) == pytest.approx(1.0)


@pytest.mark.parametrize("steps", [[1, 1.3, 0.7, 1, 1, 0.6, 1.4, 1], [1, 1.4, 0.6, 1, 1, 0.7, 1.3, 1]])
def test_dnl_takes_the_worst_in_either_order(steps):
    currents = [0.0]
    for step in steps:
        currents.append(currents[-1] + step)
    assert offset.dnl(currents) == pytest.approx(0.4)


def test_dnl_fails_on_a_falling_or_short_run():
    with pytest.raises(offset.SearchError):
        offset.dnl([3.0, 2.0, 1.0])
    with pytest.raises(offset.SearchError):
        offset.dnl([1.0, 2.0])


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_read_values_takes_the_printed_currents():
    text = (CASES / "offset_print.txt").read_text()
    into_n, into_p = offset.read_values(text, offset.OUTPUTS)
    assert into_n == pytest.approx(6.5217588721e-05)
    assert into_p == pytest.approx(8.6147597838e-05)


def test_read_values_fails_on_a_garbled_or_missing_value():
    with pytest.raises(offset.SearchError):
        offset.read_values((CASES / "offset_print_garbled.txt").read_text(), offset.OUTPUTS)
    with pytest.raises(offset.SearchError):
        offset.read_values("", ["v(vref_e)"])


def test_read_values_fails_on_a_value_printed_twice():
    with pytest.raises(offset.SearchError):
        offset.read_values("v(vref_e) = 1.27\nv(vref_e) = 1.28\n", ["v(vref_e)"])


def test_decisions_read_the_rails_and_refuse_a_middle_level():
    assert offset.decisions([1.79, 0.01, 1.5, 0.2], 1.8) == [1, 0, 1, 0]
    with pytest.raises(offset.SearchError):
        offset.decisions([1.79, 0.9], 1.8)


def test_read_times_sit_before_each_following_edge():
    rises = [offset.FIRST_EDGE + 60e-12 + k * offset.PERIOD for k in range(3)]
    times = offset.read_times(rises, 2)
    assert times == pytest.approx([rise + offset.PERIOD - offset.READ_AHEAD for rise in rises[:2]])
    with pytest.raises(offset.SearchError):
        offset.read_times(rises[:1], 2)


def test_code_bits():
    assert offset.code_bits(32) == [1, 0, 0, 0, 0, 0]
    assert offset.code_bits(45) == [1, 0, 1, 1, 0, 1]
    for bad in (64, -1, 2.5):
        with pytest.raises(ValueError):
            offset.code_bits(bad)
