# ==========================================================================
# test_table.py  frequency table part of the model bench
# ==========================================================================

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.sim import bench, blocks
from benches.sim.bench import ModelBenchError

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "dac_binary_select_swapped.patch"

SPEC = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

# --------------------------------------------------------------------------
# Synthetic blocks
# --------------------------------------------------------------------------

# Sources and ring chosen so that f(band, code) is a straight line:
# f = 2 GHz + 1 GHz/mA * I, with I = base + band step + DAC + pump at rest.
BASE_A = 1.5e-3
BAND_A = 0.3e-3
LSB_A = 1.6e-6
REST_A = 0.1e-3
OFFSET_HZ = 2e9
GAIN_HZ_PER_A = 1e12
CORNER = {"name": "tt", "vdd": 0.7}


def ring_frequency(current):
    return OFFSET_HZ + GAIN_HZ_PER_A * np.asarray(current)


def binary_dac(code, weights=(1, 2, 4)):
    return sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1) + 8 * (code >> 3)


def fake_blocks(monkeypatch, dac=binary_dac, rest=REST_A, sources=None, ring=None, pump=None):
    """Block runs of the table replaced by the straight-line sources and ring above."""
    def source(band, code):
        return BASE_A + band * BAND_A + LSB_A * dac(code)

    def ring_curves(folder, header, vdd, steps, name, load):
        current = np.array([source(band, code) + rest for band, code in steps])
        return current, ring_frequency(current), 0.2 + 100 * current

    def source_currents(folder, header, level):
        return np.array([[source(band, code) for code in range(256)] for band in range(4)])

    def pump_run(folder, header, levels):
        return np.full(len(levels), 2e-6), np.full(len(levels), rest), 30e-12

    monkeypatch.setattr(blocks, "clock_load", lambda folder, header: 1e-15)
    monkeypatch.setattr(blocks, "ring_curves", ring or ring_curves)
    monkeypatch.setattr(blocks, "source_currents", sources or source_currents)
    monkeypatch.setattr(blocks, "pump", pump or pump_run)
    monkeypatch.setattr(bench.spice, "stop_all", lambda: None)


def table(tmp_path):
    return bench.table(tmp_path, CORNER, tmp_path / "header.spice", [])


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def test_figures_of_a_known_table(monkeypatch, tmp_path):
    fake_blocks(monkeypatch)
    found = table(tmp_path)
    assert list(found) == bench.TABLE_FIGURES
    assert found["dac_monotonic"] == 1
    # 1.6 MHz a code against band 0, code 0 at 1.6 mA (3.6 GHz)
    assert found["dac_step_max_ppm"] == pytest.approx(1.6e6 / 3.6e9 * 1e6, rel=1e-6)
    # bands 300 uA apart overlap a DAC of 408 uA: 3.6 GHz up to band 3, code 255
    assert found["cover_low_ghz"] == pytest.approx(3.6, rel=1e-6)
    assert found["cover_high_ghz"] == pytest.approx(4.908, rel=1e-6)


def test_resting_pump_current_joins_the_sources(monkeypatch, tmp_path):
    fake_blocks(monkeypatch, rest=2 * REST_A)
    found = table(tmp_path)
    assert found["cover_low_ghz"] == pytest.approx(3.7, rel=1e-6)
    assert found["cover_high_ghz"] == pytest.approx(5.008, rel=1e-6)


def test_swapped_binary_cells_step_back(monkeypatch, tmp_path):
    # codes 0 to 7 give 0 1 4 5 2 3 6 7 LSB: 3 LSB up at code 1 to 2 in band 0
    fake_blocks(monkeypatch, dac=lambda code: binary_dac(code, (1, 4, 2)))
    found = table(tmp_path)
    assert found["dac_monotonic"] == 0
    assert found["dac_step_max_ppm"] == pytest.approx(4.8e6 / (3.6e9 + 1.6e6) * 1e6, rel=1e-6)


@pytest.mark.parametrize("shift, monotonic", [(-5, 0), (5, 1)])
def test_largest_step_either_way(monkeypatch, tmp_path, shift, monotonic):
    # codes from 100 on move 5 LSB, so the step from code 99 is 4 LSB back or 6 up
    fake_blocks(monkeypatch, dac=lambda code: code + (shift if code >= 100 else 0))
    found = table(tmp_path)
    low = ring_frequency(BASE_A + REST_A + 99 * LSB_A)
    assert found["dac_monotonic"] == monotonic
    assert found["dac_step_max_ppm"] == pytest.approx(abs(1 + shift) * LSB_A * GAIN_HZ_PER_A / low * 1e6, rel=1e-6)


# --------------------------------------------------------------------------
# Missing and garbled inputs
# --------------------------------------------------------------------------

def short_sources(folder, header, level):
    return np.zeros((4, 255))


def sources_with_nan(folder, header, level):
    currents = np.full((4, 256), 2e-3)
    currents[2, 17] = np.nan
    return currents


def missing_stairs(folder, header, vdd, steps, name, load):
    raise blocks.BlockError(f"no waveform file {name}/stairs.txt")


def pump_at_two_levels(folder, header, levels):
    return np.full(2, 2e-6), np.full(2, REST_A), 30e-12


@pytest.mark.parametrize("replaced", [{"sources": short_sources}, {"sources": sources_with_nan},
                                      {"ring": missing_stairs}, {"pump": pump_at_two_levels}])
def test_missing_or_garbled_block_result_fails(monkeypatch, tmp_path, replaced):
    fake_blocks(monkeypatch, **replaced)
    with pytest.raises(ModelBenchError):
        table(tmp_path)


# --------------------------------------------------------------------------
# Block runs of the model and of the lane's part
# --------------------------------------------------------------------------

def fake_model_blocks(monkeypatch, calls):
    """The table's fake blocks and every other block run of the model, each call recorded."""
    fake_blocks(monkeypatch)

    def recorded(name, value):
        def run(*arguments):
            calls.append(name)
            return value
        return run

    monkeypatch.setattr(blocks, "sampler_thresholds", recorded("thresholds", ([0.0] * 8, [0.0] * 7)))
    monkeypatch.setattr(blocks, "sampler_timing", recorded("timing", 8e-12))
    monkeypatch.setattr(blocks, "front_pulse", recorded("front", (np.arange(4.0), np.ones(4))))
    monkeypatch.setattr(blocks, "latency_run", recorded("latency", None))
    monkeypatch.setattr(blocks, "latency_measured", recorded("latency measured", (6.7, 4e9)))
    monkeypatch.setattr(blocks, "supply_operating_point", recorded("supply op", []))
    monkeypatch.setattr(blocks, "supply_step_edges", recorded("supply", np.arange(10.0)))
    monkeypatch.setattr(blocks, "direct_frequency", recorded("direct", 4e9))


@pytest.mark.parametrize("workers", [1, 3])
def test_lane_part_runs_no_latency_supply_or_direct_run(monkeypatch, tmp_path, workers):
    calls = []
    fake_model_blocks(monkeypatch, calls)
    found = bench.simulate_blocks(bench._simulate_blocks, workers, tmp_path, tmp_path / "header.spice", 0.7, True)
    assert sorted(calls) == ["front", "thresholds", "timing"]
    assert found["latency_ui"] == bench.LANE_LATENCY_UI == 8.0
    assert found["direct"] == [] and found["supply_edges"] == {}


def test_model_runs_its_latency_supply_and_direct_runs(monkeypatch, tmp_path):
    calls = []
    fake_model_blocks(monkeypatch, calls)
    found = bench.simulate_blocks(bench._simulate_blocks, 2, tmp_path, tmp_path / "header.spice", 0.7, False)
    assert calls.count("latency") == 1 and calls.count("latency measured") == 1
    assert calls.count("direct") == 16 and calls.count("supply") == 2
    assert found["latency_ui"] == 6.7


# --------------------------------------------------------------------------
# Bench part
# --------------------------------------------------------------------------

def test_table_part_prints_its_four_figures(monkeypatch, tmp_path, capsys):
    fake_blocks(monkeypatch)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    lane.run_table(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == bench.TABLE_FIGURES
    assert lines[0] == "dac_monotonic = 1"
    assert float(lines[3].split(" = ")[1]) == pytest.approx(4.908, rel=1e-5)


def test_table_part_fails_on_a_failed_run(monkeypatch, tmp_path, capsys):
    fake_blocks(monkeypatch, ring=missing_stairs)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(sys, "argv", ["lane.py", "table", "--out", str(tmp_path)])
    with pytest.raises(SystemExit) as stopped:
        lane.main()
    assert stopped.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    # the progress of the block runs, then the error as the last line
    lines = captured.err.splitlines()
    assert lines[0] == "[table] block runs: start"
    assert lines[-2].startswith("[table] block runs: failed after ")
    assert lines[-1].startswith("table: ") and "stairs" in lines[-1]


# --------------------------------------------------------------------------
# Fault
# --------------------------------------------------------------------------

def test_fault_applies_cleanly_to_the_tree():
    assert "deliberate test bug" in FAULT.read_text().splitlines()[0].lower()
    checked = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(FAULT)], cwd=ROOT,
                             capture_output=True, text=True)
    assert checked.returncode == 0, checked.stdout + checked.stderr
    assert "offset" not in checked.stdout and "fuzz" not in checked.stdout


def test_fault_swaps_the_binary_cells_select_lines_on_a_copy(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "freq_dac.sp", tmp_path / "cells" / "freq_dac.sp")
    subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    gates = {line.split()[0]: line.split()[2] for line in (tmp_path / "cells" / "freq_dac.sp").read_text().splitlines()
             if line.startswith(("Nbit1sw", "Nbit1dump", "Nbit2sw", "Nbit2dump"))}
    assert gates == {"Nbit1sw": "bit2_b", "Nbit1dump": "code2", "Nbit2sw": "bit1_b", "Nbit2dump": "code1"}
