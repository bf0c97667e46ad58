# ------------------------------------------------------------------------------
# codes.py                 Slicer and strobe codes from block results
# ------------------------------------------------------------------------------
# The lane bench chooses its codes here until the training logic runs on the
# link model. The steps follow the training order: offsets, centring by the
# widest open window, then h1 and the centre term from conditional levels.

import numpy as np

from readeq import spice
from readeq.decks import UI
from readeq.prbs import prbs7, prbs9, prbs11


def threshold(table, index, code):
    slope, at_mid = table[index]
    return at_mid + slope * (code - 32)


def model_levels(grid, responses, low, phase, victim, aggressors):
    """Slicer-input samples of a periodic pattern by superposition of pulses.

    Cursors before the main one (later bits, k < 0) count as well as those
    after it, over the whole recorded response.
    """
    levels = np.full(len(victim), low)
    for name, bits in (("victim", victim), *zip(("aggressor1", "aggressor2"), aggressors)):
        for k in range(-int(phase // UI), int((grid[-1] - phase) // UI) + 1):
            tap = np.interp(phase + UI * k, grid, responses[name])
            levels += tap * np.roll(bits, k)
    return levels


def conditional_terms(levels, bits):
    previous = np.roll(bits, 1)
    means = [levels[(bits == now) & (previous == before)].mean()
             for now in (0, 1) for before in (0, 1)]
    # half the step that the previous bit makes, for either current bit
    h1 = 0.25 * ((means[1] + means[3]) - (means[0] + means[2]))
    return h1, float(np.mean(means))


def dfe_eye(levels, bits, centre, h1):
    previous = np.roll(bits, 1)
    thresholds = centre + np.where(previous == 1, h1, -h1)
    return 2 * min((levels - thresholds)[bits == 1].min(), (thresholds - levels)[bits == 0].min())


def choose_phase(grid, responses, low, vref):
    victim = prbs7(127)
    aggressors = (prbs9(127 * 4)[:127], prbs11(127 * 4)[:127])
    peak = grid[int(np.argmax(responses["victim"]))]
    phases = np.arange(peak - UI, peak + UI, 5e-12)
    eyes, plain = [], []
    for phase in phases:
        levels = model_levels(grid, responses, low, phase, victim, aggressors)
        h1, centre = conditional_terms(levels, victim)
        eyes.append(dfe_eye(levels, victim, centre, h1))
        plain.append(dfe_eye(levels, victim, vref, 0.0))
    eyes = np.array(eyes)
    open_phases = phases[eyes > 0]
    if len(open_phases) == 0:
        raise spice.SimulationError("the model finds no open DFE eye at any phase")
    # widest open window, then its centre
    breaks = np.flatnonzero(np.diff(open_phases) > 6e-12)
    windows = np.split(open_phases, breaks + 1)
    widest = max(windows, key=lambda window: window[-1] - window[0])
    phase = 0.5 * (widest[0] + widest[-1])
    levels = model_levels(grid, responses, low, phase, victim, aggressors)
    h1, centre = conditional_terms(levels, victim)
    delay_centred = phases[int(np.argmax(plain))]
    return {
        "phase": phase,
        "h1": h1,
        "centre": centre,
        "eye": dfe_eye(levels, victim, centre, h1),
        "window": widest[-1] - widest[0],
        "plain_eye": max(plain),
        "plain_phase": delay_centred,
    }


def choose_strobe(table, aperture_offset, phase):
    """The delay code whose apertures on both edges land nearest the phase."""
    def wrap(value):
        return (value + UI / 2) % UI - UI / 2
    errors = np.maximum(np.abs(wrap(table[:, 1] + aperture_offset[0] - phase)),
                        np.abs(wrap(table[:, 2] + aperture_offset[1] - phase)))
    best = int(np.argmin(errors))
    return int(table[best, 0]), float(errors[best])


# ------------------------------------------------------------------------------
# The transistor lane
# ------------------------------------------------------------------------------

def clamp_code(value, flags, index):
    if not 0 <= value <= 63:
        flags.append(index)
    return int(min(max(value, 0), 63))
