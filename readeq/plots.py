# ------------------------------------------------------------------------------
# plots.py                 Datasheet figures from bench runs
# ------------------------------------------------------------------------------
# `python -m readeq.plots eye RUN_FOLDER OUT.png` generates doc/img/eye_tt.png
# from the folder of a lane run.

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


def main(argv):
    if len(argv) not in (4, 5) or argv[1] != "eye":
        print("usage: python -m readeq.plots eye RUN_FOLDER OUT.png [LOG]", file=sys.stderr)
        return 2
    eye_plot(*argv[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
