# ==========================================================================
# test_sampler.py  sampler bench measurements on known answers
# ==========================================================================

import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import mismatch

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"

specification = importlib.util.spec_from_file_location("sampler_bench", ROOT / "benches" / "sampler.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)
BenchError = bench.BenchError


# --------------------------------------------------------------------------
# Threshold
# --------------------------------------------------------------------------

def test_threshold_between_last_zero_and_first_one():
    points = [(-1.0, 0), (0.5, 1), (0.2, 0), (0.3, 1)]
    assert bench.threshold(points) == pytest.approx(0.25)


def test_threshold_with_swapped_decisions_fails():
    points = [(-1.0, 1), (0.5, 0), (0.2, 1), (0.3, 0)]
    with pytest.raises(BenchError):
        bench.threshold(points)


@pytest.mark.parametrize("points", [[], [(0.1, 1), (0.2, 1)], [(0.1, 0), (0.2, 0)], [(0.1, 0), (0.2, 2)]])
def test_threshold_without_a_turn_fails(points):
    with pytest.raises(BenchError):
        bench.threshold(points)


@pytest.mark.parametrize("true_threshold", [3.3e-3, -47.1e-3, 0.02e-3])
def test_bisection_finds_comparator_threshold(true_threshold):
    found, points = bench.bisect(lambda level: int(level > true_threshold))
    assert len(points) == bench.SEARCH_STEPS
    resolution = 2 * bench.SEARCH_SPAN / 2 ** bench.SEARCH_STEPS
    assert abs(found - true_threshold) <= resolution


@pytest.mark.parametrize("true_threshold", [1.3e-3, -7.9e-3, 0.0])
def test_residual_search_inside_window(true_threshold):
    found, points = bench.residual_search(lambda level: int(level > true_threshold))
    assert len(points) == 2 + bench.RESIDUAL_STEPS
    resolution = 2 * bench.RESIDUAL_WINDOW / 2 ** bench.RESIDUAL_STEPS
    assert abs(found - true_threshold) <= resolution


@pytest.mark.parametrize("true_threshold", [50e-3, -101.3e-3])
def test_residual_search_outside_window(true_threshold):
    found, points = bench.residual_search(lambda level: int(level > true_threshold))
    assert len(points) == 2 + bench.SEARCH_STEPS
    resolution = 2 * bench.SEARCH_SPAN / 2 ** bench.SEARCH_STEPS
    assert abs(found - true_threshold) <= resolution


def test_residual_search_with_swapped_decisions_fails():
    with pytest.raises(BenchError):
        bench.residual_search(lambda level: int(level < 1e-3))


def test_bisection_outside_range_fails():
    with pytest.raises(BenchError):
        bench.bisect(lambda level: int(level > 1.5 * bench.SEARCH_SPAN))
    with pytest.raises(BenchError):
        bench.bisect(lambda level: int(level > -1.5 * bench.SEARCH_SPAN))


# --------------------------------------------------------------------------
# Trim search
# --------------------------------------------------------------------------

STEP = 3e-3


def model_sampler(offset, sign_raises, step=STEP):
    """Threshold of an ideal sampler, and its count of ones with shorted inputs."""
    raising_sign = 1 if sign_raises else 0

    def threshold_at(sign, magnitude):
        move = step * magnitude
        return offset + (move if sign == raising_sign else -move)

    def count_ones(sign, magnitude):
        return bench.TRIM_DECISIONS if threshold_at(sign, magnitude) < 0 else 0

    return threshold_at, count_ones


@pytest.mark.parametrize("sign_raises", [False, True])
@pytest.mark.parametrize("offset", [-40e-3, -3.1e-3, -0.5e-3, 0.7e-3, 5.2e-3, 40e-3])
def test_trim_search_leaves_less_than_one_step(offset, sign_raises):
    threshold_at, count_ones = model_sampler(offset, sign_raises)
    sign, magnitude, history = bench.trim_search(count_ones, sign_raises=sign_raises)
    assert len(history) == 6
    residual = threshold_at(sign, magnitude)
    assert abs(residual) < STEP
    assert np.sign(residual) == np.sign(offset)


def test_trim_search_known_code():
    # 10 mV offset, q low: sign 1 lowers the threshold, and 3 steps leave 1 mV
    _, count_ones = model_sampler(10e-3, sign_raises=False)
    sign, magnitude, _ = bench.trim_search(count_ones, sign_raises=False)
    assert (sign, magnitude) == (1, 3)
    _, count_ones = model_sampler(10e-3, sign_raises=True)
    sign, magnitude, _ = bench.trim_search(count_ones, sign_raises=True)
    assert (sign, magnitude) == (0, 3)


@pytest.mark.parametrize("cell_raises", [False, True])
def test_trim_search_of_wrong_polarity_runs_away(cell_raises):
    threshold_at, count_ones = model_sampler(5e-3, cell_raises)
    sign, magnitude, _ = bench.trim_search(count_ones, sign_raises=not cell_raises)
    assert magnitude == 31
    assert abs(threshold_at(sign, magnitude)) > 20 * STEP


def test_trim_search_bad_count_fails():
    with pytest.raises(BenchError):
        bench.trim_search(lambda sign, magnitude: bench.TRIM_DECISIONS + 1)


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.0, -5.0, 3.0], [3.0, -5.0, 1.0], [-5.0, 4.0], [4.0, -5.0]])
def test_worst_magnitude_in_either_order(values):
    assert bench.worst_magnitude(values) == 5.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_magnitude_of_bad_values_fails(values):
    with pytest.raises(BenchError):
        bench.worst_magnitude(values)


def test_spread_is_sample_deviation():
    assert bench.spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944)
    with pytest.raises(BenchError):
        bench.spread([1.0])


# --------------------------------------------------------------------------
# Logs
# --------------------------------------------------------------------------

NAMES = ["q_1", "qb_1", "q_2", "qb_2"]


def test_decisions_from_log():
    values = bench.read_values((CASES / "sampler_step.log").read_text(), NAMES)
    assert bench.decisions_from(values, 2, 0.7) == [1, 0]


@pytest.mark.parametrize("case", ["sampler_step_garbled.log", "sampler_step_missing.log"])
def test_garbled_log_fails(case):
    with pytest.raises(BenchError):
        bench.read_values((CASES / case).read_text(), NAMES[:2])


def test_value_printed_twice_fails():
    text = (CASES / "sampler_step.log").read_text()
    with pytest.raises(BenchError):
        bench.read_values(text + text, NAMES)


def test_decision_outside_the_rails_fails():
    values = {"q_1": 3.1e15, "qb_1": 0.0}
    with pytest.raises(BenchError):
        bench.decisions_from(values, 1, 0.7)


def test_unresolved_decision_fails():
    values = bench.read_values((CASES / "sampler_step_unresolved.log").read_text(), NAMES[:2])
    with pytest.raises(BenchError):
        bench.decisions_from(values, 1, 0.7)


# --------------------------------------------------------------------------
# Fault
# --------------------------------------------------------------------------

@pytest.mark.parametrize("patch", sorted(FAULTS.glob("sampler_*.patch")))
def test_fault_applies_to_a_copy(patch, tmp_path):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "sampler.sp", tmp_path / "cells" / "sampler.sp")
    subprocess.run(["git", "apply", "--unsafe-paths", "--directory", ".", str(patch)],
                   cwd=tmp_path, check=True, capture_output=True)
    changed = (tmp_path / "cells" / "sampler.sp").read_text()
    assert changed != (ROOT / "cells" / "sampler.sp").read_text()
    assert len(mismatch.transistors(changed, "sampler")) == 129
