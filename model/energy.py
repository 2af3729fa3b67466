# ==========================================================================
# energy.py  energy per bit from a supply current
# ==========================================================================

import numpy as np


class EnergyError(ValueError):
    pass


def energy_per_bit(time, current, vdd, bit_rate, start, stop):
    """Mean supply power over [start, stop] divided by the bit rate, in J.

    current is the current drawn from the supply (positive when drawn).
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise EnergyError("current waveform must be two equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise EnergyError("current waveform holds a value that is not a number")
    if stop <= start or start < time[0] or stop > time[-1]:
        raise EnergyError("averaging window lies outside the waveform")
    if vdd <= 0 or bit_rate <= 0:
        raise EnergyError("supply and bit rate must be positive")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    mean_current = np.trapezoid(np.interp(grid, time, current), grid) / (stop - start)
    return vdd * mean_current / bit_rate
