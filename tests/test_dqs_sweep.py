# ------------------------------------------------------------------------------
# test_dqs_sweep.py        Strobe sweep rules against fixed pass maps
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def passing(*runs):
    return {code for first, last in runs for code in range(first, last + 1)}


def hex_map(codes):
    return f"{sum(1 << code for code in codes):032x}"


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    binary = tmp_path_factory.mktemp("sweep") / "sweep"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "tests" / "logic" / "sweep_tb.sv"),
                    str(ROOT / "rtl" / "rq_dqs_sweep.sv")], check=True)

    def run(coarse, fine, start=64, arguments=None):
        if arguments is None:
            arguments = [f"+start={start}", f"+coarse={hex_map(coarse)}", f"+fine={hex_map(fine)}"]
        done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
        found = {}
        for line in done.stdout.splitlines():
            words = line.split()
            if words[:1] in (["coarse"], ["fine"]):
                found[words[0]] = int(words[1])
                found[f"{words[0]}_window"] = (int(words[3]), int(words[5]))
                found[f"{words[0]}_{words[6]}"] = int(words[7])
        return done.returncode, found

    return run


# DQ 0 at slow: plain windows one UI (40 codes) apart, the DFE-on eye open below code 0
SLOW_COARSE = passing((3, 17), (43, 57), (83, 97))
SLOW_FINE = passing((0, 20), (36, 62), (77, 102))


def test_window_cut_at_code_0_is_placed_from_its_right_edge(sweep):
    status, found = sweep(SLOW_COARSE, SLOW_FINE)
    assert status == 0
    assert found["coarse"] == 10
    # edge 20, width 27 one UI along: the eye spans -6 to 20
    assert found["fine"] == 7
    assert found["fine_window"] == (0, 20)
    assert found["fine_settled"] == 0


@pytest.mark.parametrize("width, centre", [(27, 7), (21, 10)])
def test_width_one_ui_along_sets_the_distance_from_the_edge(sweep, width, centre):
    status, found = sweep(SLOW_COARSE, passing((0, 20), (36, 36 + width - 1)))
    assert status == 0
    assert found["fine"] == centre


def test_window_cut_at_code_127_is_placed_from_its_left_edge(sweep):
    # the widest coarse window is the last; the DFE-on eye runs past code 127
    coarse = passing((32, 36), (72, 76), (111, 120))
    fine = passing((24, 50), (64, 90), (107, 127))
    status, found = sweep(coarse, fine)
    assert status == 0
    assert found["coarse"] == 116
    assert found["fine"] == 120
    assert found["fine_window"] == (107, 127)


def test_complete_window_keeps_its_middle(sweep):
    status, found = sweep(passing((36, 48)), passing((30, 56)))
    assert status == 0
    assert found["fine"] == 43
    assert found["fine_window"] == (30, 56)
    assert found["fine_settled"] == 1


@pytest.mark.parametrize("coarse, middle", [
    (passing((8, 16), (40, 60)), 50),
    (passing((8, 28), (60, 68)), 18),
])
def test_wider_coarse_window_wins_in_either_order(sweep, coarse, middle):
    status, found = sweep(coarse, coarse)
    assert status == 0
    assert found["coarse"] == middle


def test_cut_window_without_a_second_opening_keeps_the_coarse_centre(sweep):
    status, found = sweep(passing((3, 17)), passing((0, 20)))
    assert status == 0
    assert found["fine"] == 10
    assert found["fine_settled"] == 1


def test_cut_window_without_a_complete_one_along_keeps_the_coarse_centre(sweep):
    status, found = sweep(SLOW_COARSE, passing((0, 20), (36, 127)))
    assert status == 0
    assert found["fine"] == 10
    assert found["fine_settled"] == 1


@pytest.mark.parametrize("arguments", [
    ["+start=64", f"+coarse={hex_map(SLOW_COARSE)}"],
    ["+start=64", "+coarse=zz", f"+fine={hex_map(SLOW_FINE)}"],
    [f"+coarse={hex_map(SLOW_COARSE)}", f"+fine={hex_map(SLOW_FINE)}"],
])
def test_missing_or_garbled_map_fails(sweep, arguments):
    status, found = sweep(None, None, arguments=arguments)
    assert status != 0
    assert "fine" not in found
