# ------------------------------------------------------------------------------
# offgrid_edges.py         Lane deck with an aggressor edge off the grid
# ------------------------------------------------------------------------------
"""Builds and runs the pulse deck cut down, with aggressor 1 half a step late.

The victim and aggressor 2 carry one bit on the time grid. Aggressor 1 carries
one bit 38 UI later, skewed by 2.5 ps, so that its first corner lies on the time
points that follow the victim's last corner, short of them only by the rounding
of the time sum. Without a breakpoint floor ngspice stops there with 'Timestep
too small'. Run from the repository root with the corner in the SIGNOFF_*
variables, as a command bench gets it (PYTHONPATH=. .venv/bin/python
tests/cases/offgrid_edges.py), or call run() with a corner dict. Prints
figures and exits non-zero when the simulation fails.
"""

import sys
from pathlib import Path

import numpy as np

from readeq import decks, lane, spice
from readeq.decks import START, UI

STEP = 5e-12
SKEW = STEP / 2
VICTIM_BIT = 1
AGGRESSOR_BIT = 39
BITS = AGGRESSOR_BIT + 2


def body(corner, folder):
    victim = np.zeros(BITS, dtype=int)
    victim[VICTIM_BIT] = 1
    aggressor = np.zeros(BITS, dtype=int)
    aggressor[AGGRESSOR_BIT] = 1
    return (decks.far_end(corner, folder, victim, aggressor, victim, skews=(SKEW, 0.0))
            + decks.lane(64, [32] * 4, ck_sel="vdd", strobe_pads=True))


def run(corner, folder):
    """Figures of the run: its time points and its smallest step."""
    stop = START + BITS * UI
    wave = lane.simulate(corner, "aggressor edge off the grid", body(corner, folder),
                         f"tran {STEP * 1e12:g}p {stop:.4e}", ["v(pad)"], Path(folder), "offgrid")
    time = wave["time"]
    if len(time) < stop / STEP or time[-1] < stop * (1 - 1e-9):
        raise spice.SimulationError(f"the run ended at {time[-1]:.4e} s, short of {stop:.4e} s")
    return {
        "points": len(time),
        "smallest_step_fs": float(np.diff(time).min() * 1e15),
    }


def main():
    corner = spice.corner()
    try:
        figures = run(corner, corner["dir"])
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
