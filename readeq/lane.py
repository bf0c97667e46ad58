# ------------------------------------------------------------------------------
# lane.py                  Lane and model benches: blocks, training, PRBS7
# ------------------------------------------------------------------------------

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from readeq import decks, logic, model, plots, quad, spice, strobe, transient
from readeq.decks import UI

# One byte on the model. DQ 0 carries no offset, skew or step error of its
# own, because it stands for the slice that the transistor lane simulates;
# the other seven spread about it.
BYTE = [
    dict(seed=101, offset_mv=(0, 0, 0, 0),      skew_ps=0.0,   step_scale=(1.00, 1.00, 1.00, 1.00), divider_phase=0),
    dict(seed=102, offset_mv=(6, -4, 3, -7),    skew_ps=25.0,  step_scale=(1.03, 0.98, 1.01, 0.97), divider_phase=1),
    dict(seed=103, offset_mv=(-9, 5, -2, 8),    skew_ps=-30.0, step_scale=(0.96, 1.02, 0.99, 1.04), divider_phase=2),
    dict(seed=104, offset_mv=(3, 10, -6, -3),   skew_ps=60.0,  step_scale=(1.01, 0.97, 1.03, 1.00), divider_phase=3),
    dict(seed=105, offset_mv=(-12, -6, 9, 4),   skew_ps=-55.0, step_scale=(0.98, 1.04, 0.97, 1.02), divider_phase=0),
    dict(seed=106, offset_mv=(8, -11, -8, 11),  skew_ps=10.0,  step_scale=(1.04, 0.99, 1.02, 0.96), divider_phase=2),
    dict(seed=107, offset_mv=(-4, 2, 12, -10),  skew_ps=-15.0, step_scale=(0.97, 1.01, 0.98, 1.03), divider_phase=1),
    dict(seed=108, offset_mv=(11, 7, -11, 2),   skew_ps=40.0,  step_scale=(1.02, 0.96, 1.04, 0.99), divider_phase=3),
]


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def odt_centre(corner, folder):
    """The odt bench's deck at this corner: data centre against vref at DC, in mV."""
    deck = decks.odt_deck(corner, folder, "ODT against the far-end driver at DC")
    found = spice.printed_figures(spice.run(deck, folder, "odt_dc"))
    if "centre_error_mv" not in found:
        raise spice.SimulationError("the ODT deck printed no centre error")
    return found["centre_error_mv"]


def measure_blocks(corner, folder):
    """Every block result the model reads, from this bench's own block decks.

    The thresholds run in one thread and the strobe table, pulses and ODT
    one after another in the other, because signoff already runs every
    bench side by side on every core.
    """
    def strobe_path():
        table, mismatch = strobe.table(corner, folder / "strobe")
        grid, responses, low = strobe.pulses(corner, folder)
        return table, mismatch, grid, responses, low, odt_centre(corner, folder)

    with ThreadPoolExecutor(2) as pool:
        levels = pool.submit(quad.thresholds, corner, folder)
        path = pool.submit(strobe_path)
        table, mismatch, grid, responses, low, odt = path.result()
        levels = levels.result()
    blocks = {
        "grid": grid, "responses": responses, "low": low,
        "vref": levels["vref"], "vref_hi": levels["vref_hi"], "vref_lo": levels["vref_lo"],
        "thresholds": {"mission": levels["mission"], "training": levels["training"]},
        "table": table, "table_mismatch": mismatch,
        "aperture": levels["aperture"], "odt_centre": odt,
        "holdout_mv": levels["holdout_mv"],
    }
    return model.check_blocks(blocks)


def train_byte(blocks, folder):
    """The training logic over eight DQs on the link model."""
    result = logic.train(blocks, BYTE, work_dir=folder / "training")
    if not result["done"] or result["timed_out"]:
        raise RuntimeError(f"training did not finish (done {result['done']}, "
                           f"timed out {result['timed_out']})")
    return result


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def popcount(value):
    return bin(int(value)).count("1")


def trained(training, dq=0):
    found = training["dqs"][dq]
    return [int(code) for code in found["codes"]], int(found["dly"])


def table_figures(blocks):
    """Largest miss of each threshold table's curve at its held-out code, in mV."""
    return {f"table_holdout_{name}_mv": float(blocks["holdout_mv"][name]) for name in ("mission", "training")}


def training_figures(training):
    codes, delay_code = trained(training)
    found = training["dqs"][0]
    figures = {
        "training_us": float(training["training_us"]),
        "strobe_code": delay_code,
        "h1_codes": int(found["h1"]),
        "centre_codes": int(found["centre"]),
        "calibration_flags": popcount(training["flags"]["calibration"]),
        "level_flags": popcount(training["flags"]["level"]),
        "clamped_codes": popcount(training["flags"]["sum"]),
        "window_flags": popcount(training["flags"]["window"]),
    }
    for slicer in range(4):
        figures[f"code{slicer}"] = codes[slicer]
        figures[f"offset_code{slicer}"] = int(found["offsets"][slicer])
    return figures


def byte_margin(blocks, training):
    """The smallest bathtub margin over the byte, each DQ at its own codes, offsets and skew."""
    worst = None
    for dq, settings in enumerate(BYTE):
        codes, delay_code = trained(training, dq)
        found = model.margin(blocks, codes, delay_code, offsets=1e-3 * np.asarray(settings["offset_mv"]),
                             skew=1e-12 * settings["skew_ps"])
        if worst is None or found.margin < worst[1].margin:
            worst = (dq, found)
    return worst


def model_figures(blocks, training, folder, corner):
    codes, delay_code = trained(training)
    dq, worst = byte_margin(blocks, training)
    own = model.margin(blocks, codes, delay_code)
    eye = model.dfe_eye(blocks, codes, delay_code)
    figures = {
        "margin_ui": worst.margin,
        "margin_dq": dq,
        "margin_dq0_ui": own.margin,
        "margin_left_ui": own.left,
        "margin_right_ui": own.right,
        "plain_eye_mv": model.plain_eye_mv(blocks),
        "dfe_eye_mv": 1e3 * eye.height,
        "dfe_eye_even_mv": 1e3 * eye.even,
        "dfe_eye_odd_mv": 1e3 * eye.odd,
    }
    run = run_name(corner, "model")
    plots.bathtub_plot(own, folder / "bathtub.png", f"Bathtub estimate of DQ 0, link model, {run}")
    plots.training_trace_plot(trace_of(training), folder / "training_trace.png",
                              f"Training of DQ 0 on the link model, {run}")
    return figures


def trace_of(training, dq=0):
    rows = training["trace"][dq]
    return {"time_us": [time for time, _, _ in rows],
            "codes": [codes for _, codes, _ in rows],
            "delay": [delay for _, _, delay in rows]}


def model_eye_mv(blocks, codes, delay_code):
    """The model's eye over the bits the transistor segments send, at the trained codes."""
    channel = blocks["grid"][int(np.argmax(blocks["responses"]["victim"]))]
    start = transient.LEAD_UI + int(np.ceil(channel / UI))
    heights = []
    for first, bits in transient.SEGMENTS:
        victim, aggressor1, aggressor2 = transient.sequences(first, bits)
        eye, _ = model.sequence_eye(blocks, codes, delay_code, victim, (aggressor1, aggressor2), start)
        heights.append(eye.height)
    return 1e3 * min(heights)


def agreement_pct(model_mv, lane_mv):
    """Model eye against the transistor eye, in percent of the latter."""
    if not lane_mv > 0:
        raise ValueError(f"transistor eye {lane_mv} mV gives no agreement figure")
    return 100.0 * abs(model_mv - lane_mv) / lane_mv


def run_name(corner, bench):
    """Corner, bench and commit, for the titles of the figures a run draws."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "no commit"
    return f"{bench} bench at {corner['name']}, {commit}"


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def main(argv):
    if argv not in (["model"], ["lane"]):
        print("usage: python -m readeq.lane model|lane", file=sys.stderr)
        return 2
    corner = spice.corner()
    folder = Path(corner["dir"])

    blocks = measure_blocks(corner, folder / "blocks")
    training = train_byte(blocks, folder)
    figures = training_figures(training)
    figures.update(table_figures(blocks))
    codes, delay_code = trained(training)

    if argv == ["model"]:
        figures.update(model_figures(blocks, training, folder, corner))
        figures["bench_cpu_min"] = spice.cpu_minutes()
        print_figures(figures)
        print(*spice.count_lines(), sep="\n")
        return 0

    applied = quad.applied(corner, folder, codes)
    waves, sent = transient.run(corner, folder, delay_code, codes)
    figures.update(transient.figures(corner, waves, sent, blocks, applied, delay_code, codes))
    figures["model_eye_mv"] = model_eye_mv(blocks, codes, delay_code)
    figures["model_error_pct"] = agreement_pct(figures["model_eye_mv"], figures["eye_mv"])
    transient.eye_plot(corner, waves, sent, blocks, applied, delay_code, folder / "eye.png",
                       run_name(corner, "lane"))
    figures["bench_cpu_min"] = spice.cpu_minutes()
    print_figures(figures)
    print(*spice.count_lines(), sep="\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
