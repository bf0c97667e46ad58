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


def dac_log(step=8.0, **changes):
    """A DAC deck log: 0.64 fC a code, thresholds at codes 0 and 63 step mV a code
    apart, small park and step charges, the rest 1.5."""
    figures = {slicer.DAC_CHARGE: 0.64}
    figures.update({name: 1.5 for name in slicer.DAC_PASSED})
    figures.update({"dac_threshold_0_mv": -31.5 * step, "dac_threshold_63_mv": 31.5 * step})
    figures.update({name: 0.0064 for name in slicer.PARK_CHARGES})
    figures.update({name: -0.0032 for name in slicer.STEP_CHARGES})
    figures.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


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
    figures = slicer.report(printed_figures(THRESHOLD_LOG), loop_figures(-12.5))
    assert figures["lsb_mv"] == pytest.approx(8.33691)
    assert figures["loop_slack_ps"] == pytest.approx(-12.5)
    assert figures["retime_setup_ps"] == pytest.approx(130.0)
    assert not any(name.startswith("threshold_") for name in figures)


def test_report_without_a_setup_bound_fails():
    loop = loop_figures()
    del loop["setup_even_fall_pass_ps"]
    with pytest.raises(SimulationError, match="setup_even_fall_pass_ps"):
        slicer.report(printed_figures(THRESHOLD_LOG), loop)


def test_report_with_a_figure_from_both_decks_fails():
    loop = loop_figures()
    loop["lsb_mv"] = 4.0
    with pytest.raises(SimulationError, match="threshold and loop decks both"):
        slicer.report(printed_figures(THRESHOLD_LOG), loop)


# ------------------------------------------------------------------------------
# DAC deck
# ------------------------------------------------------------------------------

def test_dac_charge_becomes_threshold_at_the_full_scale_step():
    # 0.064 fC at 0.64 fC a code is a tenth of a step, 0.75 mV at 7.5 mV
    figures = slicer.dac_figures(printed_figures(dac_log(7.5, park_even_14_8_fc=0.064, step_up_1_fc=-0.64)))
    assert figures["dac_step_mv"] == pytest.approx(7.5)
    assert figures["park_14_8_mv"] == pytest.approx(0.75)
    assert figures["step_up_1_mv"] == pytest.approx(-7.5)
    assert figures["step_down_3_mv"] == pytest.approx(-0.0375)
    assert figures["park_32_64_mv"] == pytest.approx(0.075)
    assert figures["bend_56_codes"] == 1.5


def test_full_scale_step_is_the_rise_from_code_0_to_63():
    dac = printed_figures(dac_log())
    dac["dac_threshold_0_mv"], dac["dac_threshold_63_mv"] = -300.0, 330.0
    assert slicer.full_scale_step(dac) == pytest.approx(10.0)
    assert slicer.dac_figures(dac)["park_14_1_mv"] == pytest.approx(0.1)


def test_threshold_falling_from_code_0_to_63_fails():
    dac = printed_figures(dac_log())
    dac["dac_threshold_0_mv"], dac["dac_threshold_63_mv"] = 252.0, -252.0
    with pytest.raises(SimulationError, match="falls"):
        slicer.dac_figures(dac)


def test_park_of_code_52_takes_the_worse_half_with_its_sign():
    dac = printed_figures(dac_log(park_even_52_1_fc=-0.064, park_odd_52_1_fc=0.032))
    assert slicer.dac_figures(dac)["park_52_1_mv"] == pytest.approx(-0.8)
    dac["park_even_52_1_fc"], dac["park_odd_52_1_fc"] = 0.032, -0.064
    assert slicer.dac_figures(dac)["park_52_1_mv"] == pytest.approx(-0.8)
    dac["park_odd_52_1_fc"] = 0.016
    assert slicer.dac_figures(dac)["park_52_1_mv"] == pytest.approx(0.4)


def test_park_shift_is_the_largest_move_of_either_sign():
    dac = printed_figures(dac_log(park_even_14_1_fc=0.128, park_odd_32_8_fc=-0.192))
    assert slicer.dac_figures(dac)["park_shift_mv"] == pytest.approx(2.4)
    dac["park_even_14_1_fc"], dac["park_odd_32_8_fc"] = -0.192, 0.128
    assert slicer.dac_figures(dac)["park_shift_mv"] == pytest.approx(2.4)


def test_step_settled_ignores_the_first_three_decisions():
    dac = printed_figures(dac_log(step_up_1_fc=-0.64, step_down_3_fc=0.32, step_down_4_fc=0.08))
    assert slicer.dac_figures(dac)["step_settled_mv"] == pytest.approx(1.0)
    dac["step_down_4_fc"], dac["step_up_8_fc"] = -0.0032, -0.16
    assert slicer.dac_figures(dac)["step_settled_mv"] == pytest.approx(2.0)


def test_worst_of_takes_either_order():
    assert slicer.worst([0.5, -2.0, 1.0]) == -2.0
    assert slicer.worst([1.0, -2.0, 0.5]) == -2.0
    with pytest.raises(SimulationError):
        slicer.worst([])


@pytest.mark.parametrize("name", ["park_odd_52_64_fc", "dac_threshold_63_mv"])
def test_dac_deck_missing_a_figure_fails(name):
    dac = printed_figures(dac_log())
    del dac[name]
    with pytest.raises(SimulationError, match=name):
        slicer.dac_figures(dac)


@pytest.mark.parametrize("charge", [0.0, -0.64, float("nan")])
def test_dac_figures_without_a_charge_a_code_fail(charge):
    with pytest.raises(SimulationError, match="no charge"):
        slicer.dac_figures(printed_figures(dac_log(dac_charge_per_code_fc=charge)))


def test_garbled_dac_log_fails():
    with pytest.raises(SimulationError):
        slicer.dac_figures(printed_figures(dac_log().replace("step_up_5_fc = ", "step_up_5_fc: ")))


def test_dac_deck_parks_the_strobe_and_prints_every_figure():
    text = slicer.deck(CORNER, "slicer_dac.sp")
    assert "alter @vstrobe[pulse] = hold_s" in text and "let hold_s[1] = 0" in text
    assert "alter @vstrobe[pulse] = run_s" in text
    assert "let pwl[5] = vddv - vcm" in text
    for name in slicer.DAC_PRINTED:
        assert f'echo "{name} = ' in text


def test_pin_deser_keeps_the_bench_ports_and_only_input_gates():
    text = slicer.pin_deser((slicer.spice.ROOT / "spice" / "deser.spice").read_text())
    head = next(line for line in text.splitlines() if line.startswith(f".subckt {slicer.BENCH_DESER}"))
    assert head.split()[-3:] == [slicer.PROBE, "vdd", "vss"]
    assert head.split()[2:5] == ["d", "s[1]", "s[0]"]
    devices = [line for line in text.splitlines() if line.split()[0][:4] == "xpin" and line.split()[0][4:].isdigit()]
    assert devices and all(line.split()[1] == line.split()[3] for line in devices)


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
    logs = {"slicer_threshold": THRESHOLD_LOG, "slicer_loop": loop_log, "slicer_dac": dac_log()}
    monkeypatch.setattr(slicer.spice, "run", lambda text, folder, name: logs[name])


def test_bench_prints_its_cpu_time_before_its_counts(monkeypatch, tmp_path, capsys):
    loop_log = "".join(f"{name} = {value}\n" for name, value in loop_figures(-12.5).items())
    bench_logs(monkeypatch, tmp_path, loop_log)
    assert slicer.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3].startswith("bench_cpu_min = ")
    assert float(lines[-3].split(" = ")[1]) >= 0
    assert [line.split(" = ")[0] for line in lines[-2:]] == ["time_points", "device_points"]
    assert printed_figures("\n".join(lines))["loop_slack_ps"] == -12.5


def test_bench_with_a_missing_figure_prints_no_cpu_time(monkeypatch, tmp_path, capsys):
    loop = loop_figures()
    del loop["resolve_ps"]
    bench_logs(monkeypatch, tmp_path, "".join(f"{name} = {value}\n" for name, value in loop.items()))
    assert slicer.main([]) == 1
    out = capsys.readouterr().out
    assert "resolve_ps" in out and "bench_cpu_min" not in out
