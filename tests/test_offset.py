# ------------------------------------------------------------------------------
# test_offset.py           Slicer offset bench searches and readers
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import numpy as np
import pytest

from readeq import offset, quad, strobe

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

    offset.threshold_search(above, VREF + offset.RESIDUAL_CENTRE, offset.RESIDUAL_SPANS)
    # two ends of the first span, then 16 mV halved to 1 mV
    assert len(levels) == 2 + 4


@pytest.mark.parametrize("shift", [-3.9e-3, -0.5e-3, +0.02e-3, +2.999e-3, +7.6e-3, +11.8e-3])
def test_narrow_brackets_find_the_flip_of_a_wide_one(shift):
    wide = offset.threshold_search(comparator(VREF + shift), VREF, (0.064,))
    narrow = offset.threshold_search(comparator(VREF + shift), VREF + offset.RESIDUAL_CENTRE,
                                     offset.RESIDUAL_SPANS)
    assert narrow == pytest.approx(wide, abs=1e-9)
    centre = offset.midscale_centre(VREF, 5e-3, 33)
    midscale = offset.threshold_search(comparator(centre + shift - 4e-3), centre, offset.OFFSET_SPANS)
    assert midscale == pytest.approx(
        offset.threshold_search(comparator(centre + shift - 4e-3), VREF, (0.064,)), abs=1e-9)


def test_midscale_centre_from_the_trimmed_code():
    # 8 mV a code, rounded to whole mV from vref
    assert offset.midscale_centre(VREF, 4.5e-3, 27) == pytest.approx(VREF + 44e-3)
    assert offset.midscale_centre(VREF, 6.7e-3, 34) == pytest.approx(VREF - 9e-3)
    assert offset.midscale_centre(VREF, -0.5e-3, 32) == pytest.approx(VREF - 0e-3, abs=1e-12)
    assert offset.midscale_centre(VREF, 1.2e-3, 63) == pytest.approx(VREF - 247e-3)
    for code, residual in ((64, 1e-3), (-1, 1e-3), (30.5, 1e-3), (30, float("nan")), (30, 2.0)):
        with pytest.raises(ValueError):
            offset.midscale_centre(VREF, residual, code)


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


@pytest.mark.parametrize("observations", [1, 2, 3])
def test_trim_majority_of_a_short_count(observations):
    # a tie is no majority, so the code is taken as above the flip
    def split(ones):
        return lambda code: observations if code < 33 else (ones if code == 33 else 0)

    for ones in range(observations + 1):
        expected = 34 if 2 * ones > observations else 33
        assert offset.trim_search(split(ones), observations)[0] == expected
    below = slicer_ones(-13e-3)
    assert offset.trim_search(lambda code: below(code) * observations // offset.OBSERVATIONS,
                              observations)[:2] == (34, False)


def test_trim_rejects_a_count_beyond_the_bits():
    with pytest.raises(offset.SearchError):
        offset.trim_search(lambda code: 17)
    with pytest.raises(offset.SearchError):
        offset.trim_search(lambda code: -1)
    with pytest.raises(offset.SearchError):
        offset.trim_search(lambda code: 3, 2)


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


def test_inventory_counts_the_mosfets():
    assert offset.inventory_transistors((CASES / "offset_inventory.txt").read_text()) == 158
    text = "Circuit Inventory\n\nBSIM4v5: 12\nBSIM4v7: 3\nResistor: 40\n"
    assert offset.inventory_transistors(text) == 15


def test_inventory_fails_on_a_garbled_missing_or_empty_printout():
    with pytest.raises(offset.SearchError):
        offset.inventory_transistors((CASES / "offset_inventory_garbled.txt").read_text())
    with pytest.raises(offset.SearchError):
        offset.inventory_transistors("BSIM4v5: 158\n")
    with pytest.raises(offset.SearchError):
        offset.inventory_transistors("Circuit Inventory\n\nResistor: 40\nCapacitor: 2\n")


def test_code_bits():
    assert offset.code_bits(32) == [1, 0, 0, 0, 0, 0]
    assert offset.code_bits(45) == [1, 0, 1, 1, 0, 1]
    for bad in (64, -1, 2.5):
        with pytest.raises(ValueError):
            offset.code_bits(bad)


# ------------------------------------------------------------------------------
# Calibration schedule
# ------------------------------------------------------------------------------

def test_observed_edges_follow_the_logic_words():
    assert offset.observed_edges(0) == list(range(24, 85, 4))
    third = offset.observed_edges(3)
    assert third[0] == 3 * 136 + 24 and third[-1] == 3 * 136 + 84
    assert len(third) == offset.OBSERVATIONS == 16
    for step in (-1, 8):
        with pytest.raises(ValueError):
            offset.observed_edges(step)


def test_observed_edges_of_a_short_schedule():
    schedule = offset.Schedule(8, 7, 4, 1, 2)
    assert offset.observed_edges(0, schedule) == [4, 5]
    assert offset.observed_edges(3, schedule) == [25, 26]
    assert offset.step_edges(3, schedule) == [21, 22, 23, 24, 25, 26]
    assert offset.step_edges(1) == list(range(136, 221))
    assert offset.code_step_time(2, schedule) == pytest.approx(offset.ck_rise(14) - offset.PERIOD / 2)
    with pytest.raises(ValueError):
        offset.observed_edges(8, schedule)


@pytest.mark.parametrize("schedule", [(8, 6, 4, 1, 2), (8, 7, 4, 0, 2), (8, 7, 4, 1, 0),
                                      (0, 7, 4, 1, 2), (8, 7, -1, 1, 2), (8, 136, 24, 4, 29)])
def test_observed_edges_refuse_a_schedule_without_room(schedule):
    # the last counted edge must leave one cycle before the next step moves
    with pytest.raises(ValueError):
        offset.observed_edges(0, offset.Schedule(*schedule))


def test_settled_after_finds_the_last_change():
    assert offset.settled_after([0, 0, 1, 1, 1]) == 2
    assert offset.settled_after([1, 1, 1]) == 0
    assert offset.settled_after([0]) == 0
    assert offset.settled_after([1, 0, 1, 0]) == 3
    assert offset.settled_after([1, 0, 0, 0, 0, 1]) == 5
    assert offset.settled_after([0, 1, 1, 0, 0]) == 3


def test_settled_after_refuses_an_empty_or_garbled_run():
    with pytest.raises(offset.SearchError):
        offset.settled_after([])
    with pytest.raises(offset.SearchError):
        offset.settled_after([0, 1, 2])
    with pytest.raises(offset.SearchError):
        offset.settled_after([1, 0.5])


def test_code_steps_sit_half_a_cycle_before_the_step():
    assert offset.ck_rise(0) == pytest.approx(312.5e-12)
    assert offset.ck_rise(2) == pytest.approx(2812.5e-12)
    assert offset.code_step_time(1) == pytest.approx(136 * 1.25e-9 - 312.5e-12)
    assert offset.code_step_time(7) == pytest.approx(7 * 136 * 1.25e-9 - 312.5e-12)
    # the step's first sampling edge comes after its code step, the last counted one before the next
    for step in range(1, offset.STEPS):
        assert offset.ck_rise(step * offset.STEP_CYCLES) > offset.code_step_time(step)
        assert offset.ck_rise(offset.observed_edges(step - 1)[-1] + 1) < offset.code_step_time(step)
    for step in (0, 8):
        with pytest.raises(ValueError):
            offset.code_step_time(step)


def test_the_pause_falls_before_the_next_code_edge():
    # clk_e lags CK by about 300 ps, so the pause is later than that, and
    # still before the next step's code edge in both schedules
    assert offset.STOP_LATE > 300.3e-12
    for schedule in (offset.LOGIC_SCHEDULE, offset.TRIM_SCHEDULE):
        for step in range(1, schedule.steps):
            pause = offset.ck_rise(offset.observed_edges(step - 1, schedule)[-1] + 1) + offset.STOP_LATE
            assert pause < offset.code_step_time(step, schedule) - offset.CODE_EDGE / 2


def test_code_points_move_each_bit_on_its_own_changes():
    half = offset.CODE_EDGE / 2
    changes = [(0.0, 32), (100e-9, 33), (200e-9, 31)]
    assert offset.code_points(changes, 0, 1.8, 1e-6) == pytest.approx(
        [(0.0, 0.0), (100e-9 - half, 0.0), (100e-9 + half, 1.8), (1e-6, 1.8)])
    assert offset.code_points(changes, 5, 1.8, 1e-6) == pytest.approx(
        [(0.0, 1.8), (200e-9 - half, 1.8), (200e-9 + half, 0.0), (1e-6, 0.0)])
    assert offset.code_points(changes, 1, 1.8, 1e-6) == pytest.approx(
        [(0.0, 0.0), (200e-9 - half, 0.0), (200e-9 + half, 1.8), (1e-6, 1.8)])
    assert offset.code_points([(0.0, 63)], 3, 1.8, 1e-6) == pytest.approx([(0.0, 1.8), (1e-6, 1.8)])


def test_step_points_hold_each_level_from_its_instant():
    half = offset.CODE_EDGE / 2
    changes = [(0.0, 1.2731), (10e-9, 1.3371), (20e-9, 1.3371), (30e-9, 1.2091)]
    assert offset.step_points(changes, 1e-6) == pytest.approx(
        [(0.0, 1.2731), (10e-9 - half, 1.2731), (10e-9 + half, 1.3371),
         (30e-9 - half, 1.3371), (30e-9 + half, 1.2091), (1e-6, 1.2091)])
    assert offset.step_points([(0.0, 0.9)], 1e-6) == pytest.approx([(0.0, 0.9), (1e-6, 0.9)])
    for bad in ([], [(1e-9, 0.9)], [(0.0, 0.9), (20e-9, 1.0), (10e-9, 1.1)],
                [(0.0, 0.9), (20e-12, 1.0)]):
        with pytest.raises(ValueError):
            offset.step_points(bad, 1e-6)
    with pytest.raises(ValueError):
        offset.step_points([(0.0, 0.9), (100e-9, 1.0)], 100e-9)


def test_code_points_refuse_a_bad_history():
    with pytest.raises(ValueError):
        offset.code_points([(1e-9, 32)], 0, 1.8, 1e-6)
    with pytest.raises(ValueError):
        offset.code_points([(0.0, 32), (200e-9, 33), (100e-9, 31)], 0, 1.8, 1e-6)
    with pytest.raises(ValueError):
        offset.code_points([(0.0, 32), (200e-9, 33)], 0, 1.8, 150e-9)
    with pytest.raises(ValueError):
        offset.code_points([(0.0, 32)], 6, 1.8, 1e-6)
    with pytest.raises(ValueError):
        offset.code_points([(0.0, 64)], 0, 1.8, 1e-6)


def test_edge_reads_sit_before_each_following_edge():
    rises = [0.41e-9 + k * offset.PERIOD for k in range(8)]
    reads = offset.edge_reads(rises, [1, 3, 5])
    assert reads == pytest.approx([rises[k + 1] - offset.READ_AHEAD for k in (1, 3, 5)])
    assert offset.edge_reads(rises, range(2)) == pytest.approx(
        [rises[1] - offset.READ_AHEAD, rises[2] - offset.READ_AHEAD])


def test_edge_reads_fail_on_a_missing_extra_or_absent_edge():
    rises = [0.41e-9 + k * offset.PERIOD for k in range(8)]
    with pytest.raises(offset.SearchError):
        offset.edge_reads(rises[:6], [5])
    with pytest.raises(offset.SearchError):
        offset.edge_reads(rises[:3] + rises[4:], [4])
    with pytest.raises(offset.SearchError):
        offset.edge_reads(sorted(rises + [rises[2] + 0.3e-9]), [4])
    with pytest.raises(offset.SearchError):
        offset.edge_reads(rises, [])


def test_logic_schedule_matches_the_calibration_rtl(tmp_path):
    binary = tmp_path / "offset_timing"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "offset_timing_tb",
                    str(ROOT / "tests" / "logic" / "offset_timing_tb.sv"),
                    *map(str, sorted((ROOT / "rtl").glob("*.sv")))], check=True)
    period_ns = 1e9 * offset.PERIOD
    # the bench's first counted decision, in ns after its code step
    first = 1e9 * (offset.ck_rise(offset.STEP_CYCLES + offset.FIRST_OBSERVED) - offset.code_step_time(1))
    earliest, latest = [], []
    for lag in range(0, 10000, 1250):
        text = subprocess.run(["vvp", "-n", str(binary), f"+lag={lag}", "+flip=29"], check=True,
                              capture_output=True, text=True).stdout
        placed, changes, counted = {}, [], {}
        for line in text.splitlines():
            words = line.split()
            if words[:1] == ["placed"]:
                placed.setdefault(int(words[1]) % 256, []).append(float(words[3]))
            elif words[:1] == ["code"]:
                changes.append(float(words[3]))
            elif words[:1] == ["counted"]:
                counted.setdefault(int(words[2]), []).append((int(words[4]), int(words[5]), float(words[7])))
        assert len(changes) == offset.STEPS and sorted(counted) == list(range(offset.STEPS)), text
        for step in range(1, offset.STEPS - 1):
            assert changes[step + 1] - changes[step] == pytest.approx(offset.STEP_CYCLES * period_ns)
        for step in range(1, offset.STEPS):
            loads = []
            for earlier, later, taken in counted[step]:
                for word in (earlier, later):
                    loads.append(max(at for at in placed[word] if at < taken) - changes[step])
            loads.sort()
            assert len(loads) == offset.OBSERVATIONS
            assert np.diff(loads) == pytest.approx(offset.OBSERVE_EVERY * period_ns)
            # the deser loads an observation bit half a cycle to two cycles after its decision
            earliest.append(loads[0] - 2 * period_ns)
            latest.append(loads[0] - 0.5 * period_ns)
    # the bench takes one of the strobe phases that the logic can meet
    assert min(earliest) <= first <= max(latest)


# ------------------------------------------------------------------------------
# Clock load
# ------------------------------------------------------------------------------

def cells_text():
    return "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.spice")))


def gate_width(subcircuit, clock):
    total = 0.0
    for line in subcircuit.splitlines():
        words = line.split()
        if words and words[0].startswith("xpin"):
            gate, _, width, _, count = offset.device_fields(words)
            if gate == clock:
                total += width * count
    return total


def test_clock_pins_leave_out_the_slicer_on_the_bench():
    text = cells_text()
    pins = offset.clock_pins(text)
    lane = strobe.clock_pins(text)
    assert pins.startswith(".subckt offset_clock_pins clk_e vdd vss")
    assert "clk_o" not in pins
    # one StrongARM's clock gates, as its cell draws them
    ports, _, body = quad.cell_statements(text)["slicer_quad_strongarm"]
    gates = [words for words in body if words[2] == "clk" and "fet" in " ".join(words)]
    widths = sum(float(next(word for word in words if word.startswith("w=")).split("=")[1]) for words in gates)
    assert widths > 3
    assert gate_width(lane, "clk_e") - gate_width(pins, "clk_e") == pytest.approx(widths)
    tails = [line for line in pins.splitlines() if "nfet_01v8 w=3 " in line]
    assert len(tails) == 1 and " m=1 mult=1" in tails[0]
    assert "cpin" in pins


def test_clock_pins_fail_without_the_slicer_clock_or_the_deser():
    text = cells_text()
    start = text.index(".subckt slicer_quad_strongarm")
    end = text.index(".ends slicer_quad_strongarm")
    unclocked = text[:start] + text[start:end].replace(" clk ", " clk_off ").replace(
        " clk inp", " clk_off inp") + text[end:]
    with pytest.raises(ValueError, match="no clock gate"):
        offset.clock_pins(unclocked)
    start = text.index(".subckt deser ")
    end = text.index(".ends deser", start)
    with pytest.raises(ValueError, match="deser"):
        offset.clock_pins(text[:start] + text[end + len(".ends deser"):])


def test_device_fields_read_a_fet_and_refuse_a_garbled_one():
    words = "xpin1 vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 m=8 mult=8".split()
    assert offset.device_fields(words) == ("clk_e", "sky130_fd_pr__pfet_01v8", 1.2, 0.15, 8)
    words = "Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad={3*0.29}".split()
    assert offset.device_fields(words) == ("clk", "sky130_fd_pr__nfet_01v8", 3.0, 0.15, 1)
    for bad in ("xpin1 vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 l=0.15",
                "xpin1 vdd clk_e sky130_fd_pr__pfet_01v8 w=1.2 l=0.15",
                "xpin1 vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15"):
        with pytest.raises(ValueError):
            offset.device_fields(bad.split())
