# ------------------------------------------------------------------------------
# logic.py                 Logic bench: training RTL on the link model
# ------------------------------------------------------------------------------

import concurrent.futures
import json
import os
import pickle
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

from readeq.spice import count_lines, cpu_minutes

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
CASES = ROOT / "tests" / "cases"
LISTED = CASES / "logic_listed_misses.txt"
TOP = "rq_bench"
SLOTS = 2


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def build(build_dir, always=True):
    """Compile the RTL and its testbench top into build_dir from their own copy.

    With always=True the sources are copied afresh and compiled. Each case's
    process calls it with always=False, which reuses that compiled copy, so
    an edit of rtl/ during a run never rebuilds under a running case.
    """
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build_dir = Path(build_dir)
    sources = build_dir / "rtl"
    if always:
        shutil.rmtree(sources, ignore_errors=True)
        sources.mkdir(parents=True)
        for source in sorted(RTL.glob("*.sv")) + [TESTS / f"{TOP}.sv"]:
            shutil.copy2(source, sources / source.name)
    sys.stdout.flush()
    sys.stderr.flush()
    saved = os.dup(1), os.dup(2)
    with open(build_dir / "build.log", "a") as stream:
        os.dup2(stream.fileno(), 1)
        os.dup2(stream.fileno(), 2)
        try:
            runner.build(sources=sorted(sources.glob("*.sv")), hdl_toplevel=TOP, build_dir=build_dir,
                         timescale=("1ns", "1ps"), build_args=["-g2012"], always=always,
                         log_file=build_dir / "build.log")
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            for descriptor, copy in enumerate(saved, start=1):
                os.dup2(copy, descriptor)
                os.close(copy)
    return runner


def run_job(build_dir, work_dir, job):
    """Run one job in Icarus and return its result, or None when it could not run."""
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    job_file = work_dir / "job.pickle"
    result_file = work_dir / "result.json"
    result_file.unlink(missing_ok=True)
    job_file.write_bytes(pickle.dumps(job))

    runner = build(build_dir, always=False)
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for folder in (str(ROOT), str(TESTS)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    environment = dict(LOGIC_JOB=str(job_file), LOGIC_RESULT=str(result_file))
    # the simulator writes to the process's own descriptors, so they go to the case's log
    log = work_dir / "run.log"
    sys.stdout.flush()
    sys.stderr.flush()
    saved = os.dup(1), os.dup(2)
    with open(log, "w") as stream:
        os.dup2(stream.fileno(), 1)
        os.dup2(stream.fileno(), 2)
        try:
            runner.test(hdl_toplevel=TOP, test_module="training_cases", build_dir=build_dir,
                        test_dir=work_dir, extra_env=environment, timescale=("1ns", "1ps"),
                        results_xml=str(work_dir / "results.xml"))
        except Exception as error:  # the case counts as not run
            print(f"run failed: {error}", file=sys.stderr, flush=True)
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            os.close(saved[0])
            os.close(saved[1])
    if not result_file.exists():
        return None
    return json.loads(result_file.read_text())


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def load_blocks(corner):
    blocks = json.loads((CASES / f"logic_blocks_{corner}.json").read_text())
    blocks["grid"] = np.asarray(blocks["grid"])
    blocks["responses"] = {name: np.asarray(value) for name, value in blocks["responses"].items()}
    blocks["thresholds"] = {name: np.asarray(value) for name, value in blocks["thresholds"].items()}
    blocks["table"] = np.asarray(blocks["table"])
    blocks["aperture"] = np.asarray(blocks["aperture"])
    return blocks


def case_blocks(case):
    blocks = load_blocks(case["corner"])
    if "delay_scale" in case:
        table = blocks["table"].copy()
        table[:, 1:] = table[0, 1:] + (table[:, 1:] - table[0, 1:]) * case["delay_scale"]
        blocks["table"] = table
    if "vref_hi_shift_mv" in case:
        blocks["vref_hi"] += case["vref_hi_shift_mv"] * 1e-3
    if "centre_shift_mv" in case:
        blocks["low"] += case["centre_shift_mv"] * 1e-3
    return blocks


def jobs():
    table = json.loads((CASES / "logic_cases.json").read_text())["cases"]
    result = {"reset": dict(case=dict(check="reset"))}
    for name, case in table.items():
        result[name] = dict(case=case, blocks=case_blocks(case), dqs=case["dqs"])
    return result


def listed_misses(names, path=None):
    """{case: reason} of the cases that miss and stay in the bench."""
    path = Path(path or LISTED)
    listed = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split(None, 1)
        where = f"{path}, line {number}"
        if len(words) < 2:
            raise ValueError(f"{where}: a listed case needs its reason")
        if words[0] not in names:
            raise ValueError(f"{where}: no case is named {words[0]}")
        if words[0] in listed:
            raise ValueError(f"{where}: {words[0]} is listed twice")
        listed[words[0]] = words[1]
    return listed


def slots():
    # signoff runs every bench side by side on every core, so the cases take
    # two of them unless READEQ_SLOTS asks for another count
    count = min(SLOTS, os.cpu_count() or 1)
    if os.environ.get("READEQ_SLOTS"):
        count = int(os.environ["READEQ_SLOTS"])
        if count < 1:
            raise ValueError(f"READEQ_SLOTS must be 1 or more, not {count}")
    return count


# ------------------------------------------------------------------------------
# Training for the model bench
# ------------------------------------------------------------------------------

def train(blocks, dqs, start_code=64, work_dir=None):
    """Train eight DQs on the given blocks.

    dqs holds eight dicts of Dq arguments (seed, offset_mv, skew_ps,
    step_scale, divider_phase). Returns each DQ's final codes, the training
    time in microseconds counted by the logic's own clock, the status, and
    for each DQ a trace of (time in us, four slicer codes, delay code).
    """
    work_dir = Path(work_dir or tempfile.mkdtemp(prefix="logic_"))
    build_dir = work_dir / "build"
    build(build_dir)
    job = dict(case=dict(check="train", start_code=start_code), blocks=blocks, dqs=list(dqs))
    result = run_job(build_dir, work_dir / "train", job)
    if result is None:
        raise RuntimeError(f"the training run did not finish, see {work_dir / 'train' / 'run.log'}")
    trace = [[(time, codes, dly) for time, rows in result["trace"] for codes, dly in [rows[d]]]
             for d in range(len(dqs))]
    return dict(dqs=result["dqs"], training_us=result["training_us"], trace=trace,
                done=bool(result["done"]), timed_out=bool(result["timed_out"]),
                flags=dict(calibration=result["cal_flags"], level=result["level_flags"],
                           sum=result["sum_flags"], window=result["dq_flags"] & 0xFF))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    table = jobs()
    listed = listed_misses(table)
    count = slots()

    build_dir = work / "build"
    build(build_dir)

    only = sys.argv[1:]
    if only:
        table = {name: job for name, job in table.items() if name in only}
    results = run_all(build_dir, work, table, count)
    status = report(table, results, work, listed)
    print(f"bench_cpu_min = {cpu_minutes():.2f}")
    print(*count_lines(), sep="\n")
    sys.exit(status)


def run_all(build_dir, work, table, count):
    """Each case in its own process, count of them at once."""
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=count) as pool:
        futures = {pool.submit(run_job, build_dir, work / name, job): name for name, job in table.items()}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except Exception as error:  # reported as a case that could not run
                print(f"case {futures[future]}: {error}")
                results[futures[future]] = None
    return results


def report(table, results, work, listed):
    """Print each case and the figures; the exit status is 1 when a case could not run.

    A listed case that misses counts in listed_misses alone. A listed case
    that passes is printed as one to take off the list, and fails nothing.
    """
    failures = listed_count = passes = unknown = 0
    broken = []
    for name in table:
        result = results.get(name)
        if result is None:
            broken.append(name)
            print(f"case {name}: could not run, see {work / name / 'run.log'}")
            continue
        unknown += result.get("unknown_outputs", 0)
        time = f"{result['training_us']:.1f} us" if result.get("training_us") else "no training time"
        if result["misses"] and name in listed:
            listed_count += 1
            print(f"case {name}: listed MISS ({time}), {listed[name]}")
        elif result["misses"]:
            failures += 1
            print(f"case {name}: MISS ({time})")
        elif name in listed:
            passes += 1
            print(f"case {name}: pass ({time}), but listed as a miss; take it off the list")
        else:
            print(f"case {name}: pass ({time})")
        for miss in result["misses"]:
            print(f"    {miss}")

    print(f"failures = {failures + len(broken)}")
    print(f"listed_misses = {listed_count}")
    print(f"listed_passes = {passes}")
    print(f"cases = {len(table)}")
    print(f"unknown_outputs = {unknown}")
    return 1 if broken else 0


if __name__ == "__main__":
    main()
