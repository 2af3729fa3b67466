# ==========================================================================
# loop.py  phase-domain model of the twin-loop CDR
# ==========================================================================

import json
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, NamedTuple, Sequence, Union

import numpy as np

from model.prbs import PERIOD, prbs7

WORD_SLOTS = 16
SLICES = 4
TRIM_CODES = np.arange(-31, 32)
SAMPLERS = ["d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"]


class LoopError(ValueError):
    pass


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

@dataclass
class LoopParams:
    """Loop parameters at one corner.

    Offsets and trim shifts are input-referred: a sampler decides 1 when
    v + offset + trim_mv(code) + noise > 0, so its threshold is minus that
    sum. The received signal is a full swing of eye_mv either side at the
    bit centre, with linear transitions of transition_ui that cross zero
    within eye_width_ui of the centre (a transition after a run crosses
    late, one after a single bit early).
    """

    f_table: np.ndarray
    kp_ppm: float
    latency_ui: float
    rpcr_ui: float
    offsets_mv: Sequence[float]
    trim_mv: Union[Callable[[np.ndarray], np.ndarray], Sequence[float]]
    eye_mv: float
    noise_mv: float
    jitter_ui: float
    sampling_delay_ui: float
    eye_width_ui: float = 1.0
    transition_ui: float = 1.0
    source: str = "nominal"
    extra: dict = field(default_factory=dict)

    def __post_init__(self):
        self.f_table = np.asarray(self.f_table, dtype=float)
        if self.f_table.shape != (4, 256):
            raise LoopError(f"f_table must be 4 x 256, got {self.f_table.shape}")
        if not np.all(np.isfinite(self.f_table)) or np.any(self.f_table <= 0):
            raise LoopError("f_table holds a frequency that is not positive")
        self.offsets_mv = [float(value) for value in self.offsets_mv]
        if len(self.offsets_mv) != 8:
            raise LoopError("offsets_mv needs 8 values, d0 d1 d2 d3 e0 e1 e2 e3")
        if self.latency_ui < 1:
            raise LoopError("latency_ui must be at least one UI")
        if self.rpcr_ui < 0 or self.eye_mv <= 0 or self.noise_mv < 0 or self.jitter_ui < 0:
            raise LoopError("rpcr_ui, noise_mv and jitter_ui must not be negative, eye_mv must be positive")
        if not 0 < self.eye_width_ui <= 1 or self.transition_ui <= 0:
            raise LoopError("eye_width_ui must lie in (0, 1] and transition_ui be positive")
        self.trim_table()

    def trim_table(self):
        """Shift in mV for the codes -31..31."""
        if callable(self.trim_mv):
            table = np.asarray(self.trim_mv(TRIM_CODES), dtype=float)
        else:
            table = np.asarray(self.trim_mv, dtype=float)
        if table.shape != TRIM_CODES.shape or not np.all(np.isfinite(table)):
            raise LoopError("trim_mv must give 63 finite values for the codes -31..31")
        return table

    @classmethod
    def nominal(cls):
        """Design values of the plan: 500 ppm steps, bands 10.2 % apart."""
        step = 500e-6
        band_step = 255 * step / 1.25
        bands = np.arange(4)[:, None] - 1
        codes = np.arange(256)[None, :] - 128
        table = 4e9 * (1 + step * codes + band_step * bands)
        return cls(f_table=table, kp_ppm=700.0, latency_ui=8.0, rpcr_ui=3.0,
                   offsets_mv=[0.0] * 8, trim_mv=lambda codes: 3.0 * np.asarray(codes, dtype=float),
                   eye_mv=150.0, noise_mv=1.0, jitter_ui=0.01, sampling_delay_ui=0.15,
                   eye_width_ui=0.9, transition_ui=1.0)

    def to_dict(self):
        return {"f_table": self.f_table.tolist(), "kp_ppm": float(self.kp_ppm),
                "latency_ui": float(self.latency_ui), "rpcr_ui": float(self.rpcr_ui),
                "offsets_mv": list(self.offsets_mv), "trim_mv": self.trim_table().tolist(),
                "eye_mv": float(self.eye_mv), "noise_mv": float(self.noise_mv),
                "jitter_ui": float(self.jitter_ui), "sampling_delay_ui": float(self.sampling_delay_ui),
                "eye_width_ui": float(self.eye_width_ui), "transition_ui": float(self.transition_ui),
                "source": self.source, "extra": self.extra}

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise LoopError(f"no loop parameters at {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise LoopError(f"{path.name} is not JSON: {error}") from None
        required = ["f_table", "kp_ppm", "latency_ui", "rpcr_ui", "offsets_mv", "trim_mv",
                    "eye_mv", "noise_mv", "jitter_ui", "sampling_delay_ui"]
        missing = [name for name in required if name not in data]
        if missing:
            raise LoopError(f"{path.name} lacks {', '.join(missing)}")
        return cls(**{name: value for name, value in data.items()
                      if name in cls.__dataclass_fields__})


# --------------------------------------------------------------------------
# Lane
# --------------------------------------------------------------------------

class Word(NamedTuple):
    data: list
    edges: list
    duration_s: float


def _pattern_bits(pattern):
    if isinstance(pattern, str):
        if pattern == "prbs7":
            return np.array(prbs7(PERIOD, 0x7F), dtype=np.int8)
        if pattern == "zeros":
            return np.zeros(1, dtype=np.int8)
        if pattern == "ones":
            return np.ones(1, dtype=np.int8)
        raise LoopError(f"unknown pattern {pattern!r}")
    bits = np.asarray(pattern)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise LoopError("an explicit pattern must be a list of 0 and 1")
    return bits.astype(np.int8)


class LaneModel:
    """The lane one recovered-clock word at a time.

    Positions are in UI of the data, with bit k between k and k + 1. Each
    UI slot of the recovered clock lasts 1 / (4 f_ring), where

        f_ring = f_table[band, code] * (1 + kp_ppm * 1e-6 * y)

    and y is the net vote of the four pump slices, each held one ring
    period, delayed by latency_ui and filtered by RP*CR. An explicit
    pattern repeats. A step of step_ppm moves f_ring for every slot that
    starts at or after data bit step_bit, as a supply step would.

    Sinusoidal jitter moves every data edge by

        j(p) = sj_uipp / 2 * sin(2 pi sj_hz p / bit rate)

    UI at data position p, so a sample at p sees the bit of p - j(p). The
    ring's white frequency noise adds ring_noise_ui rms of phase to every
    slot, a random walk of the sampling phase.
    """

    def __init__(self, params, data_ppm, seed=1, reference_hz=1e9, pattern="prbs7", phase_ui=None,
                 step_ppm=0.0, step_bit=None, sj_uipp=0.0, sj_hz=0.0, ring_noise_ui=0.0):
        self.params = params
        self.data_ppm = float(data_ppm)
        self.reference_hz = float(reference_hz)
        self.rng = np.random.default_rng(seed)
        self.bits = _pattern_bits(pattern)
        self.bits_per_second = 16 * self.reference_hz * (1 + self.data_ppm * 1e-6)

        # vote pipeline
        self.delay = int(np.floor(params.latency_ui))
        self.fraction = params.latency_ui - self.delay
        self.chunk = min(self.delay, WORD_SLOTS)
        self.history = self.delay + SLICES + 2 * WORD_SLOTS + 2
        self.votes = np.zeros(self.history)

        # RP*CR filter over one chunk: y[j] = decay^(j+1) y0 + sum gain decay^(j-i) u[i]
        decay = np.exp(-1 / params.rpcr_ui) if params.rpcr_ui > 0 else 0.0
        steps = np.arange(self.chunk)
        lag = steps[:, None] - steps[None, :]
        self.filter_matrix = np.where(lag >= 0, (1 - decay) * decay ** np.maximum(lag, 0), 0.0)
        self.filter_start = decay ** (steps + 1)

        self.trims = params.trim_table()
        self.offsets = np.asarray(params.offsets_mv)
        self.y = 0.0
        self.slot = 0
        start = self.rng.uniform(-0.5, 0.5) if phase_ui is None else float(phase_ui)
        self.x = 0.5 + start - 1.0
        self.last_data = 0
        self.frequency = float(params.f_table[1, 128])
        self.late = (1 - params.eye_width_ui) / 2
        self.slope = 2 / params.transition_ui
        self.positions = np.zeros(WORD_SLOTS)
        self.sent = np.zeros(WORD_SLOTS, dtype=int)

        # frequency step
        self.step_ppm = float(step_ppm)
        if self.step_ppm != 0 and step_bit is None:
            raise LoopError("a frequency step needs the bit at which it lands")
        self.step_bit = None if step_bit is None else float(step_bit)

        # sinusoidal jitter and ring noise
        if sj_uipp < 0 or sj_hz < 0 or ring_noise_ui < 0:
            raise LoopError("jitter amplitude, frequency and ring noise must not be negative")
        self.sj_half_ui = float(sj_uipp) / 2
        self.sj_radians_per_ui = 2 * np.pi * float(sj_hz) / self.bits_per_second
        self.ring_noise_ui = float(ring_noise_ui)

    # ----------------------------------------------------------------------
    # Signal
    # ----------------------------------------------------------------------

    def bit(self, index):
        return self.bits[np.mod(index, self.bits.size)]

    def voltage(self, position):
        """Received differential voltage in mV at positions in data UI."""
        p = self.params
        boundary = np.rint(position).astype(np.int64)
        size = self.bits.size
        before = self.bits[(boundary - 1) % size]
        after = self.bits[boundary % size]
        run = self.bits[(boundary - 2) % size] == before
        crossing = boundary + np.where(run, self.late, -self.late)
        level = 2.0 * after - 1.0
        ramp = np.minimum(np.maximum(self.slope * (position - crossing), -1.0), 1.0)
        return p.eye_mv * np.where(before == after, level, level * ramp)

    # ----------------------------------------------------------------------
    # One word
    # ----------------------------------------------------------------------

    def _trim_shifts(self, trims):
        if isinstance(trims, dict):
            trims = [trims.get(name, 0) for name in SAMPLERS]
        codes = np.asarray(trims, dtype=int)
        if codes.shape != (8,) or np.any(np.abs(codes) > 31):
            raise LoopError("trims must be 8 codes in -31..31, d0 d1 d2 d3 e0 e1 e2 e3")
        return self.offsets + self.trims[codes + 31]

    def word(self, band, code, cp_en, cal, trims):
        p = self.params
        if not (0 <= band <= 3 and 0 <= code <= 255):
            raise LoopError(f"band {band} or code {code} out of range")
        centre = p.f_table[band, code]
        shifts = self._trim_shifts(trims)
        draws = self.rng.standard_normal((4, WORD_SLOTS))
        data = np.empty(WORD_SLOTS, dtype=int)
        edges = np.empty(WORD_SLOTS, dtype=int)
        duration = 0.0

        for start in range(0, WORD_SLOTS, self.chunk):
            count = min(self.chunk, WORD_SLOTS - start)
            slots = self.slot + start + np.arange(count)

            # proportional path
            if cp_en:
                taps = slots[:, None] - self.delay - np.arange(SLICES)[None, :]
                drive = (1 - self.fraction) * self.votes[taps % self.history].sum(axis=1) + \
                    self.fraction * self.votes[(taps - 1) % self.history].sum(axis=1)
            else:
                drive = np.zeros(count)
            y = self.filter_start[:count] * self.y + self.filter_matrix[:count, :count] @ drive
            self.y = float(y[-1])
            frequency = self._stepped(centre * (1 + p.kp_ppm * 1e-6 * y))
            advance = self.bits_per_second / (4 * frequency)
            if self.ring_noise_ui > 0:
                advance = advance + self.ring_noise_ui * self.rng.standard_normal(count)
            positions = self.x + np.cumsum(advance)
            edge_positions = positions - advance / 2
            self.x = float(positions[-1])
            duration += float(np.sum(1 / (4 * frequency)))

            # samplers
            part = slice(start, start + count)
            if cal:
                sampled = np.zeros(2 * count)
            else:
                instants = np.concatenate([positions, edge_positions])
                sampled = self.voltage(self.unjittered(instants) + p.jitter_ui * draws[:2, part].ravel())
            sampled += np.concatenate([shifts[slots % 4], shifts[4 + (slots - 1) % 4]])
            sampled += p.noise_mv * draws[2:, part].ravel()
            data[part] = sampled[:count] > 0
            edges[part] = sampled[count:] > 0
            self.positions[part] = positions
            self.sent[part] = self.bits[np.floor(self.unjittered(positions)).astype(np.int64) % self.bits.size]

            # Alexander votes: late (up) when the edge sample took the new bit
            previous = np.concatenate([[self.last_data], data[part][:-1]])
            late = previous ^ edges[part]
            early = edges[part] ^ data[part]
            self.votes[slots % self.history] = late - early
            self.last_data = int(data[part][-1])
            self.frequency = float(frequency[-1])

        self.slot += WORD_SLOTS
        return Word(data.tolist(), edges.tolist(), duration)

    def unjittered(self, positions):
        """Positions on the data as sent, with the sinusoidal jitter taken out."""
        if self.sj_half_ui == 0:
            return positions
        return positions - self.sj_half_ui * np.sin(self.sj_radians_per_ui * positions)

    def _stepped(self, frequency):
        """Ring frequency of each slot with the step on the slots that start at or after step_bit.

        A slot's start depends only on the slots before it, so the slots
        that the step reaches are found from the unstepped advances.
        """
        if self.step_ppm == 0:
            return frequency
        advance = self.bits_per_second / (4 * frequency)
        starts = self.x + np.concatenate([[0.0], np.cumsum(advance)[:-1]])
        return np.where(starts >= self.step_bit, frequency * (1 + self.step_ppm * 1e-6), frequency)

    # ----------------------------------------------------------------------
    # Traces
    # ----------------------------------------------------------------------

    @property
    def phase_ui(self):
        """Last data sample against its bit centre, in [-0.5, 0.5), late positive."""
        return float(self.x - np.floor(self.x) - 0.5)

    @property
    def frequency_hz(self):
        return self.frequency

    @property
    def ppm(self):
        """Ring frequency against four times the reference."""
        return (self.frequency / (4 * self.reference_hz) - 1) * 1e6


# --------------------------------------------------------------------------
# Digital path
# --------------------------------------------------------------------------

class VoteCounter:
    """The plan's digital path: one vote per 16 words, three like votes a step."""

    def __init__(self, code, words_per_vote=16, run_length=3):
        self.code = int(code)
        self.words_per_vote = words_per_vote
        self.run_length = run_length
        self.total = 0
        self.words = 0
        self.run = 0
        self.last_vote = 0
        self.last_data = 0

    def update(self, word):
        data = np.asarray(word.data)
        edges = np.asarray(word.edges)
        previous = np.concatenate([[self.last_data], data[:-1]])
        self.total += int(np.sum(previous ^ edges) - np.sum(edges ^ data))
        self.last_data = int(data[-1])
        self.words += 1
        if self.words < self.words_per_vote:
            return self.code
        vote = int(np.sign(self.total))
        self.total = 0
        self.words = 0
        if vote == 0:
            self.run = 0
            return self.code
        self.run = self.run + 1 if vote == self.last_vote else 1
        self.last_vote = vote
        if self.run >= self.run_length:
            self.code = int(min(max(self.code + vote, 0), 255))
            self.run = 0
        return self.code


class LogicCounter:
    """The logic's vote and random-walk counter, one clk1g cycle a word.

    Registers as in rx_capture, rx_vote and rx_walk_counter while tracking:
    the captured word, the held late and early flags, the 16-word sum, the
    registered vote and the counter's run and code. The lane delivers its
    words one bit late, slice 3 of the previous ring cycle first, as the
    retimer does. The clk1g edge that starts a word captures the word
    before it, and the pins are read for a word before that edge, so a
    vote reaches the ring five words after the last word of its window
    (clk1g rising with the first clk2g edge of a word).
    """

    def __init__(self, code, words_per_vote=16, run_length=3):
        self.code = int(code)
        self.words_per_vote = words_per_vote
        self.run_length = run_length
        self.carry = (0, 0)
        self.captured = (np.zeros(WORD_SLOTS, dtype=int), np.zeros(WORD_SLOTS, dtype=int))
        self.last_bit = 0
        self.late_held = 0
        self.early_held = 0
        self.total = 0
        self.words = 0
        self.vote = 0
        self.run = 0
        self.run_up = False
        self.vote_valid = False

    def cycle(self, data, edges):
        """One clk1g edge with this logic word on the capture's input; the code after it."""
        data = np.asarray(data, dtype=int)
        edges = np.asarray(edges, dtype=int)
        captured_data, captured_edges = self.captured
        previous = np.concatenate([[self.last_bit], captured_data[:-1]])
        late = int(np.sum(previous ^ captured_edges))
        early = int(np.sum(captured_edges ^ captured_data))
        total = self.total + self.late_held - self.early_held

        # counter on the vote registered at the last edge
        if self.vote != 0:
            up = self.vote > 0
            if self.run != 0 and self.run_up == up:
                if self.run + 1 == self.run_length:
                    self.run = 0
                    self.code = min(self.code + 1, 255) if up else max(self.code - 1, 0)
                else:
                    self.run += 1
            else:
                self.run = 1
                self.run_up = up
        elif self.vote_valid:
            self.run = 0

        # vote
        self.vote_valid = self.words == self.words_per_vote - 1
        if self.vote_valid:
            self.vote = int(np.sign(total))
            self.total = 0
            self.words = 0
        else:
            self.vote = 0
            self.total = total
            self.words += 1

        self.last_bit = int(captured_data[-1])
        self.late_held, self.early_held = late, early
        self.captured = (data, edges)
        return self.code

    def update(self, word):
        """The code for the next word, then the lane's word into the capture.

        The pins are read for the next word before the clk1g edge that
        captures this one.
        """
        code = self.code
        data = [self.carry[0]] + list(word.data[:15])
        edges = [self.carry[1]] + list(word.edges[:15])
        self.carry = (word.data[15], word.edges[15])
        self.cycle(data, edges)
        return code
