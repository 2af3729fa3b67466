# ==========================================================================
# spice.py  ngspice runs at a corner of the lock
# ==========================================================================

import os
import re
import resource
import signal
import subprocess
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "lane.limits.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"

MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# Lines that void a run, after the ones that signoff itself reads as fatal
FATAL = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|"
    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
    r"^Too (few|many) parameters for subcircuit|(measure|\bmeas) .* failed|Could not find include file",
    re.M)


class SpiceError(RuntimeError):
    pass


# Every ngspice of this process while it runs. A bench ends at its first
# failed run, so stop_all ends the runs still going and refuses new ones,
# instead of letting the bench wait for results it can no longer use.
_RUNNING = set()
_RUNNING_LOCK = threading.Lock()
_STOPPED = threading.Event()


def start(argv, **options):
    """Popen of an ngspice run, tracked until finish() is called on it."""
    with _RUNNING_LOCK:
        if _STOPPED.is_set():
            raise SpiceError("not started: another run of the bench failed")
        try:
            process = subprocess.Popen(argv, **options)
        except FileNotFoundError:
            raise SpiceError("ngspice is not installed") from None
        _RUNNING.add(process)
    return process


def finish(process):
    with _RUNNING_LOCK:
        _RUNNING.discard(process)


def stop_all():
    """Ends every ngspice run of this process and refuses new ones."""
    with _RUNNING_LOCK:
        _STOPPED.set()
        for process in _RUNNING:
            process.kill()


def stopped():
    return _STOPPED.is_set()


# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def corner_from_environment():
    """The corner that signoff hands a command bench, else tt, with any crossed
    supply, temperature, passive scale or wire load given beside it."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    table = corners()
    if name not in table:
        raise SpiceError(f"unknown corner {name!r}")
    corner = dict(table[name])
    corner["params"] = dict(corner["params"])
    for key, place in (("vdd", corner), ("temp", corner), ("rscale", corner["params"]),
                       ("cscale", corner["params"]), ("wire", corner["params"])):
        given = os.environ.get(f"SIGNOFF_{key.upper()}")
        if given is not None:
            try:
                place[key] = float(given)
            except ValueError:
                raise SpiceError(f"SIGNOFF_{key.upper()} is not a number: {given!r}") from None
    return corner


def runs_at_once(under_signoff, alone, environment=os.environ):
    """How many simulations a bench runs side by side, at most.

    signoff runs eight benches at once on eight cores, so a bench that
    started its own parallel runs there overcommitted the machine and
    reached its time-out by waiting; outside signoff a bench has the
    machine to itself. Under signoff every run after a bench's first also
    waits for a free core (see Admission).
    """
    count = under_signoff if environment.get("SIGNOFF_DIR") else alone
    if not isinstance(count, int) or count < 1:
        raise SpiceError(f"{count!r} simulations at once")
    return count


# --------------------------------------------------------------------------
# Free cores
# --------------------------------------------------------------------------

def read_stat():
    """The text of /proc/stat."""
    return Path("/proc/stat").read_text()


def idle_and_total(text):
    """(idle, total) jiffies of the machine from the text of /proc/stat.

    idle counts iowait with it; total is every field of the "cpu" line.
    """
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "cpu":
            try:
                fields = [int(word) for word in words[1:]]
            except ValueError:
                raise SpiceError(f"/proc/stat cpu line is not numbers: {line!r}") from None
            if len(fields) < 5:
                raise SpiceError(f"/proc/stat cpu line has {len(fields)} fields, not at least 5")
            return fields[3] + fields[4], sum(fields)
    raise SpiceError("/proc/stat has no cpu line")


def free_cores_between(first, second, cores):
    """Cores left idle between two (idle, total) readings of /proc/stat."""
    idle = second[0] - first[0]
    total = second[1] - first[1]
    if total <= 0 or idle < 0 or idle > total:
        raise SpiceError(f"/proc/stat readings out of order: {first} then {second}")
    return cores * idle / total


class Admission:
    """Starts the runs of a bench under signoff one core at a time.

    The first run of a bench starts at once. A further one starts only
    while the machine has at least GROW_AT cores idle, read from /proc/stat
    over the last SAMPLE_S seconds, and at most one a sample, so that the
    one it started shows in the next reading. signoff runs eight benches
    on eight cores, so while they all run a bench keeps one run; when some
    have finished, the benches still running take the idle cores. The
    figures do not depend on it: each run is a deck of its own.
    """

    SAMPLE_S = 3.0
    GROW_AT = 1.0

    def __init__(self, read_stat=read_stat, cores=None, clock=time.monotonic):
        self.read_stat = read_stat
        self.cores = cores or os.cpu_count() or 1
        self.clock = clock
        self.active = 0
        self.condition = threading.Condition()
        self.reading = None          # (time, (idle, total)) where the current sample began
        self.grown_at = None         # when a further run last started

    def fresh_free_cores(self):
        """Idle cores over a sample that has just ended and began after the last
        further run started, else None."""
        now = self.clock()
        stat = idle_and_total(self.read_stat())
        # a sample begins afresh after a further run started, and where no run
        # has asked for so long that the reading would average old load
        if (self.reading is None or (self.grown_at is not None and self.reading[0] < self.grown_at)
                or now - self.reading[0] > 2 * self.SAMPLE_S):
            self.reading = (now, stat)
            return None
        if now - self.reading[0] < self.SAMPLE_S:
            return None
        free = free_cores_between(self.reading[1], stat, self.cores)
        self.reading = (now, stat)
        return free

    def may_start(self):
        if self.active == 0:
            return True
        free = self.fresh_free_cores()
        return free is not None and free >= self.GROW_AT

    def acquire(self, under_signoff):
        with self.condition:
            while True:
                if _STOPPED.is_set():
                    raise SpiceError("not started: another run of the bench failed")
                if not under_signoff or self.may_start():
                    if self.active > 0 and under_signoff:
                        self.grown_at = self.clock()
                    self.active += 1
                    return
                self.condition.wait(timeout=self.SAMPLE_S / 3)

    def release(self):
        with self.condition:
            self.active -= 1
            self.condition.notify_all()


ADMISSION = Admission()


def run_folder(bench, corner, out=None):
    """The run folder that signoff gives, else the one asked for, else build/BENCH/CORNER."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or out or ROOT / "build" / bench / corner)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def header_text(corner, seed=1):
    lines = [f"* {corner['name']}",
             f".include {PDK / 'models' / 'ngspice' / MODEL_FILES[corner['process']]}",
             f".option seed={seed}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def header_path(folder, corner):
    """signoff's header where signoff runs the bench, else one written here."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        if not Path(given).is_file():
            raise SpiceError(f"missing header {given}")
        return Path(given)
    path = Path(folder).resolve() / "header.spice"
    path.write_text(header_text(corner))
    return path


def netlist_lines(cells):
    """Includes for the block files, from signoff's netlist when it gives one."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        if not Path(given).is_file():
            raise SpiceError(f"missing netlist {given}")
        return [f".include {given}"]
    return [f".include {ROOT / 'cells' / (cell + '.sp')}" for cell in cells]


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def write_spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {PDK / 'models' / 'osdi' / 'bsimcmg.osdi'}\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def cpu_limit(seconds):
    """A function that caps the CPU time of the process it runs in, for Popen's preexec_fn.

    The cap counts the run's own work, so a loaded machine, on which every
    run takes longer in wall time, does not trip it.
    """
    def limit():
        resource.setrlimit(resource.RLIMIT_CPU, (int(seconds), int(seconds)))
    return limit


def run(deck_text, folder, name, cpu_s=3600):
    """Runs one deck in its folder and returns the log. Any fatal line raises, and so
    does a run that uses more than cpu_s seconds of CPU."""
    folder = Path(folder)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    ADMISSION.acquire(bool(os.environ.get("SIGNOFF_DIR")))
    try:
        process = start(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                        stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                        preexec_fn=cpu_limit(cpu_s))
        try:
            stdout, stderr = process.communicate()
        finally:
            finish(process)
    finally:
        ADMISSION.release()
    log = stdout + stderr
    (folder / f"{name}.log").write_text(log)
    if process.returncode == -signal.SIGKILL and stopped():
        raise SpiceError(f"{name}: ended because another run of the bench failed")
    if process.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise SpiceError(f"{name}: ngspice stopped at its limit of {cpu_s} CPU seconds")
    fatal = [line.strip() for line in log.splitlines() if FATAL.search(line)]
    if process.returncode != 0 or fatal:
        reason = fatal[0] if fatal else f"exit code {process.returncode}"
        raise SpiceError(f"{name}: {reason} (see {folder / (name + '.log')})")
    return log


# --------------------------------------------------------------------------
# CPU time of a bench
# --------------------------------------------------------------------------

def cpu_seconds():
    """User and system CPU seconds of this process and of every child it has waited for.

    A child's own children count once it has waited for them, so an ngspice
    run, a simulator under cocotb and a make of the flow all add theirs.
    """
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cpu():
    """The bench's CPU time as its figure cpu_s."""
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)


def values(log):
    """name = number lines of a log, last value of each name."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$", log, re.M):
        if re.search(r"\b(bytes|MB)\b", match[3]):
            continue
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            pass
    return found
