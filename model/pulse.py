# ==========================================================================
# pulse.py  deterministic eye from a pulse response
# ==========================================================================

import numpy as np

from model.eye import EyeError, eye
from model.prbs import prbs7
from model.tx import UI

PREAMBLE = 32
CHECKED = 127
# Bits sent after the last checked one, for the channel, retimer and demux
# delay. At tt a bit reached the clk2g edge that samples its word 11.7 to
# 18.8 UI after it was sent, by its place in the word, and the lane run
# stops TAIL_BITS + 1 UI after the last checked bit is sent, so 20 leave
# 2.2 UI over the latest place (lane bench, schematic). 16 would lose the
# last checked bit wherever it is one of the first two of its word.
TAIL_BITS = 20
PRBS_SEED = 0x7F
TX_START = 0.5e-9
STEPS_PER_UI = 128


def check_pulse(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 8:
        raise EyeError("pulse response must be two equal arrays of at least 8 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise EyeError("pulse response holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise EyeError("pulse response time is not strictly increasing")
    if np.max(np.abs(voltage)) <= 0:
        raise EyeError("pulse response is zero")
    return time, voltage


def superpose(pulse_time, pulse, bits, first_start, ui=UI, steps_per_ui=STEPS_PER_UI):
    """Waveform of NRZ bits from the pulse response of one bit.

    pulse_time is taken from the leading edge of the bit at the transmitter,
    and pulse is half the response to a lone one on an idle zero line, so
    each bit adds +pulse or -pulse. Bit n starts at first_start + n*ui, and
    the line carries nothing before the first bit. Returns (time, voltage).
    """
    pulse_time, pulse = check_pulse(pulse_time, pulse)
    bits = np.asarray(bits, dtype=int)
    if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise EyeError("bits must be a list of 0 and 1")
    step = ui / steps_per_ui
    offsets = np.arange(np.floor(pulse_time[0] / step), np.ceil(pulse_time[-1] / step) + 1) * step
    shape = np.interp(offsets, pulse_time, pulse, left=0.0, right=0.0)
    train = np.zeros(bits.size * steps_per_ui)
    train[::steps_per_ui] = 2.0 * bits - 1.0
    voltage = np.convolve(train, shape)
    time = first_start + offsets[0] + np.arange(voltage.size) * step
    return time, voltage


def lane_bits():
    return prbs7(PREAMBLE + CHECKED + TAIL_BITS, PRBS_SEED)


def deterministic_eye(pulse_time, pulse, bits=None, ui=UI, tx_start=TX_START):
    """Eye of the lane's preamble and 127 checked bits, measured as the lane bench does.

    The eye centre is found first over delays of 0 to 5 UI, then the eye is
    measured over five trial delays half a UI apart about it. Returns the
    eye dict of model.eye.eye, with the waveform and the centre delay.
    """
    bits = lane_bits() if bits is None else list(bits)
    if len(bits) < PREAMBLE + CHECKED:
        raise EyeError(f"need at least {PREAMBLE + CHECKED} bits")
    time, voltage = superpose(pulse_time, pulse, bits, tx_start, ui)
    checked = bits[PREAMBLE:PREAMBLE + CHECKED]
    first = tx_start + PREAMBLE * ui
    centre = eye(time, voltage, checked, first, ui, np.arange(0, 6 * ui, ui))["centre"]
    found = eye(time, voltage, checked, first, ui, centre - ui / 2 + np.arange(-2, 3) * ui / 2)
    found.update({"time": time, "voltage": voltage, "centre_delay": centre})
    return found


def agreement_pct(model, transistor):
    """Model against transistors, in percent of the transistor figure."""
    if transistor == 0:
        raise EyeError("transistor figure is zero")
    return abs(model - transistor) / abs(transistor) * 100
