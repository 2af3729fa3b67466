# ==========================================================================
# test_supply_sense.py  the bias block's supply sense and its fault
# ==========================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

from benches.sim import mismatch

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "supply_sense_drains_swapped.patch"


def devices(text):
    """Device name to (drain, gate, source) of every transistor of the bias block, lower case."""
    return {words[0]: tuple(words[1:4]) for words in mismatch.subcircuits(text)["bias"] if words[0][0] == "n"}


def test_sense_and_held_stacks_share_the_band_gate_line():
    found = devices((ROOT / "cells" / "bias.sp").read_text())
    assert found["np_sense2"] == ("level", "ib_band", "sense_s1")
    assert found["np_held2"] == ("diff", "ib_band", "held_s1")
    assert found["np_inj_band2"][:2] == ("ib_band", "diff")
    assert found["np_inj_dac2"][:2] == ("ib_dac", "diff")


def test_fault_swaps_the_two_drains(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path, check=True)
    before = devices((ROOT / "cells" / "bias.sp").read_text())
    after = devices((tmp_path / "cells" / "bias.sp").read_text())
    changed = sorted(name for name in before if before[name] != after[name])
    assert changed == ["np_held2", "np_sense2"]
    assert after["np_sense2"][0] == "diff" and after["np_held2"][0] == "level"


def test_fault_fails_on_a_changed_cell(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    bias = tmp_path / "cells" / "bias.sp"
    bias.write_text(bias.read_text().replace("Np_sense2     level", "Np_sense2     other"))
    with pytest.raises(subprocess.CalledProcessError):
        subprocess.run(["patch", "-p1", "-s", "--dry-run", "-i", str(FAULT)], cwd=tmp_path, check=True,
                       capture_output=True)
