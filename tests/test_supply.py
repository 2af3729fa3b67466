# ==========================================================================
# test_supply.py  supply sensitivity of the lane oscillator
# ==========================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from benches.sim import bench, blocks

SPEC = importlib.util.spec_from_file_location(
    "lane_bench", Path(__file__).resolve().parent.parent / "benches" / "lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

STEP_AT = blocks.SUPPLY_STEP_AT
STOP = blocks.SUPPLY_STOP


def clock(before_hz, after_hz, step_at=STEP_AT, stop=STOP, glide=0.5e-9):
    """Rising edges of a clock whose frequency moves from before_hz to after_hz
    on a line over glide after step_at."""
    time = np.arange(0, stop, 0.05e-12)
    frequency = before_hz + np.clip((time - step_at) / glide, 0, 1) * (after_hz - before_hz)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    return np.interp(np.arange(1, int(phase[-1]) + 1), phase, time)


# --------------------------------------------------------------------------
# Reader
# --------------------------------------------------------------------------

@pytest.mark.parametrize("step_mv, ppm_per_mv", [(5.0, 850.0), (-5.0, 850.0), (5.0, -60.0), (-5.0, 40.0)])
def test_known_step_is_read(step_mv, ppm_per_mv):
    before = 4.0e9
    after = before * (1 + ppm_per_mv * step_mv * 1e-6)
    found, low, high = blocks.supply_sensitivity(clock(before, after), STEP_AT, step_mv)
    assert found == pytest.approx(ppm_per_mv, rel=0.01)
    assert low == pytest.approx(before, rel=1e-5)
    assert high == pytest.approx(after, rel=1e-5)


def test_factor_two_and_sign_are_caught():
    after = 4.0e9 * (1 + 850e-6 * 5)
    found, _, _ = blocks.supply_sensitivity(clock(4.0e9, after), STEP_AT, 5.0)
    assert abs(found - 2 * 850) > 0.1 * 850
    assert abs(found - 850 / 2) > 0.1 * 850
    # the same rise read as a fall of vdd has the opposite sign
    swapped, _, _ = blocks.supply_sensitivity(clock(4.0e9, after), STEP_AT, -5.0)
    assert swapped == pytest.approx(-850, rel=0.01)


def test_window_after_the_step_waits_for_the_feed():
    # read straight after the step, the glide would pull the figure low
    edges = clock(4.0e9, 4.0e9 * (1 + 4250e-6), glide=1.0e-9)
    early, _, _ = blocks.supply_sensitivity(edges, STEP_AT, 5.0, settle=0.0)
    settled, _, _ = blocks.supply_sensitivity(edges, STEP_AT, 5.0, settle=1.0e-9)
    assert settled == pytest.approx(850, rel=0.01)
    assert early < 0.9 * settled


@pytest.mark.parametrize("up, down, worst", [(850.0, -120.0, 850.0), (-120.0, 850.0, 850.0),
                                             (30.0, -90.0, 90.0), (-90.0, 30.0, 90.0)])
def test_worse_step_is_taken(up, down, worst):
    assert blocks.worse_sensitivity(up, down) == worst


def test_short_record_fails():
    edges = clock(4.0e9, 4.02e9)
    with pytest.raises(blocks.BlockError):
        blocks.supply_sensitivity(edges[edges < STOP - 0.6e-9], STEP_AT, 5.0)
    with pytest.raises(blocks.BlockError):
        blocks.supply_sensitivity(edges[edges > STEP_AT - 1.0e-9], STEP_AT, 5.0)


def test_missing_record_fails():
    with pytest.raises(blocks.BlockError):
        blocks.supply_sensitivity(np.array([]), STEP_AT, 5.0)
    with pytest.raises(blocks.BlockError):
        blocks.worse_sensitivity(float("nan"), 10.0)


def test_window_inside_the_start_up_fails():
    with pytest.raises(blocks.BlockError):
        blocks.supply_sensitivity(clock(4.0e9, 4.02e9), 4.0e-9, 5.0)


def test_zero_step_fails():
    with pytest.raises(blocks.BlockError):
        blocks.supply_sensitivity(clock(4.0e9, 4.0e9), STEP_AT, 0.0)


def test_model_bench_takes_the_worse_step():
    # unequal sensitivities in both orders, each read from its own run
    for up_ppm, down_ppm in ((240.0, 90.0), (90.0, 240.0)):
        edges = {1: clock(4.0e9, 4.0e9 * (1 + up_ppm * 5e-6)),
                 -1: clock(4.0e9, 4.0e9 * (1 - down_ppm * 5e-6))}
        found = bench.supply_figures(edges, (2, 36))
        assert found["supply_up_ppm_per_mv"] == pytest.approx(up_ppm, rel=0.01)
        assert found["supply_down_ppm_per_mv"] == pytest.approx(down_ppm, rel=0.01)
        assert found["supply_ppm_per_mv"] == pytest.approx(max(up_ppm, down_ppm), rel=0.01)


def test_model_bench_without_a_step_run_fails():
    with pytest.raises(bench.ModelBenchError):
        bench.supply_figures({1: clock(4.0e9, 4.004e9)}, (2, 36))


def steps_both_ways():
    return {1: clock(4.0e9, 4.0e9 * (1 + 240e-6 * 5)), -1: clock(4.0e9, 4.0e9 * (1 - 90e-6 * 5))}


def test_model_bench_prints_the_supply_operating_point():
    found = bench.supply_figures(steps_both_ways(), (2, 36))
    assert found["supply_band"] == 2 and found["supply_code"] == 36
    assert found["supply_up_before_ghz"] == pytest.approx(4.0, rel=1e-5)
    printed = [f"{name} = {value:.6g}" for name, value in bench.figures(found)]
    index = printed.index("supply_ppm_per_mv = 240")
    assert printed[index + 1:index + 5] == ["supply_band = 2", "supply_code = 36", "supply_up_before_ghz = 4",
                                            "supply_down_before_ghz = 4"]


@pytest.mark.parametrize("point", [None, 2, (2,), (2.0, 36), (4, 36), (2, 256), (-1, 36)])
def test_supply_runs_without_an_operating_point_fail(point):
    with pytest.raises(bench.ModelBenchError):
        bench.supply_figures(steps_both_ways(), point)


@pytest.mark.parametrize("missing", bench.SUPPLY_POINT)
def test_supply_figure_without_its_operating_point_is_not_printed(missing):
    found = bench.supply_figures(steps_both_ways(), (2, 36))
    del found[missing]
    with pytest.raises(bench.ModelBenchError):
        bench.figures(found)


# --------------------------------------------------------------------------
# Lane with a supply step
# --------------------------------------------------------------------------

def test_lane_deck_steps_the_lane_supply(tmp_path):
    bits = [0, 1] * 20
    step_at = lane.TX_START + 40 * lane.UI
    deck = lane.lane_deck("/tmp/header.spice", 2, 36, {}, bits, 0.95e-9, 1.3e-9, 4e-9,
                          supply_step=(step_at, 5e-3))
    (tmp_path / "lane.sp").write_text(deck)
    lines = [line for line in (tmp_path / "lane.sp").read_text().splitlines() if line.startswith("vdd ")]
    assert lines == [f"vdd vdd 0 pwl(0 0 1.0000e-10 {{vdd}} {step_at:.6e} {{vdd}} "
                     f"{step_at + 10e-12:.6e} {{vdd+0.005000}})"]
    # the lane's one supply feeds every block, the stepped one included
    assert " vdd 0 ibias ring_rst " in deck
    low = lane.lane_deck("/tmp/header.spice", 2, 36, {}, bits, 0.95e-9, 1.3e-9, 4e-9, supply_step=(step_at, -5e-3))
    assert "{vdd-0.005000}" in low


def test_lane_deck_without_a_step_is_unchanged():
    bits = [0, 1] * 20
    plain = lane.lane_deck("/tmp/header.spice", 2, 36, {}, bits, 0.95e-9, 1.3e-9, 4e-9)
    zero = lane.lane_deck("/tmp/header.spice", 2, 36, {}, bits, 0.95e-9, 1.3e-9, 4e-9, supply_step=(3e-9, 0.0))
    assert plain == zero
    assert "vdd vdd 0 pwl(0 0 1.0000e-10 {vdd})" in plain


def test_step_inside_the_ramp_fails():
    with pytest.raises(lane.BenchError):
        lane.supply_ramp((0.05e-9, 5e-3))


def lane_phases(before, after, step_bit=72, last_bit=158, glide=4):
    bits = np.arange(20, last_bit + 1)
    phases = before + np.clip((bits - step_bit) / glide, 0, 1) * (after - before)
    return phases, bits


@pytest.mark.parametrize("before, after", [(0.02, 0.10), (0.02, -0.06), (-0.1, -0.1)])
def test_phase_before_and_after_the_step(before, after):
    phases, bits = lane_phases(before, after)
    found = lane.step_phases(phases, bits, 72, 158)
    assert found["phase_before_ui"] == pytest.approx(before)
    assert found["phase_after_ui"] == pytest.approx(after)
    assert found["phase_excursion_ui"] == pytest.approx(abs(after - before))


def test_phase_excursion_takes_the_peak():
    phases, bits = lane_phases(0.0, 0.05)
    phases[bits == 90] = -0.2
    assert lane.step_phases(phases, bits, 72, 158)["phase_excursion_ui"] == pytest.approx(0.2)
    phases[bits == 90] = 0.3
    assert lane.step_phases(phases, bits, 72, 158)["phase_excursion_ui"] == pytest.approx(0.3)


def test_phases_that_miss_bits_fail():
    phases, bits = lane_phases(0.0, 0.05)
    with pytest.raises(lane.BenchError):
        lane.step_phases(phases[bits < 150], bits[bits < 150], 72, 158)
    with pytest.raises(lane.BenchError):
        lane.step_phases(phases[bits > 60], bits[bits > 60], 72, 158)
    with pytest.raises(lane.BenchError):
        lane.step_phases(phases[:-1], bits, 72, 158)
    phases[3] = np.nan
    with pytest.raises(lane.BenchError):
        lane.step_phases(phases, bits, 72, 158)


def test_supply_step_option_reaches_the_lane(monkeypatch, tmp_path):
    seen = {}
    monkeypatch.setattr(lane, "run_lane", lambda folder, plot=None, step=0.0: seen.update(step=step))
    monkeypatch.setattr(lane.sys, "argv", ["lane.py", "lane", "--supply-step-mv", "5", "--out", str(tmp_path)])
    lane.main()
    assert seen["step"] == 5.0


def data_clocks(first_lock, phase_before, phase_after, step_bit, stop_bit, delay=8e-12, vdd=0.7):
    """Four data clock pins whose sampling instants sit phase UI after each bit's lock instant."""
    ui = lane.UI
    bits = np.arange(0, stop_bit)
    phases = np.where(bits < step_bit, phase_before, phase_after)
    rising = first_lock + (bits + phases) * ui - delay
    time = np.arange(0, rising[-1] + 2 * ui, 0.5e-12)
    clocks = []
    for owner in range(4):
        mine = rising[owner::4]
        high = np.zeros_like(time, dtype=bool)
        for edge in mine:
            high |= (time >= edge) & (time < edge + 2 * ui)
        clocks.append(np.where(high, vdd, 0.0))
    return time, clocks


def test_phase_record_writes_its_csv_and_plot(tmp_path):
    first_lock = 1.2e-9 + 30e-12
    time, clocks = data_clocks(first_lock, 0.05, 0.15, 72, 170)
    found = lane.phase_record(tmp_path, "tt", time, clocks, 0.7, 8e-12, first_lock, 2.4e-9, 72, 158)
    assert found["phase_before_ui"] == pytest.approx(0.05, abs=0.01)
    assert found["phase_after_ui"] == pytest.approx(0.15, abs=0.01)
    lines = (tmp_path / "sampling_phase.csv").read_text().splitlines()
    assert lines[0] == "bit,phase_ui,clock"
    bit, phase, clock = lines[1].split(",")
    # the first sample after 2.4 ns is bit 19, on the fourth data clock
    assert int(bit) == 19 and clock == "ck6" and float(phase) == pytest.approx(0.05, abs=0.01)
    assert (tmp_path / "sampling_phase.png").stat().st_size > 1000


# --------------------------------------------------------------------------
# Operating point of the supply runs in the model bench
# --------------------------------------------------------------------------

def fake_model_blocks(monkeypatch, seen):
    """Every block run of the model bench replaced, the supply steps recording their band and code."""
    from tests.test_table import fake_blocks
    fake_blocks(monkeypatch)
    monkeypatch.setattr(blocks, "sampler_thresholds", lambda folder, header: (np.zeros(8), np.zeros(63)))
    monkeypatch.setattr(blocks, "sampler_timing", lambda folder, header: 8e-12)
    monkeypatch.setattr(blocks, "front_pulse", lambda folder, header: (np.arange(4) * 1e-12, np.zeros(4)))
    monkeypatch.setattr(blocks, "latency_run", lambda folder, header, band, code: None)
    monkeypatch.setattr(blocks, "latency_measured", lambda folder, vdd, delay, tau: (6.5, 4e9))
    monkeypatch.setattr(blocks, "direct_frequency", lambda folder, header, vdd, band, code, load: 4e9)
    monkeypatch.setattr(blocks, "supply_operating_point", lambda folder, header, band, code, load: ["nodeset"])

    def supply_step_edges(folder, header, vdd, band, code, load, nodesets, step_at, step_v, stop, name):
        seen[name] = (band, code)
        return clock(4.0e9, 4.0e9 * (1 + 50e-6 * step_v * 1e3))

    monkeypatch.setattr(blocks, "supply_step_edges", supply_step_edges)


def test_model_bench_keeps_the_supply_runs_operating_point(monkeypatch, tmp_path):
    seen = {}
    fake_model_blocks(monkeypatch, seen)
    found = bench.simulate_blocks(bench._simulate_blocks, 2, tmp_path, tmp_path / "header.spice", 0.7, False)
    point = bench.lock_point(found["f_table"])
    assert found["supply_point"] == point
    assert seen == {"supply_up": point, "supply_down": point}
    figures = bench.supply_figures(found["supply_edges"], found["supply_point"])
    assert (figures["supply_band"], figures["supply_code"]) == point
    assert figures["supply_ppm_per_mv"] == pytest.approx(50, rel=0.01)


def test_lane_part_of_the_model_has_no_supply_point(monkeypatch, tmp_path):
    seen = {}
    fake_model_blocks(monkeypatch, seen)
    found = bench.simulate_blocks(bench._simulate_blocks, 2, tmp_path, tmp_path / "header.spice", 0.7, True)
    assert found["supply_point"] is None and seen == {}
    with pytest.raises(bench.ModelBenchError):
        bench.supply_figures(found["supply_edges"], found["supply_point"])
