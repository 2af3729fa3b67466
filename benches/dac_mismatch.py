#!/usr/bin/env python3
# ==========================================================================
# dac_mismatch.py  DAC steps and band overlap under seeded mismatch
# ==========================================================================

import argparse
import csv
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.sim import blocks, mismatch, spice  # noqa: E402

# --------------------------------------------------------------------------
# Bench plan
# --------------------------------------------------------------------------

CELLS = ["bias", "band_source", "freq_dac", "charge_pump"]
VRING = 0.36                  # V, as the DAC bench holds it
BIAS_CURRENT = 50e-6

# Every transistor of the bias block, the band source, the DAC and the
# charge pump takes its own DELVTRAND of 12 mV / sqrt(nfin)
# (benches/sim/mismatch.py). The bias block is included because its mirrors set
# the LSB, the band step and the pump current, so its mismatch moves every
# step in ppm, the cover and Kp. The pump at rest adds its current into
# VRING to the count, as in the lane.
SEEDS = 8                     # seeds 1 to SEEDS
WRAPPER = "dac_mismatch_sources"
PUMP_WRAPPER = "dac_mismatch_pump"
# Each seed is counted in its own deck, so that a count that fails is tried
# again alone and the seeds spread over the workers.
COUNT_SEEDS = 1
# One deck with the pumps of all 64 seeds and the nominal ran at tt for 26
# CPU minutes and 38 minutes of wall time without finishing, where the nine
# of CI took under a minute, so the pumps run in decks of at most nine: the
# nominal and CI's eight seeds stay one deck.
PUMP_SEEDS = 9

# What every seed must meet
COVER_LOW_HZ = 3.8e9
COVER_HIGH_HZ = 4.2e9
STEP_LIMIT_PPM = 1000.0
KP_WINDOW_PPM = (600.0, 800.0)
TARGET_HZ = 4e9
VOTES = tuple(range(-4, 5))

# A full count of the 256 codes costs 50 to 95 CPU seconds a seed.
# The units are steered and never switched off, and VRING is held, so the
# cells meet only at the held node and the bias gate. Each seed therefore
# counts the thermometer levels at binary code 0 and the binary codes at
# the lowest and highest level, and every code is formed as a sum, at
# about a quarter of the cost. The binary codes at the highest level read
# up to 0.02 LSB (tt) and 0.04 LSB (ss) below those at level 0 with 8-LSB
# units, so the sums take them on a line between the two levels, and two
# groups further apart than SUPERPOSITION_LSB fail the run.
SUPERPOSITION_LSB = 0.1

# The count runs at band 3 from the operating point, and the other bands
# follow at the last level in Gray order. A band bit that turns off settles
# within 0.06 uA in 0.9 ns at ss. One that turns on is slower, because its
# pair's gates charge through 2-fin pass gates: band bit 0 (142 fins) was
# within 0.06 uA after 1.15 ns, while band bit 1 (284 fins) read 2.8 uA
# short then and needed 1.9 ns.
COUNT_BAND = 3
BAND_HOLDS = {2: 1.0e-9, 0: 1.0e-9, 1: 1.5e-9}
THERMOMETER_HOLD = blocks.SOURCE_SEGMENT_TIME
BINARY_HOLD = blocks.SOURCE_CODE_TIME
BAND_EDGE = 20e-12
CODE_EDGE = blocks.SOURCE_EDGE
MAX_STEP = "20p"
# At tt the counts of seeds 5, 6 and 7 stopped with a time step too small
# just after a thermometer step (8.43, 8.43 and 15.03 ns) on the 20 ps
# ceiling, and ran through on a 5 ps one at 2.5 times the CPU time.
RETRY_STEP = "5p"
BINARY_BITS = blocks.BINARY_BITS
LEVELS = 256 >> BINARY_BITS
BINARY_GRAY = tuple(blocks.gray(index) for index in range(1, 1 << BINARY_BITS))
CHECKED_LEVEL = LEVELS - 1

# The ring's gain comes from a staircase of the loaded ring fed by the
# nominal sources at the ends of band 0, and with a bench current beside
# them that reaches past the sources' range, since mismatch moves a seed's
# currents by up to a fifth (the reference mirrors move band and DAC together).
# Staying in band 0 spares the second hold that a band change needs. ln F
# is a quadratic in ln I over the four points. The two points without the
# bench current tie the sources' current into the held VRING to the ring
# current (the resting pump's current and the sources' fall with VRING)
# on a line, which lay within 2.2 uA of band 3 code 255 at tt. With 0.9 mA
# beside the top, one seed of 64 at ff ran 2.853 mA at band 3 code 255,
# past the 2.835 mA that the staircase reached with its margin, so the top
# point takes 1.1 mA.
RING_STEPS = ((0, 0, -0.5e-3), (0, 0, 0.0), (0, 255, 0.0), (0, 255, 1.1e-3))
RING_EDGE = 50e-12
# The lowest point runs near 2.7 GHz, where two rising edges of each clock
# need more than the 0.65 ns that a step reads, so it comes first and is
# read from soon after the release. At tt its periods from 0.5 ns on held within
# 0.1 ps, while the first one after the release was 5 ps shorter.
FIRST_READ = 0.5e-9
# Each point is held 0.9 ns and read from 0.25 ns, the holds that the model's
# stairs had before. The model's stairs now hold 1.2 ns, and this deck with
# those holds stopped at ff with a time step too small at its last time
# point, at either of two stop times (ngspice, three solver settings).
# Points read early sit up to about 400 ppm off their settled frequency at
# the top of the DAC (oscillator notes 18.5), far inside the cover's margin.
RING_DWELL = 0.9e-9
RING_SETTLE = 0.25e-9
# Staircase points scatter by 100 to 150 ppm about a smooth F(I)
RING_FIT_PPM = 500
EXPONENT_RANGE = (0.2, 1.2)   # d ln F / d ln I of a current-fed ring
# Seeds may move the currents past the staircase by this part of its span
RING_MARGIN = 0.05

WORKERS = 2                   # ngspice runs at once, by hand
SIGNOFF_WORKERS = 2           # at most under signoff, the second on an idle core only


class BenchError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# Count schedule
# --------------------------------------------------------------------------

def schedule():
    """Held states of the count as (kind, band, level, binary, hold).

    kind is "level" (binary code 0), "binary", "close" (binary code 0 again
    after a binary group) or "band". Each state differs from the one before
    in exactly one band or code bit.
    """
    states = [("level", COUNT_BAND, 0, 0, THERMOMETER_HOLD)]
    for index in range(LEVELS):
        level = blocks.gray(index)
        if index:
            states.append(("level", COUNT_BAND, level, 0, THERMOMETER_HOLD))
        if level in (0, CHECKED_LEVEL):
            states += [("binary", COUNT_BAND, level, binary, BINARY_HOLD) for binary in BINARY_GRAY]
            states.append(("close", COUNT_BAND, level, 0, BINARY_HOLD))
    states += [("band", band, level, 0, hold) for band, hold in BAND_HOLDS.items()]
    return states


def check_schedule(states):
    previous = None
    for kind, band, level, binary, hold in states:
        word = (band << 8) | (level << BINARY_BITS) | binary
        if previous is not None and bin(word ^ previous).count("1") != 1:
            raise BenchError(f"count state {kind} {band} {level} {binary} changes more than one bit")
        previous = word
    return states


def bit_sources(name, values, count, starts, edge):
    """PWL sources for count bits of values, each bit changed at the start of its state."""
    lines = []
    for bit in range(count - 1, -1, -1):
        points = [(0.0, (values[0] >> bit) & 1)]
        for value, start in zip(values[1:], starts[1:]):
            level = (value >> bit) & 1
            if level != points[-1][1]:
                points += [(start - edge / 2, points[-1][1]), (start + edge / 2, level)]
        pwl = " ".join(f"{time:.5e} {'{vdd}' if level else 0}" for time, level in points)
        lines.append(f"v{name}{bit} {name}{bit} 0 pwl({pwl})")
    return lines


def timing(states):
    holds = np.array([state[4] for state in states])
    return np.concatenate([[0.0], np.cumsum(holds)[:-1]]), holds


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

# wire loads of the bias lines and vp, alike in both wrappers
WRAPPER_LOADS = """cw_vp vp vss {1f*wire}
cw_ib_cml ib_cml vss {6f*wire}
cw_ib_cp ib_cp vss {6f*wire}
cw_ib_band ib_band vss {6f*wire}
cw_ib_dac ib_dac vss {6f*wire}
"""


def wrapper_text():
    codes = " ".join(f"code{bit}" for bit in range(7, -1, -1))
    return f"""* bias, band source and DAC of one seed, as the lane joins them
.subckt {WRAPPER} band1 band0 {codes} vring ibias vdd vss
xbias ibias ib_cml ib_band ib_dac ib_cp vdd vss bias
xband band1 band0 vring ib_band vdd vss band_source
xdac {codes} vring ib_dac vdd vss freq_dac
* pump at rest
xcp vss vss vss vss vss vss vss vss vp vring vss ib_cp vdd vss charge_pump
{WRAPPER_LOADS}.ends
"""


def pump_wrapper_text():
    """Bias and pump of one seed, named as in the count's wrapper so that they
    draw the same offsets."""
    votes = "up3 up2 up1 up0 dn3 dn2 dn1 dn0"
    return f"""* bias and charge pump of one seed, as the lane joins them
.subckt {PUMP_WRAPPER} {votes} vring cp_en ibias vdd vss
xbias ibias ib_cml ib_band ib_dac ib_cp vdd vss bias
xcp {votes} vp vring cp_en ib_cp vdd vss charge_pump
{WRAPPER_LOADS}.ends
"""


def netlist_text():
    """The cells' subcircuits, from signoff's netlist where it gives one."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return mismatch.netlist_text(CELLS[0])
    return "".join(mismatch.netlist_text(cell) for cell in CELLS)


def source_devices():
    return mismatch.transistors(netlist_text() + wrapper_text(), WRAPPER)


def pump_devices():
    return mismatch.transistors(netlist_text() + pump_wrapper_text(), PUMP_WRAPPER)


def instance(index):
    return f"xsrc{index}"


def count_deck(header, seeds, devices, max_step=MAX_STEP):
    """Every seed's bias, band source and DAC on shared band and code lines,
    each into its own VRING held at VRING. A seed of None has no mismatch."""
    states = check_schedule(schedule())
    starts, holds = timing(states)
    bands = [band for _, band, _, _, _ in states]
    codes = [(level << BINARY_BITS) | binary for _, _, level, binary, _ in states]
    band_lines = bit_sources("band", bands, 2, starts, BAND_EDGE)
    code_lines = bit_sources("code", codes, 8, starts, CODE_EDGE)
    wired = " ".join(f"code{bit}" for bit in range(7, -1, -1))
    instances, commands, currents = [], [], []
    for index, seed in enumerate(seeds, 1):
        instances += [f"ibias{index} vdd ibias{index} {BIAS_CURRENT:.3e}",
                      f"vring{index} vring{index} 0 {VRING:.4f}",
                      f"{instance(index)} band1 band0 {wired} vring{index} ibias{index} vdd 0 {WRAPPER}"]
        currents.append(f"i(vring{index})")
        if seed is not None:
            commands += mismatch.alter_lines(instance(index), devices, seed)
            commands += check_lines(index, devices)
    stop = starts[-1] + holds[-1]
    return f"""* band and DAC of {len(seeds)} seeds counted into VRING held at {VRING:.3f} V
.include {header}
{chr(10).join(spice.netlist_lines(CELLS))}
{wrapper_text()}
vdd vdd 0 {{vdd}}
{chr(10).join(band_lines)}
{chr(10).join(code_lines)}
{chr(10).join(instances)}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{chr(10).join(commands)}
option klu gminsteps=50
tran 1n {stop:.5e} 0 {max_step}
wrdata sweep.txt {" ".join(currents)}
.endc
.end
"""


def checked_devices(devices):
    """Three devices per seed whose offset is read back after the alter lines."""
    return [devices[0], devices[len(devices) // 2], devices[-1]]


def check_lines(index, devices, path=None):
    path = instance(index) if path is None else path
    lines = []
    for number, (name, _) in enumerate(checked_devices(devices)):
        lines += [f"let delvt_{index}_{number} = @n.{path}.{name}[delvtrand]",
                  f"print delvt_{index}_{number}"]
    return lines


def check_offsets(log, seeds, devices):
    """The offsets that ngspice holds must be those that the alter lines set."""
    for index, seed in enumerate(seeds, 1):
        if seed is None:
            continue
        drawn = mismatch.offsets(devices, seed)
        for number, (name, _) in enumerate(checked_devices(devices)):
            found = blocks.printed(log, [f"delvt_{index}_{number}"])[0]
            if abs(found - drawn[name]) > 1e-9 + 1e-6 * abs(drawn[name]):
                raise BenchError(f"seed {seed}: {name} holds delvtrand {found:.4g} V, "
                                 f"not the {drawn[name]:.4g} V set")


def pump_deck(header, seeds, devices, level):
    """Every seed's bias and pump into its own VRING held at level, an operating
    point at each net vote with the pump enabled."""
    instances, commands = [], []
    votes = " ".join([f"up{unit}" for unit in range(3, -1, -1)] + [f"dn{unit}" for unit in range(3, -1, -1)])
    for index, seed in enumerate(seeds, 1):
        instances += [f"ibias{index} vdd ibias{index} {BIAS_CURRENT:.3e}",
                      f"vring{index} vring{index} 0 {level:.4f}",
                      f"{pump_instance(index)} {votes} vring{index} cp_en ibias{index} vdd 0 {PUMP_WRAPPER}"]
        if seed is not None:
            commands += mismatch.alter_lines(pump_instance(index), devices, seed)
            commands += check_lines(index, devices, pump_instance(index))
    commands.append("let supply = @vdd[dc]")
    for net in VOTES:
        for unit in range(4):
            commands.append(f"alter vup{unit} dc = {'$&supply' if unit < net else 0}")
            commands.append(f"alter vdn{unit} dc = {'$&supply' if unit < -net else 0}")
        commands.append("op")
        for index in range(1, len(seeds) + 1):
            name = pump_name(index, net)
            commands += [f"let {name} = i(vring{index})", f"print {name}"]
    sources = "\n".join(f"vup{unit} up{unit} 0 0\nvdn{unit} dn{unit} 0 0" for unit in range(4))
    return f"""* bias and pump of {len(seeds)} seeds, ring current per net vote at VRING {level:.3f} V
.include {header}
{chr(10).join(spice.netlist_lines(["bias", "charge_pump"]))}
{pump_wrapper_text()}
vdd vdd 0 {{vdd}}
vcpen cp_en 0 {{vdd}}
{sources}
{chr(10).join(instances)}
.control
option numdgt=10
{chr(10).join(commands)}
.endc
.end
"""


def pump_instance(index):
    return f"xpump{index}"


def pump_name(index, net):
    return f"pump_{index}_{'p' if net >= 0 else 'm'}{abs(net)}"


def pump_slopes(log, count):
    """Ring current per net vote of each seed, from the printed operating points (A)."""
    slopes = []
    for index in range(1, count + 1):
        current = np.array(blocks.printed(log, [pump_name(index, net) for net in VOTES]))
        slope, offset = np.polyfit(VOTES, current, 1)
        # Mismatch makes the units' steps uneven by a quarter of a vote at tt,
        # so only a departure of a whole vote fails.
        if np.max(np.abs(current - (slope * np.array(VOTES) + offset))) > abs(slope):
            raise BenchError(f"pump of seed index {index}: the current is not a line in the net vote")
        slopes.append(slope)
    return np.array(slopes)


# --------------------------------------------------------------------------
# Readings
# --------------------------------------------------------------------------

def readings(table, count):
    """Held current of every state for each of count seeds, count x states (A)."""
    states = schedule()
    starts, holds = timing(states)
    time = table["time"]
    if time[-1] < starts[-1] + blocks.SOURCE_SAMPLE[1] * holds[-1]:
        raise BenchError(f"the count stops at {time[-1] * 1e9:.2f} ns")
    return np.array([blocks.held_means(time, blocks.column(table, f"i(vring{index})"), starts, holds)
                     for index in range(1, count + 1)])


def superposed(held, states=None):
    """4 x 256 current table of one seed, and the binary groups' disagreement (A).

    held is the current of every state of the schedule. A code's current
    is its thermometer level at binary code 0, plus its binary code's
    current over binary code 0 (on a line between the two groups'
    levels), plus its band's current over COUNT_BAND at the same code. Within
    a group, binary code 0 is taken on a straight line between its
    readings before and after the group, which takes out the thermometer's
    settling tail.
    """
    states = schedule() if states is None else states
    held = np.asarray(held, dtype=float)
    if held.shape != (len(states),) or not np.all(np.isfinite(held)):
        raise BenchError(f"{held.size} readings for a schedule of {len(states)} states")
    starts, holds = timing(states)
    read_at = starts + np.mean(blocks.SOURCE_SAMPLE) * holds
    levels = np.full(LEVELS, np.nan)
    level_at = np.full(LEVELS, np.nan)
    bands = np.full(4, np.nan)
    bands[COUNT_BAND] = 0.0
    groups = {}
    for (kind, band, level, binary, _), value, time in zip(states, held, read_at):
        if kind == "level":
            levels[level], level_at[level] = value, time
        elif kind == "binary":
            groups.setdefault(level, []).append((binary, value, time))
        elif kind == "close":
            closing = groups.get(level, [])
            if np.isnan(levels[level]) or len(closing) != len(BINARY_GRAY):
                raise BenchError(f"binary group at level {level} is incomplete")
            times = np.array([time for _, _, time in closing])
            base = np.interp(times, [level_at[level], time], [levels[level], value])
            group = np.zeros(1 << BINARY_BITS)
            group[[binary for binary, _, _ in closing]] = [value for _, value, _ in closing] - base
            groups[level] = group
        else:
            bands[band] = value - levels[level]
    complete = sorted(level for level, group in groups.items() if isinstance(group, np.ndarray))
    if np.any(np.isnan(levels)) or np.any(np.isnan(bands)) or complete != [0, CHECKED_LEVEL]:
        raise BenchError("the schedule misses a level, a band or a binary group")
    low, high = groups[0], groups[CHECKED_LEVEL]
    binary = low + np.outer(np.arange(LEVELS) / CHECKED_LEVEL, high - low)
    codes = (levels[:, None] + binary).reshape(256)
    return codes[None, :] + bands[:, None], float(np.max(np.abs(high - low)))


# --------------------------------------------------------------------------
# Ring gain
# --------------------------------------------------------------------------

class RingGain:
    """ln F of the loaded ring as a quadratic in ln I through its staircase
    points, with the sources' current into the held VRING carried over to
    the ring current on the line through the anchors (source, ring) (A)."""

    def __init__(self, currents, frequencies, anchors, margin=RING_MARGIN):
        currents = np.asarray(currents, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
        anchors = np.asarray(anchors, dtype=float)
        if currents.shape != frequencies.shape or currents.ndim != 1 or currents.size < 3:
            raise BenchError("the ring gain needs three points of current and frequency or more")
        if anchors.ndim != 2 or anchors.shape[1] != 2 or anchors.shape[0] < 2:
            raise BenchError("the ring gain needs two (source, ring) current pairs or more")
        if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(frequencies)) and
                np.all(np.isfinite(anchors))) or np.any(currents <= 0) or np.any(frequencies <= 0):
            raise BenchError("a ring point is not a positive number")
        order = np.argsort(currents)
        currents, frequencies = currents[order], frequencies[order]
        if np.any(np.diff(currents) <= 0) or np.any(np.diff(frequencies) <= 0):
            raise BenchError("the ring's frequency does not rise with its current")
        if np.ptp(anchors[:, 0]) <= 0:
            raise BenchError("the anchors need two different source currents")
        self.slope, self.offset = np.polyfit(anchors[:, 0], anchors[:, 1], 1)
        if not 0.5 < self.slope < 1.5:
            raise BenchError(f"the ring current moves {self.slope:.3f} times the sources' current")

        self.centre = float(np.log(np.sqrt(currents[0] * currents[-1])))
        span = currents[-1] - currents[0]
        self.low = currents[0] - margin * span
        self.high = currents[-1] + margin * span
        x = np.log(currents) - self.centre
        self.fit = np.polynomial.Polynomial.fit(x, np.log(frequencies), 2, domain=[-1, 1], window=[-1, 1])
        self.fit_ppm = float(np.max(np.abs(np.expm1(np.log(frequencies) - self.fit(x)))) * 1e6)
        if self.fit_ppm > RING_FIT_PPM:
            raise BenchError(f"ring points lie {self.fit_ppm:.0f} ppm off a smooth ln F(ln I)")
        exponent = self.fit.deriv()(np.linspace(np.log(self.low), np.log(self.high), 50) - self.centre)
        if np.any(exponent < EXPONENT_RANGE[0]) or np.any(exponent > EXPONENT_RANGE[1]):
            raise BenchError(f"the ring's F goes as I to the power {np.min(exponent):.2f} to "
                             f"{np.max(exponent):.2f}, outside {EXPONENT_RANGE[0]} to {EXPONENT_RANGE[1]}")
        self.exponent = (float(exponent[0]), float(exponent[-1]))

    def ring_current(self, source):
        return self.offset + self.slope * np.asarray(source, dtype=float)

    def log_frequency(self, source):
        """ln F at the ring current that a source current into the held VRING gives."""
        current = self.ring_current(source)
        if np.any(current < self.low) or np.any(current > self.high):
            raise BenchError(f"ring currents {np.min(current) * 1e3:.4g} to {np.max(current) * 1e3:.4g} mA "
                             f"lie outside the staircase's {self.low * 1e3:.4g} to {self.high * 1e3:.4g} mA")
        return self.fit(np.log(current) - self.centre)

    def current_at(self, frequency):
        """Ring current at which the fit gives frequency (A)."""
        grid = np.linspace(np.log(self.low), np.log(self.high), 2001)
        logs = self.fit(grid - self.centre)
        target = np.log(frequency)
        if np.any(np.diff(logs) <= 0) or not logs[0] <= target <= logs[-1]:
            raise BenchError(f"the ring does not reach {frequency / 1e9:.3f} GHz inside its staircase")
        return float(np.exp(np.interp(target, logs, grid)))

    def gain_hz_per_a(self, current):
        """dF/dI of the ring at a ring current (Hz/A)."""
        x = np.log(current) - self.centre
        return float(np.exp(self.fit(x)) * self.fit.deriv()(x) / current)


def lock_level(frequency, voltage, target=TARGET_HZ):
    """VRING of the ring at the target frequency, on a line in ln F between its points (V)."""
    frequency = np.asarray(frequency, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    order = np.argsort(frequency)
    frequency, voltage = frequency[order], voltage[order]
    if frequency.size < 2 or np.any(np.diff(voltage) <= 0) or not frequency[0] <= target <= frequency[-1]:
        raise BenchError(f"the ring points do not bracket {target / 1e9:.3f} GHz with VRING rising")
    return float(np.interp(np.log(target), np.log(frequency), voltage))


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def check_tables(tables):
    tables = np.asarray(tables, dtype=float)
    if tables.ndim != 3 or tables.shape[1:] != (4, 256) or tables.shape[0] < 1:
        raise BenchError("current tables must be seeds x 4 x 256")
    if not np.all(np.isfinite(tables)):
        raise BenchError("a current table holds a value that is not a number")
    return tables


def steps_ppm(tables, gain):
    """Step of every code in ppm of the lower code's frequency, seeds x 4 x 255."""
    logs = gain.log_frequency(check_tables(tables))
    return np.expm1(np.diff(logs, axis=2)) * 1e6


def lsbs(tables):
    """Mean step of each seed (A), which must be positive."""
    tables = check_tables(tables)
    lsb = np.mean(np.diff(tables, axis=2), axis=(1, 2))
    if np.any(lsb <= 0):
        raise BenchError("a seed's mean DAC step is not positive")
    return lsb


def dnl(tables):
    """DNL of every code step of band 0, seeds x 255 (LSB of each seed).

    The band source adds a constant to every code of a band, so the steps
    in current are those of band 0 in every band.
    """
    tables = check_tables(tables)
    return np.diff(tables[:, 0, :], axis=1) / lsbs(tables)[:, None] - 1


def dnl_sigma(tables, nominal):
    """Largest, over the eight kinds of step (code mod 8), of the RMS
    deviation of the seeds' DNL from the nominal DNL (LSB)."""
    deviation = dnl(tables) - dnl(nominal)[0]
    kinds = np.arange(255) % 8
    return float(max(np.sqrt(np.mean(deviation[:, kinds == kind] ** 2)) for kind in range(8)))


def band_overlap(tables):
    """Smallest 255 LSB over the band step, over seeds and band pairs."""
    tables = check_tables(tables)
    steps = np.diff(tables[:, :, 0], axis=1)
    if np.any(steps <= 0):
        raise BenchError("a seed's band currents do not rise from band 0 to band 3")
    return float(np.min(255 * lsbs(tables)[:, None] / steps))


def seed_rows(tables, seeds, gain, kp_ppm=None):
    """One row of figures for each seed, for the run folder."""
    tables = check_tables(tables)
    if len(seeds) != tables.shape[0]:
        raise BenchError(f"{len(seeds)} seeds for {tables.shape[0]} tables")
    steps = np.diff(tables[:, 0, :], axis=1) / lsbs(tables)[:, None]
    ppm = steps_ppm(tables, gain)
    logs = gain.log_frequency(tables)
    misses = None if kp_ppm is None else seed_misses(tables, gain, kp_ppm)
    rows = []
    for index, seed in enumerate(seeds):
        extra = {}
        if misses is not None:
            extra = {"low_ghz": f"{np.exp(logs[index, 0, 0]) / 1e9:.4f}",
                     "high_ghz": f"{np.exp(logs[index, 3, 255]) / 1e9:.4f}",
                     "kp_ppm": f"{kp_ppm[index]:.1f}",
                     "missed": ", ".join(misses[index]) or "none"}
        rows.append({"seed": "nominal" if seed is None else seed,
                     "base_ma": f"{tables[index, 0, 0] * 1e3:.5f}",
                     "lsb_ua": f"{lsbs(tables)[index] * 1e6:.5f}",
                     "step_min_lsb": f"{np.min(steps[index]):.4f}",
                     "step_max_lsb": f"{np.max(steps[index]):.4f}",
                     "step_max_ppm": f"{np.max(np.abs(ppm[index])):.1f}",
                     "band_overlap": f"{band_overlap(tables[index:index + 1]):.4f}", **extra})
    return rows


def frequency_range(tables, gain):
    """Lowest and highest ring frequency of each seed over every band and code (Hz)."""
    logs = gain.log_frequency(check_tables(tables)).reshape(tables.shape[0], -1)
    return np.exp(np.min(logs, axis=1)), np.exp(np.max(logs, axis=1))


def seed_misses(tables, gain, kp_ppm):
    """What each seed misses of the cover, monotonicity, the step limit and the Kp window."""
    tables = check_tables(tables)
    kp_ppm = np.asarray(kp_ppm, dtype=float)
    if kp_ppm.shape != (tables.shape[0],) or not np.all(np.isfinite(kp_ppm)):
        raise BenchError(f"{kp_ppm.size} Kp values for {tables.shape[0]} seeds")
    logs = gain.log_frequency(tables)
    ppm = steps_ppm(tables, gain)
    misses = []
    for index in range(tables.shape[0]):
        missed = []
        if np.exp(logs[index, 0, 0]) > COVER_LOW_HZ:
            missed.append("cover low")
        if np.exp(logs[index, 3, 255]) < COVER_HIGH_HZ:
            missed.append("cover high")
        if np.any(np.diff(tables[index], axis=1) <= 0):
            missed.append("monotonic")
        if np.max(np.abs(ppm[index])) > STEP_LIMIT_PPM:
            missed.append("step")
        if not KP_WINDOW_PPM[0] <= kp_ppm[index] <= KP_WINDOW_PPM[1]:
            missed.append("Kp")
        misses.append(missed)
    return misses


def cover_figures(tables, gain, kp_ppm):
    """Worst cover, Kp range and the count of seeds that miss anything."""
    tables = check_tables(tables)
    logs = gain.log_frequency(tables)
    kp_ppm = np.asarray(kp_ppm, dtype=float)
    misses = seed_misses(tables, gain, kp_ppm)
    return {"all_monotonic": int(np.all(np.diff(tables, axis=2) > 0)),
            "cover_low_ghz": float(np.max(np.exp(logs[:, 0, 0]))) / 1e9,
            "cover_high_ghz": float(np.min(np.exp(logs[:, 3, 255]))) / 1e9,
            "kp_low_ppm": float(np.min(kp_ppm)),
            "kp_high_ppm": float(np.max(kp_ppm)),
            "seeds_missed": sum(1 for missed in misses if missed)}


def figures(tables, nominal, gain):
    tables = check_tables(tables)
    nominal = check_tables(nominal)
    low, high = frequency_range(tables, gain)
    nominal_low, nominal_high = frequency_range(nominal, gain)
    steps = np.diff(tables, axis=2)
    in_lsb = steps / lsbs(tables)[:, None, None]
    ppm = steps_ppm(tables, gain)
    worst = np.unravel_index(np.argmax(np.abs(ppm)), ppm.shape)
    return {"seeds": tables.shape[0],
            "step_max_ppm": float(np.abs(ppm[worst])),
            "step_max_seed_index": int(worst[0]),
            "step_max_band": int(worst[1]),
            "step_max_code": int(worst[2]) + 1,
            "step_max_lsb": float(np.max(np.abs(in_lsb))),
            "step_min_lsb": float(np.min(in_lsb)),
            "step_mean_ppm": float(np.mean(ppm)),
            "dnl_sigma_lsb": dnl_sigma(tables, nominal),
            "monotonic": int(np.all(steps > 0)),
            "band_overlap_min": band_overlap(tables),
            "range_low_max_ghz": float(np.max(low)) / 1e9,
            "range_high_min_ghz": float(np.min(high)) / 1e9,
            "lsb_spread_pct": float(np.ptp(lsbs(tables)) / lsbs(nominal)[0] * 100),
            "step_max_ppm_nominal": float(np.max(np.abs(steps_ppm(nominal, gain)))),
            "step_max_lsb_nominal": float(np.max(np.abs(np.diff(nominal, axis=2)) / lsbs(nominal)[0])),
            "lsb_ua_nominal": float(lsbs(nominal)[0]) * 1e6,
            "band_overlap_nominal": band_overlap(nominal),
            "range_low_nominal_ghz": float(nominal_low[0]) / 1e9,
            "range_high_nominal_ghz": float(nominal_high[0]) / 1e9}


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def count(folder, header, seeds, devices):
    """4 x 256 tables of each seed, and the largest binary group disagreement (A)."""
    folder = Path(folder) / "count"
    try:
        log = blocks.simulate(count_deck(header, seeds, devices), folder, "count")
    except spice.SpiceError:
        if spice.stopped():
            raise
        (folder / "count.log").rename(folder / f"count_{MAX_STEP}.log")
        log = blocks.simulate(count_deck(header, seeds, devices, RETRY_STEP), folder, "count")
    check_offsets(log, seeds, devices)
    held = readings(blocks.read_columns(folder / "sweep.txt"), len(seeds))
    found = [superposed(row) for row in held]
    return np.array([table for table, _ in found]), max(error for _, error in found)


def ring_deck(header, held, clock_load):
    """The model's staircase deck with the bench current stepped beside the sources."""
    deck = blocks.staircase_deck(header, [(band, code) for band, code, _ in held], clock_load, RING_DWELL)
    # The current starts from zero, because the operating point with 0.5 mA
    # drawn beside the sources ran 126 CPU seconds to NaN at ff before the
    # solver's second try converged; from zero it converged in 2 s.
    points = [(0.0, 0.0), (RING_EDGE, held[0][2])]
    for index in range(1, len(held)):
        if held[index][2] != points[-1][1]:
            change = blocks.STAIR_START + index * RING_DWELL
            points += [(change - RING_EDGE / 2, points[-1][1]), (change + RING_EDGE / 2, held[index][2])]
    pwl = " ".join(f"{time:.5e} {current:.4e}" for time, current in points)
    return deck.replace(".control", f"* bench current beside the sources, inside the sensed current\n"
                                    f"iextra vdd vsrc pwl({pwl})\n.control", 1)


def ring(folder, header, vdd):
    """Sensed current, frequency and VRING of the loaded ring at RING_STEPS."""
    load = blocks.clock_load(folder, header)
    folder = Path(folder) / "ring"
    held, read = blocks.held_steps(list(RING_STEPS))
    blocks.settled(ring_deck(header, held, load), folder, "stairs")
    table = blocks.read_columns(folder / "stairs.txt")
    current, frequency, voltage = [], [], []
    for index in np.nonzero(read)[0]:
        start = blocks.STAIR_START + index * RING_DWELL
        begin = FIRST_READ if index == 0 else start + RING_SETTLE
        found, ends = blocks.ring_periods(table, vdd, begin, start + RING_DWELL)
        frequency.append(found)
        current.append(blocks.spanned_mean(table["time"], blocks.column(table, "i(vsense)"), ends))
        voltage.append(blocks.spanned_mean(table["time"], blocks.column(table, "v(vring)"), ends))
    return np.array(current), np.array(frequency), np.array(voltage)


def pump(folder, header, seeds, devices, level):
    """Ring current per net vote of each seed's pump at VRING held at level (A)."""
    slopes = []
    for index, group in enumerate(chunks(seeds, PUMP_SEEDS)):
        run_folder = Path(folder) / ("pump" if index == 0 else f"pump{index}")
        log = blocks.simulate(pump_deck(header, group, devices, level), run_folder, "pump")
        check_offsets(log, group, devices)
        slopes.append(pump_slopes(log, len(group)))
    return np.concatenate(slopes)


def ring_and_pump(folder, header, vdd, seeds, devices):
    """The ring's points, then every seed's pump at the ring's VRING at 4 GHz."""
    current, frequency, voltage = ring(folder, header, vdd)
    level = lock_level(frequency, voltage)
    return current, frequency, level, pump(folder, header, seeds, devices, level)


def chunks(items, size):
    """items in consecutive lists of at most size, in order."""
    items = list(items)
    return [items[start:start + size] for start in range(0, len(items), size)]


def groups(seeds, size=COUNT_SEEDS):
    """The seeds in count decks of at most size, the nominal (None) first."""
    return chunks([None] + list(seeds), size)


def stopping(job, failures):
    """A run whose failure ends the other runs of the bench, the first failure kept in failures."""
    def run(*arguments):
        try:
            return job(*arguments)
        except BaseException as error:
            failures.append(error)
            spice.stop_all()
            raise
    return run


def run_bench(folder, seeds, workers=WORKERS):
    corner = spice.corner_from_environment()
    header = spice.header_path(folder, corner)
    devices = source_devices()
    failures = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        ringing = pool.submit(stopping(ring_and_pump, failures), folder, header, corner["vdd"],
                              [None] + list(seeds), pump_devices())
        counts = [pool.submit(stopping(count, failures), Path(folder) / f"group{index}", header, group, devices)
                  for index, group in enumerate(groups(seeds))]
        wait(counts + [ringing])
    if failures:
        raise failures[0]
    found = [future.result() for future in counts]
    current, frequency, level, slopes = ringing.result()
    tables = np.concatenate([table for table, _ in found])
    disagreement = max(error for _, error in found)

    nominal, tables = tables[:1], tables[1:]
    lsb = lsbs(nominal)[0]
    error_lsb = disagreement / lsb
    if error_lsb > SUPERPOSITION_LSB:
        raise BenchError(f"binary groups at levels 0 and {CHECKED_LEVEL} differ by {error_lsb:.3f} LSB, "
                         f"more than {SUPERPOSITION_LSB} LSB, so the codes are not sums of their cells")
    anchors = [(nominal[0, band, code], ring_current) for (band, code, extra), ring_current
               in zip(RING_STEPS, current) if extra == 0]
    gain = RingGain(current, frequency, anchors)
    lock_current = gain.current_at(TARGET_HZ)
    kp_ppm = slopes * gain.gain_hz_per_a(lock_current) / TARGET_HZ * 1e6
    found = figures(tables, nominal, gain)
    found.update(cover_figures(tables, gain, kp_ppm[1:]))
    found["kp_nominal_ppm"] = float(kp_ppm[0])
    found["step_max_seed"] = seeds[found.pop("step_max_seed_index")]
    rows = seed_rows(np.concatenate([nominal, tables]), [None] + list(seeds), gain, kp_ppm)
    with open(Path(folder) / "dac_mismatch_seeds.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    found["superposition_error_lsb"] = error_lsb
    found["ring_fit_ppm"] = gain.fit_ppm
    found["ring_exponent_low"], found["ring_exponent_high"] = gain.exponent
    found["ring_current_slope"] = gain.slope
    found["lock_vring_v"] = level
    found["ring_gain_ghz_per_ma"] = gain.gain_hz_per_a(lock_current) * 1e-12
    return found, rows


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

SUMMARY = [("seeds", "seeds", "{:.0f}"),
           ("seeds that miss anything", "seeds_missed", "{:.0f}"),
           ("largest step (ppm, at most 1000)", "step_max_ppm", "{:.0f}"),
           ("every seed monotonic (1 if so)", "all_monotonic", "{:.0f}"),
           ("highest band 0 code 0 (GHz, at most 3.8)", "cover_low_ghz", "{:.3f}"),
           ("lowest band 3 code 255 (GHz, at least 4.2)", "cover_high_ghz", "{:.3f}"),
           ("lowest Kp (ppm per net vote, at least 600)", "kp_low_ppm", "{:.0f}"),
           ("highest Kp (ppm per net vote, at most 800)", "kp_high_ppm", "{:.0f}"),
           ("nominal Kp (ppm per net vote)", "kp_nominal_ppm", "{:.0f}")]


def table_text(corner, found=None, rows=None, failure=None):
    """reST section of one corner's run: its figures and every seed that misses, or its failure."""
    title = f"Corner {corner}"
    lines = [title, "-" * len(title), ""]
    if failure is not None:
        return "\n".join(lines + [f"The run at {corner} failed, so it gives no figure: {failure}", ""])
    lines += [f"The figures below come from the dac_mismatch bench at {corner} (transistors, schematic).", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Value"]
    for label, name, form in SUMMARY:
        lines += [f"   * - {label}", f"     - {form.format(found[name])}"]
    lines.append("")
    missed = [row for row in rows if row["seed"] != "nominal" and row["missed"] != "none"]
    if not missed:
        return "\n".join(lines + ["No seed misses anything.", ""])
    lines += ["The seeds that miss are listed below.", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Seed", "     - Largest step (ppm)", "     - Band 0 code 0 (GHz)",
              "     - Band 3 code 255 (GHz)", "     - Kp (ppm)", "     - Missed"]
    for row in missed:
        lines += [f"   * - {row['seed']}", f"     - {row['step_max_ppm']}", f"     - {row['low_ghz']}",
                  f"     - {row['high_ghz']}", f"     - {row['kp_ppm']}", f"     - {row['missed']}"]
    return "\n".join(lines + [""])


def document(sections, path):
    """doc page from the corners' sections, in the order given; a missing section fails."""
    parts = []
    for section in sections:
        section = Path(section)
        if not section.is_file():
            raise BenchError(f"no section {section}: its corner did not run")
        parts.append(section.read_text())
    head = ["DAC and pump mismatch", "=====================", "",
            ".. Generated by make mismatch (benches/dac_mismatch.py); do not edit.", "",
            "Every device of the bias block, band source, DAC and charge pump takes a threshold offset of "
            "12 mV/sqrt(nfin) from fixed seeds 1 to N. A seed misses when band 0 code 0 lies above 3.8 GHz, "
            "band 3 code 255 below 4.2 GHz, a code step falls or exceeds 1000 ppm, or Kp leaves 600 to "
            "800 ppm per net vote.", ""]
    Path(path).write_text("\n".join(head) + "\n" + "\n".join(parts))


def chosen_seeds(count, only=None):
    """Seeds 1 to count, or the seeds of only in the order given."""
    if not only:
        if count < 1:
            raise BenchError("the run needs at least one seed")
        return list(range(1, count + 1))
    if any(seed < 1 for seed in only) or len(set(only)) != len(only):
        raise BenchError(f"seeds {only} must be distinct and at least 1")
    return list(only)


def default_workers(environment=os.environ):
    return spice.runs_at_once(SIGNOFF_WORKERS, WORKERS, environment)


def main():
    parser = argparse.ArgumentParser(description="DAC steps, cover and Kp under seeded mismatch at the corner "
                                                 "that signoff gives")
    parser.add_argument("--out", help="run folder when signoff gives none")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="fixed seeds 1 to N")
    parser.add_argument("--only", type=int, nargs="+", metavar="SEED", help="these seeds instead of 1 to N")
    parser.add_argument("--workers", type=int, default=default_workers(), help="ngspice runs at once")
    parser.add_argument("--table", help="reST section of this corner's figures")
    parser.add_argument("--document", nargs="+", metavar=("PATH", "SECTION"),
                        help="join the corners' sections into one page and run nothing")
    arguments = parser.parse_args()
    if arguments.document:
        try:
            document(arguments.document[1:], arguments.document[0])
        except BenchError as error:
            print(f"dac_mismatch: {error}", file=sys.stderr)
            sys.exit(1)
        return
    try:
        seeds = chosen_seeds(arguments.seeds, arguments.only)
    except BenchError as error:
        parser.error(str(error))
    corner = spice.corner_from_environment()
    folder = spice.run_folder("dac_mismatch", corner["name"], arguments.out)
    try:
        found, rows = run_bench(folder, seeds, arguments.workers)
    except (spice.SpiceError, blocks.BlockError, mismatch.MismatchError, BenchError) as error:
        print(f"dac_mismatch: {error}", file=sys.stderr)
        if arguments.table:
            Path(arguments.table).write_text(table_text(corner["name"], failure=error))
        sys.exit(1)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["ngspice_cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    spice.print_cpu()
    if arguments.table:
        Path(arguments.table).write_text(table_text(corner["name"], found, rows))


if __name__ == "__main__":
    main()
