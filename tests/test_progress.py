# ==========================================================================
# test_progress.py  progress of the long benches on stderr
# ==========================================================================

import importlib.util
import re
import subprocess
import sys
import types
from pathlib import Path

import pytest

from benches.sim import bench

# one CPU second in a child, which the step must count once it has waited
BURN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 1.2: pass\n"

SPEC = importlib.util.spec_from_file_location(
    "lane_bench", Path(__file__).resolve().parent.parent / "benches" / "lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)


def clock(monkeypatch, *readings, cpu=(0.0, 0.0)):
    """bench's wall clock and CPU count replaced by the readings given, in turn."""
    values = iter(readings)
    monkeypatch.setattr(bench, "time", types.SimpleNamespace(monotonic=lambda: next(values)))
    counts = iter(cpu)
    monkeypatch.setattr(bench.spice, "cpu_seconds", lambda: next(counts))


def test_step_says_its_start_and_duration_on_stderr(monkeypatch, capsys):
    clock(monkeypatch, 100.0, 512.4, cpu=(30.0, 1270.6))
    monkeypatch.setitem(bench.PROGRESS, "label", "lane")
    with bench.step("block runs"):
        pass
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == ["[lane] block runs: start",
                                         "[lane] block runs: done in 412 s, 1241 CPU s"]


def test_step_counts_the_cpu_of_a_run_it_waited_for(monkeypatch, capsys):
    monkeypatch.setitem(bench.PROGRESS, "label", "model")
    with bench.step("burn"):
        subprocess.run([sys.executable, "-c", BURN], check=True)
    last = capsys.readouterr().err.splitlines()[-1]
    wall, cpu = re.fullmatch(r"\[model\] burn: done in (\d+) s, (\d+) CPU s", last).groups()
    assert int(cpu) == 1 and int(wall) >= 1


def test_step_gives_its_plan_at_the_start(monkeypatch, capsys):
    clock(monkeypatch, 0.0, 3.0)
    monkeypatch.setitem(bench.PROGRESS, "label", "model")
    with bench.step("free run", "187 bits"):
        pass
    assert capsys.readouterr().err.splitlines()[0] == "[model] free run: start, 187 bits"


@pytest.mark.parametrize("failure", [RuntimeError("no waveform"), KeyboardInterrupt()])
def test_failing_step_reports_and_raises_on(monkeypatch, capsys, failure):
    clock(monkeypatch, 10.0, 17.0)
    monkeypatch.setitem(bench.PROGRESS, "label", "lane")
    with pytest.raises(type(failure)):
        with bench.step("lane transient"):
            raise failure
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == ["[lane] lane transient: start",
                                         "[lane] lane transient: failed after 7 s, 0 CPU s"]


def test_lane_plan_scales_the_bits_of_the_deck():
    plan = lane.lane_plan(187)
    assert plan.startswith("187 bits, about 486 s of wall time expected (estimate: 2.6 CPU s a bit at tt")
    assert lane.lane_plan(100).startswith("100 bits, about 260 s")
    assert lane.lane_plan(50, 2).startswith("50 bits each, 2 runs at once, about 130 s")


def test_lane_plan_of_no_bits_fails():
    with pytest.raises(lane.BenchError):
        lane.lane_plan(0)


def test_part_labels_the_progress(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setitem(bench.PROGRESS, "label", "model")

    def run_table(folder):
        with bench.step("block runs"):
            pass

    monkeypatch.setattr(lane, "run_table", run_table)
    monkeypatch.setattr(lane.sys, "argv", ["lane.py", "table", "--out", str(tmp_path)])
    lane.main()
    lines = capsys.readouterr().err.splitlines()
    assert lines[0] == "[table] block runs: start"
    assert lines[1].startswith("[table] block runs: done in ")
