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
# Start phase from the edge samplers' votes
# --------------------------------------------------------------------------

DELAY = 4.0 * UI
# crossings spread over about 0.1 UI by the pattern, as ISI spreads them
SPREAD = 0.05 * UI * np.sin(2.4 * np.arange(len(BITS)))


def jittered_line(rise=20e-12, amplitude=0.1):
    """The lane's bits with the crossing into bit n at TX_START + n UI + DELAY + SPREAD[n]."""
    time = np.arange(0, lane.TX_START + (len(BITS) + 20) * UI, STEP)
    launches = lane.TX_START + np.arange(len(BITS)) * UI + DELAY + SPREAD
    index = np.clip(np.searchsorted(launches, time) - 1, 0, len(BITS) - 1)
    level = np.where(np.asarray(BITS)[index] == 1, amplitude, -amplitude)
    previous = np.where(np.asarray(BITS)[np.maximum(index - 1, 0)] == 1, amplitude, -amplitude)
    ramp = np.clip((time - launches[index]) / rise + 0.5, 0, 1)
    return time, previous + (level - previous) * ramp


def lane_start(assumed_delay, true_delay, pin_offset=0.0):
    """Edge pins aimed with the assumed delay, votes cast at the true one, as the lane bench reads them."""
    time, differential = jittered_line()
    crossings = lane.TX_START + np.arange(len(BITS)) * UI + DELAY + SPREAD
    pins = lane.TX_START + np.arange(len(BITS)) * UI + DELAY - assumed_delay + pin_offset
    edge_stream = [BITS[n] if pins[n] + true_delay > crossings[n] else BITS[n - 1]
                   for n in range(1, len(BITS))]
    # edge_stream[k] lies between bits k and k + 1, so bit n's edge sample is at n - 1
    votes = lane.edge_votes(BITS, edge_stream, -1, lane.PREAMBLE, lane.BALANCE_BITS)
    return lane.start_phase(time, differential, pins, votes, DELAY, assumed_delay)


def row_figure(found):
    return 0.5 if found["phase_ui"] is None else abs(found["phase_ui"])


def test_start_phase_zero_when_the_delay_is_right():
    found = lane_start(8e-12, 8e-12)
    assert found["phase_ui"] == pytest.approx(0.0, abs=0.01)
    assert found["delay"] == pytest.approx(8e-12 + np.mean(SPREAD[[n for n, _ in lane.edge_votes(
        BITS, BITS[1:], -1, lane.PREAMBLE, lane.BALANCE_BITS)]]), abs=0.01 * UI)
    assert found["contradicted"] == 0


@pytest.mark.parametrize("offset_ui", [0.02, -0.02])
def test_start_phase_gives_the_offset_with_its_sign(offset_ui):
    # pins late by 0.02 UI put the sampling instants after the crossings: late positive
    found = lane_start(8e-12, 8e-12, offset_ui * UI)
    assert found["phase_ui"] == pytest.approx(offset_ui, abs=0.008)


@pytest.mark.parametrize("true_delay", [16e-12, 4e-12])
def test_start_phase_sees_a_sampling_delay_off_by_two(true_delay):
    # aimed with 8 ps where the samplers take 16 ps (or 4 ps): 0.128 (0.064) UI off,
    # beyond every crossing of the window, so the row's figure fails
    found = lane_start(8e-12, true_delay)
    assert found["phase_ui"] is None
    assert found["late"] == (found["votes"] if true_delay > 8e-12 else 0)
    assert row_figure(found) > 0.1


def test_start_phase_does_not_take_the_assumed_delay_as_the_answer():
    # the assumed delay only pairs pins with crossings; 2 ps off it still reads the truth
    assert lane_start(8e-12, 8e-12)["phase_ui"] == pytest.approx(
        lane_start(10e-12, 8e-12, 2e-12)["phase_ui"], abs=0.008)


def test_edge_votes_late_and_early():
    sent = [0, 0, 1, 1, 0, 1, 1, 1]
    edges = [9, 9, 1, 9, 1, 0, 9, 9]       # 9 never read: no transition there
    votes = lane.edge_votes(sent, edges, 0, 1, 7)
    assert votes == [(2, True), (4, False), (5, False)]
    shifted = lane.edge_votes(sent, [7, 7] + edges, 2, 1, 7)
    assert shifted == votes


def test_edge_votes_fail_outside_the_stream_or_without_transitions():
    with pytest.raises(lane.BenchError):
        lane.edge_votes([0, 1, 0, 1], [0, 1], 3, 1, 3)
    with pytest.raises(lane.BenchError):
        lane.edge_votes([1, 1, 1, 1], [1, 1, 1, 1], 0, 1, 3)


def test_start_phase_fails_without_crossings_or_pins():
    time = np.arange(0, 20e-9, STEP)
    votes = [(lane.PREAMBLE + 1, True)]
    with pytest.raises(lane.BenchError):
        lane.start_phase(time, np.full(time.size, 0.05), [1e-9], votes, DELAY, 8e-12)
    time, differential = jittered_line()
    with pytest.raises(lane.BenchError):
        lane.start_phase(time, differential, [], votes, DELAY, 8e-12)
    with pytest.raises(lane.BenchError):
        lane.start_phase(time, differential, [0.1e-9], votes, DELAY, 8e-12)


# --------------------------------------------------------------------------
# Free-running frequency
# --------------------------------------------------------------------------

@pytest.mark.parametrize("offset_ppm", [300.0, -700.0])
def test_free_run_frequency_with_its_sign(offset_ppm):
    period = 1 / (lane.TARGET_HZ * (1 + offset_ppm * 1e-6))
    edges = np.arange(0.1e-9, 12e-9, period)
    frequency = lane.oscillator_frequency(edges, 2.3e-9, 10.3e-9)
    assert (frequency / lane.TARGET_HZ - 1) * 1e6 == pytest.approx(offset_ppm, abs=2.0)


def test_free_run_frequency_only_over_its_span():
    # 800 ppm slow for 3 ns after release, on target afterwards
    slow = np.arange(0.0, 3e-9, 1 / (lane.TARGET_HZ * (1 - 800e-6)))
    fast = slow[-1] + np.arange(1, 40) / lane.TARGET_HZ
    edges = np.concatenate([slow, fast])
    assert lane.oscillator_frequency(edges, 3.1e-9, 12e-9) == pytest.approx(lane.TARGET_HZ, rel=2e-6)
    assert lane.oscillator_frequency(edges, 0.0, 3e-9) == pytest.approx(lane.TARGET_HZ * (1 - 800e-6), rel=2e-6)


def test_free_run_frequency_fails_on_too_few_or_garbled_edges():
    edges = np.arange(0.0, 12e-9, 250e-12)
    with pytest.raises(lane.BenchError):
        lane.oscillator_frequency(edges[:10], 2.3e-9, 10.3e-9)
    with pytest.raises(lane.BenchError):
        lane.oscillator_frequency(np.where(np.arange(edges.size) == 20, np.nan, edges), 2.3e-9, 10.3e-9)
    with pytest.raises(lane.BenchError):
        lane.oscillator_frequency(edges[::-1], 2.3e-9, 10.3e-9)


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


@pytest.mark.parametrize("aim", [1.0e-9, 1.0195e-9, 1.6e-9])
def test_release_never_half_a_ui_before_the_aim(aim):
    # edges 4.1 UI apart leave gaps wider than a UI between the choices
    edges = np.arange(0.05e-9, 4e-9, 4.1 * UI)
    release, _ = lane.release_time(edges, 2.3 * UI, aim)
    assert aim - UI / 2 <= release <= aim + 0.6 * UI


def test_free_run_window_is_the_checked_bits_after_release():
    start, stop = lane.free_run_window(3.4e-9, 11.3e-9, 1.01e-9, 11.3e-9 + UI / 2)
    assert start == pytest.approx(2.39e-9, abs=1e-16)
    assert stop == pytest.approx(10.29e-9, abs=1e-16)


@pytest.mark.parametrize("release", [1.0e-9 - 0.6 * UI, 12e-9])
def test_free_run_window_outside_the_free_run_fails(release):
    with pytest.raises(lane.BenchError):
        lane.free_run_window(3.4e-9, 11.3e-9, release, 11.3e-9 + UI / 2)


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
