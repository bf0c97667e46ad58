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


def dac_log(**changes):
    """A DAC deck log: 0.64 fC a code, small park and step charges, the rest 1.5."""
    figures = {slicer.DAC_CHARGE: 0.64}
    figures.update({name: 1.5 for name in slicer.DAC_PASSED})
    figures.update({name: 0.0064 for name in slicer.PARK_CHARGES})
    figures.update({name: -0.0032 for name in slicer.STEP_CHARGES})
    figures.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def loop_figures(slack=250.0):
    figures = {name: 100.0 for name in slicer.LOOP_FIGURES}
    figures["loop_slack_ps"] = slack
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


def test_threshold_deck_without_lines_has_no_deser():
    text = slicer.deck(CORNER, "slicer_threshold.sp")
    assert "Xdes" not in text and "Cqe" in text


def test_deck_without_the_mark_fails():
    with pytest.raises(SimulationError, match="no single threshold mark"):
        slicer.deck(CORNER, "slicer_threshold.sp", ["let thr[13] = 1.3"])


# ------------------------------------------------------------------------------
# deser of the loop deck
# ------------------------------------------------------------------------------

DESER_NETLIST = """.subckt other a b
Xword0 a b inverter
.ends other
.subckt deser d s[1] s[0] clk clk_n q[3] q[2] q[1] q[0] obs[1] obs[0] rclk200 rclk100 vdd vss
Xretime  d retimed late late_n vdd vss deser_flop
""" + "".join(f"{name} n{index} vss deser_flop\n+ wno=0.64\n" for index, name in enumerate(slicer.DESER_CUT)) + """\
Xshift1  retimed shift1 clk_n clk vdd vss deser_flop
+ wno=0.42
Cwclk    clk vss 3f
.ends deser
"""


def test_loop_deser_cuts_the_listed_parts_and_keeps_the_rest():
    text = slicer.loop_deser(DESER_NETLIST)
    lines = text.splitlines()
    assert lines[0].split()[:3] == [".subckt", "deser_loop", "d"]
    assert lines[-1] == ".ends deser_loop"
    assert [line.split()[0] for line in lines[1:-1]] == ["Xretime", "Xshift1", "+", "Cwclk"]
    assert "Xword0 a b" not in text and "wno=0.64" not in text


def test_loop_deser_of_the_cell_keeps_its_retime_path():
    text = slicer.loop_deser((slicer.spice.ROOT / "spice" / "deser.spice").read_text())
    names = [line.split()[0] for line in text.splitlines() if line.strip()[:1] in ("X", "C")]
    for name in ("Xretime", "Xretime1", "Xretime0", "Xlate3", "Xlaten3", "Xshift1", "Xdiv2", "Xwordck"):
        assert name in names
    assert not set(names) & set(slicer.DESER_CUT)
    assert len(names) == 43 - 13


def test_loop_deser_without_a_listed_part_fails():
    with pytest.raises(SimulationError, match="has no Xobs0"):
        slicer.loop_deser(DESER_NETLIST.replace("Xobs0 ", "Xobs9 "))


@pytest.mark.parametrize("netlist", ["", DESER_NETLIST + DESER_NETLIST, DESER_NETLIST.replace(".ends deser", "")])
def test_loop_deser_without_one_closed_deser_fails(netlist):
    with pytest.raises(SimulationError):
        slicer.loop_deser(netlist)


def test_loop_deck_carries_the_cut_deser():
    cut = slicer.loop_deser(DESER_NETLIST)
    text = slicer.deck(CORNER, "slicer_loop.sp", ["let thr[13] = 1.3"], cut)
    assert text.count(".subckt deser_loop") == 1
    assert text.count("vdd_des 0 deser_loop") == 2
    assert "vdd_des 0 deser\n" not in text


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def test_report_keeps_each_figure_from_its_deck():
    figures = slicer.report(printed_figures(THRESHOLD_LOG), loop_figures(-12.5), printed_figures(dac_log()))
    assert figures["lsb_mv"] == pytest.approx(8.33691)
    assert figures["loop_slack_ps"] == -12.5
    assert figures["sat_margin_mv"] == 1.5
    assert not any(name.startswith("threshold_") or name.endswith("_fc") for name in figures)


def test_report_without_loop_slack_fails():
    loop = loop_figures()
    del loop["loop_slack_ps"]
    with pytest.raises(SimulationError, match="loop_slack_ps"):
        slicer.report(printed_figures(THRESHOLD_LOG), loop, printed_figures(dac_log()))


def test_report_with_a_figure_from_both_decks_fails():
    loop = loop_figures()
    loop["lsb_mv"] = 4.0
    with pytest.raises(SimulationError, match="threshold and loop decks both"):
        slicer.report(printed_figures(THRESHOLD_LOG), loop, printed_figures(dac_log()))


# ------------------------------------------------------------------------------
# DAC deck
# ------------------------------------------------------------------------------

def test_dac_charge_becomes_threshold_at_the_step():
    # 0.064 fC at 0.64 fC a code is a tenth of a step, 0.75 mV at 7.5 mV
    figures = slicer.dac_figures(printed_figures(dac_log(park_even_14_8_fc=0.064, step_up_1_fc=-0.64)), 7.5)
    assert figures["park_14_8_mv"] == pytest.approx(0.75)
    assert figures["step_up_1_mv"] == pytest.approx(-7.5)
    assert figures["step_down_3_mv"] == pytest.approx(-0.0375)
    assert figures["park_32_64_mv"] == pytest.approx(0.075)
    assert figures["bend_56_codes"] == 1.5


def test_park_of_code_52_takes_the_worse_half_with_its_sign():
    dac = printed_figures(dac_log(park_even_52_1_fc=-0.064, park_odd_52_1_fc=0.032))
    assert slicer.dac_figures(dac, 8.0)["park_52_1_mv"] == pytest.approx(-0.8)
    dac["park_even_52_1_fc"], dac["park_odd_52_1_fc"] = 0.032, -0.064
    assert slicer.dac_figures(dac, 8.0)["park_52_1_mv"] == pytest.approx(-0.8)
    dac["park_odd_52_1_fc"] = 0.016
    assert slicer.dac_figures(dac, 8.0)["park_52_1_mv"] == pytest.approx(0.4)


def test_park_shift_is_the_largest_move_of_either_sign():
    dac = printed_figures(dac_log(park_even_14_1_fc=0.128, park_odd_32_8_fc=-0.192))
    assert slicer.dac_figures(dac, 8.0)["park_shift_mv"] == pytest.approx(2.4)
    dac["park_even_14_1_fc"], dac["park_odd_32_8_fc"] = -0.192, 0.128
    assert slicer.dac_figures(dac, 8.0)["park_shift_mv"] == pytest.approx(2.4)


def test_step_settled_ignores_the_first_three_decisions():
    dac = printed_figures(dac_log(step_up_1_fc=-0.64, step_down_3_fc=0.32, step_down_4_fc=0.08))
    assert slicer.dac_figures(dac, 8.0)["step_settled_mv"] == pytest.approx(1.0)
    dac["step_down_4_fc"], dac["step_up_8_fc"] = -0.0032, -0.16
    assert slicer.dac_figures(dac, 8.0)["step_settled_mv"] == pytest.approx(2.0)


def test_worst_of_takes_either_order():
    assert slicer.worst([0.5, -2.0, 1.0]) == -2.0
    assert slicer.worst([1.0, -2.0, 0.5]) == -2.0
    with pytest.raises(SimulationError):
        slicer.worst([])


def test_dac_deck_missing_a_charge_fails():
    dac = printed_figures(dac_log())
    del dac["park_odd_52_64_fc"]
    with pytest.raises(SimulationError, match="park_odd_52_64_fc"):
        slicer.dac_figures(dac, 8.0)
    with pytest.raises(SimulationError, match="park_odd_52_64_fc"):
        slicer.report(printed_figures(THRESHOLD_LOG), loop_figures(), dac)


@pytest.mark.parametrize("charge, step", [(0.0, 8.0), (-0.64, 8.0), (0.64, 0.0), (0.64, float("nan"))])
def test_dac_figures_without_a_step_fail(charge, step):
    with pytest.raises(SimulationError, match="no step"):
        slicer.dac_figures(printed_figures(dac_log(dac_charge_per_code_fc=charge)), step)


def test_garbled_dac_log_fails():
    with pytest.raises(SimulationError):
        slicer.dac_figures(printed_figures(dac_log().replace("step_up_5_fc = ", "step_up_5_fc: ")), 8.0)


def test_dac_figure_from_the_threshold_deck_too_fails():
    threshold = printed_figures(THRESHOLD_LOG)
    threshold["sat_margin_mv"] = 150.0
    with pytest.raises(SimulationError, match="DAC and threshold decks both printed sat_margin_mv"):
        slicer.report(threshold, loop_figures(), printed_figures(dac_log()))


def test_dac_deck_parks_the_clocks_and_prints_every_figure():
    text = slicer.deck(CORNER, "slicer_dac.sp")
    assert "alter @vclke[pulse] = hold_e" in text and "alter @vclko[pulse] = hold_o" in text
    assert "let hold_o[0] = vddv" in text and "let hold_e[1] = 0" in text
    assert "let pwl[5] = vddv - vcm" in text
    for name in slicer.DAC_PRINTED:
        assert f'echo "{name} = ' in text


# ------------------------------------------------------------------------------
# printed report and CPU time
# ------------------------------------------------------------------------------

def test_printout_ends_with_the_cpu_time():
    figures = slicer.report(printed_figures(THRESHOLD_LOG), loop_figures(-12.5), printed_figures(dac_log()))
    lines = slicer.printout(figures, 7.254)
    assert lines[-1] == "bench_cpu_min = 7.25"
    printed = printed_figures("\n".join(lines))
    assert printed["bench_cpu_min"] == pytest.approx(7.25)
    assert printed["loop_slack_ps"] == -12.5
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
