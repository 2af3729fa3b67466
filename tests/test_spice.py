# ==========================================================================
# test_spice.py  ngspice runs, corners and free cores
# ==========================================================================

import pytest

from benches.sim import spice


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


# --------------------------------------------------------------------------
# Free cores and the admission of further runs
# --------------------------------------------------------------------------

STAT = "cpu  {user} 0 {system} {idle} {iowait} 0 0 0 0 0\ncpu0 1 2 3 4 5\nintr 1 2\n"


def stat(user, idle, system=0, iowait=0):
    return STAT.format(user=user, system=system, idle=idle, iowait=iowait)


def test_idle_and_total_read_the_cpu_line():
    assert spice.idle_and_total(stat(100, 300, system=50, iowait=20)) == (320, 470)


def test_free_cores_between_readings():
    # 8 cores: a quarter of the jiffies idle is two free cores, three quarters six
    assert spice.free_cores_between((0, 0), (250, 1000), 8) == 2.0
    assert spice.free_cores_between((0, 0), (750, 1000), 8) == 6.0
    with pytest.raises(spice.SpiceError):
        spice.free_cores_between((250, 1000), (0, 0), 8)


def test_garbled_or_missing_stat_fails():
    for text in ("", "intr 1 2\n", "cpu  1 2 x 4 5\n", "cpu  1 2 3\n"):
        with pytest.raises(spice.SpiceError):
            spice.idle_and_total(text)


class Machine:
    """A /proc/stat that advances by hand: `busy` of `cores` cores at work."""

    def __init__(self, cores=8):
        self.cores, self.now, self.user, self.idle, self.busy = cores, 0.0, 0, 0, cores

    def advance(self, seconds):
        self.user += int(100 * seconds * self.busy)
        self.idle += int(100 * seconds * (self.cores - self.busy))
        self.now += seconds

    def read(self):
        return stat(self.user, self.idle)


def admission(machine):
    return spice.Admission(read_stat=machine.read, cores=machine.cores, clock=lambda: machine.now)


def sampling(busy):
    """A machine with `busy` cores at work and a gate with one run active
    whose first sample has begun."""
    machine = Machine()
    machine.busy = busy
    gate = admission(machine)
    gate.active = 1
    gate.may_start()
    return machine, gate


def test_first_run_starts_on_a_full_machine():
    machine = Machine()
    gate = admission(machine)
    assert gate.may_start()


def test_further_run_waits_for_an_idle_core():
    machine = Machine()
    gate = admission(machine)
    gate.active = 1
    assert not gate.may_start()              # a sample begins
    machine.advance(4)
    assert not gate.may_start()              # eight busy cores: none free
    machine.busy = 6
    assert not gate.may_start()              # a fresh sample begins
    machine.advance(4)
    assert gate.may_start()                  # two idle cores over the sample


def test_half_an_idle_core_is_not_enough():
    machine, gate = sampling(7.5)
    machine.advance(4)
    assert not gate.may_start()


def test_one_further_run_a_sample():
    # after a further run starts, the next one needs a sample that began after it
    machine, gate = sampling(4)
    machine.advance(4)
    gate.acquire(True)                       # the second run
    assert gate.active == 2
    assert not gate.may_start()              # the old sample no longer counts
    machine.advance(1)
    assert not gate.may_start()
    machine.advance(3)
    assert gate.may_start()


def test_a_stale_sample_is_begun_again():
    machine, gate = sampling(2)
    machine.advance(60)
    assert not gate.may_start()              # 60 s old: begun afresh, not averaged
    machine.advance(4)
    assert gate.may_start()


def test_outside_signoff_every_run_starts():
    machine = Machine()
    gate = admission(machine)
    for _ in range(3):
        gate.acquire(False)
    assert gate.active == 3
