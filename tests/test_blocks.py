# ==========================================================================
# test_blocks.py  parsing and measurement of the model's block runs
# ==========================================================================

import numpy as np
import pytest

from benches.sim import blocks
from benches.sim.blocks import BlockError

CASES = "tests/cases"
STEP = 0.5e-12


def clocks(frequency, vdd=0.7, stop=3e-9, skew=None):
    """Eight square clocks with 10 ps edges, ck k a k/8 period after ck0."""
    time = np.arange(0, stop, STEP)
    table = {"time": time}
    period = 1 / frequency
    for k in range(8):
        shift = k * period / 8 + (skew[k] if skew is not None else 0.0)
        phase = ((time - shift) / period) % 1.0
        rise = np.clip(phase * period / 10e-12, 0, 1)
        fall = np.clip((0.5 - phase) * period / 10e-12, 0, 1)
        table[f"v(ck{k})"] = vdd * np.minimum(rise, fall) * (phase < 0.5)
    return table


# --------------------------------------------------------------------------
# Waveform files and logs
# --------------------------------------------------------------------------

def test_read_columns_of_a_good_file():
    table = blocks.read_columns(f"{CASES}/model_sweep_good.txt")
    assert set(table) == {"time", "i(vring)"}
    assert table["i(vring)"][1] == pytest.approx(2.001e-3)


@pytest.mark.parametrize("name", ["model_sweep_garbled.txt", "model_sweep_ragged.txt", "model_sweep_empty.txt",
                                  "model_sweep_none.txt"])
def test_bad_waveform_file_fails(name):
    with pytest.raises(BlockError):
        blocks.read_columns(f"{CASES}/{name}")


def test_missing_printed_value_fails():
    log = open(f"{CASES}/model_pump.log").read()
    assert blocks.printed(log, ["pump_l0_p1"]) == [pytest.approx(1.234e-4)]
    with pytest.raises(BlockError):
        blocks.printed(log, ["pump_l0_p1", "pump_l0_p2"])


def test_sweep_that_stops_early_fails():
    starts, _ = blocks.code_holds()
    time = np.arange(0, 4 * blocks.SOURCE_BAND_TIME + starts[-1], 10e-12)
    with pytest.raises(BlockError):
        blocks.sweep_currents({"time": time, "i(vring)": np.ones_like(time)}, 0.45)


def test_code_holds_follow_the_bit_that_flips():
    starts, holds = blocks.code_holds()
    short, long = blocks.SOURCE_CODE_TIME, blocks.SOURCE_SEGMENT_TIME
    assert short < long
    # index 4 flips Gray bit 2, a binary LSB; index 8 flips bit 3, a thermometer bit
    assert holds[4] == short and holds[8] == long and holds[128] == long and holds[0] == long
    assert np.count_nonzero(holds == long) == 32
    assert starts[1] == pytest.approx(long) and starts[9] == pytest.approx(2 * long + 7 * short)
    assert np.allclose(np.diff(starts), holds[:-1])


def test_sweep_currents_of_a_known_count():
    # 2 mA at band 0 code 0, 300 uA a band, 2 uA a code
    counting = 4 * blocks.SOURCE_BAND_TIME
    starts, holds = blocks.code_holds()
    time = np.arange(0, counting + starts[-1] + holds[-1] + 1e-12, 10e-12)
    band = np.clip(3 - np.floor(time / blocks.SOURCE_BAND_TIME), 0, 3)
    # codes are held in Gray order
    index = np.clip(np.searchsorted(starts, time - counting, side="right") - 1, 0, 255)
    code = index ^ (index >> 1)
    current = 2e-3 + 300e-6 * np.where(time < counting, band, 0) + 2e-6 * code
    found = blocks.sweep_currents({"time": time, "i(vring)": current}, 0.45)
    assert found.shape == (4, 256)
    assert found[0, 0] == pytest.approx(2e-3, rel=1e-6)
    assert found[3, 0] == pytest.approx(2.9e-3, rel=1e-6)
    assert found[2, 255] == pytest.approx(2e-3 + 600e-6 + 510e-6, rel=1e-6)
    assert np.allclose(np.diff(found[1]), 2e-6)


# --------------------------------------------------------------------------
# Measurements
# --------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [3.6e9, 4.4e9])
def test_ring_frequency_of_known_clocks(frequency):
    table = clocks(frequency)
    assert blocks.ring_frequency(table, 0.7, 0.5e-9, 2.9e-9) == pytest.approx(frequency, rel=2e-4)


def test_clocks_that_disagree_fail():
    table = clocks(4e9)
    table["v(ck3)"] = clocks(4.4e9)["v(ck3)"]
    with pytest.raises(BlockError):
        blocks.ring_frequency(table, 0.7, 0.5e-9, 2.9e-9)


def test_stopped_clock_fails():
    table = clocks(4e9)
    table["v(ck5)"] = np.zeros_like(table["time"])
    with pytest.raises(BlockError):
        blocks.ring_frequency(table, 0.7, 0.5e-9, 2.9e-9)


@pytest.mark.parametrize("tau, sign", [(170e-12, 1), (85e-12, -1)])
def test_step_time_constant(tau, sign):
    time = np.arange(0, 1.6e-9, 1e-12)
    value = 0.43 + sign * 0.01 * np.where(time > 210e-12, 1 - np.exp(-(time - 210e-12) / tau), 0)
    assert blocks.step_time_constant(time, value, 210e-12) == pytest.approx(tau, rel=0.02)


def test_flat_step_fails():
    time = np.arange(0, 1.6e-9, 1e-12)
    with pytest.raises(BlockError):
        blocks.step_time_constant(time, np.full(time.size, 0.43), 210e-12)


@pytest.mark.parametrize("delay", [8e-12, 14e-12])
def test_sampling_delay_from_crossings(delay):
    time = np.arange(0, 460e-12, 0.25e-12)
    clock = 0.7 * np.clip(((time % 250e-12) - 100e-12) / 10e-12, 0, 1) * ((time % 250e-12) < 215e-12)
    edge = 355e-12
    differential = 0.05 * np.clip((time - edge - delay) / 30e-12, -1, 1)
    table = {"time": time, "v(clk)": clock, "v(tinp)": 0.5 + differential / 2, "v(tinn)": 0.5 - differential / 2}
    assert blocks.sampling_delay(table) == pytest.approx(delay, abs=0.3e-12)


def test_sampling_delay_with_two_crossings_fails():
    time = np.arange(0, 460e-12, 0.25e-12)
    clock = 0.7 * np.clip(((time % 250e-12) - 100e-12) / 10e-12, 0, 1) * ((time % 250e-12) < 215e-12)
    differential = 0.05 * np.sin(2 * np.pi * time / 200e-12)
    table = {"time": time, "v(clk)": clock, "v(tinp)": differential, "v(tinn)": 0 * time}
    with pytest.raises(BlockError):
        blocks.sampling_delay(table)


def test_trim_table_between_measured_codes():
    table = blocks.trim_table([-31, -16, 0, 16, 31], [93.0, 48.0, 0.0, -48.0, -93.0])
    assert table.size == 63
    assert table[31] == 0.0
    assert table[31 + 8] == pytest.approx(-24.0)
    assert table[0] == pytest.approx(93.0)


def test_first_code_of_a_band_is_held_twice():
    held, read = blocks.held_steps([(0, 0), (0, 255), (1, 0), (1, 255)])
    assert held == [(0, 0), (0, 255), (1, 0), (1, 0), (1, 255)]
    assert read == [True, True, False, True, True]


SPANS = [blocks.OFFSET_RANGE] * 8 + [blocks.TRIM_RANGE] * 7


def test_offsets_and_shifts_are_input_referred():
    # a lane sampler whose threshold is 6.25 mV needs +6.25 mV to give 1: offset -6.25 mV
    lane = [6.25e-3, -41.25e-3, 0, 0, 0, 0, 0, 0.5e-3]
    # thresholds fall as the code rises, 1 mV off at code 0
    trims = [91e-3, 47e-3, 23e-3, 1e-3, -21e-3, -45e-3, -89e-3]
    offsets, shifts = blocks.offsets_and_shifts(lane + trims, SPANS)
    assert offsets[0] == pytest.approx(-6.25) and offsets[1] == pytest.approx(41.25)
    assert offsets[7] == pytest.approx(-0.5)
    assert shifts[blocks.TRIM_CODES.index(0)] == 0
    assert shifts[0] == pytest.approx(-90.0) and shifts[-1] == pytest.approx(90.0)


@pytest.mark.parametrize("thresholds", [[0.0] * 14, [0.0] * 14 + [np.nan], [0.0] * 7 + [0.0795] + [0.0] * 7])
def test_offsets_and_shifts_fail_on_bad_thresholds(thresholds):
    with pytest.raises(BlockError):
        blocks.offsets_and_shifts(thresholds, SPANS if len(thresholds) == 15 else SPANS[:len(thresholds)])


def test_bisection_reaches_the_resolution_it_claims():
    assert 2 * blocks.OFFSET_RANGE / 2 ** blocks.BISECTION_STEPS <= 0.32e-3
    assert 2 * blocks.TRIM_RANGE / 2 ** blocks.BISECTION_STEPS <= 0.63e-3
    assert f"while step lt {blocks.BISECTION_STEPS}" in blocks.timing_deck("header.spice")


def test_current_averaged_over_the_counted_periods():
    # a current ramp read over a window whose ends fall between edges
    table = clocks(4e9)
    time = table["time"]
    ramp = 1e-3 + 1e-3 * time / 3e-9
    frequency, ends = blocks.ring_periods(table, 0.7, 0.52e-9, 1.47e-9)
    assert frequency == pytest.approx(4e9, rel=2e-4)
    middle = np.mean([(start + stop) / 2 for start, stop in ends])
    assert blocks.spanned_mean(time, ramp, ends) == pytest.approx(1e-3 + 1e-3 * middle / 3e-9, rel=1e-4)
    assert blocks.spanned_mean(time, ramp, ends) != pytest.approx(blocks.window_mean(time, ramp, 0.52e-9, 1.47e-9),
                                                                  rel=1e-3)


# --------------------------------------------------------------------------
# Block runs on the model bench's workers
# --------------------------------------------------------------------------

def test_a_failed_run_ends_the_wait_for_another(monkeypatch):
    import threading
    import time

    from benches.sim import bench

    stops = []
    monkeypatch.setattr(bench.spice, "stop_all", lambda: stops.append(True))
    release = threading.Event()
    runs = bench.Runs(2)

    def slow():
        release.wait(20)
        return 1

    def failing():
        raise BlockError("a run failed")

    started = time.monotonic()
    long_run = runs.submit(slow)
    runs.submit(failing)
    try:
        with pytest.raises(BlockError, match="a run failed"):
            runs.result(long_run)
        assert time.monotonic() - started < 10
    finally:
        release.set()
        runs.close(True)
    assert stops == [True]


def test_results_come_back_when_every_run_succeeds():
    from benches.sim import bench

    runs = bench.Runs(2)
    first, second = runs.submit(lambda: 1), runs.submit(lambda: 2)
    assert runs.result(second) == 2 and runs.result(first) == 1
    runs.close(False)


# --------------------------------------------------------------------------
# Solver retries
# --------------------------------------------------------------------------

def _failing_run(succeed_on, seen):
    from benches.sim import spice

    def run(deck, folder, name, cpu_s=3600):
        options = next(line for line in deck.splitlines() if line.startswith("option"))
        seen.append(options)
        if options == succeed_on:
            return "done"
        raise spice.SpiceError("no operating point")
    return run


def test_a_failed_run_is_tried_on_dynamic_gmin_then_sparse(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(blocks.spice, "run", _failing_run("option gminsteps=50", seen))
    deck = "* deck\n.control\noption klu gminsteps=50\nop\n.endc\n"
    assert blocks.simulate(deck, tmp_path, "op") == "done"
    assert seen == ["option klu gminsteps=50", "option klu", "option gminsteps=50"]


def test_a_source_sweep_goes_straight_to_sparse(monkeypatch, tmp_path):
    seen = []

    def run(deck, folder, name, cpu_s=3600):
        options = [line for line in deck.splitlines() if line.startswith("option") and "numdgt" not in line]
        seen.extend(options)
        if options != ["option gminsteps=50"]:
            raise blocks.spice.SpiceError("time step too small")
        return "done"
    monkeypatch.setattr(blocks.spice, "run", run)
    monkeypatch.setattr(blocks, "sweep_currents", lambda table, level: "currents")
    monkeypatch.setattr(blocks, "read_columns", lambda path: None)
    assert blocks.source_currents(tmp_path, tmp_path / "header.spice", 0.405) == "currents"
    assert seen == ["option klu gminsteps=50", "option gminsteps=50"]


def test_the_last_failure_is_raised_when_every_option_fails(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(blocks.spice, "run", _failing_run(None, seen))
    with pytest.raises(blocks.spice.SpiceError):
        blocks.simulate("* deck\n.control\noption klu gminsteps=50\nop\n.endc\n", tmp_path, "op")
    assert len(seen) == 3


def test_a_deck_without_the_options_is_not_retried(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(blocks.spice, "run", _failing_run(None, seen))
    with pytest.raises(blocks.spice.SpiceError):
        blocks.simulate("* deck\n.control\noption klu\nop\n.endc\n", tmp_path, "op")
    assert seen == ["option klu"]


# --------------------------------------------------------------------------
# Waveform files with values that are not numbers
# --------------------------------------------------------------------------

def write_table(path, table):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), fmt="%.10e",
               header=" ".join(names), comments=" ")


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "-inf"])
def test_a_value_that_is_not_a_number_fails(tmp_path, value):
    path = tmp_path / "sweep.txt"
    path.write_text(f" time i(vring)\n 0.0e+00 2.0e-03\n 1.0e-11 {value}\n 2.0e-11 2.0e-03\n")
    with pytest.raises(BlockError, match="sweep.txt"):
        blocks.read_columns(path)


# --------------------------------------------------------------------------
# Latency
# --------------------------------------------------------------------------

VDD = 0.7
# clocks() puts the rising crossings of ck k this long after k/8 of a period
CLOCK_EDGE = 5e-12


def latency_table(frequency, latency_slots, tau, sign=1, delay=8e-12, input_at=30e-12, vote=True):
    """Clocks, one input transition and vp answering a vote of four slots a known time after
    the data sample that completes it."""
    table = clocks(frequency, stop=blocks.LATENCY_STOP)
    time = table["time"]
    slot = 1 / (4 * frequency)
    crossing = blocks.LATENCY_STEP + input_at
    differential = 0.05 * np.clip((time - crossing) / 10e-12, -1, 1)
    table["v(sip)"] = 0.5 + differential / 2
    table["v(sin)"] = 0.5 - differential / 2

    # data samples: rising edges of ck0, ck2, ck4 and ck6, a slot apart
    samples = CLOCK_EDGE + delay + np.arange(int(blocks.LATENCY_STOP / slot) + 1) * slot
    sample = samples[samples > crossing][0]
    assert min(abs(samples - crossing)) > 10e-12

    start = sample + latency_slots * slot
    width = 4 * slot
    rise = 0.02 * (1 - np.exp(-np.clip(time - start, 0, width) / tau))
    response = rise * np.exp(-np.clip(time - start - width, 0, None) / tau)
    table["v(vp)"] = 0.46 + (sign * response if vote else 0.0 * time)
    table["v(xcp.vref)"] = np.full(time.size, 0.43)
    return table


@pytest.mark.parametrize("frequency, latency_slots, tau, sign",
                         [(4.0e9, 7.3, 170e-12, 1), (3.6e9, 9.6, 85e-12, -1), (4.2e9, 5.2, 120e-12, 1)])
def test_latency_of_a_known_vote(tmp_path, frequency, latency_slots, tau, sign):
    table = latency_table(frequency, latency_slots, tau, sign)
    write_table(tmp_path / "latency" / "latency.txt", table)
    found, ring = blocks.latency_measured(tmp_path, VDD, 8e-12, tau)
    assert found == pytest.approx(latency_slots, abs=0.03)
    assert ring == pytest.approx(frequency, rel=2e-4)


def test_latency_counts_from_the_sample_with_its_delay(tmp_path):
    # with the delay left out, or its sign swapped, the vote would lie 8 or 16 ps later
    table = latency_table(4e9, 7.3, 170e-12, delay=8e-12)
    write_table(tmp_path / "latency" / "latency.txt", table)
    slot = 1 / 16e9
    assert blocks.latency_measured(tmp_path, VDD, 8e-12, 170e-12)[0] == pytest.approx(7.3, abs=0.03)
    assert blocks.latency_measured(tmp_path, VDD, 0.0, 170e-12)[0] == pytest.approx(7.3 + 8e-12 / slot, abs=0.03)


def test_latency_run_then_measurement(tmp_path, monkeypatch):
    table = latency_table(4e9, 6.4, 170e-12)

    def run(deck, folder, name, cpu_s=3600):
        write_table(folder / f"{name}.txt", table)
        return ""

    monkeypatch.setattr(blocks, "simulate", run)
    found, ring = blocks.latency(tmp_path, "header.spice", VDD, 2, 35, 8e-12, 170e-12)
    assert found == pytest.approx(6.4, abs=0.03) and ring == pytest.approx(4e9, rel=2e-4)


def test_latency_without_a_vote_fails(tmp_path):
    table = latency_table(4e9, 7.3, 170e-12, vote=False)
    write_table(tmp_path / "latency" / "latency.txt", table)
    with pytest.raises(BlockError, match="no vote"):
        blocks.latency_measured(tmp_path, VDD, 8e-12, 170e-12)


def test_latency_without_an_input_transition_fails(tmp_path):
    table = latency_table(4e9, 7.3, 170e-12)
    table["v(sip)"], table["v(sin)"] = np.full(table["time"].size, 0.475), np.full(table["time"].size, 0.525)
    write_table(tmp_path / "latency" / "latency.txt", table)
    with pytest.raises(BlockError, match="do not cross"):
        blocks.latency_measured(tmp_path, VDD, 8e-12, 170e-12)


def test_latency_with_a_stopped_clock_fails(tmp_path):
    table = latency_table(4e9, 7.3, 170e-12)
    table["v(ck6)"] = np.zeros(table["time"].size)
    write_table(tmp_path / "latency" / "latency.txt", table)
    with pytest.raises(BlockError, match="ck6"):
        blocks.latency_measured(tmp_path, VDD, 8e-12, 170e-12)


def test_latency_without_its_file_fails(tmp_path):
    with pytest.raises(BlockError, match="latency.txt"):
        blocks.latency_measured(tmp_path, VDD, 8e-12, 170e-12)


def test_latency_with_a_garbled_file_fails(tmp_path):
    table = latency_table(4e9, 7.3, 170e-12)
    path = tmp_path / "latency" / "latency.txt"
    write_table(path, table)
    lines = path.read_text().splitlines()
    lines[3000] = lines[3000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BlockError, match="latency.txt"):
        blocks.latency_measured(tmp_path, VDD, 8e-12, 170e-12)


def test_latency_without_the_pump_reference_fails(tmp_path):
    table = latency_table(4e9, 7.3, 170e-12)
    del table["v(xcp.vref)"]
    write_table(tmp_path / "latency" / "latency.txt", table)
    with pytest.raises(BlockError, match="xcp.vref"):
        blocks.latency_measured(tmp_path, VDD, 8e-12, 170e-12)


# --------------------------------------------------------------------------
# Sampler clock load
# --------------------------------------------------------------------------

def clock_pin(load, nonlinear=False, vdd=0.72, step=2e-12, period=250e-12, edge=30e-12):
    """Buffer output into a pin of a known capacitance, on ngspice's 2 ps points.

    Rising edges are centred 146.7 ps into each period and falling edges
    123.75 ps later, both raised cosines, so no edge lies on a time point.
    Given nonlinear, the pin's capacitance rises from 0.5 to 1.5 times load
    across the swing, which draws the same charge.
    """
    time = np.arange(0, 1.0e-9 + step / 2, step)
    high = 123.75e-12
    phase = (time - 146.7e-12 + edge / 2) % period
    rising = phase < edge
    falling = (phase >= high) & (phase < high + edge)
    voltage = np.where(phase < high, vdd, 0.0)
    voltage = np.where(rising, vdd * (1 - np.cos(np.pi * phase / edge)) / 2, voltage)
    voltage = np.where(falling, vdd * (1 + np.cos(np.pi * (phase - high) / edge)) / 2, voltage)
    slope = np.where(rising, vdd * np.pi / (2 * edge) * np.sin(np.pi * phase / edge), 0.0)
    slope = np.where(falling, -vdd * np.pi / (2 * edge) * np.sin(np.pi * (phase - high) / edge), slope)
    capacitance = load * (0.5 + voltage / vdd) if nonlinear else np.full(time.size, load)
    return {"time": time, "i(vsense)": capacitance * slope, "v(clk)": voltage}


@pytest.mark.parametrize("load, nonlinear", [(1.28e-15, False), (0.6e-15, False), (2.5e-15, True)])
def test_clock_load_of_a_known_capacitance(tmp_path, load, nonlinear):
    write_table(tmp_path / "clock_load" / "clock.txt", clock_pin(load, nonlinear))
    assert blocks.clock_load_measured(tmp_path) * 1e15 == pytest.approx(load * 1e15, rel=0.01)


def test_clock_load_run_then_measurement(tmp_path, monkeypatch):
    def run(deck, folder, name, cpu_s=3600):
        assert "clock_buffer" in deck and "vsense ck clk 0" in deck
        write_table(folder / f"{name}.txt", clock_pin(1.28e-15))
        return ""

    monkeypatch.setattr(blocks, "simulate", run)
    assert blocks.clock_load(tmp_path, "header.spice") * 1e15 == pytest.approx(1.28, rel=0.01)


def test_clock_load_with_the_current_reversed_fails(tmp_path):
    table = clock_pin(1.28e-15)
    table["i(vsense)"] = -table["i(vsense)"]
    write_table(tmp_path / "clock_load" / "clock.txt", table)
    with pytest.raises(BlockError, match="gives up charge"):
        blocks.clock_load_measured(tmp_path)


def test_clock_load_of_a_clock_that_does_not_rise_fails(tmp_path):
    table = clock_pin(1.28e-15)
    table["v(clk)"] = np.zeros(table["time"].size)
    write_table(tmp_path / "clock_load" / "clock.txt", table)
    with pytest.raises(BlockError, match="does not rise"):
        blocks.clock_load_measured(tmp_path)


def test_clock_load_of_an_unbelievable_pin_fails(tmp_path):
    write_table(tmp_path / "clock_load" / "clock.txt", clock_pin(40e-15))
    with pytest.raises(BlockError, match="not believable"):
        blocks.clock_load_measured(tmp_path)


def test_clock_load_without_its_file_fails(tmp_path):
    with pytest.raises(BlockError, match="clock.txt"):
        blocks.clock_load_measured(tmp_path)


def test_clock_load_without_its_current_fails(tmp_path):
    table = clock_pin(1.28e-15)
    del table["i(vsense)"]
    write_table(tmp_path / "clock_load" / "clock.txt", table)
    with pytest.raises(BlockError, match="vsense"):
        blocks.clock_load_measured(tmp_path)
