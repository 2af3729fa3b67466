# ==========================================================================
# logic_cases.py  cocotb cases of the logic bench
# ==========================================================================

import json
import os

import cocotb
import numpy as np
from cocotb.triggers import First, RisingEdge, Timer

from logic_harness import (CODES, CONTROL, ERRORS, HOLD, START, STATUS, FilterMonitor, Lane,
                           now_us, read_register, status_fields, unknown_bits, write_register)
from model.loop import SAMPLERS, LoopParams
from model.prbs import PERIOD, prbs7

STATES = ["IDLE", "RESET", "CAL", "BAND", "DAC", "TRACK", "CHECK", "LOCKED", "FAIL"]
CAUSE_CAL_RANGE = 3
CAUSE_SYNC = 6

TRAIN_LIMIT_US = 50.0
AFTER_LOCK_US = 2.0
BIT_RATE = 16e9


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


async def settle(dut, limit_us):
    """Wait for LOCKED or FAIL, at most limit_us."""
    if int(dut.locked.value) or int(dut.failed.value):
        return
    await First(RisingEdge(dut.locked), RisingEdge(dut.failed), Timer(round(limit_us * 1000), "ns"))


async def summary(dut, lane, start_us):
    status = status_fields(await read_register(dut, STATUS))
    codes = await read_register(dut, CODES)
    return {"train_us": round(now_us() - start_us, 3), "state": STATES[status["state"]],
            "cause": status["cause"], "band": (codes >> 8) & 3, "code": codes & 255,
            "trims": lane.trims(), "researched": status["researched"], "locked": status["locked"]}


async def train(dut, lane, checks, result, start_us, label=""):
    await settle(dut, TRAIN_LIMIT_US)
    result.update(await summary(dut, lane, start_us))
    checks.add(f"{label}LOCKED within {TRAIN_LIMIT_US:g} us (state {result['state']}, "
               f"cause {result['cause']}, {result['train_us']:.2f} us)",
               result["locked"] and result["train_us"] <= TRAIN_LIMIT_US)
    return result["locked"]


async def after_lock(dut, checks, label=""):
    """Stay locked with no errored word and the counter off its ends."""
    await Timer(round(AFTER_LOCK_US * 1000), "ns")
    status = status_fields(await read_register(dut, STATUS))
    errors = await read_register(dut, ERRORS)
    checks.add(f"{label}still LOCKED {AFTER_LOCK_US:g} us after lock with 0 errored words "
               f"(state {STATES[status['state']]}, {errors} errored)",
               status["locked"] and errors == 0)
    checks.add(f"{label}counter off both ends", not status["at_min"] and not status["at_max"])


# --------------------------------------------------------------------------
# Cases
# --------------------------------------------------------------------------

async def case_train(dut, lane, spec, checks, result):
    result["unknown_outputs"], start = await power_on(dut)
    if await train(dut, lane, checks, result, start):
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
    lane.wrong_order()
    result["unknown_outputs"], start = await power_on(dut)
    await settle(dut, spec["limit_us"])
    result.update(await summary(dut, lane, start))
    checks.add(f"checker refuses the stream: FAIL with the sync cause (state {result['state']}, "
               f"cause {result['cause']})",
               result["state"] == "FAIL" and result["cause"] == CAUSE_SYNC)


async def case_hold(dut, lane, spec, checks, result):
    result["unknown_outputs"], start = await power_on(dut)
    if not await train(dut, lane, checks, result, start):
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
    steps = [abs(value - code) for value in after[:200]]
    checks.add(f"no jump at release: first 40 words at {code}, at most 1 step in 200 words "
               f"(largest {max(steps) if steps else 'none'})",
               len(after) >= 200 and max(steps[:40]) == 0 and max(steps) <= 1)

    # checker back in sync with no new errored word
    await Timer(500, "ns")
    before = await read_register(dut, ERRORS)
    await Timer(round(AFTER_LOCK_US * 1000), "ns")
    status = status_fields(await read_register(dut, STATUS))
    errors = await read_register(dut, ERRORS)
    checks.add(f"checker counted the broken sequence at the run's ends ({before} errored words)",
               before > 0)
    checks.add(f"LOCKED and in sync after the run, no new errored word ({before} then {errors})",
               status["locked"] and status["sync"] and errors == before)


async def case_reset(dut, lane, spec, checks, result):
    result["unknown_outputs"], start = await power_on(dut)
    if not await train(dut, lane, checks, result, start, "first training: "):
        return
    await Timer(1000, "ns")
    dut.rst_n.value = 0
    await Timer(20, "ns")
    result["unknown_outputs"] += unknown_bits(dut.outputs.value)
    dut.rst_n.value = 1
    checks.add("reset in tracking leaves LOCKED", not int(dut.locked.value))
    if await train(dut, lane, checks, result, now_us(), "after reset: "):
        await after_lock(dut, checks, "after reset: ")


CASES = {"train": case_train, "band_edge": case_band_edge, "cal_trims": case_cal_trims,
         "cal_fail": case_cal_fail,
         "wrong_order": case_wrong_order, "hold": case_hold, "reset": case_reset}


def pattern_for(spec):
    """PRBS7 with a run of zeros at a given time, or plain PRBS7."""
    if "zeros" not in spec:
        return "prbs7"
    period = np.array(prbs7(PERIOD, 0x7F), dtype=np.int8)
    before = int(spec["zeros_at_us"] * 1e-6 * BIT_RATE) // PERIOD + 1
    after = int(10e-6 * BIT_RATE) // PERIOD + 1
    return np.concatenate([np.tile(period, before), np.zeros(spec["zeros"], dtype=np.int8),
                           np.tile(period, after)])


# --------------------------------------------------------------------------
# Entry
# --------------------------------------------------------------------------

@cocotb.test()
async def logic_case(dut):
    spec = json.loads(os.environ["LOGIC_CASE"])
    params = LoopParams.from_json(spec["params"])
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
