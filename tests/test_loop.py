# ==========================================================================
# test_loop.py  phase-domain loop on nominal parameters
# ==========================================================================

import dataclasses

import numpy as np
import pytest

from model.loop import LaneModel, LoopError, LoopParams, VoteCounter, Word

CASES = "tests/cases"
ZERO_TRIMS = [0] * 8


def quiet(**changes):
    """Nominal parameters with noise and jitter off, so answers are exact."""
    return dataclasses.replace(LoopParams.nominal(), noise_mv=0.0, jitter_ui=0.0, **changes)


def train(params, data_ppm, words, seed=1, code=128):
    """Proportional path and the plan's vote counter; errors over the last 500 words."""
    lane = LaneModel(params, data_ppm, seed=seed)
    counter = VoteCounter(code)
    errors = 0
    phases = []
    for index in range(words):
        word = lane.word(1, counter.code, True, False, ZERO_TRIMS)
        counter.update(word)
        if index >= words - 500:
            errors += int(np.count_nonzero(np.array(word.data) != lane.sent))
            phases.append(lane.phase_ui)
    return counter.code, errors, np.array(phases)


# --------------------------------------------------------------------------
# Lock
# --------------------------------------------------------------------------

@pytest.mark.parametrize("data_ppm, expected_code", [(0, 128), (5000, 138), (-5000, 118)])
def test_locks_with_nominal_parameters(data_ppm, expected_code):
    # 500 ppm a code: 5000 ppm is ten codes from 4 GHz at band 1 code 128
    code, errors, phases = train(LoopParams.nominal(), data_ppm, 3000)
    assert abs(code - expected_code) <= 2
    assert errors == 0
    assert abs(np.mean(phases)) < 0.1


def test_reversed_pump_does_not_lock():
    # With Kp reversed the detector's stable point puts the data samplers on
    # the crossings.
    params = dataclasses.replace(LoopParams.nominal(), kp_ppm=-700.0)
    lane = LaneModel(params, 0, seed=2)
    errors = 0
    for index in range(1500):
        word = lane.word(1, 128, True, False, ZERO_TRIMS)
        if index >= 1000:
            errors += int(np.count_nonzero(np.array(word.data) != lane.sent))
    assert errors > 0.1 * 500 * 16


# --------------------------------------------------------------------------
# Vote counter
# --------------------------------------------------------------------------

VOTE_WORDS = {
    # alternating bits after a 0, edges taking the new bit: late on all 16
    "up": ([1, 0] * 8, [1, 0] * 8),
    # the same bits, edges keeping the old one: early on all 16
    "down": ([1, 0] * 8, [0] + [1, 0] * 7 + [1]),
    # no transition after a 0: no vote
    "zero": ([0] * 16, [0] * 16),
}


def counted(votes, code=100):
    """Codes of a counter of one word a vote after each of the votes."""
    counter = VoteCounter(code, words_per_vote=1)
    codes = []
    for vote in votes:
        data, edges = VOTE_WORDS[vote]
        codes.append(counter.update(Word(data, edges, 0.0)))
    return codes


@pytest.mark.parametrize("vote, step", [("up", 1), ("down", -1)])
def test_three_like_votes_step_once(vote, step):
    assert counted([vote] * 6) == [100, 100, 100 + step, 100 + step, 100 + step, 100 + 2 * step]


def test_zero_vote_restarts_the_run():
    assert counted(["up", "up", "zero", "up"]) == [100] * 4
    assert counted(["up", "up", "zero", "up", "up", "up"]) == [100] * 5 + [101]
    assert counted(["down", "down", "zero", "down", "down"]) == [100] * 5


def test_opposite_vote_restarts_the_run():
    assert counted(["up", "up", "down", "up", "up"]) == [100] * 5


# --------------------------------------------------------------------------
# Drift and timing
# --------------------------------------------------------------------------

@pytest.mark.parametrize("data_ppm", [700.0, -350.0])
def test_drift_over_64_bits(data_ppm):
    # Ring at exactly 4 GHz and no proportional path: 64 * df/f UI
    lane = LaneModel(quiet(), data_ppm, phase_ui=0.0, pattern="ones")
    lane.word(1, 128, False, False, ZERO_TRIMS)
    start = lane.x
    for _ in range(4):
        lane.word(1, 128, False, False, ZERO_TRIMS)
    assert lane.x - start - 64 == pytest.approx(64 * data_ppm * 1e-6, rel=1e-6)


def test_word_duration_is_four_ring_periods():
    lane = LaneModel(quiet(), 0)
    word = lane.word(2, 40, False, False, ZERO_TRIMS)
    assert word.duration_s == pytest.approx(4 / lane.params.f_table[2, 40], rel=1e-12)
    assert lane.frequency_hz == pytest.approx(lane.params.f_table[2, 40])
    assert len(word.data) == 16 and len(word.edges) == 16


@pytest.mark.parametrize("phase, edges_follow", [(0.2, "data"), (-0.2, "previous")])
def test_edge_sample_half_a_ui_before_data(phase, edges_follow):
    # Late clock: an edge sample after a transition takes the new bit
    params = quiet(eye_width_ui=1.0)
    lane = LaneModel(params, 0, phase_ui=phase)
    previous = None
    for _ in range(8):
        word = lane.word(1, 128, False, False, ZERO_TRIMS)
        data = np.array(word.data)
        edges = np.array(word.edges)
        assert np.array_equal(data, lane.sent)
        if previous is not None:
            before = np.concatenate([[previous], data[:-1]])
            expected = data if edges_follow == "data" else before
            assert np.array_equal(edges, expected)
        previous = data[-1]


# --------------------------------------------------------------------------
# Calibration
# --------------------------------------------------------------------------

def test_cal_decisions_follow_offset_and_sampler_order():
    # Only d2 and e0 sit above zero: d2 decides data[2], data[6], ...; e0
    # decides edges[1], edges[5], ...
    offsets = [-5, -5, 5, -5, 5, -5, -5, -5]
    lane = LaneModel(quiet(offsets_mv=offsets), 0)
    word = lane.word(1, 128, False, True, ZERO_TRIMS)
    slot = np.arange(16)
    assert word.data == (slot % 4 == 2).astype(int).tolist()
    assert word.edges == (slot % 4 == 1).astype(int).tolist()


def test_trim_shift_sign_and_size():
    # 3 mV a code: code +2 takes a -5 mV offset to +1 mV, code +1 leaves -2 mV
    lane = LaneModel(quiet(offsets_mv=[-5.0] * 8), 0)
    assert set(lane.word(1, 128, False, True, [2] * 8).data) == {1}
    assert set(lane.word(1, 128, False, True, [1] * 8).data) == {0}
    assert set(lane.word(1, 128, False, True, [-2] * 8).data) == {0}


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

def test_json_round_trip(tmp_path):
    params = LoopParams.nominal()
    path = tmp_path / "loop.json"
    params.to_json(path)
    again = LoopParams.from_json(path)
    assert np.array_equal(again.f_table, params.f_table)
    assert again.trim_table()[31 + 5] == pytest.approx(15.0)
    assert again.kp_ppm == 700.0 and again.latency_ui == 8.0 and again.rpcr_ui == 3.0


def test_nominal_bands_and_step():
    table = LoopParams.nominal().f_table
    assert table[1, 128] == pytest.approx(4e9)
    assert table[1, 129] / table[1, 128] - 1 == pytest.approx(500e-6, rel=1e-3)
    spacing = table[2, 128] - table[1, 128]
    assert 255 * (table[1, 1] - table[1, 0]) == pytest.approx(1.25 * spacing)


@pytest.mark.parametrize("name", ["model_loop_missing.json", "model_loop_garbled.json"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(LoopError):
        LoopParams.from_json(f"{CASES}/{name}")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(LoopError):
        LoopParams.from_json(tmp_path / "none.json")


def test_bad_table_shape_fails():
    with pytest.raises(LoopError):
        dataclasses.replace(LoopParams.nominal(), f_table=np.ones((256, 4)))


# --------------------------------------------------------------------------
# Bench figures on the loop
# --------------------------------------------------------------------------

def test_drift_figure_at_the_worst_step():
    # Largest step of the nominal table is 2 MHz at band 0 code 0, 600 ppm:
    # 64 bits drift about 64 x 600 ppm, less what the pump's last votes hold
    from benches.sim import bench
    found = bench.drift(LoopParams.nominal())
    assert found["drift_step_ppm"] == pytest.approx(599.5, abs=0.5)
    assert (found["drift_band"], found["drift_code"]) == (0, 0)
    assert 0.5 * 64 * 600e-6 < found["drift_ui"] < 1.2 * 64 * 600e-6
    assert found["drift_errors"] == 0


def test_figures_list_only_what_was_made():
    from benches.sim import bench
    result = {"margin_ui": 0.3, "dac_monotonic": 1, "params": None}
    assert bench.figures(result) == [("dac_monotonic", 1.0), ("margin_ui", 0.3)]


def fake_trainer(outcomes):
    """A stand-in for the logic's training: (passed, train_us, cause) at each offset."""
    def train(params_json, data_ppm, folder):
        passed, train_us, cause = outcomes[data_ppm]
        return {"train_us": train_us, "band": 2, "code": 36, "trims": {}, "passed": passed,
                "cause": cause, "state": "LOCKED" if passed else "FAIL", "trace": []}
    return train


def test_training_takes_the_slower_of_the_two_offsets(tmp_path):
    from benches.sim import bench
    outcomes = {5000.0: (True, 23.1, 0), -5000.0: (True, 24.0, 0), 0.0: (True, 22.5, 0)}
    found = bench.training(LoopParams.nominal(), tmp_path, False, fake_trainer(outcomes))
    assert found["train_us"] == 24.0
    outcomes[5000.0], outcomes[-5000.0] = outcomes[-5000.0], outcomes[5000.0]
    assert bench.training(LoopParams.nominal(), tmp_path, False, fake_trainer(outcomes))["train_us"] == 24.0


@pytest.mark.parametrize("ppm", [5000.0, -5000.0, 0.0])
def test_failed_training_fails_the_bench(tmp_path, ppm):
    # the vote fault ended in FAIL after 33.07 us, inside the 50 us row
    from benches.sim import bench
    outcomes = {5000.0: (True, 23.1, 0), -5000.0: (True, 24.0, 0), 0.0: (True, 22.5, 0)}
    outcomes[ppm] = (False, 33.07, 7)
    with pytest.raises(bench.ModelBenchError, match="cause 7"):
        bench.training(LoopParams.nominal(), tmp_path, False, fake_trainer(outcomes))


def test_failed_training_fails_the_lane_part(tmp_path):
    from benches.sim import bench
    outcomes = {0.0: (False, 1.75, 3)}
    with pytest.raises(bench.ModelBenchError, match="cause 3"):
        bench.training(LoopParams.nominal(), tmp_path, True, fake_trainer(outcomes))


# --------------------------------------------------------------------------
# Lock point of the stairs' own points
# --------------------------------------------------------------------------

def test_stairs_lock_point_takes_the_most_central_code_near_4_ghz():
    from benches.sim import bench

    codes = [0, 51, 102, 153, 204, 255]
    # band b runs 3.4 + 0.3 b GHz at code 0 and rises 0.6 GHz over the codes
    steps = [(band, code) for band in range(4) for code in codes]
    frequency = [3.4e9 + 0.3e9 * band + 0.6e9 * code / 255 for band, code in steps]
    band, code = bench.stairs_lock_point(steps, frequency)
    # 4 GHz lies at code 255 in band 0, 127.5 in band 1 and 0 in band 2
    assert band == 1 and code in (127, 128)
    # the same points in another order give the same answer
    order = list(reversed(range(len(steps))))
    assert bench.stairs_lock_point([steps[k] for k in order], [frequency[k] for k in order]) == (band, code)


def test_stairs_lock_point_without_a_band_fails():
    import pytest

    from benches.sim import bench

    steps = [(band, code) for band in range(3) for code in (0, 255)]
    with pytest.raises(bench.ModelBenchError):
        bench.stairs_lock_point(steps, [4e9] * len(steps))


# --------------------------------------------------------------------------
# Frequency step
# --------------------------------------------------------------------------

@pytest.mark.parametrize("step_ppm", [500.0, -500.0, 37.0])
def test_step_moves_the_open_loop_slope_by_its_size(step_ppm):
    # Open loop, the slot's advance in data UI is the data rate over 4 f_ring
    lane = LaneModel(quiet(), 300.0, phase_ui=0.0, step_ppm=step_ppm, step_bit=100.3)
    positions = []
    for _ in range(16):
        lane.word(1, 128, False, False, ZERO_TRIMS)
        positions.append(lane.positions.copy())
    positions = np.concatenate(positions)
    advance = np.diff(positions)
    starts = positions[:-1]
    before = advance[starts < 100.3]
    after = advance[starts >= 100.3]
    assert before.size > 50 and after.size > 50
    assert np.ptp(before) < 1e-12 and np.ptp(after) < 1e-12
    assert (before[0] / after[0] - 1) * 1e6 == pytest.approx(step_ppm, abs=1e-6)


def test_step_without_its_bit_fails():
    with pytest.raises(LoopError):
        LaneModel(quiet(), 0.0, step_ppm=500.0)


def test_extreme_kp_spans_the_crossings_and_mismatch():
    from benches.sim import bench
    low, high = bench.extreme_kp(700.0)
    assert low == pytest.approx(700 * bench.KP_CROSSING_LOW * (1 - 3 * bench.KP_MISMATCH_SIGMA))
    assert high == pytest.approx(700 * bench.KP_CROSSING_HIGH * (1 + 3 * bench.KP_MISMATCH_SIGMA))
    assert low < 700 < high


def test_drift_extreme_is_the_worst_of_its_runs():
    # A supply step on top of the worst code step (500 ppm in the nominal
    # parameters) drifts further than the code step alone, and the worst run
    # is reported
    from benches.sim import bench
    params = LoopParams.nominal()
    plain = bench.drift(params)
    found = bench.drift_extreme(params, 1325.0)
    assert found["drift_extreme_ui"] > plain["drift_ui"]
    assert abs(found["drift_extreme_step_ppm"]) == 1325.0
    assert found["drift_extreme_kp_ppm"] in bench.extreme_kp(params.kp_ppm)
    open_loop = 64 * (500 + 1325.0) * 1e-6
    assert 0.5 * open_loop < found["drift_extreme_ui"] < 1.2 * open_loop
    # a step half as large drifts less
    smaller = bench.drift_extreme(params, 662.5)
    assert smaller["drift_extreme_ui"] < found["drift_extreme_ui"]


# --------------------------------------------------------------------------
# Reference-less pull-in and training
# --------------------------------------------------------------------------

def off_centre():
    """Nominal table 200 ppm fast, so the lock point sits off 4 GHz."""
    params = LoopParams.nominal()
    return dataclasses.replace(params, f_table=params.f_table * 1.0002)


def pull_in_trainer(below_ppm, above_ppm, calls=None, start=0):
    """Trainings that lock at the first start for data from -below to +above ppm of the hint's ring."""
    def train(params_json, data_ppm, folder, refless=False, clk_ref_mhz=1000.0, hint=None,
              first_start_only=False):
        ring = LoopParams.from_json(params_json).f_table[hint]
        offset = round(((1 + data_ppm * 1e-6) * 4e9 / ring - 1) * 1e6, 3)
        locked = -below_ppm <= offset <= above_ppm
        if calls is not None:
            calls.append({"data_ppm": data_ppm, "offset": offset, "refless": refless, "clk_ref_mhz": clk_ref_mhz,
                          "hint": hint, "first_start_only": first_start_only})
        return {"train_us": 4.0 if locked else 6.5, "band": hint[0], "code": hint[1], "trims": {},
                "passed": locked, "cause": 0 if locked else 9, "state": "LOCKED" if locked else "TRACK",
                "trace": [], "start": start if locked else None, "starts": 1}
    return train


@pytest.mark.parametrize("below, above, expected", [
    (12345, 12345, 12000), (9000, 15000, 9000), (15000, 9000, 9000), (4321, 4321, 4000),
    (30000, 30000, 30000), (50000, 50000, 30000), (-1, -1, 0), (999, 999, 0)])
def test_pull_in_search_finds_the_grid_point_below_the_limit(tmp_path, below, above, expected):
    from benches.sim import bench
    calls = []
    found = bench.pull_in(off_centre(), tmp_path, pull_in_trainer(below, above, calls))
    assert found["pull_in_ppm"] == expected
    assert len(found["trials"]) <= 8
    assert len(calls) == 2 * len(found["trials"])
    assert found["trials"][0]["offset_ppm"] == 7000


def test_pull_in_trials_offset_the_data_from_the_lock_point(tmp_path):
    from benches.sim import bench
    params = off_centre()
    band, code = bench.lock_point(params.f_table)
    calls = []
    found = bench.pull_in(params, tmp_path, pull_in_trainer(12345, 12345, calls))
    assert found["hint"] == (band, code)
    ring = params.f_table[band, code]
    for trial in found["trials"]:
        offset = trial["offset_ppm"]
        rates = sorted(call["data_ppm"] for call in calls
                       if call["offset"] in (offset, -offset))
        expected = sorted((ring * (1 + sign * offset * 1e-6) / 4e9 - 1) * 1e6 for sign in (1, -1))
        assert rates == pytest.approx(expected, abs=1e-6)
    assert all(call["refless"] and call["first_start_only"] and call["clk_ref_mhz"] == 1000.0
               and call["hint"] == (band, code) for call in calls)
    assert sorted(set(abs(call["offset"]) for call in calls)) == [7000, 10000, 12000, 13000, 14000]


def test_pull_in_needs_the_first_start(tmp_path):
    from benches.sim import bench
    found = bench.pull_in(off_centre(), tmp_path, pull_in_trainer(20000, 20000, start=1))
    assert found["pull_in_ppm"] == 0


def refless_trainer(outcomes, calls=None):
    """Reference-less trainings from the reset hint: (passed, train_us, cause, start) at each offset."""
    def train(params_json, data_ppm, folder, refless=False, clk_ref_mhz=1000.0, hint=None,
              first_start_only=False):
        if calls is not None:
            calls.append({"data_ppm": data_ppm, "refless": refless, "clk_ref_mhz": clk_ref_mhz, "hint": hint,
                          "first_start_only": first_start_only, "folder": folder})
        passed, train_us, cause, start = outcomes[data_ppm]
        return {"train_us": train_us, "band": 1, "code": 140, "trims": {}, "passed": passed, "cause": cause,
                "state": "LOCKED" if passed else "FAIL", "trace": [(0.0, 0, 32), (train_us, 1, 140)],
                "start": start if passed else None, "starts": 11 if not passed else start + 1}
    return train


REFLESS_OUTCOMES = {0.0: (True, 41.0, 0, 3), 5000.0: (True, 52.5, 0, 4), -5000.0: (True, 33.0, 0, 2)}


@pytest.mark.parametrize("worst", [0.0, 5000.0, -5000.0])
def test_refless_training_takes_the_slowest_offset(tmp_path, worst):
    from benches.sim import bench
    outcomes = dict(REFLESS_OUTCOMES)
    slowest = max(REFLESS_OUTCOMES, key=lambda ppm: REFLESS_OUTCOMES[ppm][1])
    outcomes[worst], outcomes[slowest] = outcomes[slowest], outcomes[worst]
    calls = []
    found = bench.refless_training(LoopParams.nominal(), tmp_path, refless_trainer(outcomes, calls))
    assert found["refless_train_us"] == 52.5
    assert found["runs"][worst]["start"] == 4
    assert sorted(call["data_ppm"] for call in calls) == [-5000.0, 0.0, 5000.0]
    assert all(call["refless"] and call["clk_ref_mhz"] == 100.0 and call["hint"] is None
               and not call["first_start_only"] for call in calls)
    assert len(set(call["folder"] for call in calls)) == 3


@pytest.mark.parametrize("workers, expected", [(1, 1), (2, 2), (None, 3)])
def test_refless_trainings_run_no_more_than_their_workers_at_once(tmp_path, workers, expected):
    import threading
    import time

    from benches.sim import bench
    train = refless_trainer(REFLESS_OUTCOMES)
    lock = threading.Lock()
    running, most = [0], [0]

    def counted(*arguments, **settings):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.2)
        with lock:
            running[0] -= 1
        return train(*arguments, **settings)

    found = bench.refless_training(LoopParams.nominal(), tmp_path, counted, workers=workers)
    assert most[0] == expected
    assert found["refless_train_us"] == 52.5


@pytest.mark.parametrize("ppm", [5000.0, -5000.0, 0.0])
def test_failed_refless_training_fails_the_bench(tmp_path, ppm):
    from benches.sim import bench
    outcomes = dict(REFLESS_OUTCOMES)
    outcomes[ppm] = (False, 200.0, 5, None)
    with pytest.raises(bench.ModelBenchError, match="cause 5"):
        bench.refless_training(LoopParams.nominal(), tmp_path, refless_trainer(outcomes))


def broken(kind):
    """A trainer that raises, or whose result lacks a field or holds a garbled one."""
    good = refless_trainer(REFLESS_OUTCOMES)

    def train(params_json, data_ppm, folder, **settings):
        if kind == "raises":
            raise RuntimeError("case train gave no result")
        run = good(params_json, 0.0, folder, **settings)
        if kind == "no start":
            run.pop("start")
        elif kind == "no trace":
            run.pop("trace")
        elif kind == "garbled":
            run["passed"] = "yes"
        else:
            run = None
        return run
    return train


@pytest.mark.parametrize("kind", ["raises", "no start", "no trace", "garbled", "nothing"])
@pytest.mark.parametrize("part", ["pull_in", "refless_training"])
def test_broken_trainer_fails_the_bench(tmp_path, kind, part):
    from benches.sim import bench
    with pytest.raises(bench.ModelBenchError):
        getattr(bench, part)(LoopParams.nominal(), tmp_path, broken(kind))


def test_refless_record_holds_the_trials_and_trainings(tmp_path):
    import json

    from benches.sim import bench
    reached = bench.pull_in(off_centre(), tmp_path, pull_in_trainer(9000, 15000))
    refless = bench.refless_training(LoopParams.nominal(), tmp_path, refless_trainer(REFLESS_OUTCOMES))
    bench.refless_record(tmp_path / "refless.json", reached, refless, 12.5)
    record = json.loads((tmp_path / "refless.json").read_text())
    assert record["pull_in_ppm"] == 9000 and record["refless_train_us"] == 52.5
    assert record["trials"][1] == {"offset_ppm": 14000, "locked": {"+1": True, "-1": False},
                                   "train_us": {"+1": 4.0, "-1": 6.5}}
    assert record["trainings"]["+5000"]["start"] == 4 and "trace" not in record["trainings"]["+5000"]
