# ==========================================================================
# bench.py  block simulations to model figures at one corner
# ==========================================================================

import contextlib
import dataclasses
import json
import resource
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from benches.sim import blocks, spice
from model import jtol, oscillator, statistical
from model.loop import LaneModel, LoopParams, VoteCounter
from model.oscillator import lock_point
from model.prbs import PERIOD, prbs7
from model.pulse import deterministic_eye
from model.tx import UI

WORKERS = 3                   # the stairs and the sampler runs, then the latency run beside
                              # the pump and sources
TARGET_HZ = 4e9
STAIR_CODES = 6               # ring points a band, two staircases of two bands
DIRECT_CODES = [0, 85, 170, 255]
NOISE_MV = 1.0
JITTER_UI = 0.01
TRAIN_PPM = [5000.0, -5000.0, 0.0]
DRIFT_BITS = 64
DRIFT_LOCK_PERIODS = 40       # PRBS7 periods before the identical bits
DITHER_WORDS = 2000
JTOL_HZ = 2e7                 # the mask's flat part, where the loop no longer tracks

# Pull-in search: the plan's budget first, then up or down on the grid
PULL_IN_BUDGET_PPM = 7000
PULL_IN_ABOVE_PPM = 14000
PULL_IN_CAP_PPM = 30000
PULL_IN_GRID_PPM = 1000
PULL_IN_CLOCK_MHZ = 1000.0

# Reference-less training from the register's reset hint
REFLESS_PPM = [0.0, 5000.0, -5000.0]
REFLESS_CLOCK_MHZ = 100.0
REFLESS_FIELDS = ["train_us", "band", "code", "passed", "cause", "state", "trace", "start", "starts"]

# Drift at the extreme Kp with a supply step. Against the corner's own Kp,
# the passives crossed against the devices and the temperature corners move
# the reworked pump's Kp from 0.954 (608 against 637 ppm at ss and 0 C) to
# 1.038 times (762 against 734 ppm at ff, 105 C and 0.665 V), and the pump's
# mismatch gives a Kp sigma of up to 7.1 % at ff (+1 sigma on each device,
# pump notes, schematic).
KP_CROSSING_LOW = 0.954
KP_CROSSING_HIGH = 1.038
KP_MISMATCH_SIGMA = 0.071
# The supply step moves the ring by 5 mV times the corner's own sensitivity,
# measured here on the loaded oscillator at the lock point, and lands this
# many bits before the identical bits.
SUPPLY_STEP_LEAD = 2

# The lane's own training takes the plan's mean latency bound instead of the
# latency run. At tt the 0 ppm training gave the same band, code, trims and
# train_us with 6.24, 6.69 (measured), 7.03 and 8 UI, which span the
# latency measured at ff, tt and ss.
LANE_LATENCY_UI = 8.0

FIGURES = ["dac_monotonic", "dac_step_max_ppm", "cover_low_ghz", "cover_high_ghz", "dac_direct_error_ppm",
           "train_us", "drift_ui", "drift_errors", "drift_extreme_ui", "drift_extreme_errors", "margin_ui",
           "kp_ppm", "supply_up_ppm_per_mv", "supply_down_ppm_per_mv", "supply_ppm_per_mv",
           "supply_band", "supply_code", "supply_up_before_ghz", "supply_down_before_ghz",
           "pull_in_ppm", "refless_train_us", "jtol_20mhz_uipp"]
# The supply row's figure is printed only with the operating point it was measured at
SUPPLY_POINT = ["supply_band", "supply_code", "supply_up_before_ghz", "supply_down_before_ghz"]


class ModelBenchError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# Progress
# --------------------------------------------------------------------------

# The label of the progress messages: the bench's part, which its script sets
PROGRESS = {"label": "model"}


@contextlib.contextmanager
def step(name, plan=""):
    """Says on stderr that a step starts, with its plan where given, and how
    many wall and CPU seconds it took, or after how many it failed; the
    failure is raised on. stdout keeps the figures alone.

    The CPU seconds are the bench's own and those of the runs it waited
    for during the step (spice.cpu_seconds)."""
    label = PROGRESS["label"]
    print(f"[{label}] {name}: start" + (f", {plan}" if plan else ""), file=sys.stderr, flush=True)
    started = time.monotonic()
    cpu = spice.cpu_seconds()

    def spent():
        return f"{time.monotonic() - started:.0f} s, {spice.cpu_seconds() - cpu:.0f} CPU s"

    try:
        yield
    except BaseException:
        print(f"[{label}] {name}: failed after {spent()}", file=sys.stderr, flush=True)
        raise
    print(f"[{label}] {name}: done in {spent()}", file=sys.stderr, flush=True)


# --------------------------------------------------------------------------
# Block simulations
# --------------------------------------------------------------------------

def source_levels(voltage):
    """Three VRING levels for the source sweeps: 20 mV outside the ring's range and its middle.

    Near the top of the range at ss the sources' current bends with VRING,
    and a straight line between two levels put the model 1000 ppm low in
    the middle of the range; a parabola through three follows the bend.
    """
    low, high = float(np.min(voltage)) - 0.02, float(np.max(voltage)) + 0.02
    return [round(low, 3), round((low + high) / 2, 3), round(high, 3)]


def stair_steps():
    """(band, code) steps of the two staircases: eight codes of each band, ends included."""
    codes = np.round(np.linspace(0, 255, STAIR_CODES)).astype(int)
    steps = [(band, int(code)) for band in range(4) for code in codes]
    return steps[:len(steps) // 2], steps[len(steps) // 2:]


class Runs:
    """The block runs of a bench on a pool of workers.

    A result is waited for while watching every run submitted, so the
    first failure anywhere ends the bench at once: the runs still going
    are stopped and the queued ones dropped.
    """

    def __init__(self, workers):
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.submitted = []

    def submit(self, function, *arguments):
        future = self.pool.submit(function, *arguments)
        self.submitted.append(future)
        return future

    def result(self, future):
        while True:
            for other in self.submitted:
                if other.done() and other.exception() is not None:
                    other.result()
            if future.done():
                return future.result()
            wait([other for other in self.submitted if not other.done()], return_when=FIRST_COMPLETED)

    def close(self, failed):
        if failed:
            spice.stop_all()
        self.pool.shutdown(wait=True, cancel_futures=failed)


def simulate_blocks(part, workers, *arguments):
    """part(runs, *arguments) on a pool of workers, every run stopped if it fails."""
    runs = Runs(workers)
    failed = True
    try:
        found = part(runs, *arguments)
        failed = False
        return found
    finally:
        runs.close(failed)


def _simulate_blocks(runs, folder, header, vdd, lane_only):
    # The stairs lead to the latency run, the longest path; the sampler runs
    # and the front end fill the other workers meanwhile, the sources run
    # beside the latency run, and the direct transients fill the workers
    # after them. The lane's part has no latency run.
    load = blocks.clock_load(folder, header)
    beside = {}

    def stairs_submitted(stairs):
        beside["thresholds"] = runs.submit(blocks.sampler_thresholds, folder, header)
        beside["timing"] = runs.submit(blocks.sampler_timing, folder, header)
        beside["front"] = runs.submit(blocks.front_pulse, folder, header)
        if lane_only:
            return
        # The latency run counts its slots at its own ring frequency, so it
        # needs the ring near 4 GHz only, and the stairs' own points place it.
        steps = [step for part, _ in stairs for step in part]
        frequency = np.concatenate([runs.result(future)[1] for _, future in stairs])
        beside["latency"] = runs.submit(blocks.latency_run, folder, header, *stairs_lock_point(steps, frequency))

    found = frequency_table(runs, folder, header, vdd, load, stairs_submitted)
    thresholds, timing, front = [beside[name] for name in ("thresholds", "timing", "front")]
    table, tau = found["f_table"], found["tau_s"]

    lock_band, lock_code = lock_point(table)
    directs, supply, supply_point = {}, {}, None
    if not lane_only:
        # the loaded oscillator at the lock point with vdd stepped either
        # way, its start shared, then the direct transients
        operating = runs.submit(blocks.supply_operating_point, folder, header, lock_band, lock_code, load)
        for band in range(4):
            for code in DIRECT_CODES:
                directs[(band, code)] = runs.submit(blocks.direct_frequency, folder, header, vdd, band, code,
                                                    load)
        nodesets = runs.result(operating)
        supply_point = (lock_band, lock_code)
        supply = {sign: runs.submit(blocks.supply_step_edges, folder, header, vdd, lock_band, lock_code, load,
                                    nodesets, blocks.SUPPLY_STEP_AT, sign * blocks.SUPPLY_STEP_MV * 1e-3,
                                    blocks.SUPPLY_STOP, f"supply_{'up' if sign > 0 else 'down'}")
                  for sign in (1, -1)}

    offsets, shifts = runs.result(thresholds)
    sampling_delay = runs.result(timing)
    sampler_result = {"offsets_mv": offsets, "trim_codes": list(blocks.TRIM_CODES), "trim_shift_mv": shifts,
                      "sampling_delay_s": sampling_delay}
    pulse_time, pulse = runs.result(front)
    if lane_only:
        latency_ui, latency_hz = LANE_LATENCY_UI, None
    else:
        runs.result(beside["latency"])
        latency_ui, latency_hz = blocks.latency_measured(folder, vdd, sampling_delay, tau)
    direct = [(band, code, runs.result(future)) for (band, code), future in directs.items()]
    supply_edges = {sign: runs.result(future) for sign, future in supply.items()}

    found.update({"samplers": sampler_result, "supply_edges": supply_edges, "supply_point": supply_point,
                  "pulse_time": pulse_time, "pulse": pulse, "direct": direct,
                  "latency_ui": latency_ui, "latency_ring_hz": latency_hz,
                  "lock_band": lock_band, "lock_code": lock_code, "clock_load_f": load})
    return found


def frequency_table(runs, folder, header, vdd, load, stairs_submitted=None):
    """f(band, code) from the ring's two staircases, the band and DAC currents
    at three VRING levels and the pump's resting current.

    stairs_submitted, where given, is called with the (steps, future) of
    each staircase as soon as both are queued and before the sources are,
    so that the caller's runs take their places ahead of the sources.
    """
    first, second = stair_steps()
    stairs = [(first, runs.submit(blocks.ring_curves, folder, header, vdd, first, "stairs_a", load)),
              (second, runs.submit(blocks.ring_curves, folder, header, vdd, second, "stairs_b", load))]
    if stairs_submitted is not None:
        stairs_submitted(stairs)

    # sources swept at VRING levels that bracket the ring's own
    parts = [runs.result(future) for _, future in stairs]
    _, frequency, voltage = [np.concatenate([part[index] for part in parts]) for index in range(3)]
    levels = source_levels(voltage)
    pump = runs.submit(blocks.pump, folder, header, levels)
    sources = [runs.submit(blocks.source_currents, folder, header, level) for level in levels]

    # the pump's resting current joins the band and DAC at VRING
    slopes, rest, tau = runs.result(pump)
    currents = np.stack([runs.result(future) for future in sources], axis=2) + rest[None, None, :]
    sources = oscillator.Sources(currents, levels)
    points = [(band, code, found, level) for (band, code), found, level
              in zip(first + second, frequency, voltage)]
    rings = oscillator.band_rings(points, sources)
    current, voltage, table = oscillator.solve(sources, rings)
    return {"levels": levels, "source_currents": currents, "rings": rings, "current": current,
            "voltage": voltage, "f_table": table, "pump_slopes": slopes, "tau_s": tau}


TABLE_FIGURES = ["dac_monotonic", "dac_step_max_ppm", "cover_low_ghz", "cover_high_ghz"]


def table(folder, corner, header, netlist_lines, workers=WORKERS):
    """The frequency table alone from its block runs at the corner, and its figures.

    Any failing simulation or measurement raises ModelBenchError.
    """
    return bench_errors(_table, folder, corner, header, netlist_lines, workers)


def _table(folder, corner, header, netlist_lines, workers):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    blocks.use_netlist(netlist_lines)
    try:
        with step("block runs"):
            found = simulate_blocks(_simulate_table, workers, folder, header, float(corner["vdd"]))
    finally:
        blocks.use_netlist(None)
    measured = oscillator.figures(found["f_table"])
    return {name: measured[name] for name in TABLE_FIGURES}


def _simulate_table(runs, folder, header, vdd):
    return frequency_table(runs, folder, header, vdd, blocks.clock_load(folder, header))


def stairs_lock_point(steps, frequency):
    """lock_point() of the stairs' own (band, code) points, a straight line between codes."""
    estimate = np.empty((4, 256))
    for band in range(4):
        points = sorted((code, value) for (step_band, code), value in zip(steps, frequency) if step_band == band)
        if len(points) < 2:
            raise ModelBenchError(f"the stairs hold {len(points)} codes of band {band}")
        codes, found = zip(*points)
        estimate[band] = np.interp(np.arange(256), codes, found)
    return lock_point(estimate)




# --------------------------------------------------------------------------
# Loop parameters
# --------------------------------------------------------------------------

def loop_params(simulated, eye_found):
    band, code = simulated["lock_band"], simulated["lock_code"]
    ring = simulated["rings"][band]
    current = simulated["current"][band, code]
    voltage = simulated["voltage"][band, code]
    slope = float(np.interp(voltage, simulated["levels"], simulated["pump_slopes"]))
    kp_ppm = slope * float(ring.gain_hz_per_a(current)) / float(ring.f(current)) * 1e6
    sampler = simulated["samplers"]
    trims = blocks.trim_table(sampler["trim_codes"], sampler["trim_shift_mv"])
    return LoopParams(f_table=simulated["f_table"], kp_ppm=kp_ppm,
                      latency_ui=simulated["latency_ui"], rpcr_ui=simulated["tau_s"] / UI,
                      offsets_mv=sampler["offsets_mv"], trim_mv=trims.tolist(),
                      eye_mv=eye_found["height"] * 1e3 / 2, noise_mv=NOISE_MV, jitter_ui=JITTER_UI,
                      sampling_delay_ui=sampler["sampling_delay_s"] / UI,
                      eye_width_ui=max(min(eye_found["width"], 1.0), 0.05), source="block simulations")


# --------------------------------------------------------------------------
# Loop figures
# --------------------------------------------------------------------------

def drift(params, seed=1):
    """Largest phase excursion and errors over 64 identical bits, code one worst step off.

    The code is frozen at the band and code with the corner's largest
    step, and the data runs at the next code's frequency, above or below.
    """
    steps = oscillator.steps_ppm(params.f_table)
    band, code = np.unravel_index(np.argmax(np.abs(steps)), steps.shape)
    worst = {"drift_ui": 0.0, "drift_errors": 0}
    for frozen, data in ((code, code + 1), (code + 1, code)):
        excursion, errors = identical_bits(params, int(band), int(frozen), int(data), seed)
        worst["drift_ui"] = max(worst["drift_ui"], excursion)
        worst["drift_errors"] = max(worst["drift_errors"], errors)
    worst.update({"drift_band": int(band), "drift_code": int(code), "drift_step_ppm": float(np.max(np.abs(steps)))})
    return worst


def extreme_kp(kp_ppm):
    """Kp at its low and high extremes: the passives' crossing and 3 sigma of mismatch."""
    return (kp_ppm * KP_CROSSING_LOW * (1 - 3 * KP_MISMATCH_SIGMA),
            kp_ppm * KP_CROSSING_HIGH * (1 + 3 * KP_MISMATCH_SIGMA))


def supply_figures(edges, point):
    """Supply sensitivity of the loaded oscillator from its up and down steps (ppm/mV),
    with the band and code that both runs were made at.

    edges maps the sign of the step to the rising clock edges of its run,
    and point is the runs' (band, code).
    """
    if not isinstance(point, tuple) or len(point) != 2:
        raise ModelBenchError("the supply runs have no operating point (band and code)")
    band, code = point
    if not (isinstance(band, (int, np.integer)) and isinstance(code, (int, np.integer))
            and 0 <= band <= 3 and 0 <= code <= 255):
        raise ModelBenchError(f"the supply runs' operating point band {band!r} code {code!r} "
                              "is not a band and code of the lane")
    found = {"supply_band": int(band), "supply_code": int(code)}
    for sign, name in ((1, "up"), (-1, "down")):
        if sign not in edges:
            raise ModelBenchError(f"no run with vdd stepped {name}")
        found[f"supply_{name}_ppm_per_mv"], before, after = blocks.supply_sensitivity(
            edges[sign], blocks.SUPPLY_STEP_AT, sign * blocks.SUPPLY_STEP_MV)
        found[f"supply_{name}_before_ghz"], found[f"supply_{name}_after_ghz"] = before / 1e9, after / 1e9
    found["supply_ppm_per_mv"] = blocks.worse_sensitivity(found["supply_up_ppm_per_mv"],
                                                          found["supply_down_ppm_per_mv"])
    return found


def drift_extreme(params, step_ppm, seed=1):
    """drift() at both extremes of Kp, with the ring stepped by step_ppm
    either way just before the identical bits; the worst of the eight runs."""
    steps = oscillator.steps_ppm(params.f_table)
    band, code = np.unravel_index(np.argmax(np.abs(steps)), steps.shape)
    step_bit = DRIFT_LOCK_PERIODS * PERIOD - SUPPLY_STEP_LEAD
    worst = {"drift_extreme_ui": 0.0, "drift_extreme_errors": 0}
    for kp in extreme_kp(params.kp_ppm):
        changed = dataclasses.replace(params, kp_ppm=kp)
        for sign in (1, -1):
            for frozen, data in ((code, code + 1), (code + 1, code)):
                excursion, errors = identical_bits(changed, int(band), int(frozen), int(data), seed,
                                                   sign * step_ppm, step_bit)
                if excursion > worst["drift_extreme_ui"]:
                    worst.update({"drift_extreme_ui": excursion, "drift_extreme_kp_ppm": kp,
                                  "drift_extreme_step_ppm": sign * step_ppm})
                worst["drift_extreme_errors"] = max(worst["drift_extreme_errors"], errors)
    return worst


def identical_bits(params, band, frozen, data, seed, step_ppm=0.0, step_bit=None):
    """Phase excursion over the identical bits and errors over them and the 32 after,
    with the code frozen at frozen and the data at code data's frequency."""
    data_ppm = (params.f_table[band, data] / TARGET_HZ - 1) * 1e6
    start = DRIFT_LOCK_PERIODS * PERIOD
    bits = prbs7(start, 0x7F) + [1] * DRIFT_BITS + prbs7(2 * PERIOD, 0x7F)
    lane = LaneModel(params, data_ppm, seed=seed, pattern=bits, step_ppm=step_ppm, step_bit=step_bit)
    positions, errors = [], []
    for word in range((start + DRIFT_BITS + 64) // 16):
        result = lane.word(band, frozen, True, False, [0] * 8)
        positions.append(lane.positions.copy())
        errors.append(np.array(result.data) != lane.sent)
    positions = np.concatenate(positions)
    errors = np.concatenate(errors)
    slots = np.arange(positions.size)
    bit = np.floor(positions).astype(int)
    inside = (bit >= start) & (bit < start + DRIFT_BITS)
    if np.count_nonzero(inside) < DRIFT_BITS - 2:
        raise ModelBenchError("the lane model did not reach the identical bits in lock")
    phase = positions - slots
    first = np.argmax(inside)
    excursion = float(np.max(np.abs(phase[inside] - phase[first])))
    # errors over the identical bits and the 32 after them
    window = (bit >= start) & (bit < start + DRIFT_BITS + 32)
    return excursion, int(np.count_nonzero(errors[window]))


def dither(params, seed=1):
    """Peak-to-peak phase of the locked loop at 0 ppm with the plan's vote counter,
    and its mean offset from the bit centre (late positive)."""
    band, code = lock_point(params.f_table)
    lane = LaneModel(params, (params.f_table[band, code] / TARGET_HZ - 1) * 1e6, seed=seed)
    counter = VoteCounter(code)
    phases = []
    for word in range(DITHER_WORDS):
        counter.update(lane.word(band, counter.code, True, False, [0] * 8))
        if word >= DITHER_WORDS // 2:
            phases.append(lane.positions - 0.5 - (np.arange(16) + 16 * word))
    phases = np.concatenate(phases)
    return float(np.ptp(phases)), float(np.mean(phases) - np.round(np.mean(phases)))


def jitter_point(params, bathtub, path):
    """Jitter tolerance at JTOL_HZ at each offset of jtol.OFFSETS_PPM on the row's grid, the worst
    as jtol_20mhz_uipp, with every run recorded at path."""
    band, _ = lock_point(params.f_table)
    points = [jtol.tolerance(params, bathtub, offset, JTOL_HZ, band=band, octave_steps=jtol.POINT_OCTAVE_STEPS)
              for offset in jtol.OFFSETS_PPM]
    worst = jtol.worst_tolerance(points)
    Path(path).write_text(json.dumps(points, indent=1) + "\n")
    return {"jtol_20mhz_uipp": worst["tolerance_uipp"], "jtol_20mhz_offset_ppm": worst["offset_ppm"],
            "jtol_20mhz_capped": worst["capped"], "jtol_20mhz_failing_uipp": worst["first_failing_uipp"]}


# --------------------------------------------------------------------------
# Training on the logic
# --------------------------------------------------------------------------

def logic_trainer():
    """train() of the logic's cocotb harness, or None where it is not in the tree."""
    try:
        from benches.logic import train
    except ModuleNotFoundError as error:
        if error.name not in ("benches.logic", "benches.logic.train"):
            raise
        return None
    return train.train


def logic_setting(params, folder, trainer):
    """The trainer, else the logic's own, and the parameters written for it; (None, None) without logic."""
    trainer = trainer or logic_trainer()
    if trainer is None:
        return None, None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "loop_params.json"
    params.to_json(path)
    return trainer, path


def training(params, folder, lane_only, trainer=None):
    """The logic trained on the model at each offset of TRAIN_PPM (0 ppm alone for the lane).

    A training that does not pass ends the bench: its train_us is the
    time at which it stopped, locked or not, so it says nothing of the row.
    """
    trainer, path = logic_setting(params, folder, trainer)
    if trainer is None:
        return None
    runs = {}
    for ppm in ([0.0] if lane_only else TRAIN_PPM):
        run = trainer(path, ppm, Path(folder) / f"train_{ppm:+.0f}ppm")
        if not run["passed"]:
            raise ModelBenchError(f"the logic's training at {ppm:+.0f} ppm did not pass: state {run['state']}, "
                                  f"cause {run['cause']}, stopped after {run['train_us']:.2f} us")
        runs[ppm] = run
    result = {"runs": runs, "band": runs[0.0]["band"], "code": runs[0.0]["code"],
              "trims": runs[0.0]["trims"]}
    if not lane_only:
        result["train_us"] = max(runs[ppm]["train_us"] for ppm in (5000.0, -5000.0))
    return result


# --------------------------------------------------------------------------
# Reference-less training
# --------------------------------------------------------------------------

def offset_data_ppm(f_table, band, code, offset_ppm):
    """Data rate against 16 Gb/s that sits offset_ppm from the ring at (band, code)."""
    return (float(f_table[band, code]) * (1 + offset_ppm * 1e-6) / TARGET_HZ - 1) * 1e6


def refless_trainings(trainer, path, jobs, workers=None, **settings):
    """The trainer on every job, up to workers at once (all where None), each
    in its own folder; {key: run}.

    jobs maps a key to (data_ppm, folder). A training that raises or
    returns a result without its fields ends the bench.
    """
    with ThreadPoolExecutor(max_workers=min(len(jobs), workers or len(jobs))) as pool:
        futures = {key: pool.submit(trainer, path, data_ppm, folder, **settings)
                   for key, (data_ppm, folder) in jobs.items()}
    runs = {}
    for key, future in futures.items():
        data_ppm = jobs[key][0]
        try:
            run = future.result()
        except Exception as error:
            raise ModelBenchError(f"the logic's reference-less training at {data_ppm:+.0f} ppm gave no result: "
                                  f"{type(error).__name__}: {error}") from error
        missing = [name for name in REFLESS_FIELDS if not isinstance(run, dict) or name not in run]
        if missing:
            raise ModelBenchError(f"the logic's reference-less training at {data_ppm:+.0f} ppm "
                                  f"returned no {', '.join(missing)}")
        if not isinstance(run["passed"], (bool, np.bool_)):
            raise ModelBenchError(f"the logic's reference-less training at {data_ppm:+.0f} ppm "
                                  f"returned passed = {run['passed']!r}")
        runs[key] = dict(run, passed=bool(run["passed"]))
    return runs


def pull_in_search(passes):
    """Largest offset on the grid, up to the cap, at which passes(offset_ppm) holds, 0 if none.

    The budget is tried first, then the offset above it, and the interval
    left between a pass and a failure is halved on the grid.
    """
    grid = PULL_IN_GRID_PPM
    if passes(PULL_IN_BUDGET_PPM):
        low, high = PULL_IN_BUDGET_PPM, PULL_IN_CAP_PPM + grid
        if passes(PULL_IN_ABOVE_PPM):
            low = PULL_IN_ABOVE_PPM
        else:
            high = PULL_IN_ABOVE_PPM
    else:
        low, high = 0, PULL_IN_BUDGET_PPM
    while high - low > grid:
        middle = low + (high - low) // grid // 2 * grid
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def pull_in(params, folder, trainer=None, workers=None):
    """Largest offset from the model's lock point from which the logic pulls in at both signs.

    Each trial trains in reference-less mode from the lock point as its
    hint and ends when the sweep leaves that first start.
    """
    trainer, path = logic_setting(params, folder, trainer)
    if trainer is None:
        return None
    folder = Path(folder)
    band, code = lock_point(params.f_table)
    trials = []

    def passes(offset_ppm):
        jobs = {sign: (offset_data_ppm(params.f_table, band, code, sign * offset_ppm),
                       folder / "pull_in" / f"{sign * offset_ppm:+d}ppm") for sign in (1, -1)}
        runs = refless_trainings(trainer, path, jobs, workers, refless=True, clk_ref_mhz=PULL_IN_CLOCK_MHZ,
                                 hint=(band, code), first_start_only=True)
        locked = {sign: run["passed"] and run["start"] == 0 for sign, run in runs.items()}
        trials.append({"offset_ppm": offset_ppm, "locked": locked,
                       "train_us": {sign: run["train_us"] for sign, run in runs.items()}})
        return all(locked.values())

    found = pull_in_search(passes)
    return {"pull_in_ppm": found, "hint": (band, code), "trials": trials}


def refless_training(params, folder, trainer=None, workers=None):
    """The logic trained in reference-less mode from the reset hint at each offset of REFLESS_PPM.

    clk_ref runs at the slowest rate allowed. A training that does not
    pass ends the bench, as in training().
    """
    trainer, path = logic_setting(params, folder, trainer)
    if trainer is None:
        return None
    folder = Path(folder)
    jobs = {ppm: (ppm, folder / "refless" / f"{ppm:+.0f}ppm") for ppm in REFLESS_PPM}
    runs = refless_trainings(trainer, path, jobs, workers, refless=True, clk_ref_mhz=REFLESS_CLOCK_MHZ,
                             hint=None)
    for ppm in REFLESS_PPM:
        run = runs[ppm]
        if not run["passed"]:
            raise ModelBenchError(f"the logic's reference-less training at {ppm:+.0f} ppm did not pass: "
                                  f"state {run['state']}, cause {run['cause']}, stopped after "
                                  f"{run['train_us']:.2f} us with {run['starts']} starts tried")
    return {"runs": runs, "refless_train_us": max(float(run["train_us"]) for run in runs.values())}


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

def run(folder, corner, header, netlist_lines, lane_only=False, workers=WORKERS):
    """Block simulations at the corner, the model built from them, and its figures.

    Any failing simulation or measurement raises ModelBenchError. The
    result holds the figures of FIGURES that were made and the parameters
    that the lane needs.
    """
    return bench_errors(_run, folder, corner, header, netlist_lines, lane_only, workers)


def bench_errors(function, *arguments):
    """function(*arguments), with any failure raised as ModelBenchError."""
    try:
        return function(*arguments)
    except ModelBenchError:
        raise
    except Exception as error:
        raise ModelBenchError(f"{type(error).__name__}: {error}") from error


def _run(folder, corner, header, netlist_lines, lane_only, workers):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(corner["vdd"])
    blocks.use_netlist(netlist_lines)
    try:
        with step("block runs"):
            simulated = simulate_blocks(_simulate_blocks, workers, folder, header, vdd, lane_only)
    finally:
        blocks.use_netlist(None)

    table = simulated["f_table"]
    result = {"corner": corner["name"], "f_table": table, "lock_band": simulated["lock_band"],
              "lock_code": simulated["lock_code"]}
    result.update(oscillator.figures(table, simulated["direct"] if not lane_only else None))
    result["cover_contains_target"] = oscillator.cover(table)[2]

    eye_found = deterministic_eye(simulated["pulse_time"], simulated["pulse"])
    params = loop_params(simulated, eye_found)
    params.to_json(folder / "loop_params.json")
    result.update({"params": params, "kp_ppm": params.kp_ppm, "latency_ui": params.latency_ui,
                   "rpcr_ui": params.rpcr_ui, "sampling_delay_s": simulated["samplers"]["sampling_delay_s"],
                   "offsets_mv": params.offsets_mv, "trim_shift_mv": simulated["samplers"]["trim_shift_mv"],
                   "pulse_time": simulated["pulse_time"], "pulse": simulated["pulse"],
                   "eye_height_mv": eye_found["height"] * 1e3, "eye_width_ui": eye_found["width"],
                   "direct": simulated["direct"]})

    crossing = statistical.mean_crossing_phase(simulated["pulse_time"], simulated["pulse"])
    result["lock_phase"] = {"crossing_ui": crossing,
                            "edge_clock_ui": (crossing - params.sampling_delay_ui) % 1.0,
                            "data_clock_ui": (crossing + 0.5 - params.sampling_delay_ui) % 1.0}

    if not lane_only:
        with step("drift"):
            result.update(drift(params))
        result.update(supply_figures(simulated["supply_edges"], simulated["supply_point"]))
        with step("drift at the extreme Kp"):
            result.update(drift_extreme(params, blocks.SUPPLY_STEP_MV * result["supply_ppm_per_mv"]))
        with step("loop at lock (dither)"):
            dither_pp, offset = dither(params)
        with step("statistical eye"):
            found = statistical.margin(simulated["pulse_time"], simulated["pulse"], dither_pp)
        result.update({"dither_ui": dither_pp, "loop_phase_offset_ui": offset,
                       "margin_ui": found["margin_ui"], "stat_width_ui": found["width_ui"],
                       "stat_height_mv": found["height_v"] * 1e3, "bathtub": (found["phase"], found["rate"]),
                       "bathtub_sampling_ui": found["sampling_ui"]})
        bathtub = jtol.Bathtub(found["phase"], found["rate"], found["sampling_ui"])
        bathtub.to_json(folder / "statistical_eye.json")
        with step("jitter tolerance at 20 MHz"):
            result.update(jitter_point(params, bathtub, folder / "jtol_20mhz.json"))

    with step("training (logic in Icarus)"):
        trained = training(params, folder, lane_only)
    result["training"] = trained
    if trained is not None:
        result.update({"band": trained["band"], "code": trained["code"], "trims": trained["trims"]})
        if "train_us" in trained:
            result["train_us"] = trained["train_us"]

    if trained is not None and not lane_only:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        with step("pull-in (logic in Icarus)"):
            reached = pull_in(params, folder, workers=workers)
        with step("reference-less training (logic in Icarus)"):
            refless = refless_training(params, folder, workers=workers)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        result.update({"pull_in": reached, "pull_in_ppm": reached["pull_in_ppm"], "refless": refless,
                       "refless_train_us": refless["refless_train_us"]})
        refless_record(folder / "refless.json", reached, refless,
                       after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime)
    (folder / "model_figures.json").write_text(json.dumps(
        {name: result[name] for name in FIGURES if name in result}, indent=1) + "\n")
    return result


def refless_record(path, reached, refless, cpu_s):
    """The pull-in trials and the reference-less trainings without their traces, as JSON."""
    trainings = {f"{ppm:+.0f}": {name: run[name] for name in REFLESS_FIELDS if name != "trace"}
                 for ppm, run in refless["runs"].items()}
    trials = [{"offset_ppm": trial["offset_ppm"],
               "locked": {f"{sign:+d}": value for sign, value in trial["locked"].items()},
               "train_us": {f"{sign:+d}": value for sign, value in trial["train_us"].items()}}
              for trial in reached["trials"]]
    Path(path).write_text(json.dumps({"pull_in_ppm": reached["pull_in_ppm"], "hint": list(reached["hint"]),
                                      "trials": trials, "refless_train_us": refless["refless_train_us"],
                                      "trainings": trainings, "cpu_s": cpu_s}, indent=1) + "\n")


def figures(result):
    """(name, value) of every model figure that the result holds, in print order.

    A supply sensitivity without its operating point raises ModelBenchError.
    """
    if "supply_ppm_per_mv" in result:
        missing = [name for name in SUPPLY_POINT if name not in result]
        if missing:
            raise ModelBenchError(f"the supply sensitivity comes without its {', '.join(missing)}")
    return [(name, float(result[name])) for name in FIGURES if name in result]


def main():
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="model bench at the corner that signoff gives, else tt")
    parser.add_argument("--out", help="run folder when signoff gives none")
    parser.add_argument("--lane-only", action="store_true", help="only what the lane uses")
    parser.add_argument("--bathtub", help="PNG of the bathtub")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    arguments = parser.parse_args()
    corner = spice.corner_from_environment()
    folder = spice.run_folder("model", corner["name"], arguments.out)
    try:
        header = spice.header_path(folder, corner)
        result = run(folder, corner, header, spice.netlist_lines(blocks.OSCILLATOR_CELLS + ["alexander_pd"]),
                     arguments.lane_only, arguments.workers)
    except (ModelBenchError, spice.SpiceError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures(result):
        print(f"{name} = {value:.6g}")
    if arguments.bathtub and "bathtub" in result:
        bathtub_plot(arguments.bathtub, result)


def bathtub_plot(path, result):
    """The statistical eye's bathtub, titled with its margin and the jitter and noise it assumes."""
    title = (f"{result['corner']}: margin {result['margin_ui']:.2f} UI at 1e-12, "
             f"{JITTER_UI:g} UI rms jitter, {NOISE_MV:g} mV rms noise")
    statistical.bathtub_plot(path, *result["bathtub"], result["bathtub_sampling_ui"], title)


if __name__ == "__main__":
    main()
