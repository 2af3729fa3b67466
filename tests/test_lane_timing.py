# ==========================================================================
# test_lane_timing.py  lock instant, start phase and agreement of the lane bench
# ==========================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model.prbs import prbs7

SPEC = importlib.util.spec_from_file_location(
    "lane_bench", Path(__file__).resolve().parent.parent / "benches" / "lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

UI = lane.UI
STEP = 0.25e-12
BITS = prbs7(lane.PREAMBLE + lane.CHECKED + 20, lane.PRBS_SEED)


def line(delay, rise=20e-12, amplitude=0.1):
    """Differential NRZ of the lane's bits, zero crossings `delay` after each launch."""
    time = np.arange(0, lane.TX_START + (len(BITS) + 20) * UI, STEP)
    launches = lane.TX_START + np.arange(len(BITS)) * UI + delay
    index = np.clip(np.searchsorted(launches, time) - 1, 0, len(BITS) - 1)
    level = np.where(np.asarray(BITS)[index] == 1, amplitude, -amplitude)
    previous = np.where(np.asarray(BITS)[np.maximum(index - 1, 0)] == 1, amplitude, -amplitude)
    ramp = np.clip((time - launches[index]) / rise + 0.5, 0, 1)
    return time, previous + (level - previous) * ramp


def clock(edges, time):
    """Square clock of 0 and 0.7 V rising at the given instants, 5 ps edges."""
    voltage = np.zeros_like(time)
    for edge in edges:
        voltage += 0.7 * np.clip((time - edge) / 5e-12 + 0.5, 0, 1) * (time < edge + UI)
    return np.clip(voltage, 0, 0.7)


# --------------------------------------------------------------------------
# Lock instant
# --------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [3.2 * UI, 5.7 * UI])
def test_lock_instant_half_a_ui_after_the_crossing(delay):
    time, differential = line(delay)
    lock = lane.lock_instant(time, differential, BITS)
    assert lock == pytest.approx(delay + UI / 2, abs=0.3e-12)


def test_lock_instant_fails_on_a_flat_line():
    time = np.arange(0, 20e-9, STEP)
    with pytest.raises(lane.EyeError):
        lane.lock_instant(time, np.full(time.size, 0.05), BITS)


# --------------------------------------------------------------------------
# Start phase
# --------------------------------------------------------------------------

def start_phase(pin_offset, sampling_delay, delay=4.0 * UI):
    time, differential = line(delay)
    first_bit_time = lane.TX_START + lane.PREAMBLE * UI + delay
    lock = first_bit_time + UI / 2
    pins = lock + pin_offset - sampling_delay + np.arange(-4, 40) * 4 * UI
    return lane.start_phase_error(time, differential, [clock(pins, time)], 0.7,
                                  first_bit_time, sampling_delay)[0]


def test_start_phase_zero_at_lock():
    assert start_phase(0.0, 8e-12) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("offset_ui", [0.2, -0.3])
def test_start_phase_gives_the_offset(offset_ui):
    assert start_phase(offset_ui * UI, 8e-12) == pytest.approx(abs(offset_ui), abs=0.01)


def test_start_phase_adds_the_sampling_delay_to_the_pins():
    # Pins placed for an 8 ps delay and measured as if the delay were 0
    # (or its sign swapped) must read 8 ps (16 ps) off, 0.128 (0.256) UI.
    time, differential = line(4.0 * UI)
    first_bit_time = lane.TX_START + lane.PREAMBLE * UI + 4.0 * UI
    pins = first_bit_time + UI / 2 - 8e-12 + np.arange(-4, 40) * 4 * UI
    clocks = [clock(pins, time)]
    assert lane.start_phase_error(time, differential, clocks, 0.7, first_bit_time, 0.0)[0] == \
        pytest.approx(8e-12 / UI, abs=0.01)
    assert lane.start_phase_error(time, differential, clocks, 0.7, first_bit_time, -8e-12)[0] == \
        pytest.approx(16e-12 / UI, abs=0.01)


# --------------------------------------------------------------------------
# Release
# --------------------------------------------------------------------------

def test_release_puts_a_settled_edge_on_the_target():
    edges = np.arange(0.05e-9, 4e-9, 250e-12)
    release, bit = lane.release_time(edges, 2.3 * UI)
    target = lane.TX_START + bit * UI + 2.3 * UI
    placed = edges + release
    assert np.min(np.abs(placed - target)) == pytest.approx(0.0, abs=1e-15)
    assert release >= lane.RELEASE_EARLIEST


@pytest.mark.parametrize("aim", [1.0e-9, 1.6e-9])
def test_release_nearest_the_aim(aim):
    edges = np.arange(0.05e-9, 4e-9, 250e-12)
    release, _ = lane.release_time(edges, 2.3 * UI, aim)
    # edges 250 ps apart and four target bits 62.5 ps apart leave a release within 31.25 ps of any aim
    assert abs(release - aim) <= 31.25e-12 + 1e-15
    assert release >= lane.RELEASE_EARLIEST


def test_release_fails_without_settled_edges():
    with pytest.raises(lane.BenchError):
        lane.release_time(np.array([0.1e-9, 0.2e-9]), 2.3 * UI)


# --------------------------------------------------------------------------
# Agreement
# --------------------------------------------------------------------------

def test_agreement_in_both_orders():
    assert lane.agreement_pct(100.0, 120.0) == pytest.approx(20.0)
    assert lane.agreement_pct(120.0, 100.0) == pytest.approx(100 * 20 / 120)


def test_agreement_fails_on_a_closed_transistor_eye():
    with pytest.raises(lane.BenchError):
        lane.agreement_pct(0.0, 50.0)
