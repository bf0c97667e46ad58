# ------------------------------------------------------------------------------
# counts.py                Time point totals of a sign-off run
# ------------------------------------------------------------------------------

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

from readeq.spice import ROOT

REPORT_FOLDER = ROOT / "build" / "signoff" / "readeq"
CONFIG = ROOT / "signoff" / "readeq.toml"
LOGS = ("command.log", "run.log")
FIGURE = re.compile(r"^\s*(time_points|device_points) = (\d+)\s*$")


class CountError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Report and logs
# ------------------------------------------------------------------------------

def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CountError(f"{path}: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or not isinstance(report.get("checks"), dict):
        raise CountError(f"{path}: not a sign-off report")
    return report


def fault_names(report):
    """Names of the planted faults that the report lists."""
    faults = report["checks"].get("faults")
    if faults is None:
        return []
    items = faults.get("items") if isinstance(faults, dict) else None
    if not isinstance(items, list) or not all(isinstance(item, dict) and isinstance(item.get("name"), str)
                                              for item in items):
        raise CountError("the report's faults check has no readable items")
    return [item["name"] for item in items]


def printed_counts(text, where):
    """A bench's time points and kit-device time points, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            if match[1] in found:
                raise CountError(f"{where}: {match[1]} printed twice")
            found[match[1]] = int(match[2])
    missing = [name for name in ("time_points", "device_points") if name not in found]
    if missing:
        raise CountError(f"{where}: no " + " or ".join(missing))
    return found["time_points"], found["device_points"]


def in_order(path):
    """Sort key that puts sample_2 before sample_10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", path.name)]


def run_counts(spec):
    """(bench, run, time points, kit-device time points) of every run under a spec folder."""
    spec = Path(spec)
    if not spec.is_dir():
        raise CountError(f"{spec}: no bench runs")
    runs = []
    for bench in sorted((path for path in spec.iterdir() if path.is_dir()), key=in_order):
        for run in sorted((path for path in bench.iterdir() if path.is_dir()), key=in_order):
            logs = [run / name for name in LOGS if (run / name).is_file()]
            if len(logs) != 1:
                raise CountError(f"{run}: {len(logs)} bench logs")
            points, device_points = printed_counts(logs[0].read_text(errors="replace"), logs[0])
            runs.append((bench.name, run.name, points, device_points))
    return runs


def configured_benches(config=CONFIG):
    try:
        benches = tomllib.loads(Path(config).read_text()).get("bench", [])
        return [bench["name"] for bench in benches]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CountError(f"{config}: {error}") from None


def collect(folder):
    """Every bench run of the report and of each fault, as (fault, bench, run, points, device points).

    fault is None for the sign-off's own runs. A fault that the report lists
    and that ran no bench (its patch did not apply) has no rows.
    """
    folder = Path(folder)
    report = read_report(folder)
    rows = [(None, *run) for run in run_counts(folder / "spec")]
    for fault in fault_names(report):
        spec = folder / "faults" / fault / "run" / "spec"
        if spec.exists():
            rows += [(fault, *run) for run in run_counts(spec)]
    return rows


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def totals(rows):
    return sum(row[3] for row in rows), sum(row[4] for row in rows)


def table(rows, benches=()):
    """The printed lines: each run, each bench's total, the faults' total and CI's total."""
    entries = []
    own = [row for row in rows if row[0] is None]
    for bench in dict.fromkeys(row[1] for row in own):
        runs = [row for row in own if row[1] == bench]
        entries += [(f"{bench} {run}", points, device_points) for _, _, run, points, device_points in runs]
        entries.append((f"{bench}, every run", *totals(runs)))
    faults = [row for row in rows if row[0] is not None]
    entries += [(f"fault {fault}: {bench} {run}", points, device_points)
                for fault, bench, run, points, device_points in faults]
    entries.append(("faults, every run", *totals(faults)))

    width = max(len(label) for label, _, _ in entries)
    lines = [f"{'Run':<{width}}  {'Time points':>14}  {'Kit-device time points':>24}"]
    lines += [f"{label:<{width}}  {points:>14}  {device_points:>24}" for label, points, device_points in entries]
    missing = [bench for bench in benches if bench not in {row[1] for row in own}]
    if missing:
        lines.append("Benches with no run in this report: " + ", ".join(missing))
    points, device_points = totals(rows)
    lines.append(f"CI time points: {points}")
    lines.append(f"CI kit-device time points: {device_points}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m readeq.counts",
                                     description="time point totals of a sign-off run")
    parser.add_argument("folder", nargs="?", default=REPORT_FOLDER,
                        help="the run's folder, holding report.json")
    arguments = parser.parse_args(argv)
    try:
        lines = table(collect(arguments.folder), configured_benches())
    except CountError as error:
        print(f"counts: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
