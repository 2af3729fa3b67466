# ==========================================================================
# test_polarity.py  phase slopes of the loop polarity bench
# ==========================================================================

import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import oscillator, polarity
from model.eye import EyeError

SPEC = importlib.util.spec_from_file_location(
    "lane_bench", Path(__file__).resolve().parent.parent / "benches" / "lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

CASES = Path(__file__).resolve().parent / "cases"
UI = lane.UI
STEP = 0.25e-12
VDD = 0.7
DELAY = 8e-12
FIRST_LOCK = 1.2e-9
START = FIRST_LOCK - UI / 2


def clocks(start_ui, slope, bits=64, skew_ps=(0.0, 0.0, 0.0, 0.0), high=0.35):
    """Four data clock pins whose sampling instants (pin edge plus DELAY) sit
    start_ui + slope*n UI after the lock instant of bit n. Each clock is high
    for `high` of its period, so a falling edge taken for a rising one reads
    far off."""
    n = np.arange(-8, bits + 8)
    instants = FIRST_LOCK + (n + start_ui + slope * n) * UI
    time = np.arange(instants[0] - 4 * UI, instants[-1] + 4 * UI, STEP)
    pins = []
    for index in range(4):
        edges = instants[(n % 4) == index] - DELAY + skew_ps[index] * 1e-12
        voltage = np.zeros_like(time)
        for edge in edges:
            rise = np.clip((time - edge) / 4e-12 + 0.5, 0, 1)
            fall = np.clip((time - edge - high * 4 * UI) / 4e-12 + 0.5, 0, 1)
            voltage += VDD * (rise - fall)
        pins.append(voltage)
    return time, pins


def measured(start_ui, slope, **options):
    time, pins = clocks(start_ui, slope, **options)
    return polarity.sampling_phases(time, pins, VDD / 2, DELAY, FIRST_LOCK, UI, START)


# --------------------------------------------------------------------------
# Sampling phase
# --------------------------------------------------------------------------

@pytest.mark.parametrize("start_ui", [-0.3, 0.3])
def test_phase_of_the_first_sample_is_the_start(start_ui):
    phases, owners, bit = measured(start_ui, 0.0)
    assert bit[0] == 0
    assert phases[0] == pytest.approx(start_ui, abs=0.002)
    assert list(owners[:8]) == [0, 1, 2, 3, 0, 1, 2, 3]


def test_phase_adds_the_sampling_delay_to_the_pins():
    # the delay left out, or with its sign swapped, reads 0.128 or 0.256 UI early
    time, pins = clocks(0.3, 0.0)
    phases = polarity.sampling_phases(time, pins, VDD / 2, 0.0, FIRST_LOCK, UI, START)[0]
    assert phases[0] == pytest.approx(0.3 - DELAY / UI, abs=0.002)
    phases = polarity.sampling_phases(time, pins, VDD / 2, -DELAY, FIRST_LOCK, UI, START)[0]
    assert phases[0] == pytest.approx(0.3 - 2 * DELAY / UI, abs=0.002)


@pytest.mark.parametrize("slope", [0.002, -0.003])
def test_known_ramp_gives_its_slope(slope):
    phases, owners, _ = measured(0.3 if slope < 0 else -0.3, slope)
    found, window = polarity.phase_slope(phases, owners, 12, 32)
    assert found == pytest.approx(slope, rel=0.02)
    assert window == (12, 44)


def test_clock_skew_does_not_tilt_the_slope():
    phases, owners, _ = measured(-0.3, 0.002, skew_ps=(0.0, 1.5, -1.5, 3.0))
    assert polarity.phase_slope(phases, owners, 12, 30)[0] == pytest.approx(0.002, rel=0.02)


def test_missing_clock_edge_fails():
    time, pins = clocks(-0.3, 0.0)
    # one whole pulse of ck4 gone, near bit 14
    pins[2] = np.where((time > FIRST_LOCK + 11 * UI) & (time < FIRST_LOCK + 16 * UI), 0.0, pins[2])
    with pytest.raises(polarity.PolarityError):
        polarity.sampling_phases(time, pins, VDD / 2, DELAY, FIRST_LOCK, UI, START)


def test_clock_that_never_rises_fails():
    time, pins = clocks(-0.3, 0.0)
    pins[1] = np.zeros_like(time)
    with pytest.raises(polarity.PolarityError):
        polarity.sampling_phases(time, pins, VDD / 2, DELAY, FIRST_LOCK, UI, START)


def test_three_clocks_fail():
    time, pins = clocks(-0.3, 0.0)
    with pytest.raises(polarity.PolarityError):
        polarity.sampling_phases(time, pins[:3], VDD / 2, DELAY, FIRST_LOCK, UI, START)


def test_clock_with_a_value_that_is_not_a_number_fails():
    time, pins = clocks(-0.3, 0.0)
    pins[0][100] = np.nan
    with pytest.raises(EyeError):
        polarity.sampling_phases(time, pins, VDD / 2, DELAY, FIRST_LOCK, UI, START)


# --------------------------------------------------------------------------
# Waveform files
# --------------------------------------------------------------------------

def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(lane.BenchError):
        lane.read_columns(tmp_path / "loop.txt")


@pytest.mark.parametrize("name", ["loop_garbled.txt", "loop_ragged.txt"])
def test_garbled_waveform_file_fails(name):
    with pytest.raises(lane.BenchError):
        lane.read_columns(CASES / name)


def test_waveform_without_a_data_clock_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" time v(xlane.ck0) v(xlane.ck2) v(xlane.ck6)\n"
                    " 0 0 0 0\n 1e-12 0.7 0 0\n 2e-12 0.7 0.7 0\n")
    table = lane.read_columns(path)
    with pytest.raises(lane.BenchError):
        [lane.column(table, f"v(xlane.{clock})") for clock in lane.DATA_CLOCKS]


# --------------------------------------------------------------------------
# Fit window
# --------------------------------------------------------------------------

def approach(start_ui, slope, count=64):
    """Phase that moves toward lock at slope and then sits on it."""
    bits = np.arange(count)
    phases = start_ui + slope * bits
    return np.where(np.sign(phases) == np.sign(start_ui), phases, 0.0), bits % 4


@pytest.mark.parametrize("start_ui, slope", [(-0.3, 0.01), (0.3, -0.01)])
def test_window_stops_before_lock(start_ui, slope):
    phases, owners = approach(start_ui, slope)
    first, stop = polarity.fit_window(phases, 4, 48)
    # 0.1 UI from lock at bit 20, so whole ring periods from bit 4 end there
    assert (first, stop) == (4, 20)
    assert np.all(np.abs(phases[first:stop]) >= polarity.LOCK_MARGIN_UI)
    assert polarity.phase_slope(phases, owners, 4, 48)[0] == pytest.approx(slope, rel=1e-6)


def test_window_takes_at_most_its_bits():
    phases, owners = approach(-0.45, 0.001, 96)
    assert polarity.fit_window(phases, 16, 48) == (16, 64)
    with pytest.raises(polarity.PolarityError):
        polarity.fit_window(phases, 16, 64)


def test_lock_before_enough_bits_fails():
    phases, _ = approach(-0.3, 0.02)
    with pytest.raises(polarity.PolarityError):
        polarity.fit_window(phases, 4, 48)


def test_start_near_lock_fails():
    phases, _ = approach(0.05, -0.001)
    with pytest.raises(polarity.PolarityError):
        polarity.fit_window(phases, 4, 48)


def test_run_too_short_for_the_window_fails():
    phases, _ = approach(0.3, -0.001, 20)
    with pytest.raises(polarity.PolarityError):
        polarity.fit_window(phases, 12, 32)


def test_phase_that_is_not_a_number_fails():
    phases, owners = approach(0.3, -0.001)
    phases[30] = np.nan
    with pytest.raises(polarity.PolarityError):
        polarity.phase_slope(phases, owners, 12, 32)


# --------------------------------------------------------------------------
# Early and late
# --------------------------------------------------------------------------

def test_difference_in_both_orders():
    early, late = (-0.3, 0.0012), (0.31, -0.0021)
    assert polarity.slope_difference(early, late) == pytest.approx(0.0033)
    assert polarity.slope_difference(late, early) == pytest.approx(0.0033)


def test_difference_of_a_loop_that_pushes_away_is_negative():
    assert polarity.slope_difference((0.3, 0.0015), (-0.3, -0.0015)) == pytest.approx(-0.003)


def test_difference_needs_starts_either_side_of_lock():
    with pytest.raises(polarity.PolarityError):
        polarity.slope_difference((0.2, 0.001), (0.3, -0.001))


# --------------------------------------------------------------------------
# Model
# --------------------------------------------------------------------------

ALTERNATING = [1, 0] * 64


@pytest.mark.parametrize("start_ui, sign", [(-0.3, 1), (0.3, -1)])
def test_model_slope_is_four_votes_of_kp(start_ui, sign):
    # Every bit of 1010 is a transition, so all four slices vote the same
    # way and the ring moves by 4 Kp.
    params = polarity.model_params(500.0, 2.8, 8.0, 180.0, 0.9, 0.13)
    phases, owners = polarity.model_phases(params, ALTERNATING, start_ui, 48)
    assert phases[0] == pytest.approx(start_ui, abs=1e-9)
    assert polarity.phase_slope(phases, owners, 16, 32)[0] == pytest.approx(sign * 4 * 500e-6, rel=0.02)


def test_model_difference_follows_kp():
    differences = []
    for kp_ppm in (400.0, 800.0):
        params = polarity.model_params(kp_ppm, 2.8, 8.0, 180.0, 0.9, 0.13)
        runs = []
        for start_ui in (0.3, -0.3):
            phases, owners = polarity.model_phases(params, ALTERNATING, start_ui, 48)
            runs.append((start_ui, polarity.phase_slope(phases, owners, 16, 32)[0]))
        differences.append(polarity.slope_difference(*runs))
    assert differences[0] == pytest.approx(8 * 400e-6, rel=0.02)
    assert differences[1] == pytest.approx(2 * differences[0], rel=0.02)


# --------------------------------------------------------------------------
# Band and code
# --------------------------------------------------------------------------

def linear_ring():
    """Ring at 1.25 GHz/mA through 4 GHz at 2 mA, bands 1 and 2 at codes 0, 128, 255."""
    points, current = [], []
    for band, low in ((1, 1.8e-3), (2, 1.95e-3)):
        for code in (0, 128, 255):
            value = low + code * 1.6e-6
            points.append((band, code, value))
            current.append(value)
    current = np.array(current)
    frequency = 4e9 + (current - 2e-3) * 1.25e12
    return points, oscillator.Ring(current, frequency, 0.2 + 80 * current)


def test_code_nearest_the_target_in_the_most_central_band():
    points, ring = linear_ring()
    # 2 mA is code 125 of band 1 and code 31 of band 2
    assert polarity.near_target(points, ring)[:2] == (1, 125)
    assert polarity.near_target(points[::-1], ring)[:2] == (1, 125)
    assert polarity.near_target(points, ring)[2] == pytest.approx(2e-3, abs=1e-6)


def test_no_band_at_the_target_fails():
    points, ring = linear_ring()
    with pytest.raises(polarity.PolarityError):
        polarity.near_target(points, ring, target=5e9)


# --------------------------------------------------------------------------
# Fault
# --------------------------------------------------------------------------

def test_pump_fault_swaps_up_and_down_on_a_copy(tmp_path):
    root = Path(__file__).resolve().parent.parent
    patch = root / "tests" / "faults" / "pump_up_down_swapped.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    (tmp_path / "cells").mkdir()
    shutil.copy(root / "cells" / "charge_pump.sp", tmp_path / "cells" / "charge_pump.sp")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    ports = [line.split()[2:10] for line in (tmp_path / "cells" / "charge_pump.sp").read_text().splitlines()
             if line.startswith(".subckt charge_pump ")]
    assert ports == [["dn3", "dn2", "dn1", "dn0", "up3", "up2", "up1", "up0"]]
