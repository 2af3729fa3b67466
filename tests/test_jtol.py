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


def pattern_run(points, failing_seeds=None):
    """Pass or fail of the nearest listed amplitude (in log); failing_seeds fail wherever listed."""
    amplitudes = np.array(sorted(points))

    def run(params, bathtub, data_ppm, jitter_hz, jitter_uipp, bits, band=None, seed=1, ring_noise_ui=0.0):
        nearest = amplitudes[np.argmin(np.abs(np.log(amplitudes / jitter_uipp)))]
        passed = points[nearest]
        if failing_seeds and seed in failing_seeds.get(nearest, ()):
            passed = False
        return {"passed": passed, "bits": bits}
    return run


def test_amplitude_grid_holds_the_mask():
    for steps in (jtol.POINT_OCTAVE_STEPS, jtol.SWEEP_OCTAVE_STEPS):
        grid, start = jtol.amplitude_grid(2e7, steps)
        assert grid[start] == 0.3
        assert np.allclose(grid[1:] / grid[:-1], 2 ** (1 / steps))
        assert grid[0] >= jtol.SEARCH_FLOOR_UIPP and grid[-1] <= jtol.SEARCH_CAP_UIPP
        assert grid[0] < jtol.SEARCH_FLOOR_UIPP * 2 ** (1 / steps)
        assert grid[-1] > jtol.SEARCH_CAP_UIPP / 2 ** (1 / steps)
    grid, start = jtol.amplitude_grid(3e6, 8)
    assert grid[start] == pytest.approx(1.0)
    with pytest.raises(jtol.JitterError):
        jtol.amplitude_grid(2e7, 0)
    with pytest.raises(jtol.JitterError):
        jtol.amplitude_grid(2e7, 2.5)


def test_tolerance_stops_at_the_first_failure(monkeypatch):
    # design review L2 at 3 MHz (mask 1.0 UIpp): a fine sweep passed at 1.09, failed at 1.16 and
    # 1.24, passed at 1.32 and 1.41, failed at 1.50, passed at 1.66; the halving search gave 1.68
    points = {1.0: True, 1.09: True, 1.16: False, 1.24: False, 1.32: True, 1.41: True, 1.50: False,
              1.66: True, 1.68: True, 2.0: False}
    monkeypatch.setattr(jtol, "run", pattern_run(points))
    found = jtol.tolerance(None, None, 0.0, 3e6)
    assert found["tolerance_uipp"] == pytest.approx(2 ** (1 / 8))
    assert found["first_failing_uipp"] == pytest.approx(2 ** (2 / 8))
    assert not found["capped"] and not found["floored"]
    tried = sorted({entry["uipp"] for entry in found["runs"]})
    assert tried == pytest.approx([1.0, 2 ** (1 / 8), 2 ** (2 / 8)])
    assert all(entry["passed"] for entry in found["runs"] if entry["uipp"] <= found["tolerance_uipp"])


def test_tolerance_needs_every_seed(monkeypatch):
    # seed 2 of three fails at 1.41, where seeds 1 and 3 pass up to 2.0
    points = {1.0: True, 1.09: True, 1.19: True, 1.30: True, 1.41: True, 1.54: True, 1.68: True, 1.83: True,
              2.0: False}
    monkeypatch.setattr(jtol, "run", pattern_run(points, {1.41: (2,)}))
    found = jtol.tolerance(None, None, 0.0, 3e6)
    assert found["tolerance_uipp"] == pytest.approx(2 ** (3 / 8))
    assert found["seeds"] == [1, 2, 3]
    last = [entry for entry in found["runs"] if entry["uipp"] == found["first_failing_uipp"]]
    assert [entry["seed"] for entry in last] == [1, 2]
    passed = [entry for entry in found["runs"] if entry["uipp"] <= found["tolerance_uipp"]]
    assert len(passed) == 3 * 4 and all(entry["passed"] for entry in passed)


def test_tolerance_needs_the_last_seed(monkeypatch):
    points = {1.0: True, 1.09: True, 1.19: True, 1.30: True, 2.0: False}
    monkeypatch.setattr(jtol, "run", pattern_run(points, {1.19: (3,)}))
    found = jtol.tolerance(None, None, 0.0, 3e6)
    assert found["tolerance_uipp"] == pytest.approx(2 ** (1 / 8))


def test_tolerance_below_the_mask_walks_down(monkeypatch):
    # passes at 0.2 and below, fails above, with a stray pass at 0.26 that is never reached
    points = {0.1: True, 0.2: True, 0.252: False, 0.26: True, 0.3: False, 0.5: False}
    monkeypatch.setattr(jtol, "run", pattern_run(points))
    found = jtol.tolerance(None, None, 0.0, 2e7, octave_steps=4)
    assert found["tolerance_uipp"] == pytest.approx(0.3 * 2 ** (-2 / 4))
    assert found["first_failing_uipp"] == pytest.approx(0.3 * 2 ** (-1 / 4))
    assert found["ratio"] == pytest.approx(2 ** (-2 / 4))


@pytest.mark.parametrize("limit", [0.07, 0.45, 2.5, 9.0])
def test_tolerance_search_brackets_the_limit(monkeypatch, limit):
    monkeypatch.setattr(jtol, "run", stub_run(limit))
    found = jtol.tolerance(None, None, 0.0, 2e7)
    assert found["tolerance_uipp"] <= limit < found["tolerance_uipp"] * 2 ** (1 / jtol.SWEEP_OCTAVE_STEPS)
    assert found["first_failing_uipp"] > limit
    assert not found["capped"] and not found["floored"]


def test_tolerance_search_cap_and_floor(monkeypatch):
    monkeypatch.setattr(jtol, "run", stub_run(1000.0))
    found = jtol.tolerance(None, None, 0.0, 1e5)
    assert found["capped"] and found["first_failing_uipp"] is None
    assert jtol.SEARCH_CAP_UIPP / 2 ** (1 / 8) < found["tolerance_uipp"] <= jtol.SEARCH_CAP_UIPP
    monkeypatch.setattr(jtol, "run", stub_run(0.0))
    found = jtol.tolerance(None, None, 0.0, 1e8)
    assert found["floored"] and found["tolerance_uipp"] == 0.0


def test_tolerance_bad_seeds_or_runs(monkeypatch):
    monkeypatch.setattr(jtol, "run", stub_run(0.45))
    with pytest.raises(jtol.JitterError):
        jtol.tolerance(None, None, 0.0, 2e7, seeds=(1, 2))
    with pytest.raises(jtol.JitterError):
        jtol.tolerance(None, None, 0.0, 2e7, seeds=(1, 1, 2))
    for garbled in ({"bits": 98304}, {"passed": "yes"}, None):
        monkeypatch.setattr(jtol, "run", lambda *arguments, answer=garbled, **keywords: answer)
        with pytest.raises(jtol.JitterError):
            jtol.tolerance(None, None, 0.0, 2e7)


def test_row_point_on_its_grid(monkeypatch, tmp_path):
    from benches.sim import bench

    # 5000 ppm tolerates least; the row gives the largest passing grid amplitude, not the limit
    step = 2 ** (1 / jtol.POINT_OCTAVE_STEPS)

    def run(params, bathtub, data_ppm, jitter_hz, jitter_uipp, bits, band=None, seed=1, ring_noise_ui=0.0):
        return {"passed": jitter_uipp <= 0.3 * step ** (1.5 if data_ppm == 5000.0 else 3.5), "bits": bits}
    monkeypatch.setattr(jtol, "run", run)
    found = bench.jitter_point(LoopParams.nominal(), box_bathtub(), tmp_path / "point.json")
    assert found["jtol_20mhz_uipp"] == pytest.approx(0.3 * step)
    assert found["jtol_20mhz_failing_uipp"] == pytest.approx(0.3 * step ** 2)
    assert found["jtol_20mhz_offset_ppm"] == 5000.0
    points = json.loads((tmp_path / "point.json").read_text())
    assert [point["offset_ppm"] for point in points] == jtol.OFFSETS_PPM
    assert [point["tolerance_uipp"] for point in points] == pytest.approx([0.3 * step ** 3, 0.3 * step,
                                                                           0.3 * step ** 3])


def test_sweep_summary_worst_first():
    from benches import jtol as sweep

    under = {"offset_ppm": 0.0, "freq_hz": 1e6, "tolerance_uipp": 2.5, "mask_uipp": 3.0, "capped": False}
    over = {"offset_ppm": 0.0, "freq_hz": 2e8, "tolerance_uipp": 0.4, "mask_uipp": 0.3, "capped": False}
    for points in ([under, over], [over, under]):
        lines = sweep.summary({"corners": {"tt": {"points": points, "tracked_ppm": [-9000, 9000]}}})
        assert "98304" in lines[0] and "16384" in lines[0]
        assert "1 MHz" in lines[2] and "200 MHz" in lines[3]
        assert lines[2].split()[0] == "0.833"


def test_ranking_by_ratio_to_the_mask():
    # design review L5: 2.5 UIpp at 1 MHz lies under its 3 UIpp mask, 0.4 UIpp at 200 MHz above its 0.3
    under = {"tolerance_uipp": 2.5, "mask_uipp": 3.0, "freq_hz": 1e6}
    over = {"tolerance_uipp": 0.4, "mask_uipp": 0.3, "freq_hz": 2e8}
    middle = {"tolerance_uipp": 0.3, "mask_uipp": 0.3, "freq_hz": 2e7}
    for points in ([under, middle, over], [over, middle, under], [middle, over, under]):
        order = jtol.ranked(points)
        assert [point["freq_hz"] for point in order] == [1e6, 2e7, 2e8]
        assert order[0]["ratio"] == pytest.approx(2.5 / 3.0)
        assert jtol.worst_tolerance(points)["freq_hz"] == 1e6


def test_ranking_missing_or_garbled():
    with pytest.raises(jtol.JitterError):
        jtol.worst_tolerance([])
    for garbled in ({"tolerance_uipp": 0.4}, {"tolerance_uipp": 0.4, "mask_uipp": 0.0},
                    {"tolerance_uipp": float("nan"), "mask_uipp": 0.3}, {"tolerance_uipp": "x", "mask_uipp": 0.3},
                    {"tolerance_uipp": -0.1, "mask_uipp": 0.3}, None):
        with pytest.raises(jtol.JitterError):
            jtol.ranked([{"tolerance_uipp": 0.4, "mask_uipp": 0.3}, garbled])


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
