# ==========================================================================
# test_spice.py  ngspice command lines
# ==========================================================================

from benches.sim import spice


def test_command_at_normal_priority_is_unchanged():
    spice.PRIORITY["nice"] = 0
    assert spice.command(["ngspice", "-b", "deck.sp"]) == ["ngspice", "-b", "deck.sp"]


def test_command_at_a_lower_priority_runs_under_nice():
    spice.PRIORITY["nice"] = 5
    try:
        assert spice.command(["ngspice", "-b", "deck.sp"]) == ["nice", "-n", "5", "ngspice", "-b", "deck.sp"]
    finally:
        spice.PRIORITY["nice"] = 0


# --------------------------------------------------------------------------
# Runs ended together
# --------------------------------------------------------------------------

def test_stop_all_ends_a_running_process_and_refuses_new_ones(monkeypatch):
    import subprocess
    import threading

    import pytest

    monkeypatch.setattr(spice, "_STOPPED", threading.Event())
    monkeypatch.setattr(spice, "_RUNNING", set())
    process = spice.start(["sleep", "30"], stdout=subprocess.DEVNULL)
    assert not spice.stopped()
    spice.stop_all()
    assert process.wait(timeout=10) < 0
    spice.finish(process)
    assert spice.stopped()
    with pytest.raises(spice.SpiceError, match="another run"):
        spice.start(["sleep", "30"])


def test_a_missing_program_fails(monkeypatch):
    import threading

    import pytest

    monkeypatch.setattr(spice, "_STOPPED", threading.Event())
    with pytest.raises(spice.SpiceError, match="not installed"):
        spice.start(["no-such-ngspice-program"])


# --------------------------------------------------------------------------
# Corners from the environment
# --------------------------------------------------------------------------

def test_crossed_settings_replace_the_corners_own(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    monkeypatch.setenv("SIGNOFF_WIRE", "2")
    corner = spice.corner_from_environment()
    assert corner["name"] == "ss" and corner["temp"] == 0.0 and corner["vdd"] == 0.665
    assert corner["params"]["wire"] == 2.0 and corner["params"]["rscale"] == 1.15
    # the lock's own table is untouched
    assert spice.corners()["ss"]["temp"] == 105


def test_a_garbled_crossed_setting_fails(monkeypatch):
    import pytest

    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7V")
    with pytest.raises(spice.SpiceError):
        spice.corner_from_environment()


def test_an_unknown_corner_fails(monkeypatch):
    import pytest

    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    with pytest.raises(spice.SpiceError):
        spice.corner_from_environment()


# --------------------------------------------------------------------------
# Simulations at once
# --------------------------------------------------------------------------

def test_runs_at_once_under_signoff_and_alone(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert spice.runs_at_once(1, 3) == 3
    assert spice.runs_at_once(3, 1) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spice.runs_at_once(1, 3) == 1
    assert spice.runs_at_once(3, 1) == 3


def test_runs_at_once_of_none_fails(monkeypatch):
    import pytest

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    for count in (0, -2, None, 1.5):
        with pytest.raises(spice.SpiceError):
            spice.runs_at_once(1, count)
