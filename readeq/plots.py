# ------------------------------------------------------------------------------
# plots.py                 Datasheet figures from bench runs
# ------------------------------------------------------------------------------
# `python -m readeq.plots eye RUN_FOLDER OUT.png` generates doc/img/eye_tt.png
# from the folder of a lane run, and `python -m readeq.plots trace RESULT DQ
# OUT.png` doc/img/training_trace.png from a case of the logic bench.

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from readeq import spice, waveform
from readeq.decks import UI


def eye_plot(folder, out, log=None):
    folder = Path(folder)
    log = Path(log) if log else folder / "command.log"
    found = spice.printed_figures(Path(log).read_text())
    for name in ("eye_mv", "errors", "bits", "strobe_code"):
        if name not in found:
            raise ValueError(f"{log}: no figure {name}")
    wave = waveform.read_wrdata(folder / "lane.txt", ["v(pad)", "v(xlane.clk_e)", "v(xlane.vref_e)"])
    time, pad = wave["time"], wave["v(pad)"]
    vdd = float(np.max(wave["v(xlane.clk_e)"]))
    edges = waveform.crossings(time, wave["v(xlane.clk_e)"], vdd / 2, "rising")
    aperture = edges[len(edges) // 4:] + found.get("aperture_even_ps", 0.0) * 1e-12

    figure, axes = plt.subplots(figsize=(8, 5), dpi=80)
    for centre in aperture[:-1][:64]:
        for half in (0, 1):
            middle = centre + half * UI
            window = (time > middle - UI) & (time < middle + UI)
            axes.plot((time[window] - middle) * 1e12, pad[window], color="tab:blue",
                      linewidth=0.6, alpha=0.5, antialiased=False)
    vref = float(np.mean(wave["v(xlane.vref_e)"]))
    axes.axhline(vref, color="grey", linewidth=0.8, linestyle="--", label="vref")
    if "h1_mv" in found and "centre_mv" in found:
        centre = vref + found["centre_mv"] * 1e-3
        for sign, label in ((1, "thresholds vref + centre ± h1"), (-1, None)):
            axes.axhline(centre + sign * found["h1_mv"] * 1e-3, color="tab:orange",
                         linewidth=0.8, label=label)
    axes.axvline(0, color="tab:red", linewidth=0.8, label="slicer aperture")
    axes.set_xlim(-UI * 1e12, UI * 1e12)
    axes.set_xlabel("time from aperture (ps)")
    axes.set_ylabel("slicer input (V)")
    axes.set_title(f"Slicer input, PRBS7 at 1.6 Gb/s, typical, schematic: {int(found['errors'])} errors"
                   f" in {int(found['bits'])} bits, eye {found['eye_mv']:.0f} mV", fontsize=10)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def conditional_eye_plot(wave, samples, thresholds, out, title):
    """Slicer input about vref around each aperture, split by the bit before.

    samples holds each aperture's "times", "halves", "bits" and "previous"
    (0 or 1), and thresholds the four slicer thresholds about vref (V). Each
    panel draws the threshold its half selects and marks the worst one and
    zero at the aperture, whose distance is the panel's eye height.
    """
    for name in ("times", "halves", "bits", "previous"):
        if name not in samples:
            raise ValueError(f"eye samples have no {name!r}")
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (4,) or not np.all(np.isfinite(thresholds)):
        raise ValueError("four finite thresholds are needed")
    time = np.asarray(wave["time"], dtype=float)
    pad = np.asarray(wave["v(pad)"], dtype=float)
    vrefs = (np.asarray(wave["v(xlane.vref_e)"], dtype=float),
             np.asarray(wave["v(xlane.vref_o)"], dtype=float))
    times = np.asarray(samples["times"], dtype=float)
    halves, bits, previous = (np.asarray(samples[name]) for name in ("halves", "bits", "previous"))
    if not len(times) or not times.shape == halves.shape == bits.shape == previous.shape:
        raise ValueError("eye samples are empty or of unequal lengths")

    figure, panels = plt.subplots(1, 2, figsize=(10, 5), dpi=80, sharey=True)
    colours = ("tab:blue", "tab:green")
    for panel, before in zip(panels, (1, 0)):
        chosen = np.flatnonzero(previous == before)
        for k in chosen:
            window = (time > times[k] - UI) & (time < times[k] + UI)
            level = (pad[window] - vrefs[halves[k]][window]) * 1e3
            panel.plot((time[window] - times[k]) * 1e12, level, color=colours[halves[k]],
                       linewidth=0.6, alpha=0.5, antialiased=False)
        margins = []
        for half, name in ((0, "even"), (1, "odd")):
            selected = thresholds[2 * half + (0 if before else 1)]
            panel.axhline(selected * 1e3, color=colours[half], linewidth=1.0, linestyle="--",
                          label=f"{name} threshold {selected * 1e3:.1f} mV")
            mine = chosen[halves[chosen] == half]
            at = np.array([np.interp(times[k], time, pad - vrefs[half]) for k in mine])
            margins += list(np.where(bits[mine] == 1, at - selected, selected - at))
            for bit in (0, 1):
                picked = at[bits[mine] == bit]
                if len(picked):
                    worst = picked.min() if bit else picked.max()
                    panel.plot(0, worst * 1e3, marker="v" if bit else "^", color=colours[half],
                               markersize=7)
        panel.axvline(0, color="tab:red", linewidth=0.8)
        height = 2 * min(margins) * 1e3 if margins else float("nan")
        panel.set_title(f"previous bit {before}: eye {height:.0f} mV", fontsize=10)
        panel.set_xlim(-UI * 1e12, UI * 1e12)
        panel.set_xlabel("time from aperture (ps)")
        panel.legend(loc="upper right", fontsize=8)
        panel.grid(alpha=0.3)
    panels[0].set_ylabel("slicer input less vref (mV)")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Link model figures
# ------------------------------------------------------------------------------

def training_trace_plot(trace, out, title="Training of one DQ on the link model"):
    """Slicer and delay codes against time, from a trace of the training.

    trace holds "time_us" (N), "codes" (N, 4) and "delay" (N), and may hold
    "phases", a list of (time_us, name) at which each step starts.
    """
    for name in ("time_us", "codes", "delay"):
        if name not in trace:
            raise ValueError(f"training trace has no {name!r}")
    time = np.asarray(trace["time_us"], dtype=float)
    codes = np.asarray(trace["codes"], dtype=float)
    delay = np.asarray(trace["delay"], dtype=float)
    if time.ndim != 1 or time.size < 2 or codes.shape != (time.size, 4) or delay.shape != time.shape:
        raise ValueError("training trace needs N times, N x 4 slicer codes and N delay codes")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 6), dpi=80, sharex=True)
    for slicer, label in enumerate(("even upper", "even lower", "odd upper", "odd lower")):
        upper.step(time, codes[:, slicer], where="post", label=f"slicer {slicer}, {label}")
    upper.set_ylabel("slicer code")
    upper.set_ylim(-2, 65)
    upper.legend(loc="upper right", fontsize=8)
    lower.step(time, delay, where="post", color="tab:purple")
    lower.set_ylabel("delay code")
    lower.set_ylim(-2, 129)
    lower.set_xlabel("time (µs)")
    for axes in (upper, lower):
        for start, name in trace.get("phases", []):
            axes.axvline(start, color="grey", linewidth=0.6, linestyle=":")
            if axes is upper:
                axes.annotate(name, (start, 63), fontsize=7, rotation=90, va="top")
        axes.grid(alpha=0.3)
    upper.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def bathtub_plot(result, out, title="Bathtub estimate, link model"):
    """Both halves' worst-bit error rate against the strobe shift, from model.margin."""
    if len(result.halves) != 2:
        raise ValueError("a bathtub plot needs both halves of a margin result")
    figure, axes = plt.subplots(figsize=(8, 5), dpi=80)
    for half, label in zip(result.halves, ("even half (clk_e)", "odd half (clk_o)")):
        rates = np.clip(half.rates, 1e-40, 1)
        axes.semilogy(half.shifts / UI, rates, label=label)
    axes.axhline(1e-12, color="grey", linewidth=0.8, linestyle="--", label="1e-12")
    axes.axvline(-result.left, color="tab:red", linewidth=0.8)
    axes.axvline(result.right, color="tab:red", linewidth=0.8,
                 label=f"margin {result.margin:.3f} UI")
    axes.axvline(0, color="black", linewidth=0.6, linestyle=":")
    axes.set_xlabel("strobe shift from the trained code (UI)")
    axes.set_ylabel("bit error rate, worst bit")
    axes.set_ylim(1e-40, 1)
    axes.set_xlim(-1, 1)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Logic bench results
# ------------------------------------------------------------------------------

def logic_trace(result, dq):
    """One DQ's trace from a logic bench case, as training_trace_plot takes it.

    The case's result holds "trace", a list of (time in us, one (codes,
    delay code) pair for each DQ).
    """
    if "trace" not in result:
        raise ValueError("the logic case's result has no trace")
    rows = result["trace"]
    try:
        time = [float(when) for when, _ in rows]
        codes = [[int(code) for code in slices[dq][0]] for _, slices in rows]
        delay = [int(slices[dq][1]) for _, slices in rows]
    except (TypeError, ValueError, IndexError) as error:
        raise ValueError(f"the logic case's trace is garbled: {error}") from None
    return {"time_us": np.array(time), "codes": np.array(codes), "delay": np.array(delay)}


def trace_plot(result_path, dq, out):
    result = json.loads(Path(result_path).read_text())
    name = Path(result_path).parent.name
    training_trace_plot(logic_trace(result, int(dq)), out,
                        title=f"Training of DQ {dq} on the link model, logic case {name}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) in (4, 5) and argv[1] == "eye":
        eye_plot(*argv[2:])
        return 0
    if len(argv) == 5 and argv[1] == "trace":
        trace_plot(*argv[2:])
        return 0
    print("usage: python -m readeq.plots eye RUN_FOLDER OUT.png [LOG]\n"
          "       python -m readeq.plots trace RESULT.json DQ OUT.png", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
