# ==========================================================================
# test_eye.py  eye height and width on waveforms of known answer
# ==========================================================================

import numpy as np
import pytest

from model.eye import EyeError, crossing_times, crossings, eye, mean_phase
from model.prbs import prbs7

UI = 62.5e-12
STEP = 0.25e-12


def nrz(bits, amplitude, rise, delay, jitter=None):
    """Differential NRZ with linear edges of the given 0-100% rise time."""
    time = np.arange(0, (len(bits) + 40) * UI, STEP)
    voltage = np.full(time.size, -amplitude if bits[0] == 0 else amplitude)
    level = voltage[0]
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        edge = delay + n * UI + (jitter[n] if jitter is not None else 0.0)
        target = amplitude if bits[n] else -amplitude
        ramp = np.clip((time - edge) / rise + 0.5, 0, 1)
        voltage = np.where(time >= edge - rise / 2, level + (target - level) * ramp, voltage)
        level = target
    return time, voltage


BITS = prbs7(127)
DELAYS = np.arange(0, 20 * UI, UI)


def test_clean_eye_height_and_width():
    # Edges of 20 ps centred on the bit boundary: open at 0 V over UI less nothing,
    # full height over UI - rise.
    time, voltage = nrz(BITS, 0.1, 20e-12, delay=300e-12)
    result = eye(time, voltage, BITS, 0.0, UI, DELAYS)
    assert result["height"] == pytest.approx(0.2, abs=1e-3)
    assert result["width"] == pytest.approx(1.0, abs=0.01)


def test_jittered_eye_width():
    # Crossings spread by +/-10 ps: width at 0 V is UI - 20 ps
    jitter = np.where(np.arange(len(BITS)) % 2 == 0, 10e-12, -10e-12)
    time, voltage = nrz(BITS, 0.1, 20e-12, delay=300e-12, jitter=jitter)
    result = eye(time, voltage, BITS, 0.0, UI, DELAYS)
    assert result["width"] == pytest.approx((UI - 20e-12) / UI, abs=0.01)
    assert result["height"] == pytest.approx(0.2, abs=2e-3)


def test_factor_of_two_in_height_is_seen():
    time, voltage = nrz(BITS, 0.1, 20e-12, delay=300e-12)
    small = eye(time, voltage, BITS, 0.0, UI, DELAYS)["height"]
    large = eye(time, 2 * voltage, BITS, 0.0, UI, DELAYS)["height"]
    assert large == pytest.approx(2 * small, rel=1e-3)


def test_inverted_polarity_closes_the_eye():
    time, voltage = nrz(BITS, 0.1, 20e-12, delay=300e-12)
    result = eye(time, -voltage, BITS, 0.0, UI, np.array([300e-12 - UI / 2]))
    assert result["height"] < 0
    assert result["width"] == 0.0


def test_centre_found_at_the_delay():
    time, voltage = nrz(BITS, 0.1, 20e-12, delay=300e-12)
    result = eye(time, voltage, BITS, 0.0, UI, DELAYS)
    # Bit n sits between 300 ps + n UI and 300 ps + (n + 1) UI: its centre is half a UI in
    assert (result["centre"] - 300e-12 - UI / 2) % UI == pytest.approx(0, abs=2e-12) or \
        (result["centre"] - 300e-12 - UI / 2) % UI == pytest.approx(UI, abs=2e-12)


def test_empty_and_garbled_waveforms_fail():
    with pytest.raises(EyeError):
        eye([], [], BITS, 0.0, UI, DELAYS)
    with pytest.raises(EyeError):
        eye([0, 1, 2, 3], [0, 1, float("nan"), 0], BITS, 0.0, UI, DELAYS)
    with pytest.raises(EyeError):
        eye([0, 2, 1, 3], [0, 1, 0, 1], BITS, 0.0, UI, DELAYS)
    time, voltage = nrz(BITS, 0.1, 20e-12, delay=300e-12)
    with pytest.raises(EyeError):
        eye(time[: time.size // 2], voltage[: time.size // 2], BITS, 0.0, UI, DELAYS)


def test_crossings_and_phase():
    time = np.linspace(0, 1e-9, 4001)
    voltage = np.sin(2 * np.pi * 4e9 * time)
    found = crossings(time, voltage, start=1e-12)
    assert np.diff(found) == pytest.approx(np.full(found.size - 1, 125e-12), abs=0.05e-12)
    rising = crossing_times(time, voltage, 0.0)
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, 250e-12), abs=0.05e-12)
    assert mean_phase([10e-12, 10e-12 + UI, 12e-12], UI) == pytest.approx(10.667e-12, abs=0.01e-12)
    # A cluster astride the wrap averages to the wrap, not to half a UI
    assert mean_phase([UI - 1e-12, 1e-12], UI) in (pytest.approx(0, abs=1e-15), pytest.approx(UI, abs=1e-15))
    with pytest.raises(EyeError):
        mean_phase([], UI)


def test_worst_bit_found_early_or_late():
    # One weak one, first near the start and then near the end: the height is set by it both times
    for weak in (3, 120):
        time, voltage = nrz(BITS, 0.1, 20e-12, delay=300e-12)
        ones = [n for n in range(len(BITS)) if BITS[n] == 1]
        target = min(ones, key=lambda n: abs(n - weak))
        centre = 300e-12 + (target + 0.5) * UI
        window = np.abs(time - centre) < UI / 2
        voltage = np.where(window, voltage - 0.03, voltage)
        result = eye(time, voltage, BITS, 0.0, UI, DELAYS)
        assert result["height"] == pytest.approx(0.17, abs=2e-3), weak
