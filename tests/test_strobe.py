# ------------------------------------------------------------------------------
# test_strobe.py           Strobe table and pad pulse arithmetic tests
# ------------------------------------------------------------------------------

import pickle

import numpy as np
import pytest

from readeq import strobe
from readeq.decks import START, UI
from readeq.spice import SimulationError

PS = 1e-12
NS = 1e-9
VDD = 1.8
EDGE = 20 * PS
ENTRY = 90 * PS
TAIL = 2


def axis(stop):
    return np.arange(0.0, stop, PS)


def square(time, rises, falls, start_high=False):
    """Rail-to-rail signal crossing mid-rail at each rise and fall."""
    points = [(0.0, VDD if start_high else 0.0)]
    for at, level in sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls]):
        points += [(at - EDGE / 2, VDD - level), (at + EDGE / 2, level)]
    points.append((time[-1] + 1.0, points[-1][1]))
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def path_wave(codes, holds, even=lambda code: 2.0 * NS + 10 * PS * code,
              odd=lambda code: 2.2 * NS + 13 * PS * code, reach=(300 * PS, 550 * PS, 1.9 * NS),
              lead=None):
    """A line fed straight from CK whose clock delays follow the code in force."""
    measured = strobe.measured_edges(holds)
    periods = int(measured[-1]) + int(holds[-1]) + TAIL
    launches = START + 2 * UI + strobe.PERIOD * np.arange(periods)
    changes = strobe.change_instants(launches[measured[1:]] + ENTRY, lead)[0]
    time = axis(START + (2 + 2 * periods) * UI)
    rises, falls = launches + ENTRY, launches + UI + ENTRY
    held = [codes[int(np.searchsorted(changes, rise))] for rise in rises]
    wave = {"time": time,
            "v(strobe)": square(time, rises, falls),
            "v(clk_e)": square(time, [r + even(c) for r, c in zip(rises, held)],
                               [r + even(c) + UI for r, c in zip(rises, held)]),
            "v(clk_o)": square(time, [f + odd(c) for f, c in zip(falls, held)],
                               [f + odd(c) + UI for f, c in zip(falls, held)], start_high=True)}
    for (_, node, direction), delay in zip(strobe.REACH, reach):
        if direction == "rising":
            wave[node] = square(time, falls + delay, rises + delay, start_high=True)
        else:
            wave[node] = square(time, rises + delay, falls + delay)
    return wave, measured, launches, changes


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def test_reach_follows_the_highest_changed_bit():
    assert strobe.reach(0, 1) == 0
    assert strobe.reach(6, 7) == 0
    assert strobe.reach(7, 8) == 1
    assert strobe.reach(15, 16) == 2
    assert strobe.reach(40, 32) == 1
    assert strobe.reach(127, None) == 2
    with pytest.raises(ValueError):
        strobe.reach(5, 5)


def test_measured_edges_step_by_each_hold():
    assert list(strobe.measured_edges([1, 3, 2])) == [strobe.PREAMBLE - 1, strobe.PREAMBLE,
                                                      strobe.PREAMBLE + 3]
    with pytest.raises(ValueError):
        strobe.measured_edges([2, 0])
    with pytest.raises(ValueError):
        strobe.measured_edges([])


def test_strobe_train_launches_follow_the_parked_bits():
    bits, launches = strobe.strobe_train(3, parked=1)
    assert list(bits) == [0, 1, 0, 1, 0, 1, 0]
    assert launches == pytest.approx(START + UI + strobe.PERIOD * np.arange(3))
    points = np.array(strobe.decks.pwl_points(bits, VDD))
    rises = points[1:][np.diff(points[:, 1]) > 0, 0] - strobe.decks.SOURCE_EDGE / 2
    assert rises == pytest.approx(launches)
    bits, launches = strobe.strobe_train(2)
    assert list(bits[:3]) == [0, 0, 1]
    assert launches[0] == pytest.approx(START + 2 * UI)
    with pytest.raises(ValueError):
        strobe.strobe_train(3, parked=0)
    with pytest.raises(ValueError):
        strobe.strobe_train(0)


def test_hold_periods_wait_for_the_node_each_change_reaches():
    codes = [6, 7, 8, 15, 16]
    occupancy = np.array([1.0 * NS, 1.5 * NS, 2.6 * NS])
    # 6 to 7 reaches n5, 7 to 8 n11, 8 to 15 n5, 15 to 16 and the last code the output
    assert list(strobe.hold_periods(codes, occupancy)) == [2, 2, 2, 3 + strobe.SETTLE, 3]
    occupancy[0] = 1.7 * NS
    assert strobe.hold_periods(codes, occupancy)[0] == 3


def test_hold_periods_take_one_period_where_n5_clears_early():
    codes = [6, 7, 8, 15, 16]
    # 1.25 - 0.92 - 0.075 ns leaves 255 ps of lead, 1.25 - 0.93 - 0.075 ns 245 ps
    occupancy = np.array([0.92 * NS, 0.95 * NS, 0.96 * NS])
    assert list(strobe.hold_periods(codes, occupancy)) == [1, 2, 1, 2 + strobe.SETTLE, 2]
    occupancy[0] = 0.93 * NS
    assert list(strobe.hold_periods(codes, occupancy)) == [2, 2, 2, 2 + strobe.SETTLE, 2]


def test_hold_periods_refuse_bad_occupancy():
    with pytest.raises(ValueError):
        strobe.hold_periods([0, 1], np.full(3, -1.0))
    with pytest.raises(ValueError):
        strobe.hold_periods([0, 1], np.full(3, np.nan))
    with pytest.raises(ValueError):
        strobe.hold_periods([0, 1], np.full(2, 1e-9))


def test_leads_start_each_change_as_early_as_allowed():
    codes = [6, 7, 8, 16]
    occupancy = np.array([0.9 * NS, 1.5 * NS, 2.6 * NS])
    holds = strobe.hold_periods(codes, occupancy)
    assert list(holds) == [1, 2, 3 + strobe.SETTLE, 3]
    lead = strobe.leads(codes, holds, occupancy)
    assert lead == pytest.approx([1.25 * NS - 0.9 * NS - strobe.CLEAR,
                                  2.5 * NS - 1.5 * NS - strobe.CLEAR,
                                  5.0 * NS - 2.6 * NS - strobe.CLEAR])
    assert lead[0] >= strobe.QUICK_SETUP
    assert np.all(lead[1:] >= strobe.SETUP)
    # the upper bits settle for SETTLE more periods than the low bits
    assert lead[2] >= strobe.SETUP + strobe.SETTLE * strobe.PERIOD


def test_change_instants_cap_the_low_bits_at_setup():
    entries = np.array([3.0, 6.0, 9.0]) * NS
    lead = np.array([275 * PS, 1.5 * NS, 2.3 * NS])
    low, upper = strobe.change_instants(entries, lead)
    assert low == pytest.approx(entries - [275 * PS, strobe.SETUP, strobe.SETUP])
    assert upper == pytest.approx(entries - lead)
    low, upper = strobe.change_instants(entries)
    assert low == pytest.approx(entries - strobe.SETUP)
    assert upper == pytest.approx(low)
    with pytest.raises(ValueError):
        strobe.change_instants(entries, lead[:2])
    with pytest.raises(ValueError):
        strobe.change_instants(entries, [275 * PS, np.nan, 1 * NS])


def test_check_schedule_catches_a_late_and_an_early_change():
    strobe.check_schedule([2 * NS], [2.2 * NS], [1.9 * NS])
    with pytest.raises(SimulationError, match="before the edges"):
        strobe.check_schedule([2 * NS], [2.2 * NS], [1.99 * NS])
    with pytest.raises(SimulationError, match="after its edge"):
        strobe.check_schedule([2 * NS], [2.01 * NS], [1.9 * NS])
    with pytest.raises(ValueError):
        strobe.check_schedule([2 * NS], [], [1.9 * NS])


def test_picoseconds_writes_whole_steps():
    assert strobe.picoseconds(5e-12) == "5p"
    assert strobe.picoseconds(10e-12) == "10p"
    with pytest.raises(ValueError):
        strobe.picoseconds(2.5e-12)
    with pytest.raises(ValueError):
        strobe.picoseconds(0.0)


# ------------------------------------------------------------------------------
# Edges of one run
# ------------------------------------------------------------------------------

def test_path_rows_known_delays():
    codes = [0, 1, 8, 16]
    holds = [2, 2, 3, 3]
    wave, measured, launches, changes = path_wave(codes, holds)
    rows = strobe.path_rows(wave, VDD, codes, measured, launches, changes, "known")
    assert list(rows[:, 0]) == codes
    for row in rows:
        code = row[0]
        assert row[1] == pytest.approx(ENTRY + 2.0 * NS + 10 * PS * code, abs=0.1 * PS)
        assert row[2] == pytest.approx(ENTRY + 2.2 * NS + 13 * PS * code, abs=0.1 * PS)
        # CK feed: the pad crossing is the source, here the line input
        assert row[3] == pytest.approx(2.0 * NS + 10 * PS * code, abs=0.1 * PS)
        assert row[4] == pytest.approx(2.2 * NS + 13 * PS * code, abs=0.1 * PS)
        assert row[5] == pytest.approx(ENTRY, abs=0.1 * PS)
        assert row[6:] == pytest.approx([UI + 300 * PS, UI + 550 * PS, UI + 1.9 * NS], abs=0.1 * PS)


def test_path_rows_known_delays_one_period_a_code():
    codes = [0, 1, 2, 3, 4]
    holds = [1, 1, 1, 1, 2]
    # the falling partner leaves n5 925 ps after its rising edge, 50 ps before the change
    wave, measured, launches, changes = path_wave(codes, holds, lead=[275 * PS] * 4)
    rows = strobe.path_rows(wave, VDD, codes, measured, launches, changes, "quick")
    assert list(np.diff(measured)) == [1, 1, 1, 1]
    assert rows[:, 1] == pytest.approx([ENTRY + 2.0 * NS + 10 * PS * code for code in codes],
                                       abs=0.1 * PS)
    assert rows[:, 2] == pytest.approx([ENTRY + 2.2 * NS + 13 * PS * code for code in codes],
                                       abs=0.1 * PS)
    wave, measured, launches, changes = path_wave(codes, holds, lead=[375 * PS] * 4)
    with pytest.raises(SimulationError, match="before the edges"):
        strobe.path_rows(wave, VDD, codes, measured, launches, changes, "early")


def test_path_rows_pair_each_edge_with_the_pulse_that_caused_it():
    # dqs_rx skips the first, narrow pulse at the pads, so line edge n follows launch n + 1
    wave, measured, launches, changes = path_wave([0], [4])
    for _, node, _ in strobe.REACH:
        del wave[node]
    launches = np.concatenate([[launches[0] - strobe.PERIOD], launches])
    pad_delay = ENTRY - 60 * PS
    dqs = square(wave["time"], launches + pad_delay, launches + UI + pad_delay)
    wave["v(dqs_t)"], wave["v(dqs_c)"] = dqs, VDD - dqs
    row = strobe.path_rows(wave, VDD, [0], measured, launches, changes, "skipped")[0]
    assert row[1] == pytest.approx(ENTRY + 2.0 * NS, abs=0.1 * PS)
    assert row[2] == pytest.approx(ENTRY + 2.2 * NS, abs=0.1 * PS)
    assert row[3] == pytest.approx(60 * PS + 2.0 * NS, abs=0.1 * PS)
    assert row[4] == pytest.approx(60 * PS + 2.2 * NS, abs=0.1 * PS)
    assert row[5] == pytest.approx(ENTRY, abs=0.1 * PS)


def test_causing_edges_take_the_last_pad_crossing_ahead():
    pads = np.array([1.0, 2.25, 3.5, 4.75]) * NS
    assert list(strobe.causing_edges(pads, np.array([2.4, 3.6, 4.9]) * NS, "known")) == [1, 2, 3]
    with pytest.raises(SimulationError, match="ahead of every"):
        strobe.causing_edges(pads, np.array([0.9]) * NS, "early")
    with pytest.raises(SimulationError, match="a period or more"):
        strobe.causing_edges(pads, np.array([6.1]) * NS, "late")


def test_measured_edges_after_a_longer_preamble():
    assert list(strobe.measured_edges([4], preamble=8)) == [7]
    with pytest.raises(ValueError):
        strobe.measured_edges([4], preamble=0)


def test_path_rows_follow_a_thermometer_step_and_lose_a_longer_jump():
    codes = [0, 16]
    # 16 codes of 25 ps are 400 ps, more than 0.4 UI and less than 0.4 of a period
    wave, measured, launches, changes = path_wave(codes, [3, 3], even=lambda code: 2.0 * NS + 25 * PS * code,
                                                  odd=lambda code: 2.2 * NS + 25 * PS * code)
    rows = strobe.path_rows(wave, VDD, codes, measured, launches, changes, "step")
    assert rows[:, 3] == pytest.approx([2.0 * NS, 2.4 * NS], abs=0.1 * PS)
    assert rows[:, 4] == pytest.approx([2.2 * NS, 2.6 * NS], abs=0.1 * PS)
    # 560 ps is beyond the limit
    wave, measured, launches, changes = path_wave(codes, [3, 3], even=lambda code: 2.0 * NS + 35 * PS * code)
    with pytest.raises(SimulationError, match="lost the edge"):
        strobe.path_rows(wave, VDD, codes, measured, launches, changes, "jump")


def test_path_rows_refuse_a_change_inside_the_line():
    codes = [0, 1]
    wave, measured, launches, changes = path_wave(codes, [1, 1], reach=(900 * PS, 1.0 * NS, 1.9 * NS))
    with pytest.raises(SimulationError, match="before the edges"):
        strobe.path_rows(wave, VDD, codes, measured, launches, changes, "late")


def test_path_rows_check_upper_bits_against_the_line_output():
    codes = [15, 16]
    wave, measured, launches, changes = path_wave(codes, [3, 3])
    strobe.path_rows(wave, VDD, codes, measured, launches, changes, "boundary", changes - 400 * PS)
    with pytest.raises(SimulationError, match="before the edges"):
        strobe.path_rows(wave, VDD, codes, measured, launches, changes, "boundary",
                         changes - 1.5 * NS)


def test_path_rows_of_one_code_need_no_line_nodes():
    wave, measured, launches, changes = path_wave([0], [4])
    for _, node, _ in strobe.REACH:
        del wave[node]
    row = strobe.path_rows(wave, VDD, [0], measured, launches, changes, "anchor")[0]
    assert row[1] == pytest.approx(ENTRY + 2.0 * NS, abs=0.1 * PS)
    assert np.all(np.isnan(row[6:]))


def test_path_rows_refuse_a_sweep_without_line_nodes():
    codes = [0, 1]
    wave, measured, launches, changes = path_wave(codes, [1, 3])
    del wave[strobe.REACH[1][1]]
    with pytest.raises(SimulationError, match="no line nodes"):
        strobe.path_rows(wave, VDD, codes, measured, launches, changes, "sweep")


def test_path_rows_refuse_a_missing_clock_and_a_short_run():
    codes = [0, 1]
    wave, measured, launches, changes = path_wave(codes, [1, 3])
    without = dict(wave)
    del without["v(clk_o)"]
    with pytest.raises(KeyError):
        strobe.path_rows(without, VDD, codes, measured, launches, changes, "missing")
    cut = {key: values[wave["time"] < launches[measured[-1]]] for key, values in wave.items()}
    with pytest.raises(SimulationError):
        strobe.path_rows(cut, VDD, codes, measured, launches, changes, "short")


# ------------------------------------------------------------------------------
# Table assembly
# ------------------------------------------------------------------------------

def sweep_rows():
    codes = np.arange(strobe.CODES)
    return np.column_stack([codes, 2 * NS + 11 * PS * codes, 2.1 * NS + 12 * PS * codes])


def test_assemble_adds_the_swept_change_to_the_anchor():
    anchor = [0, 5.5 * NS, 5.6 * NS, 3.7 * NS, 3.75 * NS]
    table = strobe.assemble(anchor, sweep_rows())
    assert table.shape == (128, 5)
    assert table[0, 1:] == pytest.approx(anchor[1:], abs=1e-15)
    assert table[127, 1] == pytest.approx(5.5 * NS + 127 * 11 * PS)
    assert table[127, 2] == pytest.approx(5.6 * NS + 127 * 12 * PS)
    assert table[127, 3] == pytest.approx(3.7 * NS + 127 * 11 * PS)
    assert table[127, 4] == pytest.approx(3.75 * NS + 127 * 12 * PS)


def test_assemble_refuses_garbled_rows():
    anchor = [0, 5.5 * NS, 5.6 * NS, 3.7 * NS, 3.75 * NS]
    rows = sweep_rows()
    with pytest.raises(ValueError):
        strobe.assemble(anchor, rows[:-1])
    with pytest.raises(ValueError):
        strobe.assemble(anchor, rows[::-1])
    broken = rows.copy()
    broken[40, 2] = np.nan
    with pytest.raises(ValueError):
        strobe.assemble(anchor, broken)
    with pytest.raises(ValueError):
        strobe.assemble([3] + anchor[1:], rows)


def test_feed_mismatch_compares_line_entry_to_clk_e():
    anchor = [0, 5.5 * NS, 5.6 * NS, 3.7 * NS, 3.75 * NS, 3.4 * NS]
    first = [0, 2.1704 * NS, 2.9 * NS, 2.2 * NS, 2.8 * NS, 0.1 * NS]
    # 2.1 ns through the anchor's line and clk_gen, 2.0704 ns through the sweep's
    assert strobe.feed_mismatch(anchor, first) == pytest.approx(29.6 * PS, abs=1e-16)
    assert strobe.feed_mismatch(first, anchor) == pytest.approx(29.6 * PS, abs=1e-16)
    with pytest.raises(ValueError):
        strobe.feed_mismatch(anchor, [1] + first[1:])
    # clk_e paired with the edge one UI later
    late = first[:1] + [first[1] + UI] + first[2:]
    with pytest.raises(SimulationError, match="apart"):
        strobe.feed_mismatch(anchor, late)
    with pytest.raises(SimulationError, match="apart"):
        strobe.feed_mismatch(late, anchor)
    with pytest.raises(ValueError):
        strobe.feed_mismatch(anchor, first[:5] + [np.nan])


# ------------------------------------------------------------------------------
# Clock pin loads
# ------------------------------------------------------------------------------

PIN_CELLS = """
.subckt arm clk in out vdd vss
xtail out clk vss vss sky130_fd_pr__nfet_01v8 w={wt} l=0.15
xpre out clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
xin out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends arm
.subckt slicer_quad din clk_e clk_o vdd vss
xa0 clk_e din oa vdd vss arm wt=3
xa1 clk_o din ob vdd vss arm wt=5
.ends slicer_quad
.subckt deser d clk clk_n q vdd vss
xn q clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp q clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xd q d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cw clk vss 3f
.ends deser
"""


def pin_devices(text):
    """(gate, model, width, count) of each device line, and the pin wires."""
    devices, wires = [], []
    for line in text.splitlines():
        words = line.split()
        if line.startswith("xpin"):
            given = dict(word.split("=") for word in words[6:])
            devices.append((words[2], words[5].split("__")[1], float(given["w"]),
                            int(given.get("m", 1))))
            assert words[1] == words[3] == words[4] == ("vdd" if "pfet" in words[5] else "vss")
        elif line.startswith("cpin"):
            wires.append((words[1], words[3], line.count("m=2")))
    return sorted(devices), sorted(wires)


def test_clock_pins_known_gates():
    devices, wires = pin_devices(strobe.clock_pins(PIN_CELLS))
    # the even deser has clk on clk_e, the odd one on clk_o
    assert devices == sorted([("clk_e", "nfet_01v8", 3.0, 1), ("clk_e", "pfet_01v8", 1.2, 1),
                              ("clk_o", "nfet_01v8", 5.0, 1), ("clk_o", "pfet_01v8", 1.2, 1),
                              ("clk_e", "nfet_01v8", 0.42, 1), ("clk_o", "pfet_01v8", 0.84, 1),
                              ("clk_o", "nfet_01v8", 0.42, 1), ("clk_e", "pfet_01v8", 0.84, 1)])
    assert wires == [("clk_e", "3f", 0), ("clk_o", "3f", 0)]


def test_clock_pins_merge_equal_gates():
    doubled = PIN_CELLS.replace("xa1 clk_o din ob vdd vss arm wt=5",
                                "xa1 clk_e din ob vdd vss arm wt=3")
    devices, _ = pin_devices(strobe.clock_pins(doubled))
    assert ("clk_e", "nfet_01v8", 3.0, 2) in devices
    assert ("clk_e", "pfet_01v8", 1.2, 2) in devices


def test_clock_pins_refuse_a_missing_or_garbled_cell():
    with pytest.raises(ValueError, match="deser"):
        strobe.clock_pins(PIN_CELLS.split(".subckt deser")[0])
    with pytest.raises(ValueError):
        strobe.clock_pins(PIN_CELLS.replace("cw clk vss 3f", "rw clk vss 3k"))
    with pytest.raises(ValueError):
        strobe.clock_pins(PIN_CELLS.replace("w={wt}", "w={width}"))


DESER_CELLS = """
.subckt inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends inv
.subckt flop d q clock vdd vss
xi m d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xc q clock m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xo q m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends flop
.subckt deser d clk clk_n q vdd vss
xlate clk late vdd vss inv
xret d retimed late vdd vss flop
xshift retimed shifted clk_n vdd vss flop
xdiv half_bar half clk vdd vss flop
xhalfb half half_bar vdd vss inv
xquart quarter_bar quarter half vdd vss flop
xquartb quarter quarter_bar vdd vss inv
xword shifted q quarter vdd vss flop
cwclk clk vss 3f
cwret retimed vss 1f
cwq q vss 2f
.ends deser
"""


def test_driven_ports_are_drains_and_sources():
    cells = strobe.quad.cell_statements(DESER_CELLS)
    assert strobe.driven_ports(cells, "inv") == ["out"]
    assert strobe.driven_ports(cells, "flop") == ["q"]
    assert strobe.driven_ports(cells, "deser") == ["q"]


def test_clocked_deser_keeps_the_clocked_cells_and_their_feeds():
    text = strobe.clocked_deser(DESER_CELLS)
    lines = text.splitlines()
    assert lines[0] == ".subckt deser_clocked d clk clk_n q vdd vss"
    # xshift feeds on xret, which xlate clocks; xdiv feeds on xhalfb
    assert sorted(line.split()[0] for line in lines[1:-1]) == \
        ["cwclk", "cwret", "xdiv", "xhalfb", "xlate", "xret", "xshift"]
    assert "xret d retimed late vdd vss flop" in lines


def test_clocked_deser_refuses_a_missing_or_undriven_cell():
    with pytest.raises(ValueError, match="no subcircuit"):
        strobe.clocked_deser(DESER_CELLS.split(".subckt deser")[0])
    with pytest.raises(ValueError, match="nothing drives"):
        strobe.clocked_deser(DESER_CELLS.replace("xhalfb half half_bar", "xhalfb half spare"))
    with pytest.raises(ValueError, match="unexpected"):
        strobe.clocked_deser(DESER_CELLS.replace("cwq q vss 2f", "rwq q vss 2k"))
    with pytest.raises(ValueError, match="no cell on clk"):
        strobe.clocked_deser(DESER_CELLS.replace(" clk_n ", " clock_n ").replace(" clk ", " clock "))


def test_path_run_refuses_an_unknown_feed(tmp_path):
    with pytest.raises(ValueError, match="feed"):
        strobe.path_run({"vdd": VDD}, tmp_path, [0], [4], 0.0, "run", 5 * PS, "ck")


# ------------------------------------------------------------------------------
# Edges added or dropped
# ------------------------------------------------------------------------------

def clock_edges(count=40, delay=2.3 * NS, drift=20 * PS):
    """Input edges one period apart and outputs whose delay drifts by a step each edge."""
    inputs = START + strobe.PERIOD * np.arange(count)
    return inputs, inputs + delay + drift * np.arange(count)


def test_edge_errors_follow_a_drifting_delay():
    inputs, outputs = clock_edges()
    stop = outputs[-1] + strobe.PERIOD
    assert strobe.edge_errors(inputs, outputs, strobe.PERIOD, stop) == 0
    # a 0.16 UI jump is an edge moved, not one added or dropped
    outputs[20:] -= 100 * PS
    assert strobe.edge_errors(inputs, outputs, strobe.PERIOD, stop) == 0


def test_edge_errors_count_an_added_and_a_dropped_edge():
    inputs, outputs = clock_edges()
    stop = outputs[-1] + strobe.PERIOD
    added = np.sort(np.append(outputs, outputs[12] + 0.3 * strobe.PERIOD))
    dropped = np.delete(outputs, 25)
    both = np.sort(np.append(np.delete(outputs, 25), outputs[12] + 0.3 * strobe.PERIOD))
    assert strobe.edge_errors(inputs, added, strobe.PERIOD, stop) == 1
    assert strobe.edge_errors(inputs, dropped, strobe.PERIOD, stop) == 1
    assert strobe.edge_errors(inputs, both, strobe.PERIOD, stop) == 2


def test_edge_errors_leave_out_edges_still_in_the_line():
    inputs, outputs = clock_edges()
    # the last eight inputs have not come out when the run stops
    stop = outputs[-9] + 0.6 * strobe.PERIOD
    assert strobe.edge_errors(inputs, outputs[:-8], strobe.PERIOD, stop) == 0
    with pytest.raises(ValueError):
        strobe.edge_errors(inputs, [], strobe.PERIOD, stop)
    with pytest.raises(ValueError):
        strobe.edge_errors(inputs, outputs, strobe.PERIOD, inputs[0])


def line_wave(extra_e=(), missing_e=(), extra_o=(), missing_o=(), count=24, delay=2.3 * NS):
    """Line input and both clocks, with runt pulses added or pulses left out."""
    rises = START + 2 * UI + strobe.PERIOD * np.arange(count)
    falls = rises + UI
    time = axis(rises[-1] + 2 * strobe.PERIOD)
    clocks = {}
    for name, edges, extra, missing in (("v(clk_e)", rises, extra_e, missing_e),
                                        ("v(clk_o)", falls, extra_o, missing_o)):
        ups = [at + delay for k, at in enumerate(edges) if k not in missing]
        ups += [edges[k] + delay + 0.4 * UI for k in extra]
        downs = [at + 0.2 * UI for at in ups]
        clocks[name] = square(time, sorted(ups), sorted(downs))
    return {"time": time, "v(strobe)": square(time, rises, falls), **clocks}


def test_wave_edge_errors_for_each_half():
    assert list(strobe.wave_edge_errors(line_wave(), VDD)) == [0, 0]
    assert list(strobe.wave_edge_errors(line_wave(extra_e=[8], missing_o=[14]), VDD)) == [1, 1]
    assert list(strobe.wave_edge_errors(line_wave(missing_e=[10], extra_o=[6]), VDD)) == [1, 1]
    assert list(strobe.wave_edge_errors(line_wave(extra_e=[5, 9], missing_e=[15]), VDD)) == [3, 0]


# ------------------------------------------------------------------------------
# Delay line figures
# ------------------------------------------------------------------------------

def line_delays(swap=False):
    """clk_e 10 ps a code with one 25 ps step, clk_o 12 ps a code with one 3 ps step."""
    code = np.arange(strobe.CODES)
    even = 2000 * PS + 10 * PS * code + 15 * PS * (code >= 50)
    odd = 2050 * PS + 12 * PS * code - 9 * PS * (code >= 90)
    return np.column_stack([odd, even] if swap else [even, odd])


def test_delay_figures_known_line():
    for swap in (False, True):
        figures = strobe.delay_figures(line_delays(swap))
        assert figures["range_ps"] == pytest.approx(1285.0)
        assert figures["max_step_ps"] == pytest.approx(25.0)
        assert figures["min_step_ps"] == pytest.approx(3.0)
        assert figures["step_typ_ps"] == pytest.approx(1285.0 / 127)
        assert figures["dcd_ps"] == pytest.approx(280.0)
        # codes 50 to 63 sum to 10 ps a code from code 48, which lacks the 15 ps step
        assert figures["additive_error_ps"] == pytest.approx(15.0)


def test_delay_figures_refuse_a_short_or_garbled_line():
    with pytest.raises(ValueError):
        strobe.delay_figures(line_delays()[:100])
    garbled = line_delays()
    garbled[40, 1] = np.nan
    with pytest.raises(ValueError):
        strobe.delay_figures(garbled)


# ------------------------------------------------------------------------------
# Additive table
# ------------------------------------------------------------------------------

LOW_EVEN = np.array([0, 10, 21, 33, 42, 54, 66, 79]) * PS
LOW_ODD = np.array([0, 12, 25, 40, 49, 63, 77, 93]) * PS
THERMOMETER_EVEN = np.array([0, 160, 330, 480, 650, 810, 960, 1130]) * PS
THERMOMETER_ODD = np.array([0, 170, 335, 500, 660, 830, 985, 1150]) * PS


def summed_line():
    """Delays whose bits 0 to 2 interact and whose bit 3 (86 and 97 ps) and
    thermometer steps add, unequal between clk_e and clk_o."""
    code = np.arange(strobe.CODES)
    even = 2000 * PS + LOW_EVEN[code & 7] + 86 * PS * (code >> 3 & 1) + THERMOMETER_EVEN[code >> 4]
    odd = 2050 * PS + LOW_ODD[code & 7] + 97 * PS * (code >> 3 & 1) + THERMOMETER_ODD[code >> 4]
    return np.column_stack([even, odd])


def test_additive_rebuilds_every_code_from_the_basis():
    line = summed_line()
    basis = list(strobe.BASIS)
    found = strobe.additive(basis, line[basis])
    assert found.shape == (strobe.CODES, 2)
    assert found == pytest.approx(line, abs=1e-16)
    assert found[15] == pytest.approx([2165 * PS, 2240 * PS], abs=1e-16)
    assert found[127] == pytest.approx([3295 * PS, 3390 * PS], abs=1e-16)
    assert found[7] == pytest.approx([2079 * PS, 2143 * PS], abs=1e-16)


def test_additive_reads_each_row_by_its_code():
    line = summed_line()
    order = np.random.default_rng(7).permutation(strobe.CODES)
    assert strobe.additive(order, line[order]) == pytest.approx(line, abs=1e-16)
    basis = list(strobe.BASIS)[::-1]
    assert strobe.additive(basis, line[basis]) == pytest.approx(line, abs=1e-16)
    # codes outside the basis are not read
    rows = line.copy()
    rows[9] = np.nan
    assert strobe.additive(np.arange(strobe.CODES), rows)[9] == pytest.approx(line[9], abs=1e-16)


def test_additive_refuses_a_missing_or_garbled_basis():
    line = summed_line()
    basis = list(strobe.BASIS)
    with pytest.raises(ValueError, match="missing"):
        strobe.additive(basis[:-1], line[basis[:-1]])
    with pytest.raises(ValueError, match="missing"):
        strobe.additive([code for code in basis if code != 5], line[[code for code in basis if code != 5]])
    with pytest.raises(ValueError, match="twice"):
        strobe.additive(basis + [8], line[basis + [8]])
    broken = line[basis].copy()
    broken[3, 1] = np.nan
    with pytest.raises(ValueError, match="finite"):
        strobe.additive(basis, broken)
    with pytest.raises(ValueError, match="whole"):
        strobe.additive(basis[:-1] + [128], line[basis])
    with pytest.raises(ValueError, match="whole"):
        strobe.additive(basis[:-1] + [112.5], line[basis])
    with pytest.raises(ValueError, match="one row"):
        strobe.additive(basis, line[basis][:-1])
    with pytest.raises(ValueError):
        strobe.additive(["a"] * len(basis), line[basis])


def test_additive_error_picks_the_worse_edge_of_either_sign():
    assert strobe.additive_error(summed_line()) == pytest.approx(0.0, abs=1e-6)
    for even, odd in ((0.5, -0.8), (-0.8, 0.5), (0.3, -0.2), (-0.2, 0.3)):
        line = summed_line()
        line[100, 0] += even * PS
        line[61, 1] += odd * PS
        assert strobe.additive_error(line) == pytest.approx(max(abs(even), abs(odd)), abs=1e-6)


def test_additive_error_carries_a_basis_code_into_the_codes_it_builds():
    line = summed_line()
    line[8, 1] += 1.5 * PS
    # codes 9 to 15 and every thermometer code with bit 3 set take it; code 8 is its own
    assert strobe.additive_error(line) == pytest.approx(1.5, abs=1e-6)


def test_additive_error_refuses_a_short_or_garbled_line():
    with pytest.raises(ValueError):
        strobe.additive_error(summed_line()[:112])
    garbled = summed_line()
    garbled[77, 0] = np.inf
    with pytest.raises(ValueError):
        strobe.additive_error(garbled)


def fake_runs(line, entry=150 * PS, anchor_offset=3.5 * NS):
    """A path_run stand-in: the pilot, the DQS-fed anchor at code 0 and a sweep
    of the codes asked, the sweep delays from line; the codes of each run are kept."""
    asked = {}
    occupancy = [0.9 * NS, 1.4 * NS, 2.6 * NS]

    def run(corner, folder, codes, holds, start, name, step, feed, **options):
        asked[name] = list(codes)
        assert len(holds) == len(codes)
        rows = []
        for code in codes:
            even, odd = line[code]
            if feed == "dqs":
                rows.append([code, anchor_offset + even, anchor_offset + odd, even + 0.4 * NS,
                             odd + 0.4 * NS, anchor_offset, *[np.nan] * 3])
            else:
                rows.append([code, entry + even, entry + odd, even, odd, entry, *occupancy])
        return np.array(rows, dtype=float), np.array([0, 0])
    return run, asked


def test_table_sweeps_the_basis_alone_and_sums_the_rest(tmp_path, monkeypatch):
    line = summed_line()
    run, asked = fake_runs(line)
    monkeypatch.setattr(strobe, "path_run", run)
    table, mismatch = strobe.table({"vdd": VDD}, tmp_path)
    assert asked["strobe_sweep"] == list(strobe.BASIS)
    assert asked["strobe_dqs"] == [0] and asked["strobe_pilot"] == [strobe.CODES - 1]
    assert table[:, 0] == pytest.approx(np.arange(strobe.CODES))
    assert table[:, 1] == pytest.approx(3.5 * NS + line[:, 0], abs=1e-16)
    assert table[:, 2] == pytest.approx(3.5 * NS + line[:, 1], abs=1e-16)
    assert table[:, 3] == pytest.approx(0.4 * NS + line[:, 0], abs=1e-16)
    assert table[:, 4] == pytest.approx(0.4 * NS + line[:, 1], abs=1e-16)
    assert mismatch == pytest.approx(0.0, abs=1e-16)


def test_sweep_keeps_every_code_for_the_delay_line(tmp_path, monkeypatch):
    line = summed_line()
    line[7, 0] += 2 * PS
    run, asked = fake_runs(line)
    monkeypatch.setattr(strobe, "path_run", run)
    record = strobe.sweep({"vdd": VDD}, tmp_path)
    assert asked["strobe_sweep"] == list(range(strobe.CODES))
    assert record["line"] == pytest.approx(line, abs=1e-16)
    # the subset sums code 7's extra 2 ps into every code that holds it
    record = strobe.sweep({"vdd": VDD}, tmp_path, codes=strobe.BASIS)
    assert record["line"][7] == pytest.approx(line[7], abs=1e-16)
    assert record["line"][[15, 23, 127], 0] == pytest.approx(line[[15, 23, 127], 0] + 2 * PS, abs=1e-16)
    assert record["line"][[15, 23, 127], 1] == pytest.approx(line[[15, 23, 127], 1], abs=1e-16)


def test_table_fails_on_an_edge_added_or_dropped(tmp_path, monkeypatch):
    run, _ = fake_runs(summed_line())

    def counted(*args, **options):
        rows, _ = run(*args, **options)
        return rows, np.array([0, 1]) if args[5] == "strobe_sweep" else np.array([0, 0])
    monkeypatch.setattr(strobe, "path_run", counted)
    with pytest.raises(SimulationError, match="1 clock edges"):
        strobe.table({"vdd": VDD}, tmp_path)


def test_sweep_moves_the_thermometer_one_step_at_a_time(tmp_path, monkeypatch):
    run, asked = fake_runs(summed_line())
    monkeypatch.setattr(strobe, "path_run", run)
    with pytest.raises(ValueError, match="one step"):
        strobe.sweep({"vdd": VDD}, tmp_path, codes=list(range(9)) + [32, 48, 64, 80, 96, 112, 16])
    with pytest.raises(ValueError, match="one step"):
        strobe.sweep({"vdd": VDD}, tmp_path, codes=[*strobe.BASIS[:9], 96, *strobe.BASIS[9:]])
    assert "strobe_sweep" not in asked


def test_sweep_refuses_a_subset_without_the_basis(tmp_path, monkeypatch):
    run, _ = fake_runs(summed_line())
    monkeypatch.setattr(strobe, "path_run", run)
    with pytest.raises(ValueError, match="missing"):
        strobe.sweep({"vdd": VDD}, tmp_path, codes=[0, 1, 2, 4, 8, 16, 32, 48, 64, 80, 96, 112])
    with pytest.raises(ValueError, match="missing"):
        strobe.sweep({"vdd": VDD}, tmp_path, codes=strobe.BASIS[1:])


# ------------------------------------------------------------------------------
# Shared sweep
# ------------------------------------------------------------------------------

def known_record():
    table = np.column_stack([np.arange(strobe.CODES), np.full((strobe.CODES, 4), 3 * NS)])
    return {"table": table, "mismatch": 0.4 * PS, "line": line_delays(),
            "edges": np.array([0, 0])}


DELAY_CELLS = ".subckt dqs_delay in out vdd vss\nr1 in out 1k\n.ends dqs_delay\n"
LANE_CELLS = DELAY_CELLS + ".subckt deser d q vdd vss\nr1 d q 2k\n.ends deser\n"


def netlist(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Pulse responses
# ------------------------------------------------------------------------------

def pad_wave(low=0.75, height=0.5):
    time = np.arange(0.0, START + strobe.PULSE_BITS * UI, 5 * PS)
    pad = np.full(len(time), low)
    for scale, position in zip((1.0, 0.1, 0.05), strobe.PULSE_AT.values()):
        launch = START + position * UI
        pad += scale * height * np.interp(time, [launch, launch + 2 * UI, launch + 4 * UI],
                                          [0.0, 1.0, 0.0], left=0.0, right=0.0)
    return time, pad


def test_pulse_waves_known_pulses():
    time, pad = pad_wave()
    grid, responses, low = strobe.pulse_waves(time, pad)
    assert low == pytest.approx(0.75)
    assert grid[1] - grid[0] == pytest.approx(5 * PS)
    assert grid[-1] == pytest.approx(30 * UI - 5 * PS)
    peak = int(np.argmax(responses["victim"]))
    assert grid[peak] == pytest.approx(2 * UI, abs=5 * PS)
    assert responses["victim"][peak] == pytest.approx(0.5, abs=1e-6)
    assert responses["aggressor1"].max() == pytest.approx(0.05, abs=1e-6)
    assert responses["aggressor2"].max() == pytest.approx(0.025, abs=1e-6)


def test_pulse_waves_refuse_short_or_garbled_input():
    time, pad = pad_wave()
    with pytest.raises(ValueError):
        strobe.pulse_waves(time[: len(time) // 2], pad[: len(time) // 2])
    with pytest.raises(ValueError):
        strobe.pulse_waves(time[::-1], pad)
    with pytest.raises(ValueError):
        strobe.pulse_waves(time, pad[:-3])


def test_main_prints_the_figures_of_its_own_sweep(tmp_path, monkeypatch, capsys):
    corner = {"dir": tmp_path / "spec" / "dqs_delay" / "tt_25C_1v80", "name": "tt_25C_1v80"}
    record = known_record()
    record["edges"] = np.array([1, 2])
    folders = []

    def own(corner, folder):
        folders.append(folder)
        return record

    monkeypatch.setattr(strobe.spice, "corner", lambda: corner)
    monkeypatch.setattr(strobe, "sweep", own)
    assert strobe.main() == 0
    assert folders == [corner["dir"] / "strobe"]
    printed = strobe.spice.printed_figures(capsys.readouterr().out)
    assert printed["range_ps"] == pytest.approx(1285.0)
    assert printed["min_step_ps"] == pytest.approx(3.0)
    assert printed["edge_errors"] == 3
    assert printed["additive_error_ps"] == pytest.approx(15.0)
    table = np.loadtxt(corner["dir"] / "dqs_delay_table.txt")
    assert table[127] == pytest.approx([127, 2000 + 1270 + 15, 2050 + 1524 - 9])


def test_main_fails_on_a_garbled_sweep(tmp_path, monkeypatch):
    corner = {"dir": tmp_path / "spec" / "dqs_delay" / "ss_125C_1v71", "name": "ss_125C_1v71"}
    record = known_record()
    record["line"] = record["line"][:100]
    monkeypatch.setattr(strobe.spice, "corner", lambda: corner)
    monkeypatch.setattr(strobe, "sweep", lambda corner, folder: record)
    with pytest.raises(SimulationError, match="line"):
        strobe.main()


def test_clock_pins_keep_a_channel_on_the_clock():
    text = """\
.subckt slicer_quad clk_e clk_o vdd vss
xkick clk_e inn clk_e vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xp clk_o inn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xtail tail clk_o vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends slicer_quad
.subckt deser clk clk_n vdd vss
.ends deser
"""
    lines = strobe.clock_pins(text).splitlines()
    kick = next(line.split() for line in lines if "nfet_01v8_lvt" in line)
    assert kick[1:5] == ["clk_e", "vdd", "clk_e", "vss"] and "w=4" in kick
    pfet = next(line.split() for line in lines if "pfet" in line)
    assert pfet[1:5] == ["clk_o", "vss", "clk_o", "vdd"] and "w=2" in pfet
    tail = next(line.split() for line in lines if "w=3 " in line)
    assert tail[1:5] == ["vss", "clk_o", "vss", "vss"]
