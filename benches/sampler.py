#!/usr/bin/env python3
# ==========================================================================
# sampler.py  sampler offset before and after trim, seeded mismatch
# ==========================================================================

import argparse
import csv
import math
import os
import re
import resource
import select
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.sim import mismatch, spice  # noqa: E402
from model.tx import line_common_mode  # noqa: E402

# --------------------------------------------------------------------------
# Bench plan
# --------------------------------------------------------------------------

CELLS = ["sampler", "cml_buffer", "bias"]

PERIOD = 250e-12
FIRST_EDGE = 20e-12
# q is read and the sources for the next decision are changed 40 ps into
# the reset phase, which leaves 100 ps for the input to settle.
READ_AFTER_EDGE = 175e-12
STOP_LATE = 20e-12

# The transient runs on through stops, and with a step ceiling of 5 ps at
# ff, or 8 ps and more at tt, it ended in "timestep too small" within 30 ps
# of a rising clock edge after a stop.
TIME_STEP = "2p"
MAX_STEP = "2p"

# A trim that runs the wrong way leaves more than 100 mV, which the search
# must still measure.
SEARCH_SPAN = 0.256          # V differential, either side of zero
RESOLUTION = 0.25e-3         # V, width of the last bracket unless told
# Before trim the offsets give only their spread, which 1 mV brackets
# measure within 1 % at a sigma of 6 mV; after trim 0.5 mV is a twentieth
# of the 12 mV limit.
OFFSET_RESOLUTION = 1e-3     # V
RESIDUAL_RESOLUTION = 0.5e-3  # V
OFFSET_WINDOW = 32e-3        # V, searched first before trim
RESIDUAL_WINDOW = 8e-3       # V, searched first after trim
TRIM_DECISIONS = 1           # per step of the trim search, inputs shorted
BUFFER_LOAD_OHMS = 675       # cml_buffer load resistor, times rscale

# trim5 = 1 with a magnitude lowers the threshold (q high more often with
# shorted inputs), so a sampler whose q is high too often gets trim5 = 0.
SIGN_RAISES = False

# Every sampler of a deck shares its time steps, so the regeneration of
# each one shortens the steps of all. The 64 seeds in banks of 4 took 16 to
# 35 % less CPU time than in banks of 16, with the same decisions at tt, ss
# and ff.
BANK_SIZE = 4                # samplers in one deck
WORKERS = 4                  # ngspice runs at once, by hand
SIGNOFF_WORKERS = 1          # under signoff, which runs eight benches at once


class BenchError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# Searches
# --------------------------------------------------------------------------
# Each search is a generator that yields the next request and is sent the
# decision (0 or 1), so many samplers can be searched in one transient.

def threshold(points):
    """Input level where the decisions turn from 0 to 1, from (level, decision) pairs.

    Every 1 must lie above every 0, and both must be seen.
    """
    if not points:
        raise BenchError("no decisions")
    zeros = [level for level, decision in points if decision == 0]
    ones = [level for level, decision in points if decision == 1]
    if len(zeros) + len(ones) != len(points):
        raise BenchError("a decision is neither 0 nor 1")
    if not zeros:
        raise BenchError("every decision was 1: threshold below the search range")
    if not ones:
        raise BenchError("every decision was 0: threshold above the search range")
    if min(ones) <= max(zeros):
        raise BenchError(f"decisions are not monotonic: 1 at {min(ones):.6g}, 0 at {max(zeros):.6g}")
    return (max(zeros) + min(ones)) / 2


def steps_for(low, high, resolution=RESOLUTION):
    return max(1, math.ceil(math.log2((high - low) / resolution - 1e-9)))


def bisection(low, high, resolution=RESOLUTION):
    """Yields levels between low and high, and returns the (level, decision) pairs."""
    points = []
    for _ in range(steps_for(low, high, resolution)):
        middle = (low + high) / 2
        decision = yield middle
        points.append((middle, decision))
        if decision:
            high = middle
        else:
            low = middle
    return points


def windowed_search(window, resolution=RESOLUTION, span=SEARCH_SPAN):
    """Threshold inside a window about zero, else beyond it out to the span.

    Decisions all alike in the window put the threshold beyond its last
    level, and a second bisection runs from there to the end of the span.
    """
    points = yield from bisection(-window, window, resolution)
    decisions = {decision for _, decision in points}
    if decisions == {1}:
        points += yield from bisection(-span, min(level for level, _ in points), resolution)
    elif decisions == {0}:
        points += yield from bisection(max(level for level, _ in points), span, resolution)
    return threshold(points), points


def trim_search(decisions=TRIM_DECISIONS, sign_raises=SIGN_RAISES):
    """Sign, then the five magnitude bits from the top, on counts with inputs shorted.

    Yields (sign, magnitude) once for every decision. q high more than half
    the time means the threshold lies below zero and must be raised. A
    magnitude bit is kept unless it turns the majority over.
    """
    history = []

    def high(sign, magnitude):
        ones = 0
        for _ in range(decisions):
            decision = yield sign, magnitude
            if decision not in (0, 1):
                raise BenchError(f"decision {decision!r} is neither 0 nor 1")
            ones += decision
        history.append((sign, magnitude, ones))
        return 2 * ones > decisions

    start = yield from high(0, 0)
    sign = int(start == sign_raises)
    magnitude = 0
    for bit in range(4, -1, -1):
        trial = magnitude | (1 << bit)
        if (yield from high(sign, trial)) == start:
            magnitude = trial
    return sign, magnitude, history


def at_code(search, sign, magnitude):
    """A level search turned into (level, sign, magnitude) requests."""
    try:
        level = next(search)
        while True:
            level = search.send((yield level, sign, magnitude))
    except StopIteration as done:
        return done.value


def shorted(search):
    """A trim search turned into (level, sign, magnitude) requests at zero input."""
    try:
        sign, magnitude = next(search)
        while True:
            sign, magnitude = search.send((yield 0.0, sign, magnitude))
    except StopIteration as done:
        return done.value


def settled(search, code=(0, 0)):
    """Repeats the first request at every new trim code and drops its decision.

    A change of trim5 with bit 4 had not settled 100 ps later at ss, and
    the first decision came out on the wrong side.
    """
    try:
        request = next(search)
        while True:
            if tuple(request[1:]) != code:
                code = tuple(request[1:])
                yield request
            request = search.send((yield request))
    except StopIteration as done:
        return done.value


def calibration():
    """Offset at code zero, the trim search, and the offset left at the code found."""
    return (yield from settled(trimmed_offsets()))


def trimmed_offsets():
    offset, _ = yield from at_code(windowed_search(OFFSET_WINDOW, OFFSET_RESOLUTION), 0, 0)
    sign, magnitude, _ = yield from shorted(trim_search())
    residual, _ = yield from at_code(windowed_search(RESIDUAL_WINDOW, RESIDUAL_RESOLUTION), sign, magnitude)
    return {"offset_mv": offset * 1e3, "trim5": sign, "magnitude": magnitude,
            "residual_mv": residual * 1e3}


def lockstep(searches, cycle):
    """Runs searches side by side, one decision each per call of cycle.

    cycle(requests) gets one request per search (None once it has ended)
    and returns one decision per search.
    """
    requests = [next(search) for search in searches]
    results = [None] * len(searches)
    while any(request is not None for request in requests):
        decisions = cycle(list(requests))
        if len(decisions) != len(searches):
            raise BenchError(f"{len(decisions)} decisions for {len(searches)} samplers")
        for index, search in enumerate(searches):
            if requests[index] is None:
                continue
            try:
                requests[index] = search.send(decisions[index])
            except StopIteration as done:
                results[index] = done.value
                requests[index] = None
    return results


def drive(search, decide):
    """Runs one search on decide(request), for a single sampler."""
    return lockstep([search], lambda requests: [decide(requests[0])])[0]


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def worst_magnitude(values):
    if len(values) == 0:
        raise BenchError("no values")
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise BenchError("a value is not finite")
    return float(np.max(np.abs(values)))


def spread(values):
    """Sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise BenchError("too few finite values for a standard deviation")
    return float(np.std(values, ddof=1))


# --------------------------------------------------------------------------
# Logs
# --------------------------------------------------------------------------

def read_values(text, names):
    """The values named, each printed exactly once in the step's text."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w]*(?:\[last\])?)\s*=\s*(\S+)\s*$", text, re.M):
        name = match[1].lower()
        if name not in names:
            continue
        if name in found:
            raise BenchError(f"{name} printed twice in one step")
        try:
            found[name] = float(match[2])
        except ValueError:
            raise BenchError(f"{name} is not a number: {match[2]}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"step did not print {', '.join(missing)}")
    return found


def decision(q, qb, supply, label):
    """0 or 1 from q and qb read in the reset phase."""
    # A spurious operating point can leave nodes far outside the rails
    if not all(-0.1 * supply < level < 1.1 * supply for level in (q, qb)):
        raise BenchError(f"{label} outside the rails: q {q:.3g} V, qb {qb:.3g} V")
    if abs(q - qb) < 0.5 * supply:
        raise BenchError(f"{label} unresolved: q {q:.3f} V, qb {qb:.3f} V")
    return int(q > qb)


# --------------------------------------------------------------------------
# ngspice session
# --------------------------------------------------------------------------

class Session:
    """One interactive ngspice on a deck, driven step by step."""

    def __init__(self, folder, name, deck_text):
        self.folder = Path(folder)
        spice.write_spiceinit(self.folder)
        (self.folder / f"{name}.sp").write_text(deck_text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        self.buffer = b""
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        try:
            self.process = spice.start(["ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                       env=environment, stdin=subprocess.PIPE,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except spice.SpiceError as error:
            self.log.close()
            raise BenchError(str(error)) from None

    def step(self, commands):
        self.count += 1
        marker = f"sampler_step_{self.count}_done"
        try:
            self.process.stdin.write(("\n".join(commands + [f"echo {marker}"]) + "\n").encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError("ngspice quit") from None
        text = self.read_until(marker)
        self.log.write(text)
        self.log.flush()
        fatal = [line.strip() for line in text.splitlines() if spice.FATAL.search(line)]
        if fatal:
            raise BenchError(f"{fatal[0]} (see {self.log.name})")
        return text

    def read_until(self, marker):
        pattern = re.compile(rb"^" + re.escape(marker.encode()) + rb"\r?$", re.M)
        stream = self.process.stdout.fileno()
        while True:
            found = pattern.search(self.buffer)
            if found:
                text = self.buffer[:found.end()].decode(errors="replace")
                self.buffer = self.buffer[found.end():]
                return text
            select.select([stream], [], [])
            chunk = os.read(stream, 65536)
            if not chunk:
                self.log.write(self.buffer.decode(errors="replace"))
                if spice.stopped():
                    raise BenchError("ngspice ended because another run of the bench failed")
                raise BenchError(f"ngspice quit (see {self.log.name})")
            self.buffer += chunk

    def close(self):
        try:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=30)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        spice.finish(self.process)
        self.log.close()


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def includes(header):
    return "\n".join([f".include {header}"] + spice.netlist_lines(CELLS))


def common_mode_deck(header):
    # calibration shorts the buffer inputs to the line's centre tap
    return f"""* buffer output common mode with shorted inputs
{includes(header)}
vdd vdd 0 {{vdd}}
vin bufin 0 {line_common_mode():.6g}
ibias vdd ibias 50u
xbias ibias ib_cml ib_band ib_dac ib_cp vdd 0 bias
vsink ib_band 0 {{vdd}}
rsink_dac ib_dac ib_band 1
rsink_cp ib_cp ib_band 1
xbuf bufin bufin outp outn ib_cml vdd 0 cml_buffer
.control
op
let common = (v(outp) + v(outn))/2
print common
.endc
.end
"""


def instance(index):
    return f"xs{index}"


def sampler_lines(index):
    """One sampler of the bank with its own sources and loads."""
    trims = " ".join(f"trim{bit}_{index}" for bit in range(5, -1, -1))
    sources = "\n".join(f"vtrim{bit}_{index} trim{bit}_{index} 0 0" for bit in range(6))
    return f"""
* sampler {index}: differential input about the common mode, trim bits from the logic
vdiff_p{index} inp_src{index} cm dc 0
vdiff_n{index} inn_src{index} cm dc 0
rsrc_p{index} inp_src{index} inp{index} {{{BUFFER_LOAD_OHMS}*rscale}}
rsrc_n{index} inn_src{index} inn{index} {{{BUFFER_LOAD_OHMS}*rscale}}
cw_inp{index} inp{index} 0 {{8f*wire}}
cw_inn{index} inn{index} 0 {{8f*wire}}
rclk{index} clk_src clk{index} 100
cw_clk{index} clk{index} 0 {{4f*wire}}
{sources}

{instance(index)} inp{index} inn{index} clk{index} q_{index} qb_{index} {trims} vdd 0 sampler

* retimer input inverter on each output, and 15 um of wire
nload_q_up{index}  q_load{index}  q_{index}  vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
nload_q_dn{index}  q_load{index}  q_{index}  0   0   nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
nload_qb_up{index} qb_load{index} qb_{index} vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
nload_qb_dn{index} qb_load{index} qb_{index} 0   0   nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
cw_q{index}       q_{index}       0 {{3f*wire}}
cw_qb{index}      qb_{index}      0 {{3f*wire}}
cw_q_load{index}  q_load{index}   0 {{0.15f*wire}}
cw_qb_load{index} qb_load{index}  0 {{0.15f*wire}}
"""


def bank_deck(header, common_mode, count):
    samplers = "".join(sampler_lines(index) for index in range(1, count + 1))
    return f"""* sampler bank with seeded mismatch, trim search in lockstep
{includes(header)}
vdd vdd 0 {{vdd}}

* input: buffer output common mode behind the buffer's load resistor,
* and the lane's wire from buffer to samplers
vcm cm 0 {common_mode:.6f}

* clock: 10 ps edges behind 100 ohm each, as from a clock buffer, and 20 um of wire
vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e12:.0f}p 10p 10p 115p {PERIOD * 1e12:.0f}p)
{samplers}
.end
"""


# --------------------------------------------------------------------------
# Bank of samplers
# --------------------------------------------------------------------------

class Bank:
    """Samplers of several seeds in one deck, one decision each per clock cycle.

    The transient runs on from cycle to cycle. It stops in every reset phase,
    where q is read and the sources for the next decision are changed.
    """

    def __init__(self, session, devices, seeds):
        self.session = session
        self.count = len(seeds)
        commands = ["option klu"]
        for index, seed in enumerate(seeds, 1):
            # a seed of None leaves that sampler without mismatch
            if seed is not None:
                commands += mismatch.alter_lines(instance(index), devices, seed)
        commands += ["let supply = @vdd[dc]", "print supply"]
        text = session.step(commands)
        self.supply = read_values(text, ["supply"])["supply"]
        if not 0.5 < self.supply < 1.0:
            raise BenchError(f"supply read as {self.supply} V")
        self.sources = {}
        self.cycles = 0
        saved = " ".join(f"q_{index} qb_{index}" for index in range(1, self.count + 1))
        self.session.step([f"save time {saved}"])

    def source_commands(self, requests):
        commands = []
        for index, request in enumerate(requests, 1):
            if request is None:
                continue
            level, sign, magnitude = request
            wanted = {f"vdiff_p{index}": level / 2, f"vdiff_n{index}": -level / 2,
                      f"vtrim5_{index}": self.supply * sign}
            wanted.update({f"vtrim{bit}_{index}": self.supply * ((magnitude >> bit) & 1)
                           for bit in range(5)})
            for name, value in wanted.items():
                if self.sources.get(name) != value:
                    commands.append(f"alter {name} dc={value:.9e}")
                    self.sources[name] = value
        return commands

    def cycle(self, requests, judged=True):
        if len(requests) != self.count:
            raise BenchError(f"{len(requests)} requests for {self.count} samplers")
        commands = self.source_commands(requests)
        read_at = FIRST_EDGE + self.cycles * PERIOD + READ_AFTER_EDGE
        # The saves are taken when the transient starts, so deleting every
        # breakpoint later leaves them in place
        if self.cycles == 0:
            commands += [f"stop when time > {read_at * 1e12:.3f}p",
                         f"tran {TIME_STEP} {(MAX_CYCLES + 2) * PERIOD * 1e12:.0f}p 0 {MAX_STEP}"]
        else:
            commands += ["delete all", f"stop when time > {read_at * 1e12:.3f}p", "resume"]
        self.cycles += 1
        if self.cycles > MAX_CYCLES + 1:
            raise BenchError(f"search took more than {MAX_CYCLES} cycles")

        names = ["time[last]"]
        for index in range(1, self.count + 1):
            names += [f"q_{index}[last]", f"qb_{index}[last]"]
        commands += ["let last = length(time) - 1", "print " + " ".join(names)]
        values = read_values(self.session.step(commands), names)

        # The stop lands on the first time point past read_at
        if not read_at <= values["time[last]"] < read_at + STOP_LATE:
            raise BenchError(f"cycle {self.cycles} stopped at {values['time[last]']:.4g} s, "
                             f"not after {read_at:.4g} s")
        if not judged:
            return []
        return [decision(values[f"q_{index}[last]"], values[f"qb_{index}[last]"], self.supply,
                         f"sampler {index}, cycle {self.cycles}")
                for index in range(1, self.count + 1)]

    def warm_up(self):
        """One cycle at zero input and code zero, not judged.

        The operating point leaves every SR latch near its metastable point,
        which the first clock edge may not resolve by the time q is read.
        """
        self.cycle([(0.0, 0, 0)] * self.count, judged=False)


def longest_calibration():
    """Cycles of the longest calibration, with both windows missed and a settling cycle at every code."""
    offset = steps_for(-OFFSET_WINDOW, OFFSET_WINDOW, OFFSET_RESOLUTION) + \
        steps_for(OFFSET_WINDOW, SEARCH_SPAN, OFFSET_RESOLUTION)
    residual = steps_for(-RESIDUAL_WINDOW, RESIDUAL_WINDOW, RESIDUAL_RESOLUTION) + \
        steps_for(RESIDUAL_WINDOW, SEARCH_SPAN, RESIDUAL_RESOLUTION)
    return offset + residual + 6 * TRIM_DECISIONS + 6


MAX_CYCLES = longest_calibration()


def run_bank(folder, header, common_mode, devices, seeds):
    """Calibrations of one bank; a failure ends the other banks' runs too."""
    try:
        return _run_bank(folder, header, common_mode, devices, seeds)
    except BaseException:
        spice.stop_all()
        raise


def _run_bank(folder, header, common_mode, devices, seeds):
    bank_folder = Path(folder) / f"bank{seeds[0]:02d}"
    bank_folder.mkdir(parents=True, exist_ok=True)
    session = Session(bank_folder, "bank", bank_deck(header, common_mode, len(seeds)))
    try:
        bank = Bank(session, devices, seeds)
        bank.warm_up()
        results = lockstep([calibration() for _ in seeds], bank.cycle)
    finally:
        session.close()
    return [{"seed": seed, **result} for seed, result in zip(seeds, results)]


def buffer_common_mode(folder, header):
    log = spice.run(common_mode_deck(header), folder, "common_mode", 600)
    value = read_values(log, ["common"])["common"]
    if not 0.2 < value < 0.8:
        raise BenchError(f"buffer output common mode {value:.3f} V is off")
    return value


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

def banks(seeds, size):
    return [list(seeds[start:start + size]) for start in range(0, len(seeds), size)]


def run_bench(folder, seeds, workers, bank_size):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_from_environment()
    header = spice.header_path(folder, corner)
    devices = mismatch.transistors(mismatch.netlist_text("sampler"), "sampler")
    common_mode = buffer_common_mode(folder, header)
    print(f"common_mode_v = {common_mode:.4f}")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        groups = list(pool.map(lambda group: run_bank(folder, header, common_mode, devices, group),
                               banks(seeds, bank_size)))
    results = [result for group in groups for result in group]

    with open(folder / "sampler_offsets.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(results[0]))
        writer.writeheader()
        writer.writerows(results)

    offsets = [result["offset_mv"] for result in results]
    residuals = [result["residual_mv"] for result in results]
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"seeds = {len(results)}")
    print(f"offset_untrimmed_max_mv = {worst_magnitude(offsets):.3f}")
    print(f"offset_sigma_mv = {spread(offsets):.3f}")
    print(f"offset_trimmed_mv = {worst_magnitude(residuals):.3f}")
    print(f"trim_magnitude_max = {max(result['magnitude'] for result in results)}")
    print(f"ngspice_cpu_s = {used.ru_utime + used.ru_stime:.1f}")


def default_workers(environment=os.environ):
    if environment.get("SIGNOFF_DIR"):
        return SIGNOFF_WORKERS
    return int(environment.get("SAMPLER_WORKERS", WORKERS))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, help="first N seeds of the bench only")
    parser.add_argument("--workers", type=int, default=default_workers(), help="ngspice runs at once")
    parser.add_argument("--bank", type=int, default=BANK_SIZE, help="samplers in one deck")
    parser.add_argument("--out", help="run folder when signoff gives none")
    arguments = parser.parse_args()
    seeds = mismatch.BENCH_SEEDS[:arguments.seeds] if arguments.seeds else mismatch.BENCH_SEEDS
    folder = spice.run_folder("sampler", os.environ.get("SIGNOFF_CORNER", "tt"), arguments.out)
    try:
        run_bench(folder, seeds, max(1, arguments.workers), max(1, arguments.bank))
        spice.print_cpu()
    except (spice.SpiceError, mismatch.MismatchError, BenchError) as error:
        print(f"sampler: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
