# ==========================================================================
# test_sampler.py  sampler bench measurements on known answers
# ==========================================================================

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.sim import mismatch

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"

specification = importlib.util.spec_from_file_location("sampler_bench", ROOT / "benches" / "sampler.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)
BenchError = bench.BenchError


def comparator(true_threshold):
    return lambda level: int(level > true_threshold)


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


# --------------------------------------------------------------------------
# Level searches
# --------------------------------------------------------------------------

def test_bisection_levels_of_a_known_sequence():
    # threshold 0.3 between 0 and 1: 0.5 gives 1, 0.25 gives 0, 0.375 gives 1
    points = bench.drive(bench.bisection(0.0, 1.0, resolution=0.125), comparator(0.3))
    assert points == [(0.5, 1), (0.25, 0), (0.375, 1)]


@pytest.mark.parametrize("true_threshold", [3.3e-3, -17.1e-3, 0.02e-3, 30.6e-3])
def test_offset_search_inside_window(true_threshold):
    found, points = bench.drive(bench.windowed_search(bench.OFFSET_WINDOW, bench.OFFSET_RESOLUTION),
                                comparator(true_threshold))
    assert len(points) == 6
    assert abs(found - true_threshold) <= bench.OFFSET_RESOLUTION / 2


@pytest.mark.parametrize("true_threshold", [1.3e-3, -7.2e-3, 0.0])
def test_residual_search_inside_window(true_threshold):
    found, points = bench.drive(bench.windowed_search(bench.RESIDUAL_WINDOW, bench.RESIDUAL_RESOLUTION),
                                comparator(true_threshold))
    assert len(points) == 5
    assert abs(found - true_threshold) <= bench.RESIDUAL_RESOLUTION / 2


@pytest.mark.parametrize("true_threshold", [50e-3, -101.3e-3, 8.05e-3, -7.99e-3, 250e-3])
def test_residual_search_outside_window(true_threshold):
    found, points = bench.drive(bench.windowed_search(bench.RESIDUAL_WINDOW), comparator(true_threshold))
    assert abs(found - true_threshold) <= bench.RESOLUTION / 2
    assert len(points) <= bench.MAX_CYCLES


def test_search_with_swapped_decisions_fails():
    with pytest.raises(BenchError):
        bench.drive(bench.windowed_search(bench.RESIDUAL_WINDOW), lambda level: int(level < 1e-3))


@pytest.mark.parametrize("true_threshold", [1.5 * bench.SEARCH_SPAN, -1.5 * bench.SEARCH_SPAN])
def test_search_outside_span_fails(true_threshold):
    with pytest.raises(BenchError):
        bench.drive(bench.windowed_search(bench.OFFSET_WINDOW), comparator(true_threshold))


# --------------------------------------------------------------------------
# Trim search
# --------------------------------------------------------------------------

STEP = 3e-3


def model_sampler(offset, sign_raises, step=STEP):
    """Threshold of an ideal sampler, and its decision at an input and code."""
    raising_sign = 1 if sign_raises else 0

    def threshold_at(sign, magnitude):
        move = step * magnitude
        return offset + (move if sign == raising_sign else -move)

    def decide(request):
        level, sign, magnitude = request
        return int(level > threshold_at(sign, magnitude))

    return threshold_at, decide


def shorted(decide):
    return lambda code: decide((0.0, *code))


@pytest.mark.parametrize("sign_raises", [False, True])
@pytest.mark.parametrize("offset", [-40e-3, -3.1e-3, -0.5e-3, 0.7e-3, 5.2e-3, 40e-3])
def test_trim_search_leaves_less_than_one_step(offset, sign_raises):
    threshold_at, decide = model_sampler(offset, sign_raises)
    sign, magnitude, history = bench.drive(bench.trim_search(sign_raises=sign_raises), shorted(decide))
    assert len(history) == 6
    residual = threshold_at(sign, magnitude)
    assert abs(residual) < STEP
    assert np.sign(residual) == np.sign(offset)


def test_trim_search_known_code():
    # 10 mV offset, q low: sign 1 lowers the threshold, and 3 steps leave 1 mV
    _, decide = model_sampler(10e-3, sign_raises=False)
    sign, magnitude, _ = bench.drive(bench.trim_search(sign_raises=False), shorted(decide))
    assert (sign, magnitude) == (1, 3)
    _, decide = model_sampler(10e-3, sign_raises=True)
    sign, magnitude, _ = bench.drive(bench.trim_search(sign_raises=True), shorted(decide))
    assert (sign, magnitude) == (0, 3)


def test_trim_search_counts_every_decision():
    requests = []
    _, decide = model_sampler(-10e-3, sign_raises=False)
    bench.drive(bench.trim_search(), lambda code: requests.append(code) or shorted(decide)(code))
    assert len(requests) == 6 * bench.TRIM_DECISIONS
    assert requests[:bench.TRIM_DECISIONS] == [(0, 0)] * bench.TRIM_DECISIONS


@pytest.mark.parametrize("cell_raises", [False, True])
def test_trim_search_of_wrong_polarity_runs_away(cell_raises):
    threshold_at, decide = model_sampler(5e-3, cell_raises)
    sign, magnitude, _ = bench.drive(bench.trim_search(sign_raises=not cell_raises), shorted(decide))
    assert magnitude == 31
    assert abs(threshold_at(sign, magnitude)) > 20 * STEP


def test_trim_search_bad_decision_fails():
    with pytest.raises(BenchError):
        bench.drive(bench.trim_search(), lambda code: 2)


# --------------------------------------------------------------------------
# Calibration in lockstep
# --------------------------------------------------------------------------

def test_calibration_of_a_known_sampler():
    threshold_at, decide = model_sampler(-10.1e-3, sign_raises=bench.SIGN_RAISES)
    result = bench.drive(bench.calibration(), decide)
    assert result["offset_mv"] == pytest.approx(-10.1, abs=bench.OFFSET_RESOLUTION * 1e3 / 2)
    assert (result["trim5"], result["magnitude"]) == (0, 3)
    assert result["residual_mv"] == pytest.approx(threshold_at(0, 3) * 1e3, abs=bench.RESIDUAL_RESOLUTION * 1e3 / 2)


@pytest.mark.parametrize("offsets", [[12e-3, -2e-3, 0.4e-3], [0.4e-3, -2e-3, 12e-3]])
def test_lockstep_keeps_each_sampler_its_own(offsets):
    samplers = [model_sampler(offset, bench.SIGN_RAISES)[1] for offset in offsets]
    cycles = []

    def cycle(requests):
        cycles.append(requests)
        return [None if request is None else sampler(request)
                for sampler, request in zip(samplers, requests)]

    results = bench.lockstep([bench.calibration() for _ in offsets], cycle)
    for offset, result in zip(offsets, results):
        assert result["offset_mv"] == pytest.approx(offset * 1e3, abs=bench.OFFSET_RESOLUTION * 1e3 / 2)
    assert 6 + 6 * bench.TRIM_DECISIONS + 5 < len(cycles) <= bench.MAX_CYCLES


def test_settling_repeats_each_new_code_and_drops_its_decision():
    def search():
        first = yield 0.0, 0, 0
        second = yield 0.0, 1, 16
        third = yield 0.0, 1, 16
        return first, second, third

    seen = []
    decisions = iter([0, 1, 0, 1])
    result = bench.drive(bench.settled(search()), lambda request: seen.append(request) or next(decisions))
    assert seen == [(0.0, 0, 0), (0.0, 1, 16), (0.0, 1, 16), (0.0, 1, 16)]
    assert result == (0, 0, 1)


@pytest.mark.parametrize("offset", [4.4e-3, -7.1e-3])
def test_calibration_ignores_the_first_decision_at_a_new_code(offset):
    threshold_at, decide = model_sampler(offset, sign_raises=bench.SIGN_RAISES)
    last = {"code": (0, 0)}

    def slow(request):
        # a trim that has not settled decides as at the code before
        code = tuple(request[1:])
        answer = decide((request[0], *last["code"]))
        last["code"] = code
        return answer

    result = bench.drive(bench.calibration(), slow)
    assert abs(result["residual_mv"]) < STEP * 1e3
    assert result["magnitude"] == round(abs(offset) / STEP - 0.5)


def test_lockstep_runs_until_the_longest_search_ends():
    def short():
        yield 1
        return "short"

    def long():
        for _ in range(3):
            yield 2
        return "long"

    seen = []
    results = bench.lockstep([short(), long()], lambda requests: seen.append(requests) or [0, 0])
    assert results == ["short", "long"]
    assert seen == [[1, 2], [None, 2], [None, 2]]


def test_lockstep_with_missing_decisions_fails():
    with pytest.raises(BenchError):
        bench.lockstep([bench.calibration(), bench.calibration()], lambda requests: [0])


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

NAMES = ["time[last]", "q_1[last]", "qb_1[last]", "q_2[last]", "qb_2[last]"]


def test_decisions_from_log():
    values = bench.read_values((CASES / "sampler_stop.log").read_text(), NAMES)
    assert values["time[last]"] == pytest.approx(946e-12)
    assert bench.decision(values["q_1[last]"], values["qb_1[last]"], 0.7, "one") == 1
    assert bench.decision(values["qb_2[last]"], values["q_2[last]"], 0.7, "two") == 0


@pytest.mark.parametrize("case", ["sampler_stop_garbled.log", "sampler_stop_missing.log"])
def test_garbled_log_fails(case):
    with pytest.raises(BenchError):
        bench.read_values((CASES / case).read_text(), NAMES)


def test_value_printed_twice_fails():
    text = (CASES / "sampler_stop.log").read_text()
    with pytest.raises(BenchError):
        bench.read_values(text + text, NAMES)


def test_decision_outside_the_rails_fails():
    with pytest.raises(BenchError):
        bench.decision(3.1e15, 0.0, 0.7, "one")


def test_unresolved_decision_fails():
    values = bench.read_values((CASES / "sampler_stop_unresolved.log").read_text(), NAMES[1:3])
    with pytest.raises(BenchError):
        bench.decision(values["q_1[last]"], values["qb_1[last]"], 0.7, "one")


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def test_bank_gives_every_sampler_its_own_sources():
    deck = bench.bank_deck("header.spice", 0.5, 3)
    for index in (1, 2, 3):
        instance = re.findall(rf"^xs{index} (.*) sampler$", deck, re.M)
        assert len(instance) == 1
        nodes = instance[0].split()
        assert nodes[:5] == [f"inp{index}", f"inn{index}", f"clk{index}", f"q_{index}", f"qb_{index}"]
        assert nodes[5:11] == [f"trim{bit}_{index}" for bit in range(5, -1, -1)]
        for name in (f"vdiff_p{index}", f"vdiff_n{index}", f"vtrim5_{index}", f"vtrim0_{index}"):
            assert len(re.findall(rf"^{name} ", deck, re.M)) == 1


def test_bank_alters_each_seed_on_its_own_instance():
    devices = [("nin_p", 8), ("nin_n", 8)]
    first = mismatch.alter_lines(bench.instance(1), devices, 1)
    second = mismatch.alter_lines(bench.instance(2), devices, 2)
    assert all(".xs1." in line for line in first) and all(".xs2." in line for line in second)
    assert [line.split("=")[1] for line in first] != [line.split("=")[1] for line in second]


def test_banks_hold_every_seed_once_in_order():
    seeds = list(range(1, 11))
    assert bench.banks(seeds, 4) == [[1, 2, 3, 4], [5, 6, 7, 8], [9, 10]]
    assert bench.banks(seeds[:8], 4) == [[1, 2, 3, 4], [5, 6, 7, 8]]
    assert bench.banks([3, 1, 2], 16) == [[3, 1, 2]]


# --------------------------------------------------------------------------
# Workers
# --------------------------------------------------------------------------

def test_one_run_at_a_time_under_signoff():
    assert bench.default_workers({"SIGNOFF_DIR": "/tmp/run", "SAMPLER_WORKERS": "6"}) == 1


def test_workers_by_hand():
    assert bench.default_workers({}) == bench.WORKERS
    assert bench.default_workers({"SIGNOFF_DIR": "", "SAMPLER_WORKERS": "3"}) == 3


def test_garbled_worker_count_fails():
    with pytest.raises(ValueError):
        bench.default_workers({"SAMPLER_WORKERS": "two"})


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
