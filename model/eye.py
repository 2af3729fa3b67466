# ==========================================================================
# eye.py  eye height and width of a simulated waveform
# ==========================================================================

import numpy as np


class EyeError(ValueError):
    pass


def _checked_waveform(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 4:
        raise EyeError("waveform must be two equal one-dimensional arrays of at least 4 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise EyeError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise EyeError("waveform time is not strictly increasing")
    return time, voltage


# --------------------------------------------------------------------------
# Eye of known bits
# --------------------------------------------------------------------------

def eye(time, voltage, bits, first_start, ui, delays, phases=64):
    """Eye of the differential waveform for the bits sent.

    Bit n of `bits` leaves the transmitter at first_start + n*ui. For every
    trial delay in `delays` the bit is looked for at first_start + n*ui +
    delay + phase, phase over one UI. The height at a sampling time is the
    lowest one less the highest zero (negative when closed); the width is
    the run of sampling times around the best one where every one is above
    0 V and every zero below it. Returns a dict with height (V), width (UI)
    and the centre (delay plus phase, s), the middle of the open run.
    """
    time, voltage = _checked_waveform(time, voltage)
    bits = np.asarray(bits, dtype=int)
    if bits.size < 8 or not np.all((bits == 0) | (bits == 1)):
        raise EyeError("need at least 8 bits of 0 and 1")
    if bits.min() == bits.max():
        raise EyeError("bits hold no transition")
    if ui <= 0:
        raise EyeError("unit interval must be positive")

    offsets = np.asarray(delays, dtype=float)[:, None] + np.arange(phases)[None, :] * ui / phases
    centres = first_start + np.arange(bits.size) * ui
    sample_times = offsets[:, :, None] + centres[None, None, :]
    if sample_times.min() < time[0] or sample_times.max() > time[-1]:
        raise EyeError("waveform does not span the bits at every trial delay")
    samples = np.interp(sample_times, time, voltage)

    ones = bits == 1
    lowest_one = np.where(ones, samples, np.inf).min(axis=2)
    highest_zero = np.where(~ones, samples, -np.inf).max(axis=2)
    height = lowest_one - highest_zero
    best = np.unravel_index(np.argmax(height), height.shape)

    width, centre = _width(time, voltage, bits, centres, float(offsets[best]), ui, phases * 8)
    return {"height": float(height[best]), "width": width, "centre": centre, "heights": height}


def _width(time, voltage, bits, centres, centre, ui, steps):
    """Run of sampling times open at 0 V about the highest point, in UI, and its middle."""
    offsets = centre + (np.arange(2 * steps + 1) - steps) * ui / steps
    offsets = offsets[(offsets + centres[0] >= time[0]) & (offsets + centres[-1] <= time[-1])]
    samples = np.interp(offsets[:, None] + centres[None, :], time, voltage)
    ones = bits == 1
    open_at = (np.where(ones, samples, np.inf).min(axis=1) > 0) & \
              (np.where(~ones, samples, -np.inf).max(axis=1) < 0)
    middle = int(np.argmin(np.abs(offsets - centre)))
    if not open_at[middle]:
        return 0.0, centre
    left = middle
    while left > 0 and open_at[left - 1]:
        left -= 1
    right = middle
    while right + 1 < open_at.size and open_at[right + 1]:
        right += 1
    return float(min((right - left) / steps, 1.0)), float((offsets[left] + offsets[right]) / 2)


# --------------------------------------------------------------------------
# Zero crossings
# --------------------------------------------------------------------------

def crossings(time, voltage, start=None, stop=None):
    """Times where the waveform crosses 0 V, by linear interpolation."""
    time, voltage = _checked_waveform(time, voltage)
    sign = np.sign(voltage)
    index = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    found = time[index] - voltage[index] * (time[index + 1] - time[index]) / (voltage[index + 1] - voltage[index])
    if start is not None:
        found = found[found >= start]
    if stop is not None:
        found = found[found <= stop]
    return found


def mean_phase(times, ui, reference=0.0):
    """Circular mean of times modulo one UI, returned in [0, ui)."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise EyeError("no crossing to average")
    angle = 2 * np.pi * (times - reference) / ui
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return float((mean % (2 * np.pi)) / (2 * np.pi) * ui)


def crossing_times(time, voltage, threshold):
    """Rising crossings of a clock through a threshold, by interpolation."""
    time, voltage = _checked_waveform(time, voltage)
    above = voltage >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (threshold - voltage[index]) * (time[index + 1] - time[index]) / \
        (voltage[index + 1] - voltage[index])
