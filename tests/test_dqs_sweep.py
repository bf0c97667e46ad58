# ------------------------------------------------------------------------------
# test_dqs_sweep.py        Strobe sweep windows in Icarus
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "rq_dqs_sweep.sv", ROOT / "tests" / "logic" / "sweep_bench.sv"]
RESULT = re.compile(r"^result\s+(coarse|fine) dly=(\d+) left=(\d+) right=(\d+) no_window=([01]) settled=([01])$")

# plain and DFE eyes of DQ 0 at slow, three of each about one UI (40 codes) apart
PLAIN_SLOW = [(4, 16), (44, 56), (84, 96)]
DFE_SLOW = [(0, 21), (36, 62), (77, 102)]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus (iverilog, vvp) is not on the path")
    image = tmp_path_factory.mktemp("sweep") / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], check=True)
    return image


def run(image, *plusargs):
    found = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    return found.returncode, found.stdout + found.stderr


def pass_map(runs):
    value = 0
    for first, last in runs:
        for code in range(first, last + 1):
            value |= 1 << code
    return f"{value:032x}"


def sweep(image, plain, dfe, start=64):
    """(dly, left, right, no_window, settled) of the coarse pass and two fine passes."""
    code, text = run(image, f"+coarse={pass_map(plain)}", f"+fine={pass_map(dfe)}", f"+start={start}")
    results = [tuple(int(group) for group in match.groups()[1:])
               for match in map(RESULT.match, (line.strip() for line in text.splitlines())) if match]
    if code != 0 or len(results) != 3:
        raise RuntimeError(f"sweep bench gave no result (exit {code}):\n{text}")
    return results


# ------------------------------------------------------------------------------
# Fine window one UI along
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start", [0, 64, 100])
def test_eye_open_below_code_0_moves_one_ui_up(bench, start):
    coarse, fine, again = sweep(bench, PLAIN_SLOW, DFE_SLOW, start)
    assert coarse == (10, 4, 16, 0, 0)
    assert fine == (49, 36, 62, 0, 0)
    assert again == (49, 36, 62, 0, 1)


def test_eye_open_above_code_127_moves_one_ui_down(bench):
    coarse, fine, again = sweep(bench, [(28, 40), (68, 80), (104, 120)], [(22, 46), (62, 86), (100, 127)])
    assert coarse == (112, 104, 120, 0, 0)
    assert fine == (74, 62, 86, 0, 0)
    assert again == (74, 62, 86, 0, 1)


def test_single_window_keeps_the_coarse_centre(bench):
    coarse, fine, again = sweep(bench, [(4, 16)], [(0, 21)])
    assert coarse == (10, 4, 16, 0, 0)
    assert fine == (10, 4, 16, 0, 1)
    assert again == fine


def test_no_window_one_ui_along_keeps_the_coarse_window(bench):
    coarse, fine, again = sweep(bench, [(4, 16), (44, 56)], [(0, 21), (36, 127)])
    assert coarse == (10, 4, 16, 0, 0)
    assert fine == (10, 4, 16, 0, 1)
    assert again == fine


def test_window_inside_the_line_is_not_moved(bench):
    coarse, fine, again = sweep(bench, [(24, 36), (64, 80)], [(18, 42), (58, 85)])
    assert coarse == (72, 64, 80, 0, 0)
    assert fine == (72, 58, 85, 0, 1)
    assert again == fine


@pytest.mark.parametrize("plain, centre", [
    ([(4, 20), (48, 60)], 12),
    ([(4, 16), (44, 60)], 52),
])
def test_wider_coarse_window_wins_in_either_order(bench, plain, centre):
    assert sweep(bench, plain, plain)[0][0] == centre


def test_no_window_takes_the_default(bench):
    coarse, fine, _ = sweep(bench, [], [])
    assert coarse == (64, 0, 0, 1, 1)


# ------------------------------------------------------------------------------
# Bench inputs
# ------------------------------------------------------------------------------

def test_bench_without_maps_fails(bench):
    code, text = run(bench)
    assert code != 0 and "no +coarse or +fine map" in text


def test_garbled_map_fails(bench):
    code, text = run(bench, "+coarse=zz", f"+fine={pass_map(DFE_SLOW)}")
    assert code != 0 and "not a hexadecimal number" in text
