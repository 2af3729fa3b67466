# ==========================================================================
# jtol.py  jitter tolerance and tracked offset of the locked lane
# ==========================================================================

import dataclasses
import json
from pathlib import Path

import numpy as np

from model.loop import LaneModel, LogicCounter, LoopError
from model.oscillator import TARGET_HZ
from model.statistical import TARGET_BER

BIT_RATE = 16e9

# Sinusoidal jitter frequencies and the data's offsets from 16 Gb/s
FREQUENCIES_HZ = [1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7, 2e7, 5e7, 1e8, 2e8]
OFFSETS_PPM = [0.0, 5000.0, -5000.0]

# Run lengths: the loop settles with the jitter on, then at least four
# periods of the jitter and MEASURE_BITS are judged
SETTLE_BITS = 16384
MEASURE_BITS = 98304
PERIODS = 4
TRACK_BITS = 1_000_000

# Amplitude grid: the mask times 2^(k / steps) for whole k, from SEARCH_FLOOR_UIPP
# up to SEARCH_CAP_UIPP, walked one step at a time from the mask on every seed.
# The model bench's 20 MHz row walks the coarser grid, because it runs at
# every corner in CI and every step costs three runs.
SWEEP_OCTAVE_STEPS = 8
POINT_OCTAVE_STEPS = 2
SEEDS = (1, 2, 3)
SEARCH_CAP_UIPP = 64.0
SEARCH_FLOOR_UIPP = 0.01

# Tracked offset search on a grid, with the band that locks at 0 ppm
TRACK_GRID_PPM = 1000.0
TRACK_CAP_PPM = 100000.0

# Ring noise as white frequency noise, a random walk of the sampling phase.
# The band and DAC feed: 146.5 pA/rtHz into a held vring at 10 MHz at tt
# (feed_noise_tb, schematic), 0.077 ppm/rtHz of the feed current, times the
# ring's current-to-frequency slope of 0.6 gives h0 = 2.1e-15 /Hz, so
# sqrt(h0 T / 2) = 0.257 ps a UI. The ring's own devices are not simulated:
# the ring oscillator estimate of Hajimiri, Limotyrakis and Lee (Jitter
# and phase noise in ring oscillators, IEEE JSSC 1999), kappa^2 =
# 8/(3 eta) kT/P Vdd/Vchar with eta = 0.75, P = 0.6 mW and Vdd/Vchar = 3,
# gives 0.07 ps a UI, taken as 0.1. The two add in power.
FEED_NOISE_PS_PER_UI = 0.257
RING_DEVICE_NOISE_PS_PER_UI = 0.1
RING_NOISE_UI = np.hypot(FEED_NOISE_PS_PER_UI, RING_DEVICE_NOISE_PS_PER_UI) * 1e-12 * BIT_RATE


class JitterError(ValueError):
    pass


# --------------------------------------------------------------------------
# Mask
# --------------------------------------------------------------------------

def mask_uipp(frequency_hz):
    """The project's mask: 0.3 UIpp from 10 MHz up, rising 20 dB a decade below it."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if np.any(frequency_hz <= 0):
        raise JitterError("a jitter frequency must be positive")
    return 0.3 * np.maximum(1.0, 1e7 / frequency_hz)


# --------------------------------------------------------------------------
# Statistical eye
# --------------------------------------------------------------------------

@dataclasses.dataclass
class Bathtub:
    """Error rate against the sampling phase (ISI, noise and random jitter) and the loop's phase."""

    phase_ui: np.ndarray
    rate: np.ndarray
    sampling_ui: float

    def __post_init__(self):
        self.phase_ui = np.asarray(self.phase_ui, dtype=float)
        self.rate = np.asarray(self.rate, dtype=float)
        if self.phase_ui.ndim != 1 or self.phase_ui.shape != self.rate.shape or self.phase_ui.size < 3:
            raise JitterError("the bathtub needs phases and rates of one length")
        if np.any(np.diff(self.phase_ui) <= 0):
            raise JitterError("the bathtub's phases must rise")
        if not np.all(np.isfinite(self.rate)) or np.any(self.rate < 0) or np.any(self.rate > 1):
            raise JitterError("the bathtub's rates must lie in [0, 1]")
        if not self.phase_ui[0] < self.sampling_ui < self.phase_ui[-1]:
            raise JitterError("the loop's phase lies outside the bathtub")

    def error_rate(self, offset_ui):
        """Rate at the loop's phase moved by offset_ui; outside the bathtub an error is certain."""
        phase = self.sampling_ui + np.asarray(offset_ui, dtype=float)
        return np.interp(phase, self.phase_ui, self.rate, left=1.0, right=1.0)

    def to_json(self, path):
        Path(path).write_text(json.dumps({"phase_ui": self.phase_ui.tolist(), "rate": self.rate.tolist(),
                                          "sampling_ui": float(self.sampling_ui)}) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise JitterError(f"no statistical eye at {path}")
        try:
            data = json.loads(path.read_text())
            return cls(data["phase_ui"], data["rate"], float(data["sampling_ui"]))
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise JitterError(f"{path.name} is not a statistical eye: {error}") from None


# --------------------------------------------------------------------------
# One run
# --------------------------------------------------------------------------

def start_point(f_table, data_ppm, band=None):
    """Band and code nearest the data's rate; in the given band if the rate lies within it."""
    target = TARGET_HZ * (1 + data_ppm * 1e-6)
    if band is not None and f_table[band].min() <= target <= f_table[band].max():
        return int(band), int(np.argmin(np.abs(f_table[band] - target)))
    band, code = np.unravel_index(np.argmin(np.abs(f_table - target)), f_table.shape)
    return int(band), int(code)


def run(params, bathtub, data_ppm, jitter_hz, jitter_uipp, bits, band=None, seed=1,
        ring_noise_ui=RING_NOISE_UI, settle_bits=SETTLE_BITS):
    """The locked lane with sinusoidal jitter on its data; the figures of the bits after settling.

    The lane starts at the band and code nearest the data's rate with the
    logic's counter. A slip is a sampling phase, taken against the data's
    own bit edges and unwrapped, that leaves the bit it started on. The
    estimated error rate is the bathtub's rate at each data sample's
    phase, averaged.
    """
    if bits < 16 or settle_bits < 0:
        raise JitterError("a run needs at least one word and no negative settling")
    band, code = start_point(params.f_table, data_ppm, band)
    try:
        lane = LaneModel(params, data_ppm, seed=seed, phase_ui=0.0, sj_uipp=jitter_uipp, sj_hz=jitter_hz,
                         ring_noise_ui=ring_noise_ui)
    except LoopError as error:
        raise JitterError(str(error)) from None
    counter = LogicCounter(code)
    settle_words = -(-settle_bits // 16)
    words = settle_words + -(-bits // 16)
    phases = np.empty((words - settle_words, 16))
    errors = 0
    codes = [code, code]
    for word in range(words):
        result = lane.word(band, code, True, False, [0] * 8)
        code = counter.update(result)
        if word >= settle_words:
            phases[word - settle_words] = lane.unjittered(lane.positions) - (16 * word + np.arange(16)) - 0.5
            errors += int(np.count_nonzero(np.asarray(result.data) != lane.sent))
            codes = [min(codes[0], code), max(codes[1], code)]
    phases = phases.ravel()
    first = np.round(phases[0])
    slipped = bool(np.any(np.abs(phases - first) >= 0.5))
    offset = phases - np.round(phases)
    estimated = float(np.mean(bathtub.error_rate(offset)))
    return {"bits": int(phases.size), "errors": errors, "slipped": slipped, "estimated_ber": estimated,
            "phase_pp_ui": float(np.ptp(phases)), "band": band, "codes": codes,
            "passed": not slipped and errors == 0 and estimated <= TARGET_BER}


def judged_bits(jitter_hz):
    """Bits judged at a jitter frequency: MEASURE_BITS or four of its periods."""
    if jitter_hz <= 0:
        return MEASURE_BITS
    return max(MEASURE_BITS, int(np.ceil(PERIODS * BIT_RATE / jitter_hz / 16)) * 16)


# --------------------------------------------------------------------------
# Searches
# --------------------------------------------------------------------------

def amplitude_grid(jitter_hz, octave_steps):
    """Amplitudes (UIpp) of the search at a frequency, rising, and the index of its start."""
    if int(octave_steps) != octave_steps or octave_steps < 1:
        raise JitterError("the amplitude grid needs a whole number of steps an octave, at least one")
    mask = float(mask_uipp(jitter_hz))
    low = int(np.ceil(octave_steps * np.log2(SEARCH_FLOOR_UIPP / mask) - 1e-9))
    high = int(np.floor(octave_steps * np.log2(SEARCH_CAP_UIPP / mask) + 1e-9))
    grid = mask * 2.0 ** (np.arange(low, high + 1) / octave_steps)
    return grid, min(-low, grid.size - 1)


def tolerance(params, bathtub, data_ppm, jitter_hz, band=None, seeds=SEEDS, octave_steps=SWEEP_OCTAVE_STEPS,
              ring_noise_ui=RING_NOISE_UI):
    """Largest grid amplitude (UIpp) at this frequency below which every amplitude tried passed on
    every seed, and the runs that found it.

    The walk starts at the mask and goes up one grid step at a time while
    the amplitude passes, else down until one passes. An amplitude passes
    when every seed passes and fails at its first failing seed. capped is
    True when the top of the grid passed, floored when nothing down to the
    floor did (tolerance then 0).
    """
    seeds = list(seeds)
    if len(seeds) < 3 or len(set(seeds)) != len(seeds):
        raise JitterError("a tolerance needs at least three different seeds")
    grid, start = amplitude_grid(jitter_hz, octave_steps)
    bits = judged_bits(jitter_hz)
    runs = []

    def passes(index):
        for seed in seeds:
            found = run(params, bathtub, data_ppm, jitter_hz, float(grid[index]), bits, band, seed, ring_noise_ui)
            if not isinstance(found, dict) or not isinstance(found.get("passed"), (bool, np.bool_)):
                raise JitterError(f"a run at {grid[index]:.4g} UIpp gave no pass or fail")
            runs.append({"uipp": float(grid[index]), "seed": seed, **found})
            if not found["passed"]:
                return False
        return True

    index = start
    if passes(index):
        while index + 1 < grid.size and passes(index + 1):
            index += 1
        passed, failed = index, index + 1
    else:
        while index > 0 and not passes(index - 1):
            index -= 1
        passed, failed = index - 1, index
    mask = float(mask_uipp(jitter_hz))
    found = float(grid[passed]) if passed >= 0 else 0.0
    return {"freq_hz": float(jitter_hz), "offset_ppm": float(data_ppm), "tolerance_uipp": found,
            "mask_uipp": mask, "ratio": found / mask, "capped": failed >= grid.size, "floored": passed < 0,
            "first_failing_uipp": float(grid[failed]) if failed < grid.size else None,
            "octave_steps": int(octave_steps), "seeds": seeds, "bits": bits, "runs": runs}


def tracked_offset(params, bathtub, sign, band, seed=1, ring_noise_ui=RING_NOISE_UI, bits=TRACK_BITS):
    """Largest offset on the grid, on one side of 16 Gb/s, that the lane in the band locked at
    0 ppm tracks over bits with no slip, no error and at most the target estimated rate."""
    if sign not in (1, -1):
        raise JitterError("the offset's sign must be +1 or -1")
    steps = int(TRACK_CAP_PPM / TRACK_GRID_PPM)
    low, high = 0, steps + 1
    runs = {}
    while high - low > 1:
        middle = (low + high) // 2
        ppm = sign * middle * TRACK_GRID_PPM
        found = run(params, bathtub, ppm, 0.0, 0.0, bits, band, seed, ring_noise_ui)
        found["held_band"] = found["band"] == band
        runs[ppm] = found
        if found["passed"] and found["held_band"]:
            low = middle
        else:
            high = middle
    return {"tracked_ppm": sign * low * TRACK_GRID_PPM, "capped": low == steps, "bits": bits,
            "runs": [{"offset_ppm": key, **value} for key, value in sorted(runs.items())]}


def ranked(points):
    """Points by their tolerance over the mask at their frequency, worst first."""
    if not points:
        raise JitterError("no jitter tolerance points")
    ratios = []
    for point in points:
        try:
            tolerance_uipp = float(point["tolerance_uipp"])
            mask = float(point["mask_uipp"])
        except (KeyError, TypeError, ValueError):
            raise JitterError(f"a jitter tolerance point lacks its tolerance or mask: {point!r}") from None
        if not np.isfinite(tolerance_uipp) or tolerance_uipp < 0 or not np.isfinite(mask) or mask <= 0:
            raise JitterError(f"a jitter tolerance point has no valid tolerance or mask: {point!r}")
        ratios.append(tolerance_uipp / mask)
    order = sorted(range(len(points)), key=lambda index: ratios[index])
    return [dict(points[index], ratio=ratios[index]) for index in order]


def worst_tolerance(points):
    """The point with the least tolerance over its mask."""
    return ranked(points)[0]
