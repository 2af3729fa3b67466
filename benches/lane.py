#!/usr/bin/env python3
# ==========================================================================
# lane.py  model, transistor lane and loop polarity benches
# ==========================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.sim import bench as model_bench  # noqa: E402
from benches.sim import blocks, mismatch, spice  # noqa: E402
from benches.sim.bench import step  # noqa: E402
from model import oscillator, polarity  # noqa: E402
from model.bits import BitsError, compare, serial_stream  # noqa: E402
from model.energy import EnergyError, energy_per_bit  # noqa: E402
from model.eye import EyeError, crossing_times, crossings, eye, mean_phase  # noqa: E402
from model.loop import LoopError  # noqa: E402
from model.prbs import PERIOD, prbs7  # noqa: E402
# The lane sends the same preamble, checked bits and tail as the model's eye
from model.pulse import CHECKED, PREAMBLE, PRBS_SEED, TAIL_BITS, deterministic_eye, superpose  # noqa: E402
from model.tx import COMMON_MODE, line_common_mode, set_line_common_mode, tx_lines  # noqa: E402

# --------------------------------------------------------------------------
# Lane plan
# --------------------------------------------------------------------------

REFERENCE_HZ = 1e9
TARGET_HZ = 4 * REFERENCE_HZ
UI = 1 / (4 * TARGET_HZ)
BIT_RATE = 1 / UI

# The lane and its free run start at rest: the supply ramps in 100 ps and
# the bias and sources settle for 0.9 ns before the ring may be released.
# The lane's operating point at ff found no solution by any gmin or source
# stepping at band 1 code 47 (the samplers' and flip-flops' latches), and
# the latency run of the model starts at rest in the same way.
SUPPLY_RAMP = 0.1e-9
TX_START = 1.2e-9            # first bit leaves the transmitter
RELEASE_EARLIEST = 0.9e-9    # supply and bias settle before the ring runs
SETTLE_AFTER_RELEASE = 1.2e-9

# The free run is read over the span after release that the checked bits
# occupy in the lane, because the ring still speeds up for some ns after it.
FREE_RUN_RELEASE = 1.0e-9

# KLU and a 2 ps ceiling on the time step: about twice as fast as SPARSE at
# 1 ps, with ring edges within 0.3 ps of it over 1.5 ns of free run at tt.
# The front end alone starts from its operating point, the lane from rest.
TRAN = "option klu gminsteps=50\ntran 1p {stop:.4e} 0 2p"
TRAN_REST = "option klu gminsteps=50\ntran 1p {stop:.4e} 0 2p uic"

# Solver options tried in turn when a run fails. gminsteps=50 selects the
# older gmin stepping, which fails wherever plain Newton fails, and then
# source stepping alone could not pass the samplers' latches at ff, while
# the default dynamic gmin stepping converged there.
RETRIES = ("option klu gminsteps=50", ["option klu", "option gminsteps=50", "option"])

CELLS = ["rx_pad", "rx_term", "cal_switch", "cml_buffer", "sampler", "clock_buffer", "ring",
         "freq_dac", "band_source", "retimer", "alexander_pd", "charge_pump", "divider",
         "demux", "bias", "rx_lane"]
CHANNEL = spice.ROOT / "benches" / "package_pair.sp"

# Retimer words in time order: slice 3 is held one cycle, so it leads slice
# 0, and the edge of slice 2 leads the edges. Edge bit n of the time order
# lies between data bits n - 1 and n.
WORD_ORDER = [3, 0, 1, 2, 7, 4, 5, 6]
EDGE_ORDER = [2, 3, 0, 1, 6, 7, 4, 5]

DATA_CLOCKS = ["ck0", "ck2", "ck4", "ck6"]
EDGE_CLOCKS = ["ck1", "ck3", "ck5", "ck7"]

# The start phase is judged on the edge samplers' votes over the first two
# checked words.
BALANCE_BITS = 32

# A supply step on the whole lane lands at this checked bit, with a 10 ps
# edge. The sampling phase is averaged over PHASE_BITS before the step and
# over the last PHASE_BITS checked bits.
SUPPLY_STEP_BIT = 40
SUPPLY_EDGE = 10e-12
PHASE_BITS = 16

# Simulations at once of each part, at most, under signoff and alone.
# signoff runs eight benches on eight cores, so there a part runs its
# further simulations only on idle cores (spice.Admission): one at a time
# while the machine is full, up to three once other benches have finished.
# The loop part has two lane runs to place side by side.
RUNS_AT_ONCE = {"lane": (3, 3), "model": (3, 3), "loop": (2, 3), "table": (3, 3)}

# The lane transient costs about 2.6 CPU seconds a bit at tt (453 CPU s for
# 179 bits in the sign-off run of 7f199a0). It gives the wall time that a
# lane run is expected to take on a free core, an estimate only.
LANE_CPU_S_PER_BIT = 2.6


class BenchError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------


def simulate(deck, folder, name, cpu_s=3600):
    """One run, tried again with the other solver options of RETRIES when it fails."""
    options, others = RETRIES
    try:
        return spice.run(deck, folder, name, cpu_s)
    except spice.SpiceError:
        if options not in deck:
            raise
        failure = None
        for other in others:
            try:
                return spice.run(deck.replace(options, other), folder, name, cpu_s)
            except spice.SpiceError as error:
                failure = error
        raise failure


def lane_plan(bit_count, runs=1):
    """What a lane transient of bit_count bits is expected to take, as the text of its start."""
    if bit_count <= 0:
        raise BenchError(f"a lane transient of {bit_count} bits")
    each = "" if runs == 1 else f" each, {runs} runs at once"
    return (f"{bit_count} bits{each}, about {LANE_CPU_S_PER_BIT * bit_count:.0f} s of wall time expected "
            f"(estimate: {LANE_CPU_S_PER_BIT:g} CPU s a bit at tt, a free core a run)")


# --------------------------------------------------------------------------
# Deck text
# --------------------------------------------------------------------------

def lane_instance(band, code, trims, cal=0):
    """Bench nets and the rx_lane instance, with static codes on the control pins."""
    bits = [f"b{(band >> 1) & 1}", f"b{band & 1}"] + [f"b{(code >> k) & 1}" for k in range(7, -1, -1)]
    trim_nets = []
    for name in ["d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3"]:
        value = trims.get(name, 0)
        sign = 1 if value >= 0 else 0
        magnitude = min(abs(value), 31)
        trim_nets += [f"b{sign}"] + [f"b{(magnitude >> k) & 1}" for k in range(4, -1, -1)]
    outputs = [f"d2g{k}" for k in range(7, -1, -1)] + [f"e2g{k}" for k in range(7, -1, -1)]
    ports = ["rxp", "rxn", "vdd", "0", "ibias", "ring_rst", f"b{cal}", "cp_en", *bits, *trim_nets,
             "clk2g", *outputs]
    lines = ["* static levels of the logic's codes",
             "vb0 b0 0 0",
             "vb1 b1 0 {vdd}",
             "* bias current from the bench, drawn from the lane supply",
             "ibias vdd ibias 50u",
             "xlane " + " ".join(ports) + " rx_lane",
             "* logic inputs and their wire, 20 um",
             "cl_clk2g clk2g 0 {5f*wire}"]
    lines += [f"cl_{net} {net} 0 {{5f*wire}}" for net in outputs]
    return "\n".join(lines)


def sampler_mismatch():
    """alter lines giving each of the eight samplers its fixed mismatch seed."""
    devices = mismatch.transistors(mismatch.netlist_text("sampler"), "sampler")
    lines = ["* sampler mismatch, fixed seeds"]
    for name, seed in mismatch.LANE_SEEDS.items():
        lines += mismatch.alter_lines(mismatch.LANE_INSTANCES[name], devices, seed)
    return "\n".join(lines)


def release_source(release):
    return ("* ring reset from the logic, 200 ohm driver, 20 ps edge\n"
            f"vrst rst_drv 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 20e-12:.6e} 0)\n"
            "rrst rst_drv ring_rst 200")


def cp_source(enable_at=None):
    """Proportional path off, or switched on when the first bits reach the samplers.

    Until then the lane and its free run are the same circuit from the same
    operating point, so the free run predicts the lane's clock edges.
    """
    if enable_at is None:
        return "vcpen cp_drv 0 0\nrcpen cp_drv cp_en 200"
    return (f"vcpen cp_drv 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + 20e-12:.6e} {{vdd}})\n"
            "rcpen cp_drv cp_en 200")


def includes(header, with_channel):
    lines = [f".include {header}"] + spice.netlist_lines(CELLS)
    if with_channel:
        lines.append(f".include {CHANNEL}")
    return "\n".join(lines)


def supply_ramp(step=None):
    """The lane's vdd from rest, with an optional (time, volts) step of SUPPLY_EDGE."""
    if step is None or step[1] == 0:
        return f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.4e} {{vdd}})"
    at, volts = step
    if at <= SUPPLY_RAMP:
        raise BenchError("a supply step must come after the supply ramp")
    return (f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.4e} {{vdd}} {at:.6e} {{vdd}} "
            f"{at + SUPPLY_EDGE:.6e} {{vdd{volts:+.6f}}})")


def free_run_deck(header, band, code, trims, stop, release=FREE_RUN_RELEASE):
    """Loaded oscillator inside the whole lane, line idle, proportional path off, from rest."""
    return f"""* free-running lane oscillator, band {band} code {code}
{includes(header, False)}
{supply_ramp()}
* idle line: transmitter at its common mode behind 50 ohm per side
vtx txcm 0 {line_common_mode():.6g}
rtxp txcm rxp 50
rtxn txcm rxn 50
{lane_instance(band, code, trims)}
{release_source(release)}
{cp_source()}
.control
{sampler_mismatch()}
set wr_singlescale
set wr_vecnames
option numdgt=10
{TRAN_REST.format(stop=stop)}
wrdata ck0.txt v(xlane.ck0)
.endc
.end
"""


def lane_deck(header, band, code, trims, bits, release, enable_at, stop, tx_start=TX_START, saved=None,
              name="lane", supply_step=None):
    if saved is None:
        saved = ["v(xlane.sip)", "v(xlane.sin)", "v(clk2g)", "i(vdd)"]
        saved += [f"v(xlane.{clock})" for clock in DATA_CLOCKS + EDGE_CLOCKS]
        saved += [f"v(d2g{k})" for k in range(8)] + [f"v(e2g{k})" for k in range(8)]
    return f"""* transistor lane, PRBS7 through the package pair, from rest
{includes(header, True)}
{supply_ramp(supply_step)}
{tx_lines(bits, "txp", "txn", tx_start, UI)}
xpair txp txn rxp rxn 0 package_pair
{lane_instance(band, code, trims)}
{release_source(release)}
{cp_source(enable_at)}
.control
{sampler_mismatch()}
set wr_singlescale
set wr_vecnames
option numdgt=10
{TRAN_REST.format(stop=stop)}
wrdata {name}.txt {" ".join(saved)}
.endc
.end
"""


def front_end_deck(header, bits, start, stop):
    """Transmitter, pair and receive front end with the samplers idle, from the
    operating point with the line in its first bit: the model's pulse response."""
    return f"""* front end alone, for the pulse response at the sampler inputs
{includes(header, True)}
vdd vdd 0 {{vdd}}
{tx_lines(bits, "txp", "txn", start, UI, settled=True)}
xpair txp txn rxp rxn 0 package_pair
ibias vdd ibias 50u
xpadp rxp padp vdd 0 rx_pad
xpadn rxn padn vdd 0 rx_pad
xterm padp padn vct 0 rx_term
xcal padp padn bufip bufin 0 vct vdd 0 cal_switch
xbuf bufip bufin sip sin ib_cml vdd 0 cml_buffer
xbias ibias ib_cml ib_band ib_dac ib_cp vdd 0 bias
* idle samplers as the buffer's load, clocks low
{chr(10).join(f"xs{k} sip sin 0 q{k} qb{k} 0 0 0 0 0 0 vdd 0 sampler" for k in range(8))}
* wires as in the lane
cw_sip sip 0 {{8f*wire}}
cw_sin sin 0 {{8f*wire}}
cw_padp padp 0 {{4f*wire}}
cw_padn padn 0 {{4f*wire}}
cw_vct vct 0 {{2f*wire}}
cw_bufip bufip 0 {{1f*wire}}
cw_bufin bufin 0 {{1f*wire}}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{TRAN.format(stop=stop)}
wrdata front.txt v(sip) v(sin)
.endc
.end
"""


# --------------------------------------------------------------------------
# Waveforms
# --------------------------------------------------------------------------

def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform file {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"waveform file {path.name} is empty")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"waveform file {path.name} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BenchError(f"waveform file {path.name} has ragged columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"waveform file {path.name} holds a value that is not a number")
    keep = np.concatenate([[True], np.diff(data[:, 0]) > 0])
    return {name.lower(): data[keep, index] for index, name in enumerate(names)}


def column(table, name):
    for key in (name, name.lower()):
        if key in table:
            return table[key]
    raise BenchError(f"waveform lacks {name}")


# --------------------------------------------------------------------------
# Steps
# --------------------------------------------------------------------------

def free_run_edges(folder, header, vdd, band, code, trims, stop):
    """Rising ck0 pin edges of the lane's free-running oscillator, in time after release."""
    run_folder = Path(folder) / f"osc_b{band}_c{code}"
    run_folder.mkdir(parents=True, exist_ok=True)
    simulate(free_run_deck(header, band, code, trims, stop), run_folder, "osc")
    table = read_columns(run_folder / "ck0.txt")
    edges = crossing_times(table["time"], column(table, "v(xlane.ck0)"), vdd / 2)
    if edges.size < 4:
        raise BenchError(f"ring did not run at band {band} code {code}: {edges.size} edges of ck0")
    return edges - FREE_RUN_RELEASE


def free_run_window(first_bit_time, checked_end, release, run_stop):
    """Span of the checked bits in time after the lane's release, inside the free run."""
    start, stop = first_bit_time - release, checked_end - release
    if start < 0 or stop > run_stop - FREE_RUN_RELEASE:
        raise BenchError(f"the checked bits, {start * 1e9:.3f} to {stop * 1e9:.3f} ns after release, "
                         f"lie outside the free run's {(run_stop - FREE_RUN_RELEASE) * 1e9:.3f} ns")
    return start, stop


def oscillator_frequency(edges, start, stop):
    """Mean frequency of the rising edges between start and stop."""
    try:
        return blocks.edge_frequency(edges, start, stop)
    except blocks.BlockError as error:
        raise BenchError(str(error)) from None


def lock_instant(time, differential, bits):
    """Delay from a bit's launch to the data samplers' lock instant at the sampler input.

    The edge samplers lock where their effective sampling instants sit on
    the mean zero crossing, so the data samplers sample half a UI after it.
    The whole UIs of the delay are those of the eye centre.
    """
    start = TX_START + PREAMBLE * UI
    checked = bits[PREAMBLE:PREAMBLE + CHECKED]
    centre = eye(time, differential, checked, start, UI, np.arange(0, 8 * UI, UI))["centre"]
    crossing = mean_phase(crossings(time, differential, start, start + CHECKED * UI), UI, TX_START)
    lock = (crossing + UI / 2) % UI
    return centre + (lock - centre + UI / 2) % UI - UI / 2


def release_time(edges_from_release, delay, aim=FREE_RUN_RELEASE):
    """Release so that a settled ck0 pin edge falls `delay` after the launch of a bit near the first checked one.

    Of the edges and bits that allow it, the release nearest `aim` is taken:
    released at the free run's own instant, the lane's ring has the same
    history as the free run until the first bits arrive, so the free run's
    edges are the lane's, the ring's slow drift after release included.
    A release more than half a UI before `aim` is not taken, because the
    free run stops half a UI after the checked bits.
    """
    settled = edges_from_release[edges_from_release > SETTLE_AFTER_RELEASE]
    choices = [(TX_START + bit * UI + delay - edge, bit) for edge in settled
               for bit in (PREAMBLE - shift for shift in range(4))]
    choices = [(release, bit) for release, bit in choices
               if release >= max(RELEASE_EARLIEST, aim - UI / 2)]
    if not choices:
        raise BenchError("no ring edge falls on the first checked bits after settling")
    return min(choices, key=lambda choice: abs(choice[0] - aim))


def edge_votes(sent, edge_stream, shift, first, count):
    """(n, late) for each transition into sent bit n, first <= n < first + count.

    edge_stream[n + shift] is the edge sample between sent bits n - 1 and
    n, and it is late when it already holds bit n.
    """
    votes = []
    for n in range(max(first, 1), first + count):
        if sent[n] == sent[n - 1]:
            continue
        index = n + shift
        if not 0 <= index < len(edge_stream):
            raise BenchError(f"no edge sample received for bit {n}")
        votes.append((n, bool(edge_stream[index] == sent[n])))
    if not votes:
        raise BenchError("no transition among the bits for the edge samplers to vote on")
    return votes


def start_phase(time, differential, edge_pins, votes, crossing_delay, sampling_delay):
    """Phase of the edge samplers against the line's crossings, from their own votes.

    Transition n crosses zero at c_n, near TX_START + n UI + crossing_delay,
    and the edge clock pin nearest c_n - sampling_delay rises at p_n. A
    late vote says that the samplers' own delay from pin to sampling
    instant exceeds c_n - p_n, an early one that it falls short. The delay
    is taken in the middle of the cuts that contradict the fewest votes,
    and the phase is that delay less the mean of c_n - p_n, in UI, late
    positive. Where every vote falls on one side, the delay lies beyond
    every crossing, is not bracketed, and phase_ui is None.
    """
    edge_pins = np.sort(np.asarray(edge_pins, dtype=float))
    if edge_pins.size == 0:
        raise BenchError("the edge clocks do not run")
    spans, late = [], []
    for n, is_late in votes:
        expected = TX_START + n * UI + crossing_delay
        found = crossings(time, differential, expected - UI / 2, expected + UI / 2)
        if found.size == 0:
            raise BenchError(f"the line does not cross zero at the transition into bit {n}")
        crossing = found[np.argmin(np.abs(found - expected))]
        pin = edge_pins[np.argmin(np.abs(edge_pins - (crossing - sampling_delay)))]
        if abs(crossing - sampling_delay - pin) > UI / 2:
            raise BenchError(f"no edge clock pin within half a UI of the transition into bit {n}")
        spans.append(crossing - pin)
        late.append(is_late)
    order = np.argsort(spans)
    spans = np.asarray(spans)[order]
    late = np.asarray(late)[order]

    # cut k puts the delay between spans k - 1 and k: late votes below it, early above
    contradicted = np.array([np.count_nonzero(~late[:k]) + np.count_nonzero(late[k:])
                             for k in range(spans.size + 1)])
    best = np.flatnonzero(contradicted == contradicted.min())
    found = {"votes": int(late.size), "late": int(np.count_nonzero(late)),
             "contradicted": int(contradicted.min()), "mean_span": float(np.mean(spans)),
             "delay": None, "phase_ui": None}
    if best[0] == 0 or best[-1] == spans.size:
        return found
    low, high = spans[best[0] - 1], spans[best[-1]]
    delay = (low + high) / 2
    found.update({"delay": float(delay), "phase_ui": float((delay - np.mean(spans)) / UI),
                  "bracket_ui": float((high - low) / UI)})
    return found


def agreement_pct(transistor, model):
    """Model against transistors, in percent of the transistor figure."""
    if transistor <= 0:
        raise BenchError("the transistor eye is closed, so the model cannot be compared with it")
    return abs(model - transistor) / transistor * 100


def received_words(table, vdd, start, stop, prefix="d2g"):
    """d2g (or e2g) words sampled at the falling edges of clk2g, halfway through each hold."""
    time = table["time"]
    clock = column(table, "v(clk2g)")
    falling = crossing_times(time, vdd - clock, vdd / 2)
    falling = falling[(falling > start) & (falling < stop)]
    if falling.size < 4:
        raise BenchError("clk2g does not run")
    words = []
    for instant in falling:
        levels = [np.interp(instant, time, column(table, f"v({prefix}{k})")) for k in range(8)]
        if any(vdd * 0.2 < level < vdd * 0.8 for level in levels):
            raise BenchError(f"{prefix} is not at a logic level at {instant * 1e9:.3f} ns")
        words.append([int(level > vdd / 2) for level in levels])
    return np.array(words)


def eye_plot(path, time, differential, centre, first_start, count, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for n in range(count):
        middle = first_start + n * UI + centre
        inside = (time >= middle - UI) & (time <= middle + UI)
        axes.plot((time[inside] - middle) / UI, differential[inside] * 1e3, color="tab:blue",
                  linewidth=0.5, alpha=0.5)
    axes.set_xlim(-1, 1)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("sampler input, differential (mV)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

    # A palette keeps the committed plot small
    from PIL import Image
    Image.open(path).convert("RGB").quantize(colors=32).save(path, optimize=True)


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

def model_plan(folder, corner, header):
    """The part of the model that the lane uses, run at the corner: codes, trims, sampling delay."""
    found = model_bench.run(Path(folder) / "model", corner, header, spice.netlist_lines(CELLS),
                            lane_only=True, workers=spice.runs_at_once(*RUNS_AT_ONCE["lane"]))
    if found.get("training") is None:
        raise BenchError("no logic in the tree to train on the model, so the lane has no codes")
    return found


def training_plot(path, runs, title):
    """Band and code against time for each training of the logic on the model."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for ppm, run in sorted(runs.items()):
        trace = np.asarray(run["trace"], dtype=float)
        if trace.ndim != 2 or trace.shape[0] < 2:
            raise BenchError(f"the training at {ppm:+.0f} ppm left no trace")
        label = f"{ppm:+.0f} ppm" if run.get("start") is None else f"{ppm:+.0f} ppm, start {run['start']}"
        axes.step(trace[:, 0], trace[:, 1] * 256 + trace[:, 2], where="post", linewidth=0.8, label=label)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel("time from reset release (us)")
    axes.set_ylabel("256 x band + DAC code")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

    from PIL import Image
    Image.open(path).convert("RGB").quantize(colors=32).save(path, optimize=True)


def bench_setting(folder):
    """Corner, run folder and header of a bench at the corner that signoff gives."""
    corner = spice.corner_from_environment()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return corner, folder, spice.header_path(folder, corner)


def run_model(folder, plot=None, bathtub=None, refless_plot=None):
    corner, folder, header = bench_setting(folder)
    found = model_bench.run(folder, corner, header, spice.netlist_lines(CELLS),
                            workers=spice.runs_at_once(*RUNS_AT_ONCE["model"]))
    for name, value in model_bench.figures(found):
        print(f"{name} = {value:.6g}")
    # every run keeps its own plots, from which the documents take theirs
    if "bathtub" not in found:
        raise BenchError("no statistical eye to plot")
    path = folder / "bathtub.png" if bathtub in (None, True) else bathtub
    with step(f"bathtub plot into {path}"):
        model_bench.bathtub_plot(path, found)
    if found.get("training") is None:
        raise BenchError("no training to plot")
    path = plot or folder / "training.png"
    with step(f"training plot into {path}"):
        training_plot(path, found["training"]["runs"],
                      f"{corner['name']}: the logic trained on the model (model bench)")
    if found.get("refless") is None:
        raise BenchError("no reference-less training to plot")
    path = refless_plot or folder / "refless_training.png"
    with step(f"reference-less training plot into {path}"):
        training_plot(path, found["refless"]["runs"],
                      f"{corner['name']}: the logic trained without a reference, clk_ref at 100 MHz (model bench)")


def trimmed_offsets(plan):
    """Offset of each lane sampler at the trim code the logic found on the model (mV)."""
    offsets, codes, shifts, trims = (plan.get(key) for key in
                                     ("offsets_mv", "trim_codes", "trim_shift_mv", "trims"))
    if offsets is None or shifts is None or trims is None:
        raise BenchError("the model plan lacks the sampler offsets or trims")
    codes = codes if codes is not None else blocks.TRIM_CODES
    if len(offsets) != len(blocks.SAMPLERS) or len(shifts) != len(codes):
        raise BenchError("the model plan's sampler offsets or trim table have the wrong length")
    table = blocks.trim_table(codes, shifts)
    found = {}
    for name, offset in zip(blocks.SAMPLERS, offsets):
        if name not in trims:
            raise BenchError(f"no trim for sampler {name}")
        code = int(trims[name])
        if not -31 <= code <= 31:
            raise BenchError(f"trim {code} of sampler {name} is out of range")
        found[name] = float(offset) + float(table[code + 31])
    return found


def lane_setting(folder):
    """Corner, supply, run folder and header of a bench that simulates the whole lane."""
    corner, folder, header = bench_setting(folder)
    if not CHANNEL.is_file():
        raise BenchError(f"no channel netlist {CHANNEL.name}")
    return corner, float(corner["vdd"]), folder, header


def step_phases(phases, bits, step_bit, last_bit, count=PHASE_BITS):
    """Mean sampling phase over the count bits before step_bit and over the count bits
    up to last_bit, and the largest departure from the first mean after the step (UI)."""
    phases = np.asarray(phases, dtype=float)
    bits = np.asarray(bits)
    if phases.shape != bits.shape or phases.ndim != 1 or not np.all(np.isfinite(phases)):
        raise BenchError("sampling phases and their bits must be finite and of one length")
    before = (bits >= step_bit - count) & (bits < step_bit)
    after = (bits > last_bit - count) & (bits <= last_bit)
    following = (bits >= step_bit) & (bits <= last_bit)
    if np.count_nonzero(before) < count or np.count_nonzero(after) < count:
        raise BenchError(f"the sampling phases miss bits before the step at bit {step_bit} "
                         f"or before bit {last_bit}")
    settled = float(np.mean(phases[before]))
    return {"phase_before_ui": settled, "phase_after_ui": float(np.mean(phases[after])),
            "phase_excursion_ui": float(np.max(np.abs(phases[following] - settled)))}


def phase_record(folder, corner, time, clocks, vdd, sampling_delay, first_lock, start, step_bit, last_bit):
    """Sampling phase against the bit over the run, as a CSV and a PNG in the run folder."""
    phases, owners, bit = polarity.sampling_phases(time, clocks, vdd / 2, sampling_delay, first_lock, UI, start)
    folder = Path(folder)
    lines = ["bit,phase_ui,clock"] + [f"{n},{phase:.5f},{DATA_CLOCKS[owner]}"
                                       for n, phase, owner in zip(bit, phases, owners)]
    (folder / "sampling_phase.csv").write_text("\n".join(lines) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.plot(bit, phases, ".", markersize=2)
    axes.axvline(step_bit, color="tab:red", linewidth=0.8)
    axes.set_title(f"{corner}: data sampling phase, vdd step at bit {step_bit} (lane bench, schematic)",
                   fontsize=9)
    axes.set_xlabel("bit")
    axes.set_ylabel("sampling phase from lock (UI, late positive)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(folder / "sampling_phase.png")
    plt.close(figure)
    return step_phases(phases, bit, step_bit, last_bit)


def run_lane(folder, plot=None, supply_step_mv=0.0):
    corner, vdd, folder, header = lane_setting(folder)

    total_bits = PREAMBLE + CHECKED + TAIL_BITS
    bits = prbs7(total_bits, PRBS_SEED)

    plan = model_plan(folder, corner, header)
    band, code, trims = plan["band"], plan["code"], plan["trims"]
    sampling_delay = plan["sampling_delay_s"]
    print(f"band = {band}")
    print(f"code = {code}")
    for name in mismatch.LANE_SEEDS:
        print(f"trim_{name} = {trims[name]}")
    print(f"sampling_delay_ps = {sampling_delay * 1e12:.3f}")
    print(f"tx_common_mode_v = {line_common_mode():.4f}")
    residuals = trimmed_offsets(plan)
    for name, value in residuals.items():
        print(f"offset_trimmed_mv_{name} = {value:.3f}")
    print(f"offset_trimmed_max_mv = {max(abs(value) for value in residuals.values()):.3f}")

    # the model's lock instant: the lane's bits superposed on the front end's pulse response
    lock = lock_instant(*superpose(plan["pulse_time"], plan["pulse"], bits, TX_START), bits)
    first_bit_time = TX_START + PREAMBLE * UI + lock - UI / 2
    checked_end = first_bit_time + CHECKED * UI

    # free run long enough for the checked bits after a release at most half a UI before its own
    free_run_stop = checked_end + UI / 2
    with step("free run"):
        edges = free_run_edges(folder, header, vdd, band, code, trims, free_run_stop)
    release, _ = release_time(edges, lock - sampling_delay)
    frequency = oscillator_frequency(edges, *free_run_window(first_bit_time, checked_end, release, free_run_stop))
    offset_ppm = (frequency / TARGET_HZ - 1) * 1e6
    print(f"free_run_ghz = {frequency / 1e9:.6f}")
    print(f"free_run_offset_ppm = {offset_ppm:.1f}")
    print(f"free_run_error_ppm = {abs(offset_ppm):.1f}")

    stop = TX_START + total_bits * UI
    run_folder = folder / "lane"
    run_folder.mkdir(parents=True, exist_ok=True)
    enable_at = TX_START + lock - UI / 2
    step_at = first_bit_time + SUPPLY_STEP_BIT * UI
    deck = lane_deck(header, band, code, trims, bits, release, enable_at, stop,
                     supply_step=(step_at, supply_step_mv * 1e-3))
    with step("lane transient", lane_plan(len(bits))):
        simulate(deck, run_folder, "lane")
    table = read_columns(run_folder / "lane.txt")
    time = table["time"]
    differential = column(table, "v(xlane.sip)") - column(table, "v(xlane.sin)")
    print(f"release_ns = {release * 1e9:.4f}")

    words = received_words(table, vdd, release + SETTLE_AFTER_RELEASE, stop)
    received = serial_stream(words, WORD_ORDER)
    result = compare(received, bits, PREAMBLE, CHECKED)

    # start phase from the edge samplers' own votes over the first checked words
    edge_words = received_words(table, vdd, release + SETTLE_AFTER_RELEASE, stop, "e2g")
    votes = edge_votes(bits, serial_stream(edge_words, EDGE_ORDER), result["shift"], PREAMBLE, BALANCE_BITS)
    pins = np.concatenate([crossing_times(time, column(table, f"v(xlane.{clock})"), vdd / 2)
                           for clock in EDGE_CLOCKS])
    phase = start_phase(time, differential, pins, votes, lock - UI / 2, sampling_delay)
    print(f"start_phase_votes = {phase['votes']}")
    print(f"start_phase_late_votes = {phase['late']}")
    print(f"start_phase_contradicted = {phase['contradicted']}")
    if phase["phase_ui"] is None:
        # beyond every crossing of the window: not measured, printed as the most it can be
        print(f"lane: all {phase['votes']} edge votes of the first checked words fall on one side, "
              "so the start phase lies outside the crossings and is not measured", file=sys.stderr)
        print("start_phase_bracketed = 0")
        print("start_phase_error_ui = 0.5")
    else:
        print("start_phase_bracketed = 1")
        print(f"edge_sampling_delay_ps = {phase['delay'] * 1e12:.3f}")
        print(f"start_phase_ui = {phase['phase_ui']:.4f}")
        print(f"start_phase_bracket_ui = {phase['bracket_ui']:.4f}")
        print(f"start_phase_error_ui = {abs(phase['phase_ui']):.4f}")

    checked = bits[PREAMBLE:PREAMBLE + CHECKED]
    found = eye(time, differential, checked, TX_START + PREAMBLE * UI, UI,
                lock - UI / 2 + np.arange(-2, 3) * UI / 2)
    print(f"eye_height_mv = {found['height'] * 1e3:.2f}")
    print(f"eye_width_ui = {found['width']:.4f}")
    print(f"model_eye_height_mv = {plan['eye_height_mv']:.2f}")
    print(f"model_eye_width_ui = {plan['eye_width_ui']:.4f}")
    print(f"eye_height_error_pct = {agreement_pct(found['height'] * 1e3, plan['eye_height_mv']):.2f}")
    print(f"eye_width_error_pct = {agreement_pct(found['width'], plan['eye_width_ui']):.2f}")

    print(f"errors = {result['errors']}")
    print(f"bits_checked = {result['bits_checked']}")
    print(f"latency_bits = {result['shift']}")

    energy = energy_per_bit(time, -column(table, "i(vdd)"), vdd, BIT_RATE,
                            TX_START + PREAMBLE * UI, TX_START + (PREAMBLE + CHECKED) * UI)
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")

    if supply_step_mv:
        # bit n of the checked bits is bit PREAMBLE + n of the stream, which locks at TX_START + lock
        clocks = [column(table, f"v(xlane.{clock})") for clock in DATA_CLOCKS]
        moved = phase_record(folder, corner["name"], time, clocks, vdd, sampling_delay, TX_START + lock,
                             release + SETTLE_AFTER_RELEASE, PREAMBLE + SUPPLY_STEP_BIT, PREAMBLE + CHECKED - 1)
        print(f"supply_step_mv = {supply_step_mv:g}")
        print(f"supply_step_ns = {step_at * 1e9:.4f}")
        for name, value in moved.items():
            print(f"{name} = {value:.4f}")

    path = plot or folder / "eye.png"
    with step(f"eye plot into {path}"):
        eye_plot(path, time, differential, found["centre"], TX_START + PREAMBLE * UI, CHECKED,
                 f"{corner['name']}: sampler inputs over the {CHECKED} checked bits (lane bench, schematic)")


# --------------------------------------------------------------------------
# Loop polarity
# --------------------------------------------------------------------------

# Bands 1 and 2 reach 4 GHz at tt, ss and ff. Three codes a band are
# enough, because the free-running error cancels in the difference of the
# two slopes.
LOOP_BANDS = (1, 2)
LOOP_CODES = (0, 128, 255)
LOOP_RELEASE = RELEASE_EARLIEST
# The start is taken at the first ck0 edge this long after release. The
# ring still drifts then, but both runs share its history.
LOOP_SETTLE = 0.3e-9
LOOP_START_UI = 0.3
# The plan bounds the latency at 8 UI on average and 12 UI on slice 3. The
# model takes the mean bound instead of the latency run (132 CPU s, 6.5 UI
# at tt), and the fit starts after the slice-3 bound and two RP*CR.
LATENCY_MEAN_UI = 8.0
LATENCY_BOUND_UI = 12.0
FIT_BITS = 32


def ring_free_run_deck(header, band, code, clock_load, release, stop):
    """Ring, clock buffers, band source, DAC and resting pump from rest, the
    sampler clock pins as the charge they draw."""
    return f"""* lane oscillator alone from rest, band {band} code {code}
{blocks.includes(header, blocks.OSCILLATOR_CELLS)}
{supply_ramp()}
{blocks.sources_into_ring(blocks.code_bits("band", band, 2), blocks.code_bits("code", code, 8))}
{blocks.loaded_ring(clock_load=clock_load, release=release)}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{TRAN_REST.format(stop=stop)}
wrdata ck0.txt v(ck0)
.endc
.end
"""


def loop_deck(header, band, code, bits, tx_start, release, enable_at, stop):
    """The lane deck at zero trims, with the proportional path closed at the first bit."""
    saved = [f"v(xlane.{clock})" for clock in DATA_CLOCKS] + ["v(xlane.vp)"]
    return lane_deck(header, band, code, {}, bits, release, enable_at, stop, tx_start, saved, "loop")


def first_edge(folder, header, vdd, band, code, clock_load):
    """First ck0 pin edge of the oscillator LOOP_SETTLE or more after release.

    The oscillator alone put its edges within 0.6 ps of the whole lane's
    free run at tt, for a quarter of the CPU time.
    """
    run_folder = Path(folder) / f"free_b{band}_c{code}"
    stop = LOOP_RELEASE + LOOP_SETTLE + 0.4e-9
    simulate(ring_free_run_deck(header, band, code, clock_load, LOOP_RELEASE, stop), run_folder, "free")
    table = read_columns(run_folder / "ck0.txt")
    edges = crossing_times(table["time"], column(table, "v(ck0)"), vdd / 2)
    edges = edges[edges >= LOOP_RELEASE + LOOP_SETTLE]
    if edges.size == 0:
        raise BenchError(f"the ring at band {band} code {code} gives no ck0 edge after settling")
    return float(edges[0])


def loop_run(folder, header, band, code, bits, tx_start, enable_at, stop):
    run_folder = Path(folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    simulate(loop_deck(header, band, code, bits, tx_start, LOOP_RELEASE, enable_at, stop), run_folder, "loop")
    return read_columns(run_folder / "loop.txt")


def loop_blocks(runs, folder, header, vdd):
    """What the two lane runs and the model's slopes take from block runs at the corner."""
    # sampler clock pins, as a load for the ring decks
    load = blocks.clock_load(folder, header)

    # ring points in two bands: a band and code near 4 GHz and the ring's gain there
    stairs = {band: runs.submit(blocks.ring_curves, folder, header, vdd, [(band, code) for code in LOOP_CODES],
                                f"stairs_b{band}", load) for band in LOOP_BANDS}
    # the model's lock phase: front end pulse and effective sampling delay
    front = runs.submit(blocks.front_pulse, folder, header)
    timing = runs.submit(blocks.sampler_timing, folder, header)

    points, parts = [], []
    for band, future in stairs.items():
        current, frequency, voltage = runs.result(future)
        points += [(band, code, value) for code, value in zip(LOOP_CODES, current)]
        parts.append((current, frequency, voltage))
    ring = oscillator.Ring(*[np.concatenate([part[index] for part in parts]) for index in range(3)])
    band, code, current = polarity.near_target(points, ring)

    # Kp and RP*CR at the ring's own VRING, beside the free run that times the start
    pump = runs.submit(blocks.pump, folder, header, [round(float(ring.v(current)), 3)])
    edge = runs.submit(first_edge, folder, header, vdd, band, code, load)
    slopes, _, tau = runs.result(pump)
    return {"band": band, "code": code, "frequency": float(ring.f(current)),
            "gain": float(ring.gain_hz_per_a(current)), "pump_slope": float(slopes[0]), "tau": tau,
            "edge": runs.result(edge), "sampling_delay": runs.result(timing), "pulse": runs.result(front)}


def run_loop(folder):
    _, vdd, folder, header = lane_setting(folder)

    runs = model_bench.Runs(spice.runs_at_once(*RUNS_AT_ONCE["loop"]))
    failed = True
    try:
        with step("block runs"):
            found = loop_blocks(runs, folder, header, vdd)
        band, code = found["band"], found["code"]
        sampling_delay = found["sampling_delay"]
        pulse_time, pulse = found["pulse"]
        rpcr_ui = found["tau"] / UI
        fit_start = int(np.ceil(LATENCY_BOUND_UI + 2 * rpcr_ui))
        count = fit_start + FIT_BITS

        # the model's lock instant over the lane's own bits, as the lane bench takes it
        lane_bits = prbs7(PREAMBLE + CHECKED + TAIL_BITS, PRBS_SEED)
        lock = lock_instant(*superpose(pulse_time, pulse, lane_bits, TX_START), lane_bits)

        # Both runs release the ring at the free run's instant, so its edges
        # stand for theirs until the pump is enabled, and the transmitter
        # starts 0.6 UI apart to put the first data sample either side of lock.
        bits = prbs7(count + 2, PRBS_SEED)
        plans, tables = {}, {}
        for name, offset in (("early", -LOOP_START_UI), ("late", LOOP_START_UI)):
            tx_start = found["edge"] + sampling_delay - lock - offset * UI
            enable_at = tx_start + lock - UI / 2
            stop = tx_start + lock + (count + 1) * UI
            plans[name] = (tx_start, enable_at)
            tables[name] = runs.submit(loop_run, folder / f"loop_{name}", header, band, code, bits,
                                       tx_start, enable_at, stop)
        with step("lane transients, early and late", lane_plan(len(bits), len(tables))):
            tables = {name: runs.result(future) for name, future in tables.items()}
        failed = False
    finally:
        runs.close(failed)

    # lane: phase of every data sample against the model's lock phase
    measured = {}
    for name, table in tables.items():
        tx_start, enable_at = plans[name]
        phases, owners, bit = polarity.sampling_phases(
            table["time"], [column(table, f"v(xlane.{clock})") for clock in DATA_CLOCKS], vdd / 2,
            sampling_delay, tx_start + lock, UI, enable_at)
        if bit[0] != 0:
            raise BenchError(f"the {name} run's first data sample after the pump's enable is bit {bit[0]}")
        if phases.size < count:
            raise BenchError(f"the {name} run holds {phases.size} data samples, the fit needs {count}")
        slope, window = polarity.phase_slope(phases, owners, fit_start, FIT_BITS)
        measured[name] = (float(phases[0]), slope, window)

    # model: the same starts and fit, Kp from the pump and ring runs
    # The model takes the size of Kp from the pump run and its sign from the
    # design (an up vote speeds the ring), so the row judges the polarity of
    # the lane, pump included, against a loop that pulls toward lock.
    kp_ppm = abs(found["pump_slope"]) * found["gain"] / found["frequency"] * 1e6
    eye_found = deterministic_eye(pulse_time, pulse)
    params = polarity.model_params(kp_ppm, rpcr_ui, LATENCY_MEAN_UI, eye_found["height"] * 1e3 / 2,
                                   eye_found["width"], sampling_delay / UI)
    predicted = {}
    for name, (start, _, _) in measured.items():
        phases, owners = polarity.model_phases(params, prbs7(PERIOD, PRBS_SEED), start, count)
        predicted[name] = (start, polarity.phase_slope(phases, owners, fit_start, FIT_BITS)[0])

    difference = polarity.slope_difference(*[(start, slope) for start, slope, _ in measured.values()])
    model_difference = polarity.slope_difference(*predicted.values())
    if model_difference <= 0:
        raise BenchError(f"the model's slope difference is {model_difference:.3g} UI a bit, not positive")

    print(f"band = {band}")
    print(f"code = {code}")
    print(f"ring_gain_ghz_per_ma = {found['gain'] * 1e-12:.4f}")
    print(f"pump_ua_per_vote = {found['pump_slope'] * 1e6:.4f}")
    print(f"kp_ppm = {kp_ppm:.1f}")
    print(f"rpcr_ui = {rpcr_ui:.3f}")
    print(f"sampling_delay_ps = {sampling_delay * 1e12:.3f}")
    print(f"lock_delay_ps = {lock * 1e12:.3f}")
    print(f"fit_start_bit = {fit_start}")
    for name, (start, slope, window) in measured.items():
        print(f"phase_start_{name}_ui = {start:.4f}")
        print(f"fit_bits_{name} = {window[1] - window[0]}")
        print(f"slope_{name}_ui_per_bit = {slope:.6f}")
        print(f"model_slope_{name}_ui_per_bit = {predicted[name][1]:.6f}")
    print(f"slope_difference = {difference:.6f}")
    print(f"model_slope_difference = {model_difference:.6f}")
    print(f"polarity_ratio = {difference / model_difference:.4f}")


# --------------------------------------------------------------------------
# Frequency table
# --------------------------------------------------------------------------

# The model bench's f(band, code) and its figures alone, for the fault that
# must move a row of the model at one corner.
def run_table(folder):
    corner, folder, header = bench_setting(folder)
    found = model_bench.table(folder, corner, header, spice.netlist_lines(CELLS),
                              spice.runs_at_once(*RUNS_AT_ONCE["table"]))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("part", nargs="?", choices=["model", "lane", "loop", "table"], default="lane",
                        help="the model bench alone, the model's lane part and the transistor lane, "
                             "two short lane runs either side of lock, or the model's frequency table alone")
    parser.add_argument("--plot", help="PNG of the eye at the sampler inputs (lane), or of the training (model)")
    parser.add_argument("--bathtub", nargs="?", const=True, metavar="PNG",
                        help="PNG of the statistical eye's bathtub (model), bathtub.png in the run folder "
                             "when no path is given")
    parser.add_argument("--refless-plot", help="PNG of the reference-less training (model)")
    parser.add_argument("--out", help="run folder when signoff gives none")
    parser.add_argument("--supply-step-mv", type=float, default=0.0,
                        help="vdd step on the whole lane at checked bit 40 (lane)")
    parser.add_argument("--tx-cm", type=float, default=COMMON_MODE, metavar="VOLTS",
                        help="transmitter common mode, which the line and the calibration then sit at")
    arguments = parser.parse_args()
    if isinstance(arguments.bathtub, str) and not arguments.bathtub.lower().endswith(".png"):
        # "--bathtub model" would take the part for the path
        parser.error(f"--bathtub takes a .png path or none, not {arguments.bathtub!r}")
    try:
        set_line_common_mode(arguments.tx_cm)
    except ValueError as error:
        parser.error(str(error))
    folder = spice.run_folder(arguments.part, os.environ.get("SIGNOFF_CORNER", "tt"), arguments.out)
    model_bench.PROGRESS["label"] = arguments.part
    try:
        if arguments.part == "model":
            run_model(folder, arguments.plot, arguments.bathtub, arguments.refless_plot)
        elif arguments.part == "loop":
            run_loop(folder)
        elif arguments.part == "table":
            run_table(folder)
        else:
            run_lane(folder, arguments.plot, arguments.supply_step_mv)
        spice.print_cpu()
    except (spice.SpiceError, BenchError, EyeError, BitsError, EnergyError, mismatch.MismatchError,
            model_bench.ModelBenchError, blocks.BlockError, oscillator.OscillatorError,
            polarity.PolarityError, LoopError) as error:
        print(f"{arguments.part}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
