# ------------------------------------------------------------------------------
# energy.py                Supply energy per bit
# ------------------------------------------------------------------------------

import numpy as np


def supply_energy(times, current, voltage, start, stop):
    """Energy in joules that one supply source delivers between start and stop.

    The current is the ngspice branch current of the source, which is
    negative while the source delivers power, so the power is -v * i. The
    voltage is a number or a waveform on the same time axis.
    """
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), times.shape)
    if current.shape != times.shape:
        raise ValueError("current and time axis differ in length")
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is not inside {times[0]:g} to {times[-1]:g} s")

    inside = (times > start) & (times < stop)
    window = np.concatenate([[start], times[inside], [stop]])
    power = -np.interp(window, times, voltage) * np.interp(window, times, current)
    return float(np.trapezoid(power, window))


def energy_per_bit(times, supplies, start, stop, bits):
    """Summed energy of the supplies in pJ per bit over the window.

    Supplies is a sequence of (current, voltage) pairs on one time axis.
    """
    if bits <= 0:
        raise ValueError(f"bit count must be positive, not {bits}")
    if not supplies:
        raise ValueError("no supply given")
    total = sum(supply_energy(times, current, voltage, start, stop) for current, voltage in supplies)
    return total / bits * 1e12
