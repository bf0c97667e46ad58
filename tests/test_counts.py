# ------------------------------------------------------------------------------
# test_counts.py           Time point totals of a sign-off run
# ------------------------------------------------------------------------------

import json

import pytest

from readeq import counts
from readeq.counts import CountError, collect, printed_counts, table

REPORT = {"verdict": "OPEN", "checks": {
    "spec": {"status": "pass", "items": []},
    "faults": {"status": "pass", "items": [{"name": "dac_ref_units", "status": "pass"},
                                           {"name": "lms_sign", "status": "fail"}]}}}


def bench_log(points, device_points, extra=""):
    return f"lsb_mv = 7.81\nbench_cpu_min = 0.83\n{extra}time_points = {points}\ndevice_points = {device_points}\n"


def write_run(folder, log, text):
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


@pytest.fixture
def report(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps(REPORT))
    spec = tmp_path / "spec"
    write_run(spec / "slicer" / "tt_25C_1v80", "command.log", bench_log(59043, 19134271))
    write_run(spec / "slicer" / "ss_125C_1v71", "command.log", bench_log(61000, 20000000))
    write_run(spec / "odt" / "tt_25C_1v80", "run.log", "odt_ohm = 48.04\ntime_points = 0\ndevice_points = 0\n")
    write_run(spec / "channel" / "tt_25C_1v80", "command.log", bench_log(3020, 0))
    write_run(tmp_path / "faults" / "dac_ref_units" / "run" / "spec" / "slicer" / "tt_25C_1v80",
              "command.log", bench_log(50000, 15000000))
    return tmp_path


def test_totals_of_benches_and_faults(report):
    rows = collect(report)
    assert len(rows) == 5
    lines = table(rows)
    assert lines[-1] == f"CI kit-device time points: {19134271 + 20000000 + 15000000}"
    assert lines[-2] == f"CI time points: {59043 + 61000 + 3020 + 50000}"
    slicer = next(line for line in lines if line.startswith("slicer, every run"))
    assert slicer.split()[-2:] == ["120043", "39134271"]
    faults = next(line for line in lines if line.startswith("faults, every run"))
    assert faults.split()[-2:] == ["50000", "15000000"]
    assert any(line.startswith("fault dac_ref_units: slicer tt_25C_1v80") for line in lines)


def test_samples_keep_their_order(report):
    for sample in (10, 2, 1):
        write_run(report / "spec" / "slicer_offset" / f"tt_25C_1v80_sample_{sample}", "command.log",
                  bench_log(sample, 71 * sample))
    runs = [row[2] for row in collect(report) if row[1] == "slicer_offset"]
    assert runs == ["tt_25C_1v80_sample_1", "tt_25C_1v80_sample_2", "tt_25C_1v80_sample_10"]


def test_bench_without_a_run_is_named(report):
    lines = table(collect(report), ["slicer", "odt", "channel", "lane"])
    assert "Benches with no run in this report: lane" in lines


def test_main_prints_the_total(report, capsys):
    assert counts.main([str(report)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "CI kit-device time points: 54134271"


@pytest.mark.parametrize("text", [
    "time_points = 10\n",
    "device_points = 10\n",
    "time_points = 10\ndevice_points = 1.5e9\n",
    "time_points = 10\ndevice_points = 20\ntime_points = 10\n",
    "",
])
def test_missing_or_garbled_counts_fail(text):
    with pytest.raises(CountError):
        printed_counts(text, "slicer")


def test_counts_are_read_from_a_bench_log():
    assert printed_counts(bench_log(5, 7, "ngspice slicer_loop: 5 time points on 717 kit transistors\n"),
                          "slicer") == (5, 7)


def test_missing_report_fails(report, capsys):
    (report / "report.json").unlink()
    assert counts.main([str(report)]) == 1
    assert "report.json" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["{", "[]", json.dumps({"verdict": "PASS"}),
                                  json.dumps({"verdict": "PASS", "checks": {"faults": {"items": [{}]}}}),
                                  json.dumps({"verdict": "PASS", "checks": {"faults": []}})])
def test_garbled_report_fails(report, text):
    (report / "report.json").write_text(text)
    with pytest.raises(CountError):
        collect(report)


def test_run_without_counts_fails(report):
    (report / "spec" / "channel" / "tt_25C_1v80" / "command.log").write_text("loss_db = 10.83\n")
    with pytest.raises(CountError, match="channel"):
        collect(report)


def test_fault_run_without_counts_fails(report):
    log = report / "faults" / "dac_ref_units" / "run" / "spec" / "slicer" / "tt_25C_1v80" / "command.log"
    log.write_text("Traceback (most recent call last):\n")
    with pytest.raises(CountError, match="dac_ref_units"):
        collect(report)


def test_run_folder_without_a_log_fails(report):
    (report / "spec" / "lane" / "tt_25C_1v80").mkdir(parents=True)
    with pytest.raises(CountError, match="lane"):
        collect(report)


def test_report_without_bench_runs_fails(report, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    (empty / "report.json").write_text(json.dumps(REPORT))
    with pytest.raises(CountError):
        collect(empty)


def test_configured_benches_come_from_the_configuration():
    names = counts.configured_benches()
    assert {"lane", "model", "slicer", "slicer_offset", "dqs_delay", "odt", "logic", "channel"} <= set(names)
