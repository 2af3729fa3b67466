# ==========================================================================
# logic_cases.py  cocotb cases of the logic bench
# ==========================================================================

import json
import os

import cocotb
import numpy as np
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer

from logic_harness import (CODES, CONTROL, ERRORS, HOLD, OVERRIDE, OVR_CODES, REFLESS, RELOCK, RESET_TIME,
                           RESET_TIME_NS, START, STATUS, SWEEP_HINT, SWEEP_STAT, FilterMonitor, Lane,
                           match_votes, mean_code, now_us, read_register, settling_time, status_fields,
                           sweep_fields, table_code, triangle, unknown_bits, window_votes, word_votes,
                           write_register)
from model.loop import SAMPLERS, LaneModel, LoopParams, VoteCounter
from model.prbs import PERIOD, prbs7

STATES = ["IDLE", "RESET", "CAL", "BAND", "DAC", "TRACK", "CHECK", "LOCKED", "FAIL", "SWEEP"]
BAND_STATE, DAC_STATE, LOCKED_STATE = 3, 4, 7
CAUSE_CAL_RANGE = 3
CAUSE_SYNC = 6
CAUSE_LOST = 9
SEARCH_CODE = 32

TRAIN_LIMIT_US = 50.0
REFLESS_LIMIT_US = 200.0
AFTER_LOCK_US = 2.0
BIT_RATE = 16e9
LOCK_TOLERANCE = 0.01         # a lock at the data's rate: ring within 1 % of a quarter of it


class Checks:
    def __init__(self):
        self.items = []

    def add(self, text, ok):
        self.items.append([text, bool(ok)])
        cocotb.log.info("%s  %s", "pass" if ok else "FAIL", text)

    @property
    def passed(self):
        return bool(self.items) and all(ok for _, ok in self.items)


# --------------------------------------------------------------------------
# Steps
# --------------------------------------------------------------------------

async def power_on(dut):
    """Reset with the ring held; returns the unknown output bits and the release time."""
    dut.rst_n.value = 1
    await Timer(2, "ns")
    dut.rst_n.value = 0
    await Timer(20, "ns")
    unknown = unknown_bits(dut.outputs.value)
    dut.rst_n.value = 1
    return unknown, now_us()


async def configure(dut, spec):
    """Registers that a case sets while the ring is still held after reset."""
    # the register side leaves reset two clk_ref edges after rst_n
    for _ in range(4):
        await RisingEdge(dut.clk_ref)
    megahertz = spec.get("clk_ref_mhz", 1000.0)
    if megahertz != 1000.0:
        # the ring hold stays 1 us at any reference rate
        await write_register(dut, RESET_TIME, round(RESET_TIME_NS * megahertz / 1000.0))
    if spec.get("hint") is not None:
        band, code = spec["hint"]
        await write_register(dut, SWEEP_HINT, (band << 8) | code)
    control = START | (REFLESS if spec.get("refless") else 0) | (RELOCK if spec.get("relock") else 0)
    if control != START:
        await write_register(dut, CONTROL, control)


def limit_of(spec):
    return REFLESS_LIMIT_US if spec.get("refless") else TRAIN_LIMIT_US


async def settle(dut, limit_us, first_start_only=False):
    """Wait for LOCKED or FAIL, at most limit_us, or until the sweep leaves its first start."""
    deadline = now_us() + limit_us
    while not (int(dut.locked.value) or int(dut.failed.value)):
        if first_start_only and int(dut.dut.start_index.value) != 0:
            return
        remaining = deadline - now_us()
        if remaining <= 0:
            return
        triggers = [RisingEdge(dut.locked), RisingEdge(dut.failed), Timer(max(round(remaining * 1000), 1), "ns")]
        if first_start_only:
            triggers.append(dut.dut.start_index.value_change)
        await First(*triggers)


async def summary(dut, lane, start_us):
    train_us = round(now_us() - start_us, 3)
    status = status_fields(await read_register(dut, STATUS))
    codes = await read_register(dut, CODES)
    sweep = sweep_fields(await read_register(dut, SWEEP_STAT))
    return {"train_us": train_us, "state": STATES[status["state"]],
            "cause": status["cause"], "band": (codes >> 8) & 3, "code": codes & 255,
            "trims": lane.trims(), "researched": status["researched"], "locked": status["locked"],
            "start": sweep["start"], "false_locks": sweep["false_locks"],
            "loss_of_lock": status["loss_of_lock"]}


async def train(dut, lane, checks, result, start_us, spec, label=""):
    limit = limit_of(spec)
    await settle(dut, limit, spec.get("first_start_only", False))
    result.update(await summary(dut, lane, start_us))
    ok = result["locked"] and result["train_us"] <= limit
    if spec.get("first_start_only"):
        ok = ok and result["start"] == 0
    checks.add(f"{label}LOCKED within {limit:g} us (state {result['state']}, cause {result['cause']}, "
               f"{result['train_us']:.2f} us, start {result['start']})", ok)
    return ok


async def after_lock(dut, checks, label=""):
    """Stay locked with no errored word and the counter off its ends."""
    await Timer(round(AFTER_LOCK_US * 1000), "ns")
    status = status_fields(await read_register(dut, STATUS))
    errors = await read_register(dut, ERRORS)
    checks.add(f"{label}still LOCKED {AFTER_LOCK_US:g} us after lock with 0 errored words "
               f"(state {STATES[status['state']]}, {errors} errored, loss of lock {status['loss_of_lock']})",
               status["locked"] and status["state"] == LOCKED_STATE and errors == 0)
    checks.add(f"{label}counter off both ends", not status["at_min"] and not status["at_max"])


def data_ring_hz(lane):
    return lane.model.bits_per_second / 4


def ring_error(lane, band, code):
    """Relative error of the ring at (band, code) against a quarter of the data rate."""
    return lane.model.params.f_table[band, code] / data_ring_hz(lane) - 1


# --------------------------------------------------------------------------
# Training cases
# --------------------------------------------------------------------------

async def case_train(dut, lane, spec, checks, result):
    result["unknown_outputs"], start = await power_on(dut)
    await configure(dut, spec)
    if await train(dut, lane, checks, result, start, spec) and not spec.get("first_start_only"):
        await after_lock(dut, checks)


async def case_band_edge(dut, lane, spec, checks, result):
    await case_train(dut, lane, spec, checks, result)
    checks.add(f"DAC search repeated in another band (band {result['band']}, code {result['code']})",
               result["researched"] and result["band"] == spec["band"])


async def case_cal_trims(dut, lane, spec, checks, result):
    await case_train(dut, lane, spec, checks, result)
    params = lane.model.params
    table = params.trim_table()
    step = float(np.max(np.abs(np.diff(table))))
    residuals = {name: params.offsets_mv[k] + table[result["trims"][name] + 31]
                 for k, name in enumerate(SAMPLERS)}
    worst = max(residuals, key=lambda name: abs(residuals[name]))
    checks.add(f"every trim cancels its own sampler's offset within one step of {step:.1f} mV "
               f"(worst {worst}, {residuals[worst]:+.1f} mV)",
               all(abs(value) <= step for value in residuals.values()))


async def case_cal_fail(dut, lane, spec, checks, result):
    result["unknown_outputs"], start = await power_on(dut)
    await settle(dut, TRAIN_LIMIT_US)
    result.update(await summary(dut, lane, start))
    checks.add(f"FAIL with the calibration cause (state {result['state']}, cause {result['cause']})",
               result["state"] == "FAIL" and result["cause"] == CAUSE_CAL_RANGE)


async def case_wrong_order(dut, lane, spec, checks, result):
    if spec.get("inverted"):
        lane.mode = "inverted"
    else:
        lane.wrong_order()
    result["unknown_outputs"], start = await power_on(dut)
    await configure(dut, spec)
    await settle(dut, spec["limit_us"])
    result.update(await summary(dut, lane, start))
    checks.add(f"checker refuses the stream: FAIL with the sync cause (state {result['state']}, "
               f"cause {result['cause']})",
               result["state"] == "FAIL" and result["cause"] == CAUSE_SYNC)


async def case_false_lock(dut, lane, spec, checks, result):
    """Reference-less training from a start far from the data's rate: LOCKED at the data's rate or FAIL."""
    result["unknown_outputs"], start = await power_on(dut)
    await configure(dut, spec)
    await settle(dut, REFLESS_LIMIT_US)
    result.update(await summary(dut, lane, start))
    error = ring_error(lane, result["band"], result["code"])
    ending = "LOCKED" if result["locked"] else result["state"]
    checks.add(f"ends LOCKED at the data's rate or in FAIL, never LOCKED elsewhere (from band {spec['hint'][0]} "
               f"code {spec['hint'][1]}: {ending} at band {result['band']} code {result['code']}, "
               f"{error * 1e6:+.0f} ppm off a quarter of the data rate, start {result['start']}, "
               f"{result['false_locks']} false locks, {result['train_us']:.2f} us)",
               (result["locked"] and abs(error) <= LOCK_TOLERANCE) or result["state"] == "FAIL")
    checks.add(f"a locked lane passes the check with no errored word: {ending}",
               not result["locked"] or await read_register(dut, ERRORS) == 0)


# --------------------------------------------------------------------------
# Hold, restart and register cases
# --------------------------------------------------------------------------

def model_tracking_steps(params, data_ppm, band, code, words, seed=1):
    """Largest code excursion of the model's own twin loop from a locked code over a run of words."""
    lane = LaneModel(params, data_ppm, seed=seed)
    counter = VoteCounter(code)
    for _ in range(400):
        counter.update(lane.word(band, counter.code, True, False, [0] * 8))
    first = counter.code
    largest = 0
    for _ in range(words):
        counter.update(lane.word(band, counter.code, True, False, [0] * 8))
        largest = max(largest, abs(counter.code - first))
    return largest


async def case_hold(dut, lane, spec, checks, result):
    result["unknown_outputs"], start = await power_on(dut)
    if not await train(dut, lane, checks, result, start, spec):
        return
    run_start = spec["zeros_at_us"]
    checks.add(f"locked before the run of {spec['zeros']} zeros at {run_start:g} us",
               now_us() - start < run_start - 0.5)

    # hold over the run
    await write_register(dut, CONTROL, START | HOLD)
    await Timer(50, "ns")
    lane.codes.clear()
    lane.record_codes = True
    await Timer(round((start + spec["release_us"] - now_us()) * 1000), "ns")
    held = list(lane.codes)
    await write_register(dut, CONTROL, START)
    lane.codes.clear()
    await Timer(300, "ns")
    after = list(lane.codes)
    lane.record_codes = False
    checks.add(f"code frozen over {len(held)} words of hold ({min(held)} to {max(held)})",
               len(held) > 0 and min(held) == max(held))
    code = held[-1] if held else -1

    # the model's own loop at this offset sets how far the code may walk
    tolerance = model_tracking_steps(lane.model.params, lane.model.data_ppm, result["band"], code, 200) + 1
    steps = [abs(value - code) for value in after[:200]]
    checks.add(f"no jump at release: first 40 words at {code}, at most {tolerance} steps in 200 words as the "
               f"model's loop walks at {lane.model.data_ppm:+.0f} ppm (largest {max(steps) if steps else 'none'})",
               len(after) >= 200 and max(steps[:40]) == 0 and max(steps) <= tolerance)

    # checker back in sync with no new errored word
    await Timer(500, "ns")
    before = await read_register(dut, ERRORS)
    await Timer(round(AFTER_LOCK_US * 1000), "ns")
    status = status_fields(await read_register(dut, STATUS))
    errors = await read_register(dut, ERRORS)
    checks.add(f"checker counted the broken sequence at the run's ends ({before} errored words)",
               before > 0)
    checks.add(f"LOCKED and in sync after the run, no new errored word and no loss of lock "
               f"({before} then {errors}, loss of lock {status['loss_of_lock']})",
               status["locked"] and status["sync"] and errors == before and not status["loss_of_lock"])


async def case_hold_search(dut, lane, spec, checks, result):
    """Hold set during the band or DAC search freezes the search, which then completes."""
    result["unknown_outputs"], start = await power_on(dut)
    target = BAND_STATE if spec["search"] == "band" else DAC_STATE
    while int(dut.dut.state.value) != target:
        await RisingEdge(dut.clk_ref)
    if target == DAC_STATE:
        await Timer(3000, "ns")
    await write_register(dut, CONTROL, START | HOLD)
    await Timer(100, "ns")
    pins = []
    until = now_us() + spec["hold_us"]
    while now_us() < until:
        await RisingEdge(dut.clk_ref)
        pins.append((int(dut.band.value), int(dut.dac.value), int(dut.dut.state.value)))
    await write_register(dut, CONTROL, START)
    checks.add(f"{spec['search']} search frozen over {spec['hold_us']:g} us of hold "
               f"({len(set(pins))} distinct band, code and state)",
               len(pins) > 0 and len(set(pins)) == 1 and pins[0][2] == target)
    if await train(dut, lane, checks, result, start, {"name": spec["name"]}):
        await after_lock(dut, checks)


async def case_restart(dut, lane, spec, checks, result):
    """Start cleared and set again under hold: search code on the DAC all through the ring's hold."""
    result["unknown_outputs"], start = await power_on(dut)
    if not await train(dut, lane, checks, result, start, spec, "first training: "):
        return
    await Timer(500, "ns")
    await write_register(dut, CONTROL, START | HOLD)
    await Timer(200, "ns")
    await write_register(dut, CONTROL, 0)
    restart = now_us()
    held = []
    while now_us() < restart + 0.5:
        await RisingEdge(dut.clk_ref)
        if int(dut.ring_rst.value):
            held.append(int(dut.dac.value))
    await write_register(dut, CONTROL, START)
    control = await read_register(dut, CONTROL)
    while int(dut.ring_rst.value):
        await RisingEdge(dut.clk_ref)
        held.append(int(dut.dac.value))
    checks.add(f"DAC pin at the search code {SEARCH_CODE} over {len(held)} cycles of ring hold "
               f"(codes seen {sorted(set(held))})", len(held) > 0 and set(held) == {SEARCH_CODE})
    checks.add(f"the restart cleared hold (CONTROL 0x{control:04x})", control & HOLD == 0)
    if await train(dut, lane, checks, result, restart, spec, "after restart: "):
        await after_lock(dut, checks, "after restart: ")


async def case_codes_readback(dut, lane, spec, checks, result):
    """CODES read every clk_ref cycle across the hand-off: the search code or the DAC pin's code."""
    result["unknown_outputs"], start = await power_on(dut)
    while int(dut.dut.state.value) != DAC_STATE:
        await RisingEdge(dut.clk_ref)
    dut.reg_addr.value = CODES
    wrong = []
    reads = 0
    pins = []
    while int(dut.dut.state.value) <= DAC_STATE or reads < 3000:
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        pins.append(int(dut.dac.value))
        code = int(dut.reg_rdata.value) & 255
        search = int(dut.dut.search_code.value)
        state = int(dut.dut.state.value)
        if state > DAC_STATE:
            reads += 1
            nearby = pins[-6:]
            if code != search and not any(abs(code - pin) <= 1 for pin in nearby):
                wrong.append((round(now_us(), 4), code, search, nearby[-1]))
    checks.add(f"CODES matched the DAC pins over {reads} reads from the hand-off on "
               f"({len(wrong)} wrong, first {wrong[0] if wrong else None})", reads > 0 and not wrong)
    await Timer(10, "ns")
    await write_register(dut, OVR_CODES, (2 << 8) | 77)
    await write_register(dut, CONTROL, START | OVERRIDE)
    await Timer(10, "ns")
    codes = await read_register(dut, CODES)
    checks.add(f"CODES shows the override on both fields (0x{codes:04x})", codes == (2 << 8) | 77)


# --------------------------------------------------------------------------
# Checker and loss-of-lock cases
# --------------------------------------------------------------------------

async def rtl_word_offset(dut, lane):
    """Slot of the harness's word at which the RTL's 16-bit words begin (0 or 8)."""
    lane.sent.clear()
    lane.record_sent = True
    await Timer(200, "ns")
    await RisingEdge(dut.dut.clk1g)
    await ReadOnly()
    value = int(dut.dut.data.value)
    lane.record_sent = False
    await Timer(1, "ns")
    word = [(value >> n) & 1 for n in range(16)]
    stream = [bit for data, _ in lane.sent for bit in data]

    # PRBS7 repeats every 127 bits, and the RTL's word lags the harness by a
    # few words only, so the latest match within one period is the one
    for first in range(len(stream) - 16, max(len(stream) - 16 - 120, -1), -1):
        if stream[first:first + 16] == word:
            return first % 16
    raise RuntimeError("the RTL's word is not in the stream sent")


async def case_flipped_bit(dut, lane, spec, checks, result):
    """One flipped bit errs one word at word positions 0 to 8 and two at 9 to 15."""
    result["unknown_outputs"], start = await power_on(dut)
    if not await train(dut, lane, checks, result, start, spec):
        return
    await Timer(1000, "ns")
    offset = await rtl_word_offset(dut, lane)
    counts = [await read_register(dut, ERRORS)]
    for position in spec["positions"]:
        lane.flips[lane.words + 20] = [(position + offset) % 16]
        await Timer(200, "ns")
        counts.append(await read_register(dut, ERRORS))
    expected = [1 if position <= 8 else 2 for position in spec["positions"]]
    found = [int(value) for value in np.diff(counts)]
    checks.add(f"errored words per flipped bit at word positions {spec['positions']}: {found}, "
               f"expected {expected} (harness offset {offset})", counts[0] == 0 and found == expected)
    status = status_fields(await read_register(dut, STATUS))
    checks.add("still LOCKED with no loss of lock", status["locked"] and not status["loss_of_lock"])


async def case_stuck(dut, lane, spec, checks, result):
    """A data path stuck low after lock: errored words count and loss of lock is raised."""
    result["unknown_outputs"], start = await power_on(dut)
    if not await train(dut, lane, checks, result, start, spec):
        return
    await Timer(1000, "ns")
    raised = await lane_lost(dut, lane, checks, "stuck", 50, "the data path stuck low")
    errors = await read_register(dut, ERRORS)
    checks.add(f"stuck words counted as errored ({errors} in {raised:.2f} us)", errors >= 100)


async def lane_lost(dut, lane, checks, mode, poll_ns, what):
    """Puts the lane in a dead mode and checks that loss of lock is raised
    within 2 us and, with relock off, ends in FAIL; returns the time taken (us)."""
    lane.mode = mode
    dead = now_us()
    while not status_fields(await read_register(dut, STATUS))["loss_of_lock"] and now_us() < dead + 5.0:
        await Timer(poll_ns, "ns")
    raised = now_us() - dead
    status = status_fields(await read_register(dut, STATUS))
    checks.add(f"loss of lock raised {raised:.2f} us after {what}, within 2 us",
               status["loss_of_lock"] and raised <= 2.0)
    checks.add(f"with relock off the lane leaves LOCKED for FAIL with the loss cause (state "
               f"{STATES[status['state']]}, cause {status['cause']}, pin {int(dut.locked.value)})",
               not int(dut.locked.value) and STATES[status["state"]] == "FAIL" and status["cause"] == CAUSE_LOST)
    return raised


async def case_payload(dut, lane, spec, checks, result):
    """Random payload after lock: no loss of lock; then the lane broken: loss of lock and a new training."""
    result["unknown_outputs"], start = await power_on(dut)
    await configure(dut, spec)
    if not await train(dut, lane, checks, result, start, spec):
        return
    checks.add(f"locked before the payload at {spec['payload_at_us']:g} us",
               now_us() - start < spec["payload_at_us"] - 1.0)
    await Timer(round((start + spec["payload_at_us"] + spec["payload_us"] - now_us()) * 1000), "ns")
    status = status_fields(await read_register(dut, STATUS))
    checks.add(f"{spec['payload_us']:g} us of random payload: still LOCKED with no loss of lock "
               f"(state {STATES[status['state']]}, loss of lock {status['loss_of_lock']})",
               status["locked"] and not status["loss_of_lock"] and status["state"] == LOCKED_STATE)
    if not spec.get("break_us"):
        return

    # lane broken for a while, then restored
    lane.mode = "stuck"
    broken = now_us()
    seen_reset = False
    while now_us() < broken + spec["break_us"]:
        await RisingEdge(dut.clk_ref)
        seen_reset = seen_reset or int(dut.dut.state.value) == 1
    lane.mode = "model"
    status = status_fields(await read_register(dut, STATUS))
    checks.add(f"loss of lock raised and training restarted from RESET while broken "
               f"(loss of lock {status['loss_of_lock']}, RESET seen {seen_reset})",
               status["loss_of_lock"] and seen_reset)
    restored = now_us()
    await settle(dut, TRAIN_LIMIT_US)
    result.update(await summary(dut, lane, restored))
    checks.add(f"LOCKED again within {TRAIN_LIMIT_US:g} us of the lane's repair "
               f"(state {result['state']}, {result['train_us']:.2f} us)", result["locked"])


async def case_vote_count(dut, lane, spec, checks, result):
    """The RTL's votes against a count of its own words made here, over random words."""
    result["unknown_outputs"], start = await power_on(dut)
    if not await train(dut, lane, checks, result, start, spec):
        return
    await Timer(500, "ns")
    lane.mode = "random"
    await Timer(100, "ns")
    words = []
    votes = []
    logic = dut.dut
    while len(words) < spec["words"]:
        await RisingEdge(logic.clk1g)
        await ReadOnly()
        data = int(logic.data.value)
        edges = int(logic.edges.value)
        words.append(([(data >> n) & 1 for n in range(16)], [(edges >> n) & 1 for n in range(16)]))
        if int(logic.vote_valid.value):
            votes.append(int(logic.vote_up.value) - int(logic.vote_down.value))
    counts = word_votes(words)
    expected = [window_votes(counts, phase) for phase in range(16)]
    observed = votes[1:-1]
    found = match_votes(expected, observed)
    checks.add(f"{len(observed)} RTL votes over random words equal the sign of late minus early edges "
               f"over 16 words counted here (match {found}, {sum(1 for v in observed if v)} non-zero)",
               found is not None and any(observed))


# --------------------------------------------------------------------------
# Data-rate steps and spread while locked
# --------------------------------------------------------------------------

STEP_SETTLE_US = 1.0          # the counter must take a step up within this
STEP_OBSERVE_US = 2.0
ERROR_LATENCY_US = 0.05       # sampled word to the checker's count
CODE_TOLERANCE = 1.5          # codes, on averages against the table
SETTLED_CODES = 1.5           # bang-bang dither of one code either way is lock


async def record_errors(dut, times):
    """Time of every increment of the checker's own count."""
    while True:
        await dut.dut.prbs_errors.value_change
        times.append(now_us())


async def record_windows(dut, totals):
    """Isolated edge samples of every lock-detector window that ends, with its end time."""
    detector = dut.dut.lock_detect
    while True:
        await RisingEdge(dut.dut.clk1g)
        await ReadOnly()
        if (int(detector.enable.value) and not int(detector.freeze.value) and int(detector.transition_held.value)
                and int(detector.words.value) + 1 >= int(detector.window.value)):
            totals.append((now_us(), int(detector.total_next.value)))


async def case_rate_step(dut, lane, spec, checks, result):
    """A step of the data's rate while locked: errors only while the counter moves, and LOCKED after."""
    result["unknown_outputs"], start = await power_on(dut)
    if not await train(dut, lane, checks, result, start, spec):
        return
    await Timer(round(spec.get("step_after_us", 1.0) * 1000), "ns")
    frequencies = lane.model.params.f_table[result["band"]]
    before = mean_code(lane.trace, now_us() - 1.0, now_us())
    errors_before = await read_register(dut, ERRORS)
    error_times = []
    windows = []
    watchers = [cocotb.start_soon(record_errors(dut, error_times)), cocotb.start_soon(record_windows(dut, windows))]
    step_us = now_us()
    lane.rate_ppm = lambda time: spec["step_ppm"] if time >= step_us else 0.0
    await Timer(round(STEP_OBSERVE_US * 1000), "ns")
    for watcher in watchers:
        watcher.kill()

    # code against the table
    old_hz = lane.base_bits_per_second / 4
    new_hz = old_hz * (1 + spec["step_ppm"] * 1e-6)
    expected = table_code(frequencies, new_hz) - table_code(frequencies, old_hz)
    final = mean_code(lane.trace, now_us() - 1.0, now_us())
    moved = final - before
    checks.add(f"counter took up the step: code moved {moved:+.2f} against {expected:+.2f} from the table "
               f"(within {CODE_TOLERANCE:g})", abs(moved - expected) <= CODE_TOLERANCE)

    # errors against the counter's settling
    settled_us = settling_time(lane.trace, step_us, final, SETTLED_CODES)
    checks.add(f"counter settled {settled_us:.3f} us after the step, within {STEP_SETTLE_US:g} us",
               settled_us <= STEP_SETTLE_US)
    last_us = (max(error_times) - step_us) if error_times else None
    errors_after = await read_register(dut, ERRORS)
    text = f"{last_us:.3f} us" if last_us is not None else "none"
    checks.add(f"errored words only while the counter moved: {errors_after - errors_before} errored, last "
               f"{text} after the step, counter settled at {settled_us:.3f} us",
               last_us is None or last_us <= settled_us + ERROR_LATENCY_US)

    status = status_fields(await read_register(dut, STATUS))
    worst = max(windows, key=lambda window: window[1]) if windows else (step_us, -1)
    checks.add(f"still LOCKED {STEP_OBSERVE_US:g} us after a {spec['step_ppm']:+g} ppm step with no loss of lock "
               f"(state {STATES[status['state']]}, cause {status['cause']}, loss of lock {status['loss_of_lock']}, "
               f"worst window {worst[1]} isolated edge samples at {worst[0] - step_us:.3f} us)",
               status["locked"] and status["state"] == LOCKED_STATE and not status["loss_of_lock"])
    checks.add("counter off both ends", not status["at_min"] and not status["at_max"])
    result["step"] = {"moved": moved, "expected": expected, "settled_us": settled_us, "last_error_us": last_us,
                      "errors": errors_after - errors_before,
                      "windows": [(round(time - step_us, 3), total) for time, total in windows]}


async def case_spread(dut, lane, spec, checks, result):
    """One period of a triangular down-spread while locked: no errored word and no loss of lock."""
    result["unknown_outputs"], start = await power_on(dut)
    if not await train(dut, lane, checks, result, start, spec):
        return
    await Timer(1000, "ns")
    frequencies = lane.model.params.f_table[result["band"]]
    period_us = 1e6 / spec["spread_hz"]
    before = mean_code(lane.trace, now_us() - 1.0, now_us())
    errors_before = await read_register(dut, ERRORS)
    spread_us = now_us()
    lane.rate_ppm = lambda time: -spec["spread_ppm"] * triangle(time, spread_us, period_us)
    await Timer(round(period_us * 1000), "ns")
    lane.rate_ppm = None
    lane.model.bits_per_second = lane.base_bits_per_second

    # code at the bottom of the spread against the table
    old_hz = lane.base_bits_per_second / 4
    low_hz = old_hz * (1 - spec["spread_ppm"] * 1e-6)
    expected = table_code(frequencies, low_hz) - table_code(frequencies, old_hz)
    middle = spread_us + period_us / 2
    moved = mean_code(lane.trace, middle - 0.5, middle + 0.5) - before
    checks.add(f"counter followed the spread: code {moved:+.2f} at its bottom against {expected:+.2f} from "
               f"the table (within {CODE_TOLERANCE:g})", abs(moved - expected) <= CODE_TOLERANCE)

    errors = await read_register(dut, ERRORS)
    status = status_fields(await read_register(dut, STATUS))
    checks.add(f"{spec['spread_ppm']:g} ppm down-spread at {spec['spread_hz'] / 1e3:g} kHz over {period_us:.2f} us: "
               f"{errors - errors_before} errored words", errors == errors_before)
    checks.add(f"still LOCKED with no loss of lock (state {STATES[status['state']]}, cause {status['cause']}, "
               f"loss of lock {status['loss_of_lock']})",
               status["locked"] and status["state"] == LOCKED_STATE and not status["loss_of_lock"])
    result["spread"] = {"moved": moved, "expected": expected, "errors": errors - errors_before}


async def case_random_samples(dut, lane, spec, checks, result):
    """Samples turned to noise after lock, with transitions throughout: loss of lock within 2 us."""
    result["unknown_outputs"], start = await power_on(dut)
    if not await train(dut, lane, checks, result, start, spec):
        return
    await Timer(1000, "ns")
    result["raised_us"] = await lane_lost(dut, lane, checks, "random", 20, "the samples turned to noise")


# --------------------------------------------------------------------------
# Reset
# --------------------------------------------------------------------------

async def case_reset(dut, lane, spec, checks, result):
    result["unknown_outputs"], start = await power_on(dut)
    if not await train(dut, lane, checks, result, start, spec, "first training: "):
        return
    await Timer(1000, "ns")
    dut.rst_n.value = 0
    await Timer(20, "ns")
    result["unknown_outputs"] += unknown_bits(dut.outputs.value)
    dut.rst_n.value = 1
    checks.add("reset in tracking leaves LOCKED", not int(dut.locked.value))
    if await train(dut, lane, checks, result, now_us(), spec, "after reset: "):
        await after_lock(dut, checks, "after reset: ")


CASES = {"train": case_train, "band_edge": case_band_edge, "cal_trims": case_cal_trims,
         "cal_fail": case_cal_fail, "wrong_order": case_wrong_order, "hold": case_hold,
         "reset": case_reset, "false_lock": case_false_lock, "hold_search": case_hold_search,
         "restart": case_restart, "codes_readback": case_codes_readback, "flipped_bit": case_flipped_bit,
         "stuck": case_stuck, "payload": case_payload, "vote_count": case_vote_count,
         "rate_step": case_rate_step, "spread": case_spread, "random_samples": case_random_samples}


def pattern_for(spec):
    """PRBS7 with a run of zeros or a stretch of random payload at a given time, or plain PRBS7.

    The model's bits start with the ring's release, about 1 us after reset,
    so a stretch placed by time lands up to that much later.
    """
    period = np.array(prbs7(PERIOD, 0x7F), dtype=np.int8)
    after = int(60e-6 * BIT_RATE) // PERIOD + 1
    if "zeros" in spec:
        before = int(spec["zeros_at_us"] * 1e-6 * BIT_RATE) // PERIOD + 1
        return np.concatenate([np.tile(period, before), np.zeros(spec["zeros"], dtype=np.int8),
                               np.tile(period, after)])
    if "payload_at_us" in spec:
        before = int((spec["payload_at_us"] - 1.0) * 1e-6 * BIT_RATE) // PERIOD + 1
        length = int((spec["payload_us"] + spec.get("break_us", 0.0) + 1.0) * 1e-6 * BIT_RATE)
        payload = np.random.default_rng(spec.get("seed", 1) + 2000).integers(0, 2, length, dtype=np.int8)
        return np.concatenate([np.tile(period, before), payload, np.tile(period, after)])
    return "prbs7"


# --------------------------------------------------------------------------
# Entry
# --------------------------------------------------------------------------

@cocotb.test()
async def logic_case(dut):
    spec = json.loads(os.environ["LOGIC_CASE"])
    params = LoopParams.from_json(spec["params"])
    dut.ref_half.value = 500e3 / spec.get("clk_ref_mhz", 1000.0)
    lane = Lane(dut, params, spec["data_ppm"], seed=spec.get("seed", 1), pattern=pattern_for(spec))
    checks = Checks()
    result = {"name": spec["name"], "unknown_outputs": 0}
    monitor = FilterMonitor(dut)
    cocotb.start_soon(lane.run())
    monitor.start(cocotb.start_soon)
    await CASES[spec["kind"]](dut, lane, spec, checks, result)
    if monitor.votes:
        first = monitor.mismatches[0] if monitor.mismatches else None
        checks.add(f"counter follows three like votes: {monitor.votes} votes, {monitor.steps} steps, "
                   f"{len(monitor.mismatches)} mismatches (first {first})", not monitor.mismatches)
    result["checks"] = checks.items
    result["passed"] = checks.passed
    result["words"] = lane.words
    result["trace"] = lane.trace
    with open(os.environ["LOGIC_RESULT"], "w") as handle:
        json.dump(result, handle)
    assert checks.passed, "case failed"
