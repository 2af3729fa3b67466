# ==========================================================================
# test_lane_words.py  waveform files and received words of the lane bench
# ==========================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "lane_bench", Path(__file__).resolve().parent.parent / "benches" / "lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

VDD = 0.7
STEP = 1e-12
PERIOD = 500e-12
FIRST_RISE = 0.2e-9
# demux outputs change this long after each rising edge of clk2g
CLOCK_TO_OUTPUT = 20e-12
WORDS = [0x00, 0xff, 0x01, 0x80, 0x5a, 0xa5, 0x0f, 0xf0, 0x3c, 0xc3, 0x69, 0x96]


def ramp(time, centre, edge):
    return np.clip((time - centre) / edge + 0.5, 0, 1)


def demux_table(words=WORDS, invert_clock=False):
    """clk2g with 10 ps edges and d2g0..7 holding word n from its nth rising edge."""
    time = np.arange(0, FIRST_RISE + len(words) * PERIOD, STEP)
    rises = FIRST_RISE + np.arange(len(words)) * PERIOD
    clock = np.zeros_like(time)
    for rise in rises:
        clock += ramp(time, rise, 10e-12) - ramp(time, rise + PERIOD / 2, 10e-12)
    table = {"time": time, "v(clk2g)": VDD * ((1 - clock) if invert_clock else clock)}
    for bit in range(8):
        levels = [(word >> bit) & 1 for word in words]
        voltage = np.full(time.size, float(levels[0]))
        for index in range(1, len(words)):
            voltage += (levels[index] - levels[index - 1]) * ramp(time, rises[index] + CLOCK_TO_OUTPUT, 20e-12)
        table[f"v(d2g{bit})"] = VDD * voltage
    return table


def expected(words=WORDS):
    return np.array([[(word >> bit) & 1 for bit in range(8)] for word in words])


def write_table(path, table):
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), fmt="%.10e",
               header=" ".join(names), comments=" ")


# --------------------------------------------------------------------------
# Waveform files
# --------------------------------------------------------------------------

def test_a_written_table_reads_back(tmp_path):
    path = tmp_path / "lane.txt"
    write_table(path, demux_table())
    table = lane.read_columns(path)
    assert set(table) == {"time", "v(clk2g)"} | {f"v(d2g{bit})" for bit in range(8)}
    assert np.array_equal(lane.received_words(table, VDD, 0, table["time"][-1]), expected())


@pytest.mark.parametrize("column, value", [("v(d2g3)", "nan"), ("v(d2g3)", "-nan"), ("v(clk2g)", "inf"),
                                           ("time", "-inf")])
def test_a_value_that_is_not_a_number_fails(tmp_path, column, value):
    path = tmp_path / "lane.txt"
    write_table(path, demux_table())
    lines = path.read_text().splitlines()
    index = lines[0].split().index(column)
    words = lines[700].split()
    words[index] = value
    lines[700] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(lane.BenchError, match="lane.txt"):
        lane.read_columns(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(lane.BenchError, match="lane.txt"):
        lane.read_columns(tmp_path / "lane.txt")


# --------------------------------------------------------------------------
# Received words
# --------------------------------------------------------------------------

def test_words_at_the_falling_edges():
    table = demux_table()
    words = lane.received_words(table, VDD, 0, table["time"][-1])
    assert np.array_equal(words, expected())


def test_words_inside_the_window_only():
    table = demux_table()
    # falling edges 2 to 8 lie between these instants
    start = FIRST_RISE + 2 * PERIOD
    stop = FIRST_RISE + 9 * PERIOD
    assert np.array_equal(lane.received_words(table, VDD, start, stop), expected(WORDS[2:9]))


def test_the_other_clock_edge_gives_other_words():
    # The window opens between a falling and a rising edge. Sampled on the
    # rising edges, each word is read just before the demux changes it, so
    # the words come one hold early.
    start = FIRST_RISE + 2.75 * PERIOD
    stop = FIRST_RISE + 9.75 * PERIOD
    right = lane.received_words(demux_table(), VDD, start, stop)
    swapped = lane.received_words(demux_table(invert_clock=True), VDD, start, stop)
    assert np.array_equal(right, expected(WORDS[3:10]))
    assert np.array_equal(swapped, expected(WORDS[2:9]))
    assert not np.array_equal(right, swapped)


def test_levels_outside_the_thresholds_read_as_bits():
    table = demux_table()
    table["v(d2g5)"] = np.where(table["v(d2g5)"] > VDD / 2, 0.57, 0.13)
    assert np.array_equal(lane.received_words(table, VDD, 0, table["time"][-1]), expected())


@pytest.mark.parametrize("level", [0.15, 0.35, 0.55])
def test_a_level_between_the_thresholds_fails(level):
    table = demux_table()
    instant = FIRST_RISE + 4.5 * PERIOD
    table["v(d2g6)"] = np.where(np.abs(table["time"] - instant) < 50e-12, level, table["v(d2g6)"])
    with pytest.raises(lane.BenchError, match="logic level"):
        lane.received_words(table, VDD, 0, table["time"][-1])


@pytest.mark.parametrize("level", [0.0, VDD])
def test_a_clock_that_does_not_run_fails(level):
    table = demux_table()
    table["v(clk2g)"] = np.full(table["time"].size, level)
    with pytest.raises(lane.BenchError, match="clk2g"):
        lane.received_words(table, VDD, 0, table["time"][-1])


def test_a_clock_that_stops_after_three_cycles_fails():
    table = demux_table()
    table["v(clk2g)"] = np.where(table["time"] < FIRST_RISE + 3 * PERIOD, table["v(clk2g)"], 0.0)
    with pytest.raises(lane.BenchError, match="clk2g"):
        lane.received_words(table, VDD, 0, table["time"][-1])


def test_a_missing_data_column_fails():
    table = demux_table()
    del table["v(d2g7)"]
    with pytest.raises(lane.BenchError, match="d2g7"):
        lane.received_words(table, VDD, 0, table["time"][-1])
