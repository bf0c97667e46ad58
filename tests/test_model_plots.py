# ------------------------------------------------------------------------------
# test_model_plots.py      Training trace and bathtub figures
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from readeq import model, plots

CASES = Path(__file__).resolve().parent / "cases"
PNG = b"\x89PNG\r\n\x1a\n"


def trace():
    time = np.linspace(0, 1500, 50)
    codes = np.column_stack([np.linspace(32, 45, 50), np.linspace(32, 20, 50),
                             np.linspace(32, 44, 50), np.linspace(32, 19, 50)]).round()
    return {"time_us": time, "codes": codes, "delay": np.linspace(0, 64, 50).round(),
            "phases": [(0, "offset"), (400, "coarse"), (900, "h1")]}


def test_training_trace_writes_a_png(tmp_path):
    out = tmp_path / "trace.png"
    plots.training_trace_plot(trace(), out)
    assert out.read_bytes().startswith(PNG)


@pytest.mark.parametrize("change", [
    lambda found: found.pop("delay"),
    lambda found: found.__setitem__("codes", found["codes"][:, :3]),
    lambda found: found.__setitem__("delay", found["delay"][:-1]),
])
def test_training_trace_rejects_a_bad_trace(tmp_path, change):
    found = trace()
    change(found)
    with pytest.raises(ValueError):
        plots.training_trace_plot(found, tmp_path / "trace.png")
    assert not (tmp_path / "trace.png").exists()


def test_bathtub_writes_a_png(tmp_path):
    blocks = model.load_blocks(CASES / "model_triangle.json")
    out = tmp_path / "bathtub.png"
    plots.bathtub_plot(model.margin(blocks, [32] * 4, 64), out)
    assert out.read_bytes().startswith(PNG)


def test_bathtub_needs_both_halves(tmp_path):
    with pytest.raises(ValueError):
        plots.bathtub_plot(model.Margin(0.5, 0.25, 0.25, []), tmp_path / "bathtub.png")


# ------------------------------------------------------------------------------
# Traces of the logic bench
# ------------------------------------------------------------------------------

def logic_result():
    # DQ 1 differs from DQ 0 in every field, so a swapped DQ shows
    return {"trace": [[0.5, [[[32, 32, 32, 32], 64], [[31, 33, 30, 34], 60]]],
                      [1.0, [[[40, 25, 41, 24], 64], [[39, 26, 38, 27], 61]]]]}


def test_logic_trace_takes_its_own_dq():
    found = plots.logic_trace(logic_result(), 1)
    assert list(found["time_us"]) == [0.5, 1.0]
    assert found["codes"].tolist() == [[31, 33, 30, 34], [39, 26, 38, 27]]
    assert list(found["delay"]) == [60, 61]


@pytest.mark.parametrize("result", [
    {},
    {"trace": [[0.5, [[[32, 32, 32], 64]]], [1.0, "garbled"]]},
    {"trace": [[0.5, [[[32, 32, 32, 32], 64]]]]},
])
def test_logic_trace_rejects_a_bad_result(result):
    with pytest.raises(ValueError):
        plots.logic_trace(result, 1)
