# ------------------------------------------------------------------------------
# test_slicer.py           Slicer bench decks, thresholds and figures
# ------------------------------------------------------------------------------

import pytest

from readeq import slicer
from readeq.spice import SimulationError, printed_figures

CORNER = {"header": "/tmp/header.spice", "netlist": "/tmp/cells.spice"}

THRESHOLD_LOG = """threshold of job 0: 1176.57 mV
lsb_mv = 8.33691
lsb_hi_mv = 10.3584
lsb_lo_mv = 7.58447
dnl_max_lsb = 0.162469
shift_44_mv = 98.971
shift_20_mv = -91.049
shift_39_mv = 59.228
shift_15_mv = -124.23
offset_32_mv = 1.25977
threshold_44_mv = 1307.94
threshold_20_mv = 1117.92
threshold_39_mv = 1268.2
threshold_15_mv = 1084.74
"""


PARK_LOG = """park_steady_14_mv = -118.52
park_steady_52_mv = 152.07
park_14_1_mv = 0.75
park_14_8_mv = -3.25
park_14_64_mv = 0.375
park_52_1_mv = 2.5
park_52_8_mv = 1.125
park_52_64_mv = -0.375
"""


# setup bounds (caught, missed) of the four retime slots, all unequal
SETUP_BOUNDS = {"even_rise": (100.4, 99.6), "even_fall": (120.3, 119.7),
                "odd_rise": (110.2, 109.8), "odd_fall": (130.5, 129.5)}
SETUPS = {"even_rise": 100.0, "even_fall": 120.0, "odd_rise": 110.0, "odd_fall": 130.0}


def loop_figures(slack=250.0):
    """A loop deck's figures whose smallest slack, in case 15_down, is slack."""
    figures = {name: 100.0 for name in slicer.LOOP_FIGURES}
    for slot, (caught, missed) in SETUP_BOUNDS.items():
        figures[f"setup_{slot}_pass_ps"] = caught
        figures[f"setup_{slot}_fail_ps"] = missed
    for index, case in enumerate(slicer.CASES):
        figures[f"margin_{case}_ps"] = 600.0 + 10 * index
    figures["margin_15_down_ps"] = slack + SETUPS["odd_fall"]
    return figures


# ------------------------------------------------------------------------------
# thresholds handed to the loop deck
# ------------------------------------------------------------------------------

def test_threshold_lines_in_slot_order_and_volts():
    lines = slicer.threshold_lines(printed_figures(THRESHOLD_LOG))
    assert lines == ["let thr[13] = 1.30794", "let thr[14] = 1.11792",
                     "let thr[15] = 1.2682", "let thr[16] = 1.08474"]


def test_swapped_thresholds_move_with_their_codes():
    figures = printed_figures(THRESHOLD_LOG)
    figures["threshold_44_mv"], figures["threshold_20_mv"] = figures["threshold_20_mv"], figures["threshold_44_mv"]
    lines = slicer.threshold_lines(figures)
    assert lines[0] == "let thr[13] = 1.11792" and lines[1] == "let thr[14] = 1.30794"


def test_missing_threshold_fails():
    figures = printed_figures(THRESHOLD_LOG)
    del figures["threshold_39_mv"]
    with pytest.raises(SimulationError, match="threshold_39_mv"):
        slicer.threshold_lines(figures)


def test_threshold_in_volts_fails():
    figures = printed_figures(THRESHOLD_LOG)
    figures["threshold_15_mv"] = 1.08474
    with pytest.raises(SimulationError, match="outside the supply"):
        slicer.threshold_lines(figures)


def test_garbled_threshold_log_fails():
    with pytest.raises(SimulationError):
        slicer.threshold_lines(printed_figures("threshold_44_mv: 1307.94\n"))


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

def test_loop_deck_gets_thresholds_after_its_mark():
    text = slicer.deck(CORNER, "slicer_loop.sp", ["let thr[13] = 1.3"])
    lines = text.splitlines()
    assert lines[1:3] == [".include /tmp/header.spice", ".include /tmp/cells.spice"]
    mark = lines.index(slicer.THRESHOLD_MARK.splitlines()[-1])
    assert lines[mark + 1] == "let thr[13] = 1.3"
    assert f".include {slicer.BENCH / slicer.SHARED}" in lines


def test_both_decks_load_the_quad_with_the_bench_deser():
    shared = (slicer.BENCH / slicer.SHARED).read_text()
    assert shared.count(f"vdd_des 0 {slicer.BENCH_DESER}\n") == 2
    for name in ("slicer_threshold.sp", "slicer_loop.sp"):
        text = (slicer.BENCH / name).read_text()
        assert "Xdes" not in text and "\nCq" not in text


def test_deck_without_the_mark_fails():
    with pytest.raises(SimulationError, match="no single threshold mark"):
        slicer.deck(CORNER, "slicer_threshold.sp", ["let thr[13] = 1.3"])


# ------------------------------------------------------------------------------
# deser of the decks
# ------------------------------------------------------------------------------

DESER_NETLIST = """.subckt other a b
Xword0 a b inverter
.ends other
.subckt deser d s[1] s[0] clk clk_n q[3] q[2] q[1] q[0] obs[1] obs[0] rclk200 rclk100 vdd vss
Xretime  d retimed late late_n vdd vss deser_flop
""" + "".join(f"{name} n{index} vss deser_flop\n+ wno=0.64\n" for index, name in enumerate(slicer.DESER_CUT)) + """\
Xshift1  retimed shift1 clk_n clk vdd vss deser_flop
+ wno=0.42
Xwordck quarter word late_n late vdd vss deser_flop
Cwclk    clk vss 3f
.ends deser
"""


def test_bench_deser_cuts_the_listed_parts_and_keeps_the_rest():
    text = slicer.bench_deser(DESER_NETLIST)
    lines = text.splitlines()
    assert lines[0].split()[:3] == [".subckt", "deser_bench", "d"]
    assert lines[0].split()[-3:] == ["probe", "vdd", "vss"]
    assert lines[-1] == ".ends deser_bench"
    assert [line.split()[0] for line in lines[1:-1]] == ["Xretime", "Xshift1", "+", "Xwordck", "Cwclk"]
    assert "Xword0 a b" not in text and "wno=0.64" not in text


def test_bench_deser_puts_the_word_clock_flop_on_the_probe():
    text = slicer.bench_deser(DESER_NETLIST)
    assert "Xwordck probe word late_n late vdd vss deser_flop" in text
    assert "quarter" not in text


def test_bench_deser_of_the_cell_keeps_its_retime_path():
    text = slicer.bench_deser((slicer.spice.ROOT / "spice" / "deser.spice").read_text())
    names = [line.split()[0] for line in text.splitlines() if line.strip()[:1] in ("X", "C")]
    for name in ("Xretime", "Xretime1", "Xretime0", "Xlate3", "Xlaten3", "Xshift1", "Xshift3",
                 "Xdiv2", "Xwordck"):
        assert name in names
    assert not set(names) & set(slicer.DESER_CUT)
    assert len(names) == 43 - 16
    assert [line for line in text.splitlines() if line.startswith("Xwordck")][0].split()[1] == "probe"


def test_bench_deser_without_a_listed_part_fails():
    with pytest.raises(SimulationError, match="has no Xobs0"):
        slicer.bench_deser(DESER_NETLIST.replace("Xobs0 ", "Xobs9 "))


def test_bench_deser_without_the_word_clock_flop_fails():
    with pytest.raises(SimulationError, match="has no Xwordck"):
        slicer.bench_deser(DESER_NETLIST.replace("Xwordck ", "Xwordclk "))


def test_bench_deser_with_supplies_not_last_fails():
    netlist = DESER_NETLIST.replace("rclk100 vdd vss\n", "rclk100 vss vdd\n")
    with pytest.raises(SimulationError, match="vdd vss"):
        slicer.bench_deser(netlist)


@pytest.mark.parametrize("netlist", ["", DESER_NETLIST + DESER_NETLIST, DESER_NETLIST.replace(".ends deser", "")])
def test_bench_deser_without_one_closed_deser_fails(netlist):
    with pytest.raises(SimulationError):
        slicer.bench_deser(netlist)


def test_loop_deck_carries_the_bench_deser():
    cut = slicer.bench_deser(DESER_NETLIST)
    text = slicer.deck(CORNER, "slicer_loop.sp", ["let thr[13] = 1.3"], cut)
    assert text.count(".subckt deser_bench") == 1
    assert "deser_loop" not in text


FLOP_NETLIST = """.subckt deser_flop d q clock clock_bar vdd vss wno=0.42 wpo=0.84
Xmin1    mx        d         vss   vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15
Xmin2    m1        clock_bar mx    vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15
Xsin2    s1        clock     sx    vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15
.ends deser_flop
"""


def test_flop_states_start_every_flop_of_both_deser_low():
    deser = slicer.bench_deser(DESER_NETLIST)
    text = slicer.flop_states(FLOP_NETLIST + DESER_NETLIST, deser)
    assert text.startswith(".ic ") and text.endswith("\n")
    states = text.replace("\n+", " ").split()[1:]
    assert len(states) == 2 * 3 * 2
    assert "v(xdes_e.xretime.m1)={vdd}" in states and "v(xdes_o.xwordck.s1)={vdd}" in states
    assert not any("xshift1.m2" in state or "cwclk" in state for state in states)
    assert all(line.startswith((".ic ", "+ ")) for line in text.splitlines())


def test_flop_states_of_the_cell_cover_its_kept_flops():
    netlist = (slicer.spice.ROOT / "spice" / "deser.spice").read_text()
    states = slicer.flop_states(netlist, slicer.bench_deser(netlist)).replace("\n+", " ").split()[1:]
    assert len(states) == 2 * 8 * 2


def test_flop_states_without_the_flop_cell_fails():
    with pytest.raises(SimulationError, match="defines deser_flop 0 times"):
        slicer.flop_states(DESER_NETLIST, slicer.bench_deser(DESER_NETLIST))


def test_flop_states_of_a_flop_without_its_latch_node_fails():
    netlist = FLOP_NETLIST.replace(" s1 ", " s9 ") + DESER_NETLIST
    with pytest.raises(SimulationError, match="no node s1"):
        slicer.flop_states(netlist, slicer.bench_deser(DESER_NETLIST))


def test_flop_states_of_a_deser_without_flops_fails():
    with pytest.raises(SimulationError, match="holds no deser_flop"):
        slicer.flop_states(FLOP_NETLIST, ".subckt deser_bench d vdd vss\nCwclk clk vss 3f\n.ends deser_bench\n")


# ------------------------------------------------------------------------------
# retime setup and loop slack
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, slot", [("44_up", "even_rise"), ("44_down", "even_fall"),
                                        ("20_up", "even_rise"), ("39_down", "odd_fall"),
                                        ("15_up", "odd_rise"), ("15_down", "odd_fall")])
def test_case_slot(case, slot):
    assert slicer.case_slot(case) == slot


def test_retime_setup_is_midway_between_missed_and_caught():
    setups = slicer.retime_setup(loop_figures())
    assert setups == pytest.approx(SETUPS)


def test_retime_setup_caught_before_missed_fails():
    loop = loop_figures()
    loop["setup_even_rise_pass_ps"], loop["setup_even_rise_fail_ps"] = 100.0, 101.5
    with pytest.raises(SimulationError, match="even_rise missed"):
        slicer.retime_setup(loop)


def test_retime_setup_takes_a_crossing_inside_its_resolution():
    loop = loop_figures()
    loop["setup_even_rise_pass_ps"], loop["setup_even_rise_fail_ps"] = 100.0, 100.02
    assert slicer.retime_setup(loop)["even_rise"] == pytest.approx(100.01)


def test_retime_setup_left_wide_fails():
    loop = loop_figures()
    loop["setup_odd_fall_pass_ps"] = 129.5 + 2 * slicer.SETUP_RESOLUTION_PS
    with pytest.raises(SimulationError, match="odd_fall setup left"):
        slicer.retime_setup(loop)


@pytest.mark.parametrize("bound", ["pass", "fail"])
def test_retime_setup_without_a_bound_fails(bound):
    loop = loop_figures()
    del loop[f"setup_odd_rise_{bound}_ps"]
    with pytest.raises(SimulationError, match=f"setup_odd_rise_{bound}_ps"):
        slicer.retime_setup(loop)


def test_garbled_setup_line_fails():
    log = "".join(f"{name} = {value}\n" for name, value in loop_figures().items())
    log = log.replace("setup_even_fall_fail_ps = ", "setup_even_fall_fail_ps: ")
    with pytest.raises(SimulationError, match="setup_even_fall_fail_ps"):
        slicer.retime_setup(printed_figures(log))


def test_loop_slack_takes_each_case_against_its_own_slot():
    figures = slicer.loop_slack(loop_figures(slack=210.0))
    for index, case in enumerate(slicer.CASES[:-1]):
        expected = 600.0 + 10 * index - SETUPS[slicer.case_slot(case)]
        assert figures[f"loop_slack_{case}_ps"] == pytest.approx(expected)
    assert figures["loop_slack_15_down_ps"] == pytest.approx(210.0)
    assert figures["loop_slack_ps"] == pytest.approx(210.0)
    assert figures["retime_setup_ps"] == pytest.approx(130.0)
    assert figures["retime_setup_even_fall_ps"] == pytest.approx(120.0)


def test_loop_slack_and_setup_worst_in_either_order():
    loop = loop_figures(slack=400.0)
    loop["margin_44_up_ps"] = 150.0
    first = slicer.loop_slack(loop)
    assert first["loop_slack_ps"] == pytest.approx(50.0)
    assert first["retime_setup_ps"] == pytest.approx(130.0)
    loop["margin_44_up_ps"], loop["margin_15_down_ps"] = 600.0, 150.0
    for slot in ("even_rise", "odd_fall"):
        loop[f"setup_{slot}_pass_ps"], loop[f"setup_{slot}_fail_ps"] = SETUP_BOUNDS[
            "odd_fall" if slot == "even_rise" else "even_rise"]
    second = slicer.loop_slack(loop)
    assert second["loop_slack_ps"] == pytest.approx(50.0)
    assert second["retime_setup_ps"] == pytest.approx(130.0)
    assert second["retime_setup_even_rise_ps"] == pytest.approx(130.0)


def test_loop_slack_without_a_margin_fails():
    loop = loop_figures()
    del loop["margin_39_up_ps"]
    with pytest.raises(SimulationError, match="margin_39_up_ps"):
        slicer.loop_slack(loop)


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def test_report_keeps_each_figure_from_its_deck():
    figures = slicer.report(printed_figures(THRESHOLD_LOG), loop_figures(-12.5), printed_figures(PARK_LOG))
    assert figures["lsb_mv"] == pytest.approx(8.33691)
    assert figures["loop_slack_ps"] == pytest.approx(-12.5)
    assert figures["retime_setup_ps"] == pytest.approx(130.0)
    assert not any(name.startswith("threshold_") for name in figures)


def test_report_without_a_setup_bound_fails():
    loop = loop_figures()
    del loop["setup_even_fall_pass_ps"]
    with pytest.raises(SimulationError, match="setup_even_fall_pass_ps"):
        slicer.report(printed_figures(THRESHOLD_LOG), loop, printed_figures(PARK_LOG))


def test_report_with_a_figure_from_both_decks_fails():
    loop = loop_figures()
    loop["lsb_mv"] = 4.0
    with pytest.raises(SimulationError, match="threshold and loop decks both"):
        slicer.report(printed_figures(THRESHOLD_LOG), loop, printed_figures(PARK_LOG))


# ------------------------------------------------------------------------------
# park shift
# ------------------------------------------------------------------------------

def test_park_shift_is_the_largest_distance_with_either_sign():
    park = printed_figures(PARK_LOG)
    assert slicer.park_shift(park) == pytest.approx(3.25)
    park["park_14_8_mv"], park["park_52_1_mv"] = -park["park_52_1_mv"], -park["park_14_8_mv"]
    assert slicer.park_shift(park) == pytest.approx(3.25)
    park["park_52_64_mv"] = 6.5
    assert slicer.park_shift(park) == pytest.approx(6.5)


def test_park_shift_ignores_the_steady_thresholds():
    park = printed_figures(PARK_LOG)
    assert slicer.park_shift(park) < abs(park["park_steady_14_mv"])


def test_report_adds_park_shift():
    figures = slicer.report(printed_figures(THRESHOLD_LOG), loop_figures(), printed_figures(PARK_LOG))
    assert figures["park_shift_mv"] == pytest.approx(3.25)
    assert figures["park_52_1_mv"] == pytest.approx(2.5)


def test_report_without_the_park_deck_has_no_park_figures():
    figures = slicer.report(printed_figures(THRESHOLD_LOG), loop_figures())
    assert "park_shift_mv" not in figures
    assert not any(name.startswith("park_") for name in figures)
    assert figures["loop_slack_ps"] == pytest.approx(250.0)


def test_missing_park_decision_fails():
    park = printed_figures(PARK_LOG)
    del park["park_52_64_mv"]
    with pytest.raises(SimulationError, match="park_52_64_mv"):
        slicer.report(printed_figures(THRESHOLD_LOG), loop_figures(), park)
    with pytest.raises(SimulationError, match="park_52_64_mv"):
        slicer.park_shift(park)


def test_garbled_park_log_fails():
    with pytest.raises(SimulationError):
        slicer.park_shift(printed_figures(PARK_LOG.replace("park_14_1_mv = ", "park_14_1_mv: ")))


def test_park_figure_from_the_threshold_deck_too_fails():
    threshold = printed_figures(THRESHOLD_LOG)
    threshold["park_14_1_mv"] = 0.5
    with pytest.raises(SimulationError, match="park and threshold decks both printed park_14_1_mv"):
        slicer.report(threshold, loop_figures(), printed_figures(PARK_LOG))


def test_park_deck_clocks_and_reads():
    text = slicer.deck(CORNER, "slicer_park.sp")
    assert "alter @vclke[pulse] = hold_e" in text and "alter @vclko[pulse] = hold_o" in text
    assert "let hold_o[0] = vddv" in text and "let hold_e[1] = 0" in text
    for name in slicer.PARK_FIGURES:
        assert f'echo "{name} = ' in text


# ------------------------------------------------------------------------------
# printed report and CPU time
# ------------------------------------------------------------------------------

def test_printout_ends_with_the_cpu_time():
    figures = slicer.report(printed_figures(THRESHOLD_LOG), loop_figures(-12.5))
    lines = slicer.printout(figures, 7.254)
    assert lines[-1] == "bench_cpu_min = 7.25"
    printed = printed_figures("\n".join(lines))
    assert printed["bench_cpu_min"] == pytest.approx(7.25)
    assert printed["loop_slack_ps"] == pytest.approx(-12.5)
    assert printed["lsb_mv"] == pytest.approx(8.33691)


@pytest.mark.parametrize("minutes", [0.0, -1.0, float("nan"), None])
def test_printout_without_a_cpu_time_fails(minutes):
    with pytest.raises(SimulationError, match="no CPU time"):
        slicer.printout({"lsb_mv": 8.0}, minutes)


def bench_logs(monkeypatch, tmp_path, loop_log):
    """main() with canned deck logs in place of ngspice."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text((slicer.spice.ROOT / "spice" / "deser.spice").read_text())
    for name, value in (("SIGNOFF_HEADER", "/tmp/header.spice"), ("SIGNOFF_NETLIST", str(netlist)),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt_25C_1v80"),
                        ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    logs = {"slicer_threshold": THRESHOLD_LOG, "slicer_loop": loop_log, "slicer_park": PARK_LOG}
    monkeypatch.setattr(slicer.spice, "run", lambda text, folder, name: logs[name])


def test_bench_prints_its_cpu_time_last(monkeypatch, tmp_path, capsys):
    loop_log = "".join(f"{name} = {value}\n" for name, value in loop_figures(-12.5).items())
    bench_logs(monkeypatch, tmp_path, loop_log)
    assert slicer.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("bench_cpu_min = ")
    assert float(lines[-1].split(" = ")[1]) >= 0
    assert printed_figures("\n".join(lines))["loop_slack_ps"] == pytest.approx(-12.5)


def test_bench_with_a_missing_figure_prints_no_cpu_time(monkeypatch, tmp_path, capsys):
    loop = loop_figures()
    del loop["resolve_ps"]
    bench_logs(monkeypatch, tmp_path, "".join(f"{name} = {value}\n" for name, value in loop.items()))
    assert slicer.main([]) == 1
    out = capsys.readouterr().out
    assert "resolve_ps" in out and "bench_cpu_min" not in out
