#!/usr/bin/env python3
# ==========================================================================
# sampler.py  sampler offset before and after trim, seeded mismatch
# ==========================================================================

import argparse
import csv
import os
import re
import select
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import mismatch, spice  # noqa: E402

# --------------------------------------------------------------------------
# Bench plan
# --------------------------------------------------------------------------

CELLS = ["sampler", "cml_buffer", "bias"]
INSTANCE = "xdut"

PERIOD = 250e-12
FIRST_EDGE = 20e-12
READ_AFTER_EDGE = 220e-12    # q is held by the SR latch through the reset phase

# A 2 ps step moved seed 1's threshold at tt by 0.03 mV against 1 ps and
# 0.5 ps, and takes about 30 % less time than 1 ps.
TIME_STEP = "2p"

# A trim that runs the wrong way leaves more than 100 mV, which the search
# must still measure.
SEARCH_SPAN = 0.256          # V differential, either side of zero
SEARCH_STEPS = 12            # 0.125 mV resolution
RESIDUAL_WINDOW = 8e-3       # V, tried first after trim
RESIDUAL_STEPS = 7           # 0.125 mV resolution inside the window
TRIM_DECISIONS = 2           # per step of the trim search, inputs shorted
LINE_COMMON_MODE = 0.45      # buffer inputs during calibration
BUFFER_LOAD_OHMS = 675       # cml_buffer load resistor, times rscale

# trim5 = 1 with a magnitude lowers the threshold (q high more often with
# shorted inputs), so a sampler whose q is high too often gets trim5 = 0.
SIGN_RAISES = False

STEP_TIMEOUT_S = 120
WORKERS = 4


class BenchError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# Measurement
# --------------------------------------------------------------------------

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


def bisection(decide, low, high, steps):
    """(level, decision) pairs of a bisection between low and high."""
    points = []
    for _ in range(steps):
        middle = (low + high) / 2
        decision = decide(middle)
        points.append((middle, decision))
        if decision:
            high = middle
        else:
            low = middle
    return points


def bisect(decide, low=-SEARCH_SPAN, high=SEARCH_SPAN, steps=SEARCH_STEPS):
    """Threshold by bisection between low and high, and the (level, decision) pairs."""
    points = bisection(decide, low, high, steps)
    return threshold(points), points


def residual_search(decide, window=RESIDUAL_WINDOW, steps=RESIDUAL_STEPS):
    """Threshold after trim: inside a window about zero when its ends bracket it, else over the whole range."""
    ends = [(-window, decide(-window)), (window, decide(window))]
    if [decision for _, decision in ends] == [0, 1]:
        points = ends + bisection(decide, -window, window, steps)
    else:
        points = ends + bisection(decide, -SEARCH_SPAN, SEARCH_SPAN, SEARCH_STEPS)
    return threshold(points), points


def trim_search(count_ones, decisions=TRIM_DECISIONS, sign_raises=SIGN_RAISES):
    """Sign, then the five magnitude bits from the top, on counts with inputs shorted.

    count_ones(sign, magnitude) gives the number of ones in decisions. q high
    more than half the time means the threshold lies below zero and must be
    raised. A magnitude bit is kept unless it turns the majority over.
    """
    history = []

    def high(sign, magnitude):
        ones = count_ones(sign, magnitude)
        if not 0 <= ones <= decisions:
            raise BenchError(f"{ones} ones out of {decisions} decisions")
        history.append((sign, magnitude, ones))
        return 2 * ones > decisions

    start = high(0, 0)
    sign = int(start == sign_raises)
    magnitude = 0
    for bit in range(4, -1, -1):
        trial = magnitude | (1 << bit)
        if high(sign, trial) == start:
            magnitude = trial
    return sign, magnitude, history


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


def read_values(text, names):
    """The measured values named, each printed exactly once in the step's text."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text, re.M):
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


def decisions_from(values, count, supply):
    """0 or 1 for each decision, from q and qb read before the next clock edge."""
    decided = []
    for k in range(1, count + 1):
        q, qb = values[f"q_{k}"], values[f"qb_{k}"]
        # A spurious operating point can leave nodes far outside the rails
        if not all(-0.1 * supply < level < 1.1 * supply for level in (q, qb)):
            raise BenchError(f"decision {k} outside the rails: q {q:.3g} V, qb {qb:.3g} V")
        if abs(q - qb) < 0.5 * supply:
            raise BenchError(f"decision {k} unresolved: q {q:.3f} V, qb {qb:.3f} V")
        decided.append(int(q > qb))
    return decided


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
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                            env=environment, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BenchError("ngspice is not installed") from None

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
        deadline = time.monotonic() + STEP_TIMEOUT_S
        pattern = re.compile(rb"^" + re.escape(marker.encode()) + rb"\r?$", re.M)
        stream = self.process.stdout.fileno()
        while True:
            found = pattern.search(self.buffer)
            if found:
                text = self.buffer[:found.end()].decode(errors="replace")
                self.buffer = self.buffer[found.end():]
                return text
            left = deadline - time.monotonic()
            if left <= 0:
                raise BenchError(f"ngspice step timed out after {STEP_TIMEOUT_S} s")
            ready, _, _ = select.select([stream], [], [], left)
            if ready:
                chunk = os.read(stream, 65536)
                if not chunk:
                    self.log.write(self.buffer.decode(errors="replace"))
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
        self.log.close()


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def corner_from_environment():
    """The corner, with any crossed setting that signoff hands the bench."""
    corner = spice.corner_from_environment()
    for name in ("vdd", "temp"):
        given = os.environ.get(f"SIGNOFF_{name.upper()}")
        if given is not None:
            corner[name] = float(given)
    for name in ("rscale", "cscale"):
        given = os.environ.get(f"SIGNOFF_{name.upper()}")
        if given is not None:
            corner["params"][name] = float(given)
    return corner


def includes(header):
    return "\n".join([f".include {header}"] + spice.netlist_lines(CELLS))


def common_mode_deck(header):
    return f"""* buffer output common mode with shorted inputs
{includes(header)}
vdd vdd 0 {{vdd}}
vin bufin 0 {LINE_COMMON_MODE}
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


def sampler_deck(header, common_mode):
    bits = "\n".join(f"vtrim{k} trim{k} 0 0" for k in range(6))
    return f"""* sampler with seeded mismatch, trim search
{includes(header)}
vdd vdd 0 {{vdd}}

* input: buffer output common mode behind the buffer's load resistor,
* and the lane's wire from buffer to samplers
vcm cm 0 {common_mode:.6f}
vdiff_p inp_src cm dc 0
vdiff_n inn_src cm dc 0
rsrc_p inp_src inp {{{BUFFER_LOAD_OHMS}*rscale}}
rsrc_n inn_src inn {{{BUFFER_LOAD_OHMS}*rscale}}
cw_inp inp 0 {{8f*wire}}
cw_inn inn 0 {{8f*wire}}

* clock: 10 ps edges behind 100 ohm, as from a clock buffer, and 20 um of wire
vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e12:.0f}p 10p 10p 115p {PERIOD * 1e12:.0f}p)
rclk clk_src clk 100
cw_clk clk 0 {{4f*wire}}

* trim bits, static from the logic
{bits}

{INSTANCE} inp inn clk q qb trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 sampler

* retimer input inverter on each output, and 15 um of wire
nload_q_up   q_load  q  vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
nload_q_dn   q_load  q  0   0   nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
nload_qb_up  qb_load qb vdd vdd pmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
nload_qb_dn  qb_load qb 0   0   nmos_lvt l=20n nfin=1 adej=9.2e-16 asej=9.2e-16 pdej=9.5e-08 psej=9.5e-08
cw_q      q       0 {{3f*wire}}
cw_qb     qb      0 {{3f*wire}}
cw_q_load  q_load  0 {{0.15f*wire}}
cw_qb_load qb_load 0 {{0.15f*wire}}
.end
"""


# --------------------------------------------------------------------------
# One seed
# --------------------------------------------------------------------------

class Sampler:
    """The sampler of one seed in its own ngspice session."""

    def __init__(self, session, devices, seed):
        self.session = session
        text = session.step(["option klu"] + mismatch.alter_lines(INSTANCE, devices, seed)
                            + ["let supply = @vdd[dc]", "print supply"])
        self.supply = read_values(text, ["supply"])["supply"]
        if not 0.5 < self.supply < 1.0:
            raise BenchError(f"supply read as {self.supply} V")

    def decide(self, level, sign, magnitude, count):
        commands = [f"alter vdiff_p dc={level / 2:.9e}", f"alter vdiff_n dc={-level / 2:.9e}",
                    f"alter vtrim5 dc={self.supply * sign:.6f}"]
        commands += [f"alter vtrim{k} dc={self.supply * ((magnitude >> k) & 1):.6f}" for k in range(5)]
        commands.append(f"tran {TIME_STEP} {count * PERIOD * 1e12:.0f}p")
        names = []
        for k in range(1, count + 1):
            at = (FIRST_EDGE + (k - 1) * PERIOD + READ_AFTER_EDGE) * 1e12
            commands += [f"meas tran q_{k} find v(q) at={at:.0f}p", f"meas tran qb_{k} find v(qb) at={at:.0f}p"]
            names += [f"q_{k}", f"qb_{k}"]
        commands.append("destroy all")
        return decisions_from(read_values(self.session.step(commands), names), count, self.supply)


def run_seed(folder, header, common_mode, devices, seed):
    seed_folder = Path(folder) / f"seed{seed:02d}"
    seed_folder.mkdir(parents=True, exist_ok=True)
    session = Session(seed_folder, "sampler", sampler_deck(header, common_mode))
    try:
        sampler = Sampler(session, devices, seed)
        offset, _ = bisect(lambda level: sampler.decide(level, 0, 0, 1)[0])
        sign, magnitude, _ = trim_search(lambda s, m: sum(sampler.decide(0.0, s, m, TRIM_DECISIONS)))
        residual, _ = residual_search(lambda level: sampler.decide(level, sign, magnitude, 1)[0])
    finally:
        session.close()
    return {"seed": seed, "offset_mv": offset * 1e3, "trim5": sign, "magnitude": magnitude,
            "residual_mv": residual * 1e3}


def buffer_common_mode(folder, header):
    log = spice.run(common_mode_deck(header), folder, "common_mode", STEP_TIMEOUT_S)
    value = read_values(log, ["common"])["common"]
    if not 0.2 < value < 0.8:
        raise BenchError(f"buffer output common mode {value:.3f} V is off")
    return value


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

def run_bench(folder, seeds, workers):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner_from_environment()
    header = spice.header_path(folder, corner)
    devices = mismatch.transistors(mismatch.netlist_text("sampler"), "sampler")
    common_mode = buffer_common_mode(folder, header)
    print(f"common_mode_v = {common_mode:.4f}")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda seed: run_seed(folder, header, common_mode, devices, seed), seeds))

    with open(folder / "sampler_offsets.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(results[0]))
        writer.writeheader()
        writer.writerows(results)

    offsets = [result["offset_mv"] for result in results]
    residuals = [result["residual_mv"] for result in results]
    print(f"seeds = {len(results)}")
    print(f"offset_untrimmed_max_mv = {worst_magnitude(offsets):.3f}")
    print(f"offset_sigma_mv = {spread(offsets):.3f}")
    print(f"offset_trimmed_mv = {worst_magnitude(residuals):.3f}")
    print(f"trim_magnitude_max = {max(result['magnitude'] for result in results)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, help="first N seeds of the bench only")
    parser.add_argument("--workers", type=int,
                        default=int(os.environ.get("SAMPLER_WORKERS", WORKERS)))
    parser.add_argument("--out", help="run folder when signoff gives none")
    arguments = parser.parse_args()
    seeds = mismatch.BENCH_SEEDS[:arguments.seeds] if arguments.seeds else mismatch.BENCH_SEEDS
    folder = os.environ.get("SIGNOFF_DIR") or arguments.out or \
        spice.ROOT / "build" / "sampler" / os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        run_bench(folder, seeds, max(1, arguments.workers))
    except (spice.SpiceError, mismatch.MismatchError, BenchError) as error:
        print(f"sampler: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
