# ==========================================================================
# test_jtol.py  jitter tolerance: mask, bathtub, runs and searches
# ==========================================================================

import dataclasses
import json

import numpy as np
import pytest

from model import jtol
from model.loop import LaneModel, LoopParams


def quiet():
    """Nominal loop with no noise and no jitter of its own, and an ideal wide eye."""
    return dataclasses.replace(LoopParams.nominal(), noise_mv=0.0, jitter_ui=0.0, eye_width_ui=1.0)


def box_bathtub(half_ui=0.3):
    """No errors within half_ui of the loop's phase, certain errors outside."""
    phase = np.linspace(-0.5, 1.5, 2001)
    return jtol.Bathtub(phase, np.where(np.abs(phase - 0.5) <= half_ui, 0.0, 0.5), 0.5)


# --------------------------------------------------------------------------
# Mask
# --------------------------------------------------------------------------

def test_mask_corners():
    assert jtol.mask_uipp(2e7) == pytest.approx(0.3)
    assert jtol.mask_uipp(1e7) == pytest.approx(0.3)
    assert jtol.mask_uipp(5e6) == pytest.approx(0.6)
    assert jtol.mask_uipp(1e6) == pytest.approx(3.0)
    assert jtol.mask_uipp(1e5) == pytest.approx(30.0)
    assert jtol.mask_uipp(2e8) == pytest.approx(0.3)


def test_mask_needs_positive_frequency():
    with pytest.raises(jtol.JitterError):
        jtol.mask_uipp(0.0)


# --------------------------------------------------------------------------
# Bathtub
# --------------------------------------------------------------------------

def test_bathtub_rate_about_the_loop_phase():
    bathtub = box_bathtub(0.3)
    assert bathtub.error_rate(0.0) == 0.0
    assert bathtub.error_rate(0.29) == 0.0
    assert bathtub.error_rate(-0.31) == 0.5
    assert bathtub.error_rate(0.31) == 0.5
    # outside the phases searched an error is certain
    assert bathtub.error_rate(5.0) == 1.0


def test_bathtub_round_trip(tmp_path):
    bathtub = box_bathtub()
    bathtub.to_json(tmp_path / "eye.json")
    again = jtol.Bathtub.from_json(tmp_path / "eye.json")
    assert again.sampling_ui == 0.5
    assert np.array_equal(again.rate, bathtub.rate)


def test_bathtub_missing_or_garbled(tmp_path):
    with pytest.raises(jtol.JitterError):
        jtol.Bathtub.from_json(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(jtol.JitterError):
        jtol.Bathtub.from_json(tmp_path / "bad.json")
    (tmp_path / "short.json").write_text(json.dumps({"phase_ui": [0, 1, 2], "rate": [0, 0, 0]}))
    with pytest.raises(jtol.JitterError):
        jtol.Bathtub.from_json(tmp_path / "short.json")
    with pytest.raises(jtol.JitterError):
        jtol.Bathtub([0.0, 0.5, 1.0], [0.0, 2.0, 0.0], 0.5)
    with pytest.raises(jtol.JitterError):
        jtol.Bathtub([0.0, 0.5, 1.0], [0.0, 0.0, 0.0], 1.5)


# --------------------------------------------------------------------------
# Data jitter in the lane model
# --------------------------------------------------------------------------

def test_jitter_moves_the_data_not_the_clock():
    # a sample at p sees the bit of p - j(p): a quarter period in, j = +A/2
    lane = LaneModel(quiet(), 0.0, sj_uipp=0.4, sj_hz=1e8)
    quarter = 16e9 / 1e8 / 4
    assert lane.unjittered(np.array([quarter]))[0] == pytest.approx(quarter - 0.2)
    assert lane.unjittered(np.array([3 * quarter]))[0] == pytest.approx(3 * quarter + 0.2)


def test_no_jitter_leaves_positions():
    lane = LaneModel(quiet(), 0.0)
    positions = np.array([0.3, 10.7])
    assert np.array_equal(lane.unjittered(positions), positions)


def test_negative_jitter_or_noise_fails():
    with pytest.raises(ValueError):
        LaneModel(quiet(), 0.0, sj_uipp=-0.1, sj_hz=1e6)
    with pytest.raises(ValueError):
        LaneModel(quiet(), 0.0, ring_noise_ui=-0.01)


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def test_fast_jitter_is_not_tracked():
    # far above the loop's bandwidth the phase against the data swings the whole amplitude, on
    # top of the loop's own dither and wander
    still = jtol.run(quiet(), box_bathtub(0.45), 0.0, 2e8, 0.0, 4096, settle_bits=1024, ring_noise_ui=0.0)
    found = jtol.run(quiet(), box_bathtub(0.45), 0.0, 2e8, 0.4, 4096, settle_bits=1024, ring_noise_ui=0.0)
    assert still["phase_pp_ui"] < 0.1
    assert 0.36 < found["phase_pp_ui"] < 0.4 + 0.3
    assert found["passed"] and not found["slipped"] and found["errors"] == 0


def test_slow_jitter_is_tracked():
    found = jtol.run(quiet(), box_bathtub(0.45), 0.0, 2e6, 0.4, 16384, settle_bits=1024, ring_noise_ui=0.0)
    assert found["phase_pp_ui"] < 0.2


def test_bathtub_narrower_than_the_swing_fails():
    found = jtol.run(quiet(), box_bathtub(0.1), 0.0, 2e8, 0.4, 4096, settle_bits=1024, ring_noise_ui=0.0)
    assert not found["passed"]
    assert found["estimated_ber"] > 1e-3


def test_large_fast_jitter_slips():
    found = jtol.run(quiet(), box_bathtub(0.45), 0.0, 2e7, 3.0, 8192, settle_bits=1024, ring_noise_ui=0.0)
    assert found["slipped"] and not found["passed"]


def test_start_point_in_the_band():
    table = LoopParams.nominal().f_table
    band, code = jtol.start_point(table, 0.0, band=1)
    assert band == 1 and abs(table[1, code] / 4e9 - 1) < 3e-4
    band, code = jtol.start_point(table, 5000.0, band=1)
    assert band == 1 and table[1, code] > 4e9
    # beyond the band the nearest band serves
    band, _ = jtol.start_point(table, 250000.0, band=1)
    assert band == 3


# --------------------------------------------------------------------------
# Searches
# --------------------------------------------------------------------------

def stub_run(limit_uipp):
    def run(params, bathtub, data_ppm, jitter_hz, jitter_uipp, bits, band=None, seed=1, ring_noise_ui=0.0):
        return {"passed": jitter_uipp <= limit_uipp, "bits": bits}
    return run


@pytest.mark.parametrize("limit", [0.07, 0.45, 2.5, 9.0])
def test_tolerance_search_brackets_the_limit(monkeypatch, limit):
    monkeypatch.setattr(jtol, "run", stub_run(limit))
    found = jtol.tolerance(None, None, 0.0, 2e7)
    assert found["tolerance_uipp"] <= limit
    # four halvings of a factor of two leave the answer within 2^(1/16)
    assert found["tolerance_uipp"] > limit / 2 ** (1 / 16) * 0.999
    assert not found["capped"] and not found["floored"]


def test_tolerance_search_cap_and_floor(monkeypatch):
    monkeypatch.setattr(jtol, "run", stub_run(1000.0))
    found = jtol.tolerance(None, None, 0.0, 1e5)
    assert found["capped"] and found["tolerance_uipp"] == jtol.SEARCH_CAP_UIPP
    monkeypatch.setattr(jtol, "run", stub_run(0.0))
    found = jtol.tolerance(None, None, 0.0, 1e8)
    assert found["floored"] and found["tolerance_uipp"] == 0.0


def test_worst_tolerance_in_both_orders():
    points = [{"tolerance_uipp": 0.5, "freq_hz": 1e8}, {"tolerance_uipp": 0.4, "freq_hz": 2e8}]
    assert jtol.worst_tolerance(points)["freq_hz"] == 2e8
    assert jtol.worst_tolerance(points[::-1])["freq_hz"] == 2e8
    with pytest.raises(jtol.JitterError):
        jtol.worst_tolerance([])


def test_tracked_offset_search(monkeypatch):
    def run(params, bathtub, data_ppm, jitter_hz, jitter_uipp, bits, band=None, seed=1, ring_noise_ui=0.0):
        return {"passed": -12000 <= data_ppm <= 7000, "band": band}
    monkeypatch.setattr(jtol, "run", run)
    assert jtol.tracked_offset(None, None, 1, 1)["tracked_ppm"] == 7000
    assert jtol.tracked_offset(None, None, -1, 1)["tracked_ppm"] == -12000
    with pytest.raises(jtol.JitterError):
        jtol.tracked_offset(None, None, 0, 1)


def test_ring_noise_figure():
    # 0.257 ps and 0.1 ps a UI in power, at 62.5 ps a UI
    assert jtol.RING_NOISE_UI == pytest.approx(np.hypot(0.257, 0.1) / 62.5, rel=1e-6)
