# ==========================================================================
# test_logic_harness.py  lane pin mapping and training entry of the logic bench
# ==========================================================================

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "logic"
sys.path.insert(0, str(BENCH))
from logic_harness import (DATA_PINS, EDGE_PINS, OUTPUT_BITS, SWAPPED_DATA_PINS, Lane,  # noqa: E402
                           match_votes, mean_code, pack, settling_time, signed_trim, table_code, triangle,
                           unknown_bits, window_votes, word_votes)
from logic_sim import BenchError  # noqa: E402

from model.loop import LoopParams  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(f"logic_{name}", BENCH / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


band_edge_params = load("run").band_edge_params
train = load("train").train


# --------------------------------------------------------------------------
# Pin mapping
# --------------------------------------------------------------------------

def one_hot(slot):
    return [1 if index == slot else 0 for index in range(8)]


def test_data_slots_reach_demux_pins():
    # slot order d2g3, d2g0, d2g1, d2g2, then d2g7, d2g4, d2g5, d2g6
    assert [pack(one_hot(slot), DATA_PINS) for slot in range(8)] == [8, 1, 2, 4, 128, 16, 32, 64]


def test_edge_slots_reach_demux_pins():
    # slot order e2g2, e2g3, e2g0, e2g1, then e2g6, e2g7, e2g4, e2g5
    assert [pack(one_hot(slot), EDGE_PINS) for slot in range(8)] == [4, 8, 1, 2, 64, 128, 16, 32]


def test_swapped_order_moves_the_older_word_up():
    assert pack(one_hot(0), SWAPPED_DATA_PINS) == 128
    assert pack(one_hot(4), SWAPPED_DATA_PINS) == 8


def test_trim_sign_and_magnitude():
    assert signed_trim(0b100101) == 5
    assert signed_trim(0b000101) == -5
    assert signed_trim(0b011111) == -31
    assert signed_trim(0b111111) == 31
    assert signed_trim(0b100000) == 0
    assert signed_trim(0b000000) == 0


# --------------------------------------------------------------------------
# Unknown outputs
# --------------------------------------------------------------------------

def test_unknown_bits_are_counted():
    assert unknown_bits("0" * OUTPUT_BITS) == 0
    assert unknown_bits("1" * (OUTPUT_BITS - 3) + "xzX") == 3


def test_short_output_vector_fails():
    with pytest.raises(RuntimeError):
        unknown_bits("01" * 10)


# --------------------------------------------------------------------------
# Clock edges
# --------------------------------------------------------------------------

def test_half_periods_keep_exact_time():
    lane = Lane(None, LoopParams.nominal(), 0)
    duration = 1e-9 * (1 + 1.2345e-6)
    total = sum(sum(lane.delays(duration)) for _ in range(1000))
    assert abs(total - 1000 * duration * 1e12) < 1e-3
    halves = lane.delays(duration)
    assert all(abs(half - duration / 4 * 1e12) <= 1e-3 for half in halves)


# --------------------------------------------------------------------------
# Cases and training entry
# --------------------------------------------------------------------------

def test_band_edge_target_sits_near_the_top_of_band_1():
    table = band_edge_params().f_table
    assert table[2, 32] > 4e9 > table[1, 32]
    assert np.argmin(np.abs(table[1] - 4e9)) >= 243
    assert 12 < np.argmin(np.abs(table[2] - 4e9)) < 243


def test_train_refuses_missing_parameters(tmp_path):
    with pytest.raises(BenchError):
        train(tmp_path / "none.json", 0, tmp_path)


def test_train_fails_on_garbled_parameters(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(BenchError):
        train(garbled, 0, tmp_path / "run")


# --------------------------------------------------------------------------
# Independent vote count
# --------------------------------------------------------------------------

def test_late_and_early_edges_of_one_word():
    # data 0 1 1 0 ..., edges: slot 1 took the new bit (late), slot 3 the old (early)
    data = [0, 1, 1, 0] + [0] * 12
    edges = [0, 1, 1, 1] + [0] * 12
    assert word_votes([(data, edges)]) == [1 - 1]
    late_only = [0, 1, 1, 0] + [0] * 12
    assert word_votes([(data, late_only)]) == [2]
    early_only = [0, 0, 1, 1] + [0] * 12
    assert word_votes([(data, early_only)]) == [-2]


def test_bit_before_a_word_is_the_last_of_the_one_before():
    ones = ([1] * 16, [1] * 16)
    # the first edge of the second word sits between two ones: neither late nor early
    assert word_votes([ones, ones]) == [1 - 0, 0]


def test_window_votes_take_the_sign_of_sixteen_words():
    counts = [1] * 16 + [-1] * 16 + [0] * 16 + [2] * 3
    assert window_votes(counts, 0) == [1, -1, 0]
    assert window_votes(counts, 8) == [0, -1]


def test_votes_match_at_one_phase_and_shift():
    rng = np.random.default_rng(3)
    counts = list(rng.integers(-3, 4, 16 * 40))
    expected = [window_votes(counts, phase) for phase in range(16)]
    observed = expected[5][4:30]
    assert match_votes(expected, observed) == (5, 4)
    # inverted votes or a 15-word window match nowhere
    assert match_votes(expected, [-vote for vote in observed]) is None
    fifteen = [int(np.sign(sum(counts[first:first + 15]))) for first in range(5, len(counts) - 15, 15)]
    assert match_votes(expected, fifteen[2:28]) is None


def test_too_few_votes_never_match():
    assert match_votes([[1, -1, 1]], [1, -1]) is None


def test_garbled_word_fails():
    with pytest.raises(ValueError):
        word_votes([([0] * 15, [0] * 16)])


# --------------------------------------------------------------------------
# Counter against the table
# --------------------------------------------------------------------------

BAND = 4e9 * (1 + 500e-6 * (np.arange(256) - 128))


@pytest.mark.parametrize("ppm, code", [(2000, 132.0), (-2000, 124.0), (250, 128.5), (0, 128.0)])
def test_table_code_of_a_500_ppm_band(ppm, code):
    assert table_code(BAND, 4e9 * (1 + ppm * 1e-6)) == pytest.approx(code, abs=1e-9)


def test_falling_or_short_band_fails():
    with pytest.raises(ValueError):
        table_code(BAND[::-1], 4e9)
    with pytest.raises(ValueError):
        table_code(BAND[:1], 4e9)


def test_rate_outside_the_band_fails():
    with pytest.raises(ValueError):
        table_code(BAND, BAND[-1] * 1.001)


def step_trace(sign, late=()):
    """Code 128 up to 10 us, a slew to 132 with one overshoot, then a one-code dither."""
    slew = [129, 130, 131, 133, 132]
    trace = [(round(9.0 + 0.1 * index, 3), 1, 128) for index in range(10)]
    trace += [(round(10.0 + 0.1 * index, 3), 1, 128 + sign * (code - 128)) for index, code in enumerate(slew)]
    trace += [(round(10.5 + 0.1 * index, 3), 1, 128 + sign * (4 + index % 3 - 1)) for index in range(21)]
    return trace + [(time, 1, 128 + sign * (code - 128)) for time, code in late]


@pytest.mark.parametrize("sign", [1, -1])
def test_step_moves_and_settles(sign):
    trace = step_trace(sign)
    final = mean_code(trace, 10.5, 12.6)
    assert final - mean_code(trace, 9.0, 10.0) == pytest.approx(4 * sign)
    assert settling_time(trace, 10.0, final, 1.5) == pytest.approx(0.1)


def test_dither_alone_is_settled():
    trace = step_trace(1)
    assert settling_time(trace, 10.5, 132.0, 1.5) == 0.0


@pytest.mark.parametrize("late", [[(11.05, 130), (12.55, 126)], [(12.55, 126), (11.05, 130)]])
def test_settling_takes_the_latest_excursion_in_either_order(late):
    trace = step_trace(1, late)
    assert settling_time(trace, 10.0, 132.0, 1.5) == pytest.approx(2.55)


def test_mean_code_of_an_empty_span_fails():
    with pytest.raises(ValueError):
        mean_code(step_trace(1), 20.0, 21.0)
    with pytest.raises(ValueError):
        mean_code([], 0.0, 1.0)


def test_triangle_of_one_period():
    period = 1e6 / 33e3
    values = [triangle(5.0 + fraction * period, 5.0, period) for fraction in (0, 0.25, 0.5, 0.75, 1.0, 1.25)]
    assert values == pytest.approx([0.0, 0.5, 1.0, 0.5, 0.0, 0.5])


def test_triangle_needs_a_period():
    with pytest.raises(ValueError):
        triangle(1.0, 0.0, 0.0)
