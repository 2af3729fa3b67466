# ==========================================================================
# test_cpu.py  CPU time figures of the benches
# ==========================================================================

import subprocess
import sys

import pytest

from benches import deck_cpu
from benches.sim import spice

BURN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}: pass\n"


# --------------------------------------------------------------------------
# Command benches
# --------------------------------------------------------------------------

def test_cpu_seconds_counts_a_child_that_has_ended():
    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", BURN.format(seconds=0.6)], check=True)
    added = spice.cpu_seconds() - before
    assert 0.55 < added < 1.0


def test_print_cpu_writes_a_figure(capsys):
    spice.print_cpu()
    line = capsys.readouterr().out.strip()
    name, value = line.split(" = ")
    assert name == "cpu_s" and float(value) > 0


# --------------------------------------------------------------------------
# Deck benches
# --------------------------------------------------------------------------

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 25.000000
No. of Data Rows : 1
Total analysis time (seconds) = 0.75
gain_040 = 1.8
Total analysis time (seconds) = 2.5E-01
Total analysis time (seconds) = 3
"""


def test_readings_of_every_stretch_are_added():
    assert deck_cpu.analysis_seconds(LOG) == pytest.approx(4.0)


def test_a_single_reading_is_taken_as_it_is():
    assert deck_cpu.analysis_seconds("Total analysis time (seconds) = 0.0123\n") == pytest.approx(0.0123)


def test_a_log_without_a_reading_fails():
    with pytest.raises(deck_cpu.DeckCpuError):
        deck_cpu.analysis_seconds("gain_040 = 1.8\n")


def test_a_garbled_reading_fails():
    with pytest.raises(deck_cpu.DeckCpuError):
        deck_cpu.analysis_seconds("Total analysis time (seconds) = nan\n")


def test_post_fails_without_a_log(tmp_path):
    done = subprocess.run([sys.executable, "benches/deck_cpu.py"], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True, cwd=spice.ROOT)
    assert done.returncode != 0 and "cpu_s" not in done.stdout


def test_post_prints_the_figure(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    done = subprocess.run([sys.executable, "benches/deck_cpu.py"], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True, cwd=spice.ROOT)
    assert done.returncode == 0 and done.stdout.strip() == "cpu_s = 4.00"
