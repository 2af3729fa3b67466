# ==========================================================================
# test_plots.py  plots of the model and lane benches: run folder, doc/plots
# ==========================================================================

import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

from benches.sim import bench

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

FIGURE_LINE = re.compile(r"^[A-Za-z_]\w* = [-+0-9.eE]+$")


def model_result(supply_point=True):
    """What model_bench.run() gives the model part, its figures made up."""
    found = {"corner": "tt", "dac_monotonic": 1, "kp_ppm": 700.0, "supply_up_ppm_per_mv": 60.0,
             "supply_down_ppm_per_mv": -55.0, "supply_ppm_per_mv": 60.0, "pull_in_ppm": 14000,
             "training": {"runs": {}}, "refless": {"runs": {}}, "bathtub": ([], [])}
    if supply_point:
        found.update({"supply_band": 2, "supply_code": 36, "supply_up_before_ghz": 4.001,
                      "supply_down_before_ghz": 4.0012})
    return found


def fake_model(monkeypatch, found):
    def draw(path, *arguments):
        Path(path).write_bytes(b"png")

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setitem(bench.PROGRESS, "label", "model")
    monkeypatch.setattr(lane.model_bench, "run", lambda *arguments, **settings: found)
    monkeypatch.setattr(lane, "training_plot", draw)
    monkeypatch.setattr(lane.model_bench, "bathtub_plot", draw)


def test_model_part_plots_into_its_run_folder(monkeypatch, tmp_path, capsys):
    fake_model(monkeypatch, model_result())
    monkeypatch.setattr(lane.sys, "argv", ["lane.py", "model", "--out", str(tmp_path), "--bathtub"])
    lane.main()
    captured = capsys.readouterr()
    # stdout holds the figures alone, the supply row's operating point beside its figure
    lines = captured.out.splitlines()
    assert all(FIGURE_LINE.match(line) for line in lines)
    index = lines.index("supply_ppm_per_mv = 60")
    assert lines[index + 1:index + 5] == ["supply_band = 2", "supply_code = 36", "supply_up_before_ghz = 4.001",
                                          "supply_down_before_ghz = 4.0012"]
    # each plot in the run folder, and stderr says where
    for name in ("bathtub", "training", "refless_training"):
        path = tmp_path / f"{name}.png"
        assert path.is_file()
        assert f"plot into {path}: done in " in captured.err


def test_model_part_without_the_supply_point_prints_nothing(monkeypatch, tmp_path, capsys):
    fake_model(monkeypatch, model_result(supply_point=False))
    monkeypatch.setattr(lane.sys, "argv", ["lane.py", "model", "--out", str(tmp_path)])
    with pytest.raises(SystemExit) as stopped:
        lane.main()
    assert stopped.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines()[-1].startswith("model: the supply sensitivity comes without its supply_band")


def test_bathtub_is_drawn_in_the_run_folder_unless_sent_elsewhere(monkeypatch, tmp_path, capsys):
    fake_model(monkeypatch, model_result())
    monkeypatch.setattr(lane.sys, "argv", ["lane.py", "model", "--out", str(tmp_path)])
    lane.main()
    assert (tmp_path / "bathtub.png").is_file()
    (tmp_path / "bathtub.png").unlink()
    elsewhere = tmp_path / "elsewhere.png"
    monkeypatch.setattr(lane.sys, "argv", ["lane.py", "model", "--out", str(tmp_path), "--bathtub", str(elsewhere)])
    lane.main()
    assert elsewhere.is_file() and not (tmp_path / "bathtub.png").exists()


def test_bathtub_does_not_take_the_part_for_its_path(monkeypatch, tmp_path, capsys):
    fake_model(monkeypatch, model_result())
    monkeypatch.setattr(lane.sys, "argv", ["lane.py", "--bathtub", "model", "--out", str(tmp_path)])
    with pytest.raises(SystemExit) as stopped:
        lane.main()
    assert stopped.value.code == 2
    assert "--bathtub takes a .png path" in capsys.readouterr().err


def dry_run(*targets):
    process = subprocess.run(["make", "-n", *targets], cwd=ROOT, capture_output=True, text=True)
    assert process.returncode == 0, process.stderr
    return process.stdout


def test_runs_leave_the_committed_plots_alone():
    for target in ("model", "lane", "bathtub"):
        commands = dry_run(target, "CORNER=ss")
        assert "benches/lane.py" in commands
        assert "doc/plots" not in commands
    assert "--out build/bathtub/ss --bathtub\n" in dry_run("bathtub", "CORNER=ss")


def test_plots_target_renews_every_committed_plot():
    commands = dry_run("plots").replace("\\\n", "")
    copies = dict((target, source) for source, target in re.findall(r"^cp (\S+) (\S+)$", commands, re.M))
    committed = [f"doc/plots/{path.name}" for pattern in ("eye", "training", "refless_training", "bathtub")
                 for path in (ROOT / "doc" / "plots").glob(f"{pattern}_*.png")]
    assert committed and sorted(copies) == sorted(committed)
    runs = [line for line in commands.splitlines() if "benches/lane.py" in line]
    for target, source in copies.items():
        # each plot from a run folder of this target, at the corner of its name
        folder = str(Path(source).parent)
        corner = target.rsplit("_", 1)[1].removesuffix(".png")
        assert folder.startswith("build/plots/")
        run = [line for line in runs if f"--out {folder}" in line]
        assert len(run) == 1 and f"SIGNOFF_CORNER={corner} " in run[0]
        assert commands.index(run[0]) < commands.index(f"cp {source} {target}")
    # no plot of an earlier run is copied
    assert commands.index("rm -rf build/plots\n") < commands.index(runs[0])
