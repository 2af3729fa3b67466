# ==========================================================================
# logic_harness.py  closes rx_logic's loops around the lane model
# ==========================================================================

import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from model.loop import SAMPLERS, LaneModel

# --------------------------------------------------------------------------
# Lane pins
# --------------------------------------------------------------------------

# Pin of each time slot in a clk2g word, oldest first: the retimer holds
# slice 3 and the edge of slice 2 one cycle, and the demux puts the older
# retimed word on pins 0 to 3.
DATA_PINS = [3, 0, 1, 2, 7, 4, 5, 6]
EDGE_PINS = [2, 3, 0, 1, 6, 7, 4, 5]

# the same with the two retimed words swapped, for the wrong-order case
SWAPPED_DATA_PINS = DATA_PINS[4:] + DATA_PINS[:4]
SWAPPED_EDGE_PINS = EDGE_PINS[4:] + EDGE_PINS[:4]

# fields of logic_tb.outputs
TRIMS, DAC, BAND, CP_EN, CAL, RING_RST, FAILED, LOCKED, RDATA = 0, 48, 56, 58, 59, 60, 61, 62, 63
OUTPUT_BITS = 79

HELD_WORD_PS = 1000.0
LAUNCH_PS = 30.0

# registers
CONTROL, STATUS, ERRORS, CODES, WINDOW, OVR_CODES, RESET_TIME = 0x00, 0x01, 0x02, 0x03, 0x08, 0x09, 0x0E
LOCK_WINDOW, LOCK_LIMIT, IDLE_LIMIT, SWEEP_HINT, SWEEP_DWELL, SWEEP_STAT = 0x12, 0x13, 0x14, 0x15, 0x16, 0x17
START, HOLD, OVERRIDE, RELOCK, REFLESS = 1, 2, 4, 8, 16
RESET_TIME_NS = 1000


def pack(bits, pins):
    value = 0
    for slot, pin in enumerate(pins):
        value |= int(bits[slot]) << pin
    return value


def signed_trim(field):
    """Signed code of a trim field: bit 5 high raises the count of ones, as in the sampler."""
    magnitude = field & 31
    return magnitude if field & 32 else -magnitude


def unknown_bits(value):
    """Output bits that are neither 0 nor 1."""
    text = str(value)
    if len(text) != OUTPUT_BITS:
        raise RuntimeError(f"expected {OUTPUT_BITS} output bits, read {len(text)}")
    return sum(1 for bit in text if bit not in "01")


def now_us():
    return float(get_sim_time("us"))


# --------------------------------------------------------------------------
# Lane
# --------------------------------------------------------------------------

class Lane:
    """Feeds the model's words to the logic and its codes back to the model."""

    def __init__(self, dut, params, data_ppm, seed=1, pattern="prbs7"):
        self.dut = dut
        self.model = LaneModel(params, data_ppm, seed=seed, pattern=pattern)
        self.random = np.random.default_rng(seed + 1000)
        self.mode = "model"
        self.flips = {}
        self.sent = []
        self.record_sent = False
        self.data_pins = DATA_PINS
        self.edge_pins = EDGE_PINS
        self.exact_s = 0.0
        self.emitted_fs = 0
        self.carry_data = 0
        self.carry_edge = 0
        self.words = 0
        self.codes = []
        self.trace = []
        self.pins = 0
        self.record_codes = False
        self.rate_ppm = None
        self.base_bits_per_second = self.model.bits_per_second

    def wrong_order(self):
        self.data_pins = SWAPPED_DATA_PINS
        self.edge_pins = SWAPPED_EDGE_PINS

    def field(self, offset, width):
        return (self.pins >> offset) & ((1 << width) - 1)

    def delays(self, duration_s):
        """Four half periods in ps, rounded to fs without drift."""
        halves = []
        for _ in range(4):
            self.exact_s += duration_s / 4
            target_fs = int(round(self.exact_s * 1e15))
            halves.append((target_fs - self.emitted_fs) / 1000.0)
            self.emitted_fs = target_fs
        return halves

    async def run(self):
        dut = self.dut
        dut.launch.value = LAUNCH_PS
        while True:
            await dut.word_req.value_change
            try:
                self.pins = int(dut.outputs.value)
            except ValueError:
                self.pins = 1 << RING_RST

            if self.field(RING_RST, 1):
                dut.running.value = 0
                dut.half_0.value = HELD_WORD_PS
                dut.word_ack.value = not dut.word_ack.value
                continue

            band = self.field(BAND, 2)
            code = self.field(DAC, 8)
            trims = [signed_trim(self.field(TRIMS + 6 * k, 6)) for k in range(8)]

            # data-rate profile against time, applied from this word on
            if self.rate_ppm is not None:
                self.model.bits_per_second = self.base_bits_per_second * (1 + self.rate_ppm(now_us()) * 1e-6)
            word = self.model.word(band, code, self.field(CP_EN, 1), self.field(CAL, 1), trims)

            # one-bit shift: the retimed word starts with slice 3 of the previous ring cycle
            data = [self.carry_data] + word.data[:15]
            edges = [self.carry_edge] + word.edges[:15]
            self.carry_data = word.data[15]
            self.carry_edge = word.edges[15]

            # lane faults and stimuli in place of the model's samples
            if self.mode == "random":
                data = self.random.integers(0, 2, 16).tolist()
                edges = self.random.integers(0, 2, 16).tolist()
            elif self.mode == "stuck":
                data = [0] * 16
                edges = [0] * 16
            elif self.mode == "inverted" and not self.field(CAL, 1):
                data = [1 - bit for bit in data]
                edges = [1 - bit for bit in edges]
            for slot in self.flips.pop(self.words, []):
                data[slot] ^= 1
            if self.record_sent:
                self.sent.append((list(data), list(edges)))

            halves = self.delays(word.duration_s)
            dut.first_d.value = pack(data[:8], self.data_pins)
            dut.first_e.value = pack(edges[:8], self.edge_pins)
            dut.second_d.value = pack(data[8:], self.data_pins)
            dut.second_e.value = pack(edges[8:], self.edge_pins)
            dut.half_0.value, dut.half_1.value, dut.half_2.value, dut.half_3.value = halves
            dut.running.value = 1
            dut.word_ack.value = not dut.word_ack.value

            self.words += 1
            if self.record_codes:
                self.codes.append(code)
            if self.words % 16 == 0:
                self.trace.append((round(now_us(), 4), band, code))

    def trims(self):
        return {name: signed_trim(self.field(TRIMS + 6 * k, 6)) for k, name in enumerate(SAMPLERS)}


# --------------------------------------------------------------------------
# Random-walk filter
# --------------------------------------------------------------------------

class FilterMonitor:
    """Mirrors the filter on the counter's own votes and compares its code.

    A step is due after three consecutive like votes. A zero vote, an
    opposite vote, the counter's load and hold all restart the run.
    """

    RUN_LENGTH = 3

    def __init__(self, dut):
        self.logic = dut.dut
        self.run = 0
        self.direction = 0
        self.restart = True
        self.votes = 0
        self.steps = 0
        self.mismatches = []

    async def watch_restarts(self, signal):
        while True:
            await RisingEdge(signal)
            self.restart = True

    def expected(self, code, vote):
        if self.restart:
            self.run = 0
            self.restart = False
        if vote == 0:
            self.run = 0
            return code
        if self.run and vote == self.direction:
            self.run += 1
        else:
            self.run = 1
            self.direction = vote
        if self.run < self.RUN_LENGTH:
            return code
        self.run = 0
        return min(max(code + vote, 0), 255)

    async def watch(self):
        logic = self.logic
        while True:
            await RisingEdge(logic.vote_valid)
            await ReadOnly()
            if not (int(logic.track_1g.value) and int(logic.tracking.value)) or int(logic.hold_1g.value):
                self.restart = True
                continue
            code = int(logic.counter_code.value)
            vote = int(logic.vote_up.value) - int(logic.vote_down.value)
            want = self.expected(code, vote)
            await RisingEdge(logic.clk1g)
            await ReadOnly()
            got = int(logic.counter_code.value)
            self.votes += 1
            self.steps += got != code
            if got != want:
                self.mismatches.append((now_us(), code, vote, want, got))

    def start(self, spawn):
        spawn(self.watch_restarts(self.logic.tracking))
        spawn(self.watch_restarts(self.logic.hold_1g))
        spawn(self.watch())


# --------------------------------------------------------------------------
# Register port
# --------------------------------------------------------------------------

async def write_register(dut, address, value):
    await FallingEdge(dut.clk_ref)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_write.value = 1
    await FallingEdge(dut.clk_ref)
    dut.reg_write.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.clk_ref)
    dut.reg_addr.value = address
    await FallingEdge(dut.clk_ref)
    await FallingEdge(dut.clk_ref)
    return int(dut.reg_rdata.value)


def status_fields(word):
    return {"state": word & 15, "cause": (word >> 4) & 15, "locked": (word >> 8) & 1,
            "failed": (word >> 9) & 1, "sync": (word >> 10) & 1, "at_min": (word >> 11) & 1,
            "at_max": (word >> 12) & 1, "researched": (word >> 13) & 1, "loss_of_lock": (word >> 14) & 1,
            "in_lock": (word >> 15) & 1}


def sweep_fields(word):
    return {"start": word & 63, "false_locks": (word >> 8) & 31}


# --------------------------------------------------------------------------
# Independent vote count
# --------------------------------------------------------------------------

def word_votes(words):
    """Late minus early edge count of each 16-bit word in time order, bit 0 oldest.

    words is a list of (data, edges) bit lists. Edge n lies between data n-1
    and data n; it is late when it differs from data n-1 and early when it
    differs from data n. The first word takes 0 as the bit before it.
    """
    result = []
    last = 0
    for data, edges in words:
        data = np.asarray(data, dtype=int)
        edges = np.asarray(edges, dtype=int)
        if data.shape != (16,) or edges.shape != (16,):
            raise ValueError("a word must hold 16 data and 16 edge bits")
        previous = np.concatenate([[last], data[:-1]])
        result.append(int(np.sum(previous ^ edges) - np.sum(edges ^ data)))
        last = int(data[-1])
    return result


def window_votes(counts, phase, words_per_vote=16):
    """Sign of the counts summed over windows of words_per_vote words from phase on."""
    votes = []
    for first in range(phase, len(counts) - words_per_vote + 1, words_per_vote):
        votes.append(int(np.sign(sum(counts[first:first + words_per_vote]))))
    return votes


def match_votes(expected_by_phase, observed, least=8):
    """(phase, shift) at which the observed votes equal a phase's expected votes.

    Returns None when no phase and shift match every observed vote over at
    least `least` votes.
    """
    if len(observed) < least:
        return None
    for phase, expected in enumerate(expected_by_phase):
        for shift in range(0, len(expected) - len(observed) + 1):
            if expected[shift:shift + len(observed)] == observed:
                return phase, shift
    return None


# --------------------------------------------------------------------------
# Counter against the model's table
# --------------------------------------------------------------------------

def table_code(frequencies, ring_hz):
    """Fractional code at which one band of the table runs at ring_hz."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or not np.all(np.diff(frequencies) > 0):
        raise ValueError("a band of the table must rise with the code")
    if not frequencies[0] <= ring_hz <= frequencies[-1]:
        raise ValueError(f"{ring_hz / 1e9:.6f} GHz lies outside the band")
    return float(np.interp(ring_hz, frequencies, np.arange(frequencies.size)))


def mean_code(trace, first_us, last_us):
    """Mean code of the trace's (time_us, band, code) samples from first_us up to last_us."""
    codes = [code for time, _, code in trace if first_us <= time < last_us]
    if not codes:
        raise ValueError(f"no code traced from {first_us:.3f} to {last_us:.3f} us")
    return float(np.mean(codes))


def settling_time(trace, step_us, final, codes):
    """Time from step_us to the last sample more than codes away from final, 0 when there is none."""
    away = [time for time, _, code in trace if time >= step_us and abs(code - final) > codes]
    return max(away) - step_us if away else 0.0


def triangle(time_us, start_us, period_us):
    """Triangle of one period: 0 at start_us, 1 half a period later."""
    if period_us <= 0:
        raise ValueError("the period must be positive")
    phase = ((time_us - start_us) / period_us) % 1.0
    return 2 * phase if phase < 0.5 else 2 * (1 - phase)
