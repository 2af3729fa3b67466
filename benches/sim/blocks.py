# ==========================================================================
# blocks.py  block simulations that the model is built from
# ==========================================================================

import importlib.util
import re
from pathlib import Path

import numpy as np

from benches.sim import mismatch, spice
from model.eye import crossing_times
from model.tx import UI

RING_CELLS = ["ring", "clock_buffer", "sampler", "retimer", "divider"]
OSCILLATOR_CELLS = ["bias", "band_source", "freq_dac", "charge_pump"] + RING_CELLS
LATENCY_CELLS = OSCILLATOR_CELLS + ["alexander_pd"]
SAMPLERS = ["d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"]

# KLU with a 2 ps ceiling, as the lane bench runs, so that ring edges here
# and in the lane come from the same time step.
TRAN = "option klu gminsteps=50\ntran 1p {stop:.4e} 0 2p"
# Solver options tried in turn where a run fails. At ff, band 1 code 0, the
# direct deck's operating point on KLU with the older gmin stepping ran to
# NaN after 147 CPU seconds, and on SPARSE it took minutes, while KLU with
# the default dynamic gmin stepping converged in 7 s.
OPTIONS = "option klu gminsteps=50"
RETRIES = ["option klu", "option gminsteps=50"]
# The source sweeps go straight to SPARSE where KLU fails: at tt, VRING held
# at 405 mV, KLU stopped at 177 ns with a time step too small at node ibias
# under both gmin steppings, 75 CPU seconds each, and SPARSE ran (sign-off
# run of 7f199a0, lane, model and table benches alike).
SOURCE_RETRIES = ["option gminsteps=50"]

RELEASE = 50e-12              # ring reset released
STAIR_START = 0.9e-9          # first step of the staircase
# Each band and code is held 1.2 ns and read after 0.5 ns. With the
# reworked reference chain, steps held 0.9 ns and read after 0.25 ns ran up
# to 388 ppm below the direct transients at the same band and code at ss,
# because VRING still rose through the read; held 1.2 ns and read after
# 0.5 ns they lay within 56 ppm of them (stairs at ss against the direct
# transients of the clean-clone run at 5c7897b, schematic).
STAIR_DWELL = 1.2e-9          # each band and code held
# VRING and the current are averaged over exactly the periods that are counted.
STAIR_SETTLE = 0.5e-9         # of the dwell, before the edges are counted
# The band source settles from the held ring's VRING for about 1.3 ns: at
# ss, band 3, code 0 the ring still fell 150 ppm after 0.85 ns, and then
# held within 3 ppm from 1.35 to 7.4 ns.
DIRECT_SETTLE = 1.35e-9       # after release, before the edges are counted
# Four periods read: the frequency then lies within 42 ppm of a 2 ns reading.
DIRECT_STOP = 2.35e-9
TRIM_CODES = [-31, -16, -8, 0, 8, 16, 31]
BISECTION_STEPS = 9
OFFSET_RANGE = 0.08           # V either side, 0.31 mV after the bisection
TRIM_RANGE = 0.16             # V either side, 0.63 mV after the bisection
SAMPLER_COMMON_MODE = 0.5
OP_CPU_S = 900                # CPU seconds for an operating point
# gates of the retimer's and divider's first clock stages, about 7 and 4 fins
RETIMER_CLOCK_LOAD = 1.0e-15


class BlockError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# Runs and waveforms
# --------------------------------------------------------------------------

def simulate(deck, folder, name, cpu_s=3600, retries=None):
    """One run in its own folder, tried again with the solver options of
    retries (RETRIES where none are given) where it fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return spice.run(deck, folder, name, cpu_s)
    except spice.SpiceError:
        if OPTIONS not in deck or spice.stopped():
            raise
    failure = None
    for attempt, options in enumerate(RETRIES if retries is None else retries, 1):
        log = folder / f"{name}.log"
        if log.is_file():
            log.rename(folder / f"{name}_failed{attempt}.log")
        try:
            return spice.run(deck.replace(OPTIONS, options), folder, name, cpu_s)
        except spice.SpiceError as error:
            if spice.stopped():
                raise
            failure = error
    raise failure


def settled(deck, folder, name):
    """A transient started from nodesets that a plain operating point of its deck found.

    ngspice's operating point inside a transient fails on the ring decks
    where a plain operating point of the same deck converges.
    """
    return simulate(with_nodesets(deck, operating_point(deck, folder, name)), folder, name)


def operating_point(deck, folder, name, options=OPTIONS):
    """.nodeset lines from a plain operating point of the deck's circuit."""
    body, _, _ = deck.partition(".control")
    # An operating point that converges takes a few minutes; a failing one
    # can search for most of an hour, so it is cut short.
    log = simulate(body + f".control\n{options}\nop\nprint all\n.endc\n.end\n", folder, f"{name}_op", OP_CPU_S)
    lines = []
    for match in re.finditer(r"^(\S+) = (\S+)$", log, re.M):
        if "#" in match[1]:
            continue
        try:
            lines.append(f".nodeset v({match[1]})={float(match[2]):.9e}")
        except ValueError:
            continue
    if len(lines) < 20:
        raise BlockError(f"{name}: the operating point printed too few node voltages")
    return lines


def with_nodesets(deck, lines):
    return deck.replace(".control", "\n".join(lines) + "\n.control", 1)


def read_columns(path):
    """wrdata file with a header line, as columns by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BlockError(f"waveform file {path.name} is empty")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise BlockError(f"waveform file {path.name} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BlockError(f"waveform file {path.name} has ragged columns")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"waveform file {path.name} holds a value that is not a number")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name.lower() not in table:
        raise BlockError(f"waveform lacks {name}")
    return table[name.lower()]


def printed(log, names):
    """Values that a deck printed, each of them required."""
    found = spice.values(log)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BlockError(f"run printed no {', '.join(missing[:4])}")
    values = [found[name.lower()] for name in names]
    if not all(np.isfinite(values)):
        raise BlockError("run printed a value that is not a number")
    return values


def ring_frequency(table, vdd, start, stop):
    """Mean frequency of the eight clocks between start and stop, from whole periods."""
    return ring_periods(table, vdd, start, stop)[0]


def ring_periods(table, vdd, start, stop):
    """Mean frequency and the (first, last) rising edges of each clock between start and stop."""
    time = table["time"]
    spans, counts, ends = [], [], []
    for k in range(8):
        edges = crossing_times(time, column(table, f"v(ck{k})"), vdd / 2)
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size < 2:
            raise BlockError(f"ck{k} has {edges.size} rising edges between "
                             f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        spans.append(edges[-1] - edges[0])
        counts.append(edges.size - 1)
        ends.append((edges[0], edges[-1]))
    periods = np.array(spans) / np.array(counts)
    if np.ptp(periods) > 0.02 * np.mean(periods):
        raise BlockError("the eight clocks do not share one period")
    return float(np.sum(counts) / np.sum(spans)), ends


def spanned_mean(time, value, ends):
    """Mean of value over the whole periods that each clock counted, weighted by their length."""
    weights = np.array([stop - start for start, stop in ends])
    means = np.array([window_mean(time, value, start, stop) for start, stop in ends])
    return float(np.sum(weights * means) / np.sum(weights))


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BlockError("too few points to average")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# --------------------------------------------------------------------------
# Deck pieces
# --------------------------------------------------------------------------

NETLIST = {"lines": None}


def use_netlist(lines):
    """Include lines for every deck here, in place of the cells' own files."""
    NETLIST["lines"] = None if lines is None else list(lines)


def includes(header, cells):
    lines = NETLIST["lines"] if NETLIST["lines"] is not None else spice.netlist_lines(cells)
    return "\n".join([f".include {header}"] + lines)


def code_bits(prefix, value, count):
    """Static sources for the bits of a code, most significant first."""
    return "\n".join(f"v{prefix}{k} {prefix}{k} 0 {{{'vdd' if (value >> k) & 1 else 0}}}"
                     for k in range(count - 1, -1, -1))


def loaded_ring(inputs="static", clock_load=None, release=RELEASE, buffer_supply="vdd"):
    """Ring, clock buffers and their loads as the lane places them.

    The samplers, the retimer and the divider hang on the clocks, and the
    sampler inputs are driven by the bench. Given clock_load, the sampler
    clock pins are capacitors of that value and the retimer and divider
    are their clock inputs alone. The clock buffers take buffer_supply.
    """
    lines = ["* ring and clock buffers",
             "xring vring ring_rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring"]
    lines += [f"xcb{k} ph{k} ck{k} {buffer_supply} 0 clock_buffer" for k in range(8)]
    lines += [f"xcbra ph0 ck_ra {buffer_supply} 0 clock_buffer", f"xcbrb ph4 ck_rb {buffer_supply} 0 clock_buffer"]
    lines += [f"xcbx{k} ph{k} ckx{k} {buffer_supply} 0 clock_buffer" for k in (1, 2, 3, 5, 6, 7)]
    lines += ["* ring reset from the logic, 200 ohm driver, 20 ps edge",
              f"vrst rst_drv 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 20e-12:.4e} 0)",
              "rrst rst_drv ring_rst 200"]
    lines += [f"cw_ph{k} ph{k} 0 {{2f*wire}}" for k in range(8)]
    lines += [f"cw_ck{k} ck{k} 0 {{4f*wire}}" for k in range(8)]
    lines += ["cw_ck_ra ck_ra 0 {3f*wire}", "cw_ck_rb ck_rb 0 {3f*wire}"]
    lines += [f"cw_ckx{k} ckx{k} 0 {{3f*wire}}" for k in (1, 2, 3, 5, 6, 7)]
    lines += ["cw_vring vring 0 {3f*wire}"]
    if clock_load is not None:
        # The samplers' clock pins are replaced by the charge that one draws
        # on a rising edge, which halves the run time of the ring decks.
        lines += ["* sampler clock pins, as measured, and the retimer and divider clock inputs"]
        lines += [f"cs_ck{k} ck{k} 0 {clock_load:.4e}" for k in range(8)]
        lines += [f"cr_{name} {name} 0 {RETIMER_CLOCK_LOAD:.4e}" for name in ("ck_ra", "ck_rb")]
        return "\n".join(lines)

    lines += ["* samplers at trim code 0, their retimer and the divider",
              "vsign trim_sign 0 {vdd}", "vzero trim_zero 0 0"]
    zero = " ".join(["trim_zero"] * 5)
    for k, name in enumerate(SAMPLERS):
        clock = 2 * k if k < 4 else 2 * (k - 4) + 1
        lines.append(f"xs{name} sip sin ck{clock} {name} {name}b trim_sign {zero} vdd 0 sampler")
    lines += ["xret d0 d1 d2 d3 e0 e1 e2 e3 ck_ra ck_rb rd0 rd1 rd2 rd3 re0 re1 re2 re3 rd2p vdd 0 retimer",
              "xdiv ck_rb clk2g vdd 0 divider"]
    lines += ["* wires as in the lane, the demux clock input and the logic's wire on clk2g",
              "cw_sip sip 0 {8f*wire}", "cw_sin sin 0 {8f*wire}", "cw_clk2g clk2g 0 {9f*wire}"]
    lines += [f"cw_{name} {name} 0 {{3f*wire}}" for name in SAMPLERS]
    lines += [f"cw_r{name} r{name} 0 {{2f*wire}}" for name in SAMPLERS + ["d2p"]]
    if inputs == "static":
        lines += ["* sampler inputs held 30 mV apart behind the buffer's 300 ohm",
                  f"vsip sip_src 0 {SAMPLER_COMMON_MODE + 0.015}", "rsip sip_src sip 300",
                  f"vsin sin_src 0 {SAMPLER_COMMON_MODE - 0.015}", "rsin sin_src sin 300"]
    return "\n".join(lines)


def control(stop, saved, name):
    return f""".control
set wr_singlescale
set wr_vecnames
option numdgt=10
{TRAN.format(stop=stop)}
wrdata {name}.txt {" ".join(saved)}
.endc
.end
"""


CLOCKS = [f"v(ck{k})" for k in range(8)]


# --------------------------------------------------------------------------
# Band, DAC and resting pump current into VRING
# --------------------------------------------------------------------------

# Bands 2 to 1 switch both band bits, and at ss band 1 still read 0.77 uA
# (about 250 ppm of the ring) low after 1 ns; after 3 ns it had settled.
SOURCE_BAND_TIME = 3e-9       # each band held at code 0, bands 3 to 0
# A code held 0.6 ns reads within 0.04 LSB of one held 1 ns. Counted in
# Gray order, a step that flips one of the three binary LSBs switches one
# binary cell, and one that flips a higher bit moves thermometer units and
# their decode. Every code held 0.3 ns read up to 0.7 LSB off the 0.6 ns
# table at tt, all of it after thermometer steps; with those held 0.6 ns
# and the binary steps 0.3 ns, the table read within 0.034 LSB of it at tt
# and ss, and the count takes 98 ns instead of 166 (sources runs, schematic).
# The DAC's six-high stacks put about twice the gate on the bias line, which
# then settles more slowly: at ff those holds read steps of 0.71 to 1.29
# LSB, holds of 1.5 ns and 0.3 ns 0.89 to 1.07, and holds of 1.5 ns and
# 0.6 ns 0.987 to 1.007 (DAC bench, schematic). The count takes 194 ns.
SOURCE_CODE_TIME = 0.6e-9     # each code reached by a binary LSB step
SOURCE_SEGMENT_TIME = 1.5e-9  # each code reached by a thermometer step
BINARY_BITS = 3
SOURCE_SAMPLE = (0.75, 0.95)  # part of each hold that is averaged
SOURCE_EDGE = 40e-12


def gray(index):
    return index ^ (index >> 1)


def code_holds():
    """Start and length of each Gray index's hold, from the start of the count (s).

    Index 0 and every index whose step flips a bit above the binary LSBs
    are held SOURCE_SEGMENT_TIME, the rest SOURCE_CODE_TIME.
    """
    holds = np.array([SOURCE_SEGMENT_TIME if index == 0 or (index & -index) >= 1 << BINARY_BITS
                      else SOURCE_CODE_TIME for index in range(256)])
    return np.concatenate([[0.0], np.cumsum(holds)[:-1]]), holds


def source_deck(header, level):
    """Band and DAC counted through in one transient, VRING held.

    A DC sweep over the codes fails to converge where switched-off cells
    leave floating nodes, and so does an operating point at every code, so
    each code is held and its settled current averaged. The codes follow
    Gray order, so one bit switches at a time: a binary count aborted with
    a time step too small where several bits switched at once.
    """
    counting = 4 * SOURCE_BAND_TIME
    starts, holds = code_holds()
    codes = []
    for k in range(8):
        points = [(0.0, 0)]
        for index in range(1, 256):
            bit = (gray(index) >> k) & 1
            if bit != points[-1][1]:
                change = counting + starts[index]
                points += [(change - SOURCE_EDGE / 2, points[-1][1]), (change + SOURCE_EDGE / 2, bit)]
        pwl = " ".join(f"{time:.5e} {'{vdd}' if bit else 0}" for time, bit in points)
        codes.append(f"vcode{k} code{k} 0 pwl({pwl})")
    band1 = f"pwl(0 {{vdd}} {2 * SOURCE_BAND_TIME - 10e-12:.5e} {{vdd}} {2 * SOURCE_BAND_TIME + 10e-12:.5e} 0)"
    band0 = (f"pwl(0 {{vdd}} {SOURCE_BAND_TIME - 10e-12:.5e} {{vdd}} {SOURCE_BAND_TIME + 10e-12:.5e} 0 "
             f"{2 * SOURCE_BAND_TIME - 10e-12:.5e} 0 {2 * SOURCE_BAND_TIME + 10e-12:.5e} {{vdd}} "
             f"{3 * SOURCE_BAND_TIME - 10e-12:.5e} {{vdd}} {3 * SOURCE_BAND_TIME + 10e-12:.5e} 0)")
    stop = counting + starts[-1] + holds[-1]
    return f"""* band and DAC current into VRING held at {level:.3f} V
{includes(header, ["bias", "band_source", "freq_dac"])}
vdd vdd 0 {{vdd}}
ibias vdd ibias 50u
xbias ibias ib_cml ib_band ib_dac ib_cp vdd 0 bias
cw_ib_cml ib_cml 0 {{6f*wire}}
cw_ib_cp ib_cp 0 {{6f*wire}}
vring vring 0 {level:.4f}
{chr(10).join(codes)}
vband1 band1 0 {band1}
vband0 band0 0 {band0}
xband band1 band0 vring ib_band vdd 0 band_source
xdac code7 code6 code5 code4 code3 code2 code1 code0 vring ib_dac vdd 0 freq_dac
cw_ib_band ib_band 0 {{6f*wire}}
cw_ib_dac ib_dac 0 {{6f*wire}}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
option klu gminsteps=50
tran 1n {stop:.5e} 0 20p
wrdata sweep.txt i(vring)
.endc
.end
"""


def held_means(time, value, starts, holds):
    """Mean of value over the sampled part of each hold."""
    means = []
    for start, hold in zip(starts, np.broadcast_to(holds, np.shape(starts))):
        means.append(window_mean(time, value, start + SOURCE_SAMPLE[0] * hold, start + SOURCE_SAMPLE[1] * hold))
    return np.array(means)


def sweep_currents(table, level):
    """4 x 256 currents from the counted transient.

    The DAC is counted at band 0 and each band adds its own current, found
    at code 0. The blocks meet only at VRING, which the bench holds, so
    their currents add. ngspice gives the current into the source's
    positive node, which is the current driven into VRING.
    """
    time = table["time"]
    current = column(table, "i(vring)")
    counting = 4 * SOURCE_BAND_TIME
    starts, holds = code_holds()
    if time[-1] < counting + starts[-1] + 0.95 * holds[-1]:
        raise BlockError(f"VRING {level:.3f} V: the count stops at {time[-1] * 1e9:.2f} ns")
    bands = held_means(time, current, np.arange(3, -1, -1) * SOURCE_BAND_TIME, SOURCE_BAND_TIME)
    held = held_means(time, current, counting + starts, holds)
    codes = np.empty(256)
    codes[[gray(index) for index in range(256)]] = held
    if abs(bands[0] - codes[0]) > 2e-3 * abs(codes[0]):
        raise BlockError(f"VRING {level:.3f} V: code 0 at band 0 differs before and after the band steps")
    return codes[None, :] + (bands - bands[0])[:, None]


def source_currents(folder, header, level):
    """Current into VRING held at one level, for every band and code, 4 x 256 (A)."""
    folder = Path(folder) / f"sources_{level * 1e3:.0f}mv"
    simulate(source_deck(header, level), folder, "sources", retries=SOURCE_RETRIES)
    return sweep_currents(read_columns(folder / "sweep.txt"), level)


# --------------------------------------------------------------------------
# Ring F(I) and V(I)
# --------------------------------------------------------------------------

def stepped_bits(prefix, values, count, dwell=STAIR_DWELL):
    """PWL sources holding each value for a stair step of dwell, 20 ps edges."""
    lines = []
    for k in range(count):
        points = [(0.0, (values[0] >> k) & 1)]
        for index in range(1, len(values)):
            bit = (values[index] >> k) & 1
            if bit != points[-1][1]:
                change = STAIR_START + index * dwell
                points += [(change - 10e-12, points[-1][1]), (change + 10e-12, bit)]
        pwl = " ".join(f"{time:.5e} {'{vdd}' if bit else 0}" for time, bit in points)
        lines.append(f"v{prefix}{k} {prefix}{k} 0 pwl({pwl})")
    return "\n".join(lines)


def sources_into_ring(band_bits, code_bits_text):
    """Bias, band source, DAC and resting pump as the lane joins them, into node vsrc."""
    return f"""ibias vdd ibias 50u
xbias ibias ib_cml ib_band ib_dac ib_cp vdd 0 bias
{band_bits}
{code_bits_text}
xband band1 band0 vsrc ib_band vdd 0 band_source
xdac code7 code6 code5 code4 code3 code2 code1 code0 vsrc ib_dac vdd 0 freq_dac
vcpen cp_en 0 0
vvote vote 0 0
xcp vote vote vote vote vote vote vote vote vp vsrc cp_en ib_cp vdd 0 charge_pump
cw_vp vp 0 {{1f*wire}}
cw_ib ib_cml 0 {{6f*wire}}
cw_ib_band ib_band 0 {{6f*wire}}
cw_ib_dac ib_dac 0 {{6f*wire}}
cw_ib_cp ib_cp 0 {{6f*wire}}
* ring current sensed between the sources and the ring
vsense vsrc vring 0"""


def staircase_deck(header, steps, clock_load, dwell=STAIR_DWELL):
    """The loaded ring fed by the band source and DAC, stepped through (band, code) pairs
    held dwell each.

    The ring current is sensed, so the steps need not be known in advance.
    A bench current source has no supply limit, and the ring held in reset
    takes none, so the operating point of an ideal source fails.
    """
    bands = stepped_bits("band", [band for band, _ in steps], 2, dwell)
    codes = stepped_bits("code", [code for _, code in steps], 8, dwell)
    stop = STAIR_START + len(steps) * dwell
    return f"""* loaded ring fed through a sense source, band and code stepped
{includes(header, OSCILLATOR_CELLS)}
vdd vdd 0 {{vdd}}
{sources_into_ring(bands, codes)}
{loaded_ring(clock_load=clock_load)}
{control(stop, CLOCKS + ["v(vring)", "i(vsense)"], "stairs")}"""


def held_steps(steps):
    """Steps with the first code of every band held twice, and whether each is read.

    After a band change the band source's gates settle over more than a
    step, and VRING moves meanwhile, so the sensed current is not the
    ring's own. The first hold of such a step is not read.
    """
    held, read = [], []
    for index, step in enumerate(steps):
        if index and step[0] != steps[index - 1][0]:
            held.append(step)
            read.append(False)
        held.append(step)
        read.append(True)
    return held, read


def ring_curves(folder, header, vdd, steps, name, clock_load):
    """(current, frequency, VRING) of the ring at each step of a staircase."""
    folder = Path(folder) / name
    held, read = held_steps(steps)
    settled(staircase_deck(header, held, clock_load), folder, "stairs")
    table = read_columns(folder / "stairs.txt")
    current, frequency, voltage = [], [], []
    for index in np.nonzero(read)[0]:
        start = STAIR_START + index * STAIR_DWELL
        begin, end = start + STAIR_SETTLE, start + STAIR_DWELL
        found, ends = ring_periods(table, vdd, begin, end)
        frequency.append(found)
        voltage.append(spanned_mean(table["time"], column(table, "v(vring)"), ends))
        current.append(spanned_mean(table["time"], column(table, "i(vsense)"), ends))
    current = np.array(current)
    if np.any(current <= 0):
        raise BlockError("the sensed ring current is not positive")
    return current, np.array(frequency), np.array(voltage)


def clock_load_deck(header):
    return f"""* charge that a sampler's clock pin draws from a clock buffer
{includes(header, ["sampler", "clock_buffer"])}
vdd vdd 0 {{vdd}}
* ring-like phase into the buffer, 250 ps period, 40 ps edges
vphase phase 0 pulse(0 0.45 100p 40p 40p 85p 250p)
xcb phase ck vdd 0 clock_buffer
vsense ck clk 0
vsign trim_sign 0 {{vdd}}
vzero trim_zero 0 0
vsip sip_src 0 {SAMPLER_COMMON_MODE + 0.015}
rsip sip_src sip 300
vsin sin_src 0 {SAMPLER_COMMON_MODE - 0.015}
rsin sin_src sin 300
xs sip sin clk q qb trim_sign trim_zero trim_zero trim_zero trim_zero trim_zero vdd 0 sampler
cq q 0 1.5f
cqb qb 0 1.5f
{control(1.0e-9, ["i(vsense)", "v(clk)"], "clock")}"""


def clock_load(folder, header):
    """Capacitance that draws the sampler clock pin's charge of one rising edge (F)."""
    simulate(clock_load_deck(header), Path(folder) / "clock_load", "clock")
    return clock_load_measured(folder)


def clock_load_measured(folder):
    """clock_load() from the waveforms of its run."""
    table = read_columns(Path(folder) / "clock_load" / "clock.txt")
    time = table["time"]
    clock = column(table, "v(clk)")
    supply = float(np.max(clock))
    rising = crossing_times(time, clock, supply / 2)
    falling = crossing_times(time, supply - clock, supply / 2)
    rising = rising[rising > 0.5e-9]
    if rising.size == 0 or supply < 0.5:
        raise BlockError("the sampler clock does not rise")
    before = falling[falling < rising[0]]
    after = falling[falling > rising[0]]
    if before.size == 0 or after.size == 0:
        raise BlockError("the sampler clock does not fall before and after its rise")

    # The window runs from the middle of the low phase to the middle of the
    # high phase, with interpolated ends. A gate load draws no net charge
    # over a whole period, so a window from fall to fall reads only the
    # current cut off at its own ends.
    start = (before[-1] + rising[0]) / 2
    stop = (rising[0] + after[0]) / 2
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    # current into the sense source's positive node flows into the pin
    charge = np.trapezoid(np.interp(points, time, column(table, "i(vsense)")), points)
    swing = float(np.interp(stop, time, clock) - np.interp(start, time, clock))
    if swing < 0.8 * supply:
        raise BlockError(f"the sampler clock swings {swing * 1e3:.0f} mV across its rising edge")
    if charge <= 0:
        raise BlockError("the sampler clock pin gives up charge on a rising edge")
    load = charge / swing
    if not 0.05e-15 < load < 20e-15:
        raise BlockError(f"sampler clock load of {load * 1e15:.3f} fF is not believable")
    return float(load)


# --------------------------------------------------------------------------
# Loaded oscillator, direct
# --------------------------------------------------------------------------

def direct_deck(header, band, code, clock_load):
    return f"""* loaded oscillator at band {band} code {code}, pump at rest
{includes(header, OSCILLATOR_CELLS)}
vdd vdd 0 {{vdd}}
{sources_into_ring(code_bits("band", band, 2), code_bits("code", code, 8))}
{loaded_ring(clock_load=clock_load)}
{control(DIRECT_STOP, CLOCKS + ["v(vring)"], "direct")}"""


def direct_frequency(folder, header, vdd, band, code, clock_load):
    folder = Path(folder) / f"direct_b{band}_c{code}"
    settled(direct_deck(header, band, code, clock_load), folder, "direct")
    table = read_columns(folder / "direct.txt")
    return ring_frequency(table, vdd, DIRECT_SETTLE, DIRECT_STOP)


# --------------------------------------------------------------------------
# Loaded oscillator, supply step
# --------------------------------------------------------------------------

SUPPLY_EDGE = 10e-12


def supply_step_deck(header, band, code, clock_load, step_at, step_v, stop):
    """The direct deck with vdd stepped by step_v at step_at.

    Bias, band source, DAC, resting pump and ring take the stepped vdd,
    and the clock buffers a steady supply of their own, so that the
    frequency read is the oscillator's alone.
    """
    pwl = (f"pwl(0 {{vdd}} {step_at:.6e} {{vdd}} {step_at + SUPPLY_EDGE:.6e} "
           f"{{vdd{step_v:+.6f}}})")
    return f"""* loaded oscillator at band {band} code {code}, vdd stepped {step_v * 1e3:+.2f} mV
{includes(header, OSCILLATOR_CELLS)}
vdd vdd 0 {pwl}
* clock buffers on a steady supply of their own
vbuf vdd_buf 0 {{vdd}}
{sources_into_ring(code_bits("band", band, 2), code_bits("code", code, 8))}
{loaded_ring(clock_load=clock_load, buffer_supply="vdd_buf")}
{control(stop, ["v(ck0)", "v(vring)", "v(vdd)"], "supply")}"""


def supply_operating_point(folder, header, band, code, clock_load):
    """Nodesets of the supply step decks at band and code, which share their start.

    Dynamic gmin stepping is tried first: at tt, band 2 code 36, the older
    gmin stepping searched for 4 CPU minutes before it failed, and the
    dynamic one then converged in 7 s.
    """
    deck = supply_step_deck(header, band, code, clock_load, 1e-9, 0.0, 2e-9)
    folder = Path(folder) / "supply_op"
    try:
        return operating_point(deck, folder, "supply", RETRIES[0])
    except (spice.SpiceError, BlockError):
        if spice.stopped():
            raise
        return operating_point(deck, folder, "supply")


def supply_step_edges(folder, header, vdd, band, code, clock_load, nodesets, step_at, step_v, stop, name):
    """Rising ck0 edges of the loaded oscillator whose vdd steps by step_v at step_at (s)."""
    folder = Path(folder) / name
    deck = supply_step_deck(header, band, code, clock_load, step_at, step_v, stop)
    simulate(with_nodesets(deck, nodesets), folder, "supply")
    table = read_columns(folder / "supply.txt")
    time = table["time"]
    if time[-1] < 0.999 * stop:
        raise BlockError(f"{name}: the run stops at {time[-1] * 1e9:.3f} ns, not {stop * 1e9:.3f} ns")
    supply = column(table, "v(vdd)")
    after = supply[time > step_at + 2 * SUPPLY_EDGE]
    if after.size == 0 or abs(np.mean(after) - vdd - step_v) > 1e-4:
        raise BlockError(f"{name}: vdd does not step by {step_v * 1e3:+.2f} mV")
    return crossing_times(time, column(table, "v(ck0)"), vdd / 2)


# The oscillator's frequency is read over a window before the step and one
# that starts SUPPLY_SETTLE after it. The ring speeds up for about 3 ns
# after release, so the window before the step starts later than that.
# After a +5 mV step at tt the ring overshot by 420 ppm within 0.4 ns and
# held within 20 ppm of its final frequency from 1.1 ns on (16 ns run,
# oscillator notes), so the window after the step starts 2 ns after it.
# The run stops where that window ends, since its last edge then lies
# within a period of the end, as window_frequency asks.
SUPPLY_STEP_MV = 5.0
SUPPLY_EARLIEST = RELEASE + 3.0e-9
SUPPLY_STEP_AT = 5.5e-9
SUPPLY_SETTLE = 2.0e-9
SUPPLY_WINDOW = 2.0e-9
SUPPLY_STOP = SUPPLY_STEP_AT + SUPPLY_SETTLE + SUPPLY_WINDOW


def edge_frequency(edges, start, stop):
    """Mean frequency of the rising edges between start and stop."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise BlockError("clock edges must be finite and rising in time")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 4 or (inside[-1] - inside[0]) < 0.5 * (stop - start):
        raise BlockError(f"the clock gives {inside.size} edges over {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def window_frequency(edges, start, stop):
    """edge_frequency() over a window that the edges cover from end to end."""
    frequency = edge_frequency(edges, start, stop)
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside[0] - start > 1.5 / frequency or stop - inside[-1] > 1.5 / frequency:
        raise BlockError(f"the clock does not cover {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return frequency


def supply_sensitivity(edges, step_at, step_mv, settle=SUPPLY_SETTLE, window=SUPPLY_WINDOW,
                       earliest=SUPPLY_EARLIEST):
    """(f_after / f_before - 1) in ppm per mV of a supply step of step_mv at step_at (s).

    The frequency before is read over the window that ends at the step,
    and the one after over the window that starts settle after it.
    """
    if step_mv == 0:
        raise BlockError("a supply step of 0 mV gives no sensitivity")
    if step_at - window < earliest:
        raise BlockError(f"the window before the step starts at {(step_at - window) * 1e9:.3f} ns, "
                         f"before {earliest * 1e9:.3f} ns")
    before = window_frequency(edges, step_at - window, step_at)
    after = window_frequency(edges, step_at + settle, step_at + settle + window)
    return (after / before - 1) * 1e6 / step_mv, before, after


def worse_sensitivity(up, down):
    """The larger magnitude of two supply sensitivities."""
    values = np.array([up, down], dtype=float)
    if not np.all(np.isfinite(values)):
        raise BlockError("a supply sensitivity is not a number")
    return float(np.max(np.abs(values)))


# --------------------------------------------------------------------------
# Charge pump and transconductor
# --------------------------------------------------------------------------

def pump_deck(header, levels):
    votes = range(-4, 5)
    runs = []
    for index, level in enumerate(levels):
        runs += [f"alter vring dc = {level:.4f}", "alter vcpen dc = 0"]
        runs += [f"alter vup{unit} dc = 0\nalter vdn{unit} dc = 0" for unit in range(4)]
        runs += ["op", f"let rest_l{index} = i(vring)", f"print rest_l{index}", "alter vcpen dc = $&supply"]
        for net in votes:
            for unit in range(4):
                runs.append(f"alter vup{unit} dc = {'$&supply' if unit < net else 0}")
                runs.append(f"alter vdn{unit} dc = {'$&supply' if unit < -net else 0}")
            label = f"l{index}_{'p' if net >= 0 else 'm'}{abs(net)}"
            runs += ["op", f"let pump_{label} = i(vring)", f"print pump_{label}"]
    sources = "\n".join(f"vup{unit} up{unit} 0 0\nvdn{unit} dn{unit} 0 0" for unit in range(4))
    return f"""* charge pump: ring current per net vote, and RP*CR
{includes(header, ["bias", "charge_pump"])}
vdd vdd 0 {{vdd}}
ibias vdd ibias 50u
xbias ibias ib_cml ib_band ib_dac ib_cp vdd 0 bias
vring vring 0 0.45
vcpen cp_en 0 {{vdd}}
{sources}
xcp up3 up2 up1 up0 dn3 dn2 dn1 dn0 vp vring cp_en ib_cp vdd 0 charge_pump
cw_vp vp 0 {{1f*wire}}
cw_ib ib_cml 0 {{6f*wire}}
* one up vote for the time constant: up0 through 100 ohm, 20 ps edge
vstep step_src 0 pwl(0 0 200p 0 220p {{vdd}})
rstep step_src up_step 100
xcpt up_step 0 0 0 0 0 0 0 vpt vringt cp_en ib_cpt vdd 0 charge_pump
ibiast vdd ibiast 50u
xbiast ibiast ib_cmlt ib_bandt ib_dact ib_cpt vdd 0 bias
vringt vringt 0 0.45
cw_vpt vpt 0 {{1f*wire}}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
option gminsteps=50
let supply = @vdd[dc]
{chr(10).join(runs)}
tran 1p 1.6n 0 1p
wrdata step.txt v(vpt) v(xcpt.vref)
.endc
.end
"""


def pump(folder, header, levels):
    """Ring current per net vote and at rest (cp_en low) at each VRING level (A),
    and the time constant at vp (s)."""
    folder = Path(folder) / "pump"
    log = simulate(pump_deck(header, levels), folder, "pump")
    rest = np.array(printed(log, [f"rest_l{index}" for index in range(len(levels))]))
    slopes = []
    for index in range(len(levels)):
        names = [f"pump_l{index}_{'p' if net >= 0 else 'm'}{abs(net)}" for net in range(-4, 5)]
        current = np.array(printed(log, names))
        slopes.append(np.polyfit(np.arange(-4, 5), current, 1)[0])
    table = read_columns(folder / "step.txt")
    return np.array(slopes), rest, step_time_constant(table["time"], column(table, "v(vpt)") -
                                                column(table, "v(xcpt.vref)"), 210e-12)


def step_time_constant(time, value, start):
    """63 % time of a first-order step that begins at start."""
    before = window_mean(time, value, start - 100e-12, start)
    after = window_mean(time, value, time[-1] - 200e-12, time[-1])
    if abs(after - before) < 1e-4:
        raise BlockError("vp does not step with an up vote")
    level = before + 0.632 * (after - before)
    crossing = crossing_times(time, np.sign(after - before) * (value - level), 0.0)
    crossing = crossing[crossing > start]
    if crossing.size == 0:
        raise BlockError("vp does not reach 63 % of its step")
    return float(crossing[0] - start)


# --------------------------------------------------------------------------
# Retimer and detector latency
# --------------------------------------------------------------------------

LATENCY_RAMP = 0.1e-9
LATENCY_RELEASE = 1.0e-9
LATENCY_ENABLE = 1.5e-9
LATENCY_STEP = 3.0e-9
LATENCY_STOP = 4.3e-9


def latency_deck(header, band, code):
    """Supply ramped from rest, ring released, pump enabled, then one transition.

    The deck has no operating point to start from: with the real samplers,
    retimer and detector on the held ring the plain operating point searched
    for more than 10 minutes, so the run starts at rest, as the start-up
    deck does.
    """
    low, high = SAMPLER_COMMON_MODE - 0.025, SAMPLER_COMMON_MODE + 0.025
    edge = LATENCY_STEP + 20e-12
    return f"""* one transition through samplers, retimer, detector and pump
{includes(header, LATENCY_CELLS)}
vdd vdd 0 pwl(0 0 {LATENCY_RAMP:.4e} {{vdd}})
ibias vdd ibias 50u
xbias ibias ib_cml ib_band ib_dac ib_cp vdd 0 bias
{code_bits("band", band, 2)}
{code_bits("code", code, 8)}
xband band1 band0 vring ib_band vdd 0 band_source
xdac code7 code6 code5 code4 code3 code2 code1 code0 vring ib_dac vdd 0 freq_dac
cw_ib ib_cml 0 {{6f*wire}}
cw_ib_band ib_band 0 {{6f*wire}}
cw_ib_dac ib_dac 0 {{6f*wire}}
cw_ib_cp ib_cp 0 {{6f*wire}}
* pump enabled after the ring runs, as the logic does
vcpen cpen_drv 0 pwl(0 0 {LATENCY_ENABLE:.4e} 0 {LATENCY_ENABLE + 20e-12:.4e} {{vdd}})
rcpen cpen_drv cp_en 200
{loaded_ring(inputs="step", release=LATENCY_RELEASE)}
xpd rd0 rd1 rd2 rd3 re0 re1 re2 re3 rd2p up0 up1 up2 up3 dn0 dn1 dn2 dn3 vdd 0 alexander_pd
xcp up3 up2 up1 up0 dn3 dn2 dn1 dn0 vp vring cp_en ib_cp vdd 0 charge_pump
cw_vp vp 0 {{1f*wire}}
* one transition at the sampler inputs, -50 to +50 mV in 20 ps behind 300 ohm
vsip sip_src 0 pwl(0 {low} {LATENCY_STEP:.4e} {low} {edge:.4e} {high})
vsin sin_src 0 pwl(0 {high} {LATENCY_STEP:.4e} {high} {edge:.4e} {low})
rsip sip_src sip 300
rsin sin_src sin 300
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
option klu
tran 1p {LATENCY_STOP:.4e} 0 2p uic
wrdata latency.txt {" ".join(CLOCKS + ["v(sip)", "v(sin)", "v(vp)", "v(xcp.vref)"])}
.endc
.end
"""


def latency(folder, header, vdd, band, code, sampling_delay, tau):
    """Slots from the data sample that completes a vote to the pump's change of current."""
    latency_run(folder, header, band, code)
    return latency_measured(folder, vdd, sampling_delay, tau)


def latency_run(folder, header, band, code):
    simulate(latency_deck(header, band, code), Path(folder) / "latency", "latency")


def latency_measured(folder, vdd, sampling_delay, tau):
    """latency() from the waveforms of latency_run, in slots of the ring's own frequency."""
    table = read_columns(Path(folder) / "latency" / "latency.txt")
    time = table["time"]
    frequency = ring_frequency(table, vdd, LATENCY_STEP - 0.9e-9, LATENCY_STEP)
    slot = 1 / (4 * frequency)

    # data sample that first takes the new bit
    differential = column(table, "v(sip)") - column(table, "v(sin)")
    crossing = crossing_times(time, differential, 0.0)
    crossing = crossing[crossing > LATENCY_STEP - 50e-12]
    if crossing.size == 0:
        raise BlockError("the sampler inputs do not cross")
    samples = np.sort(np.concatenate([crossing_times(time, column(table, f"v(ck{k})"), vdd / 2)
                                      for k in (0, 2, 4, 6)])) + sampling_delay
    after = samples[samples > crossing[0]]
    if after.size == 0:
        raise BlockError("no data sample after the transition")
    sample = after[0]

    # start of the pump's vote current, from the first-order rise of vp
    vp = column(table, "v(vp)") - column(table, "v(xcp.vref)")
    base = window_mean(time, vp, crossing[0] - 150e-12, crossing[0])
    later = time > crossing[0]
    excursion = vp[later] - base
    peak = excursion[np.argmax(np.abs(excursion))]
    if abs(peak) < 2e-3:
        raise BlockError(f"vp moved {peak * 1e3:.2f} mV after the transition, no vote seen")
    level = 0.2 * peak
    rise = crossing_times(time[later], np.sign(peak) * (excursion - level), 0.0)
    if rise.size == 0:
        raise BlockError("vp does not rise through a fifth of its vote")
    width = 4 * slot
    # a fifth of the pulse's peak is reached this long after the current steps
    lag = -tau * np.log(1 - 0.2 * (1 - np.exp(-width / tau)))
    start = rise[0] - lag
    return float((start - sample) / slot), float(frequency)


# --------------------------------------------------------------------------
# Samplers: offsets, trim transfer, effective sampling instant
# --------------------------------------------------------------------------

def timing_deck(header):
    """One sampler without mismatch whose input step is bisected in time against its clock."""
    search = ["let supply = @vdd[dc]", "let half = supply/2",
              "let early = 250e-12", "let late = 450e-12", "let step = 0",
              f"while step lt {BISECTION_STEPS}",
              "  let t_step = (early + late)/2", "  let t_end = t_step + 30e-12",
              "  alter @vtime_p[pwl] = [ 0 -0.025 $&t_step -0.025 $&t_end 0.025 ]",
              "  alter @vtime_n[pwl] = [ 0 0.025 $&t_step 0.025 $&t_end -0.025 ]",
              "  tran 1p 460p 0 1p",
              # a decision of 1 means the step came before the sampling instant
              "  let q_end = v(tq)[length(v(tq))-1]",
              "  if q_end gt half", "    let early = t_step", "  else", "    let late = t_step", "  end",
              "  destroy all", "  let step = step + 1", "end",
              "let t_step = (early + late)/2", "let t_end = t_step + 30e-12",
              "alter @vtime_p[pwl] = [ 0 -0.025 $&t_step -0.025 $&t_end 0.025 ]",
              "alter @vtime_n[pwl] = [ 0 0.025 $&t_step 0.025 $&t_end -0.025 ]",
              "tran 1p 460p 0 1p",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata timing.txt v(tinp) v(tinn) v(clk)",
              "let step_window = late - early", "print step_window"]
    return f"""* the sampling instant of a sampler, by bisection of an input step in time
{includes(header, ["sampler"])}
vdd vdd 0 {{vdd}}
vcm cm 0 {SAMPLER_COMMON_MODE}
* clock from a 100 ohm driver with 10 ps edges, two cycles of 250 ps
vclk clk_src 0 pulse(0 {{vdd}} 100p 10p 10p 115p 250p)
rclk clk_src clk 100
cwclk clk 0 {{4f*wire}}
* a step of -50 to +50 mV in 30 ps whose time is bisected
vtime_p tinp_src cm pwl(0 -0.025 300p -0.025 330p 0.025)
vtime_n tinn_src cm pwl(0 0.025 300p 0.025 330p -0.025)
rtime_p tinp_src tinp 300
rtime_n tinn_src tinn 300
vtrim_one trim_one 0 {{vdd}}
xtiming tinp tinn clk tq tqb trim_one 0 0 0 0 0 vdd 0 sampler
ctq tq 0 1.5f
ctqb tqb 0 1.5f
cwtp tinp 0 {{8f*wire}}
cwtn tinn 0 {{8f*wire}}
.control
option numdgt=10
{chr(10).join(search)}
.endc
.end
"""


def offsets_and_shifts(thresholds, spans):
    """Offsets of the lane samplers and shifts of the trim codes (mV) from the bank's thresholds (V).

    The first len(SAMPLERS) thresholds are the lane samplers at code 0, the
    rest the samplers at TRIM_CODES. An offset is input-referred (a positive
    offset makes a 1 more likely), and so is a shift against code 0.
    """
    found = np.asarray(thresholds, dtype=float) * 1e3
    spans = np.asarray(spans, dtype=float) * 1e3
    if found.shape != (len(SAMPLERS) + len(TRIM_CODES),) or spans.shape != found.shape:
        raise BlockError(f"{found.size} thresholds for {len(SAMPLERS)} samplers and {len(TRIM_CODES)} trim codes")
    if not np.all(np.isfinite(found)):
        raise BlockError("a threshold is not a number")
    if np.any(np.abs(found) > spans * 0.99):
        raise BlockError("a threshold bisection ran to the end of its range")
    trims = found[len(SAMPLERS):]
    return (-found[:len(SAMPLERS)]).tolist(), (-(trims - trims[TRIM_CODES.index(0)])).tolist()


def sampler_thresholds(folder, header):
    """Offsets of the lane's eight samplers under their fixed seeds, and the trim transfer.

    One bank of the sampler bench holds the eight lane samplers at trim
    code 0 and seven samplers without mismatch at the codes of TRIM_CODES,
    all behind the buffer's load at its output common mode. Their
    thresholds are bisected side by side, one decision a clock cycle, in
    one transient. Returns (offsets in mV, trim shifts in mV).
    """
    bench = bench_module("sampler")
    folder = Path(folder) / "thresholds"
    folder.mkdir(parents=True, exist_ok=True)
    devices = mismatch.transistors(mismatch.netlist_text("sampler"), "sampler")
    seeds = [mismatch.LANE_SEEDS[name] for name in SAMPLERS] + [None] * len(TRIM_CODES)
    codes = [0] * len(SAMPLERS) + list(TRIM_CODES)
    spans = [OFFSET_RANGE] * len(SAMPLERS) + [TRIM_RANGE] * len(TRIM_CODES)
    requests = [(0.0, int(code >= 0), min(abs(code), 31)) for code in codes]
    try:
        common_mode = bench.buffer_common_mode(folder, header)
        session = bench.Session(folder, "bank", bench.bank_deck(header, common_mode, len(seeds)))
        try:
            bank = bench.Bank(session, devices, seeds)
            # the first cycle resolves the latches from the operating point, at each sampler's own code
            bank.cycle(requests, judged=False)
            # A sampler without mismatch at code 0 sits on its threshold at
            # zero input and need not resolve there in a cycle, so every
            # search is set a quarter of its resolution off zero.
            searches = []
            for span, (_, sign, magnitude) in zip(spans, requests):
                resolution = 2 * span / 2 ** BISECTION_STEPS
                low, high = -span - resolution / 4, span - resolution / 4
                searches.append(bench.at_code(bench.bisection(low, high, resolution), sign, magnitude))
            found = [bench.threshold(points) for points in bench.lockstep(searches, bank.cycle)]
        finally:
            session.close()
    except bench.BenchError as error:
        raise BlockError(f"sampler thresholds: {error}") from None
    return offsets_and_shifts(found, spans)


def sampler_timing(folder, header):
    """Effective sampling delay of a sampler without mismatch at trim code 0 (s)."""
    folder = Path(folder) / "timing"
    log = simulate(timing_deck(header), folder, "timing")
    window = printed(log, ["step_window"])[0]
    if window > 0.5e-12:
        raise BlockError(f"sampling instant bisection left a {window * 1e12:.2f} ps window")
    return sampling_delay(read_columns(folder / "timing.txt"))


def sampling_delay(table):
    """Input zero crossing against the second rising clock edge at mid-supply."""
    time = table["time"]
    clock = column(table, "v(clk)")
    supply = float(np.max(clock))
    edges = crossing_times(time, clock, supply / 2)
    if edges.size < 2 or supply < 0.5:
        raise BlockError("the timing sampler's clock does not rise twice")
    differential = column(table, "v(tinp)") - column(table, "v(tinn)")
    crossing = crossing_times(time, differential, 0.0)
    if crossing.size != 1:
        raise BlockError(f"the timing sampler's input crosses zero {crossing.size} times, not once")
    return float(crossing[0] - edges[1])


def trim_table(codes, shifts):
    """Shift for every code -31..31, by straight lines between the measured codes."""
    return np.interp(np.arange(-31, 32), codes, shifts)


# --------------------------------------------------------------------------
# Front end pulse response
# --------------------------------------------------------------------------

# The front end starts from its operating point with the line in a zero,
# so a few zeros before the one give the baseline. Started from the line's
# common mode instead, the idle zeros still crept by 0.3 mV in 150 ps after
# 2.5 ns, and the creep went into the pulse's tail.
PULSE_START = 0.1e-9          # first zero leaves the transmitter
PULSE_LEAD = 6
PULSE_TAIL = 40


def bench_module(name):
    """A bench script of benches/ as a module, whose decks or runs a block run repeats."""
    path = spice.ROOT / "benches" / f"{name}.py"
    if not path.is_file():
        raise BlockError(f"no {name} bench to take its deck from")
    specification = importlib.util.spec_from_file_location(f"{name}_bench", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def front_pulse(folder, header):
    """Pulse response at the sampler inputs: half a lone one less the idle zeros.

    Returns (time from the one's transmitter edge, volts).
    """
    lane = bench_module("lane")
    bits = [0] * PULSE_LEAD + [1] + [0] * PULSE_TAIL
    folder = Path(folder) / "front"
    stop = PULSE_START + len(bits) * UI
    simulate(lane.front_end_deck(header, bits, PULSE_START, stop), folder, "front")
    table = read_columns(folder / "front.txt")
    time = table["time"]
    differential = column(table, "v(sip)") - column(table, "v(sin)")
    edge = PULSE_START + PULSE_LEAD * UI
    baseline = window_mean(time, differential, edge - 4 * UI, edge)
    if baseline > -0.02:
        raise BlockError(f"the idle zeros sit at {baseline * 1e3:.1f} mV, not below the threshold")
    keep = time >= edge - 2 * UI
    return time[keep] - edge, (differential[keep] - baseline) / 2

