# ==========================================================================
# test_dac_mismatch.py  figures of the DAC mismatch bench
# ==========================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from benches.sim import blocks, mismatch

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("dac_mismatch_bench", ROOT / "benches" / "dac_mismatch.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

LSB = 1.6e-6
BASE = 1.6e-3
BAND = 170e-6
ALPHA = 0.6


def table(lsb=LSB, band=BAND, steps=None):
    """4 x 256 currents, lsb a code, band a band, with given code steps in LSB."""
    codes = np.concatenate([[0.0], np.cumsum(np.ones(255) if steps is None else steps)]) * lsb
    return BASE + np.arange(4)[:, None] * band + codes[None, :]


RING = np.array([BASE - 200e-6, BASE, BASE + 500e-6, BASE + 3 * BAND + 255 * LSB + 200e-6])
SAME = [(BASE, BASE), (BASE + 500e-6, BASE + 500e-6)]


def power_gain(anchors=SAME):
    """A ring whose F goes as I to the power ALPHA, over the tables' range,
    fed by sources whose current the ring takes unchanged."""
    return bench.RingGain(RING, 4e9 * (RING / BASE) ** ALPHA, anchors)


def step_ppm(low, high):
    return ((high / low) ** ALPHA - 1) * 1e6


# --------------------------------------------------------------------------
# Count schedule and deck
# --------------------------------------------------------------------------

def test_schedule_switches_one_bit_a_state():
    states = bench.check_schedule(bench.schedule())
    assert states[0][:4] == ("level", 3, 0, 0)
    assert sorted(state[2] for state in states if state[0] == "level") == list(range(bench.LEVELS))
    assert all(state[1] == 3 for state in states if state[0] != "band")
    assert [state[1] for state in states if state[0] == "band"] == [2, 0, 1]
    groups = [state[2] for state in states if state[0] == "close"]
    assert groups == [0, bench.CHECKED_LEVEL]


def test_schedule_with_two_bits_at_once_fails():
    states = bench.schedule()
    states.insert(2, ("level", 0, 3, 0, 1e-9))
    with pytest.raises(bench.BenchError):
        bench.check_schedule(states)


def test_bit_sources_change_at_each_start():
    lines = bench.bit_sources("code", [0, 1, 3, 2], 2, [0.0, 1e-9, 2e-9, 3e-9], 40e-12)
    assert lines[0] == "vcode1 code1 0 pwl(0.00000e+00 0 1.98000e-09 0 2.02000e-09 {vdd})"
    assert lines[1] == ("vcode0 code0 0 pwl(0.00000e+00 0 9.80000e-10 0 1.02000e-09 {vdd} "
                        "2.98000e-09 {vdd} 3.02000e-09 0)")


def test_deck_alters_every_device_of_each_seed_only(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    devices = bench.source_devices()
    names = dict(devices)
    # every device of the four cells, read from their own netlists
    for cell, path in (("bias", "xbias"), ("band_source", "xband"), ("freq_dac", "xdac"), ("charge_pump", "xcp")):
        own = mismatch.transistors(mismatch.netlist_text(cell), cell)
        assert all(names[f"{path}.{name}"] == nfin for name, nfin in own)
    assert len(devices) == sum(len(mismatch.transistors(mismatch.netlist_text(cell), cell)) for cell in bench.CELLS)
    deck = bench.count_deck("/tmp/header.spice", [None, 7], devices)
    alters = [line for line in deck.splitlines() if line.startswith("alter @n.")]
    assert len(alters) == len(devices)
    assert all(line.startswith("alter @n.xsrc2.") for line in alters)
    last, nfin = devices[-1]
    assert f"alter @n.xsrc2.{last}[delvtrand]=" in deck


def test_pump_deck_draws_the_count_offsets(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    sources = mismatch.offsets(bench.source_devices(), 5)
    pumped = bench.pump_devices()
    assert pumped and all(name.startswith(("xbias.", "xcp.")) for name, _ in pumped)
    drawn = mismatch.offsets(pumped, 5)
    assert all(drawn[name] == sources[name] for name in drawn)
    deck = bench.pump_deck("/tmp/header.spice", [None, 5], pumped, 0.412)
    alters = [line for line in deck.splitlines() if line.startswith("alter @n.")]
    assert len(alters) == len(pumped) and all(line.startswith("alter @n.xpump2.") for line in alters)
    assert "vring1 vring1 0 0.4120" in deck
    assert deck.count("\nop\n") == len(bench.VOTES)
    assert "print pump_2_m4" in deck and "print pump_1_p4" in deck


def test_offsets_read_back_must_match():
    devices = [("xdac.na", 4), ("xdac.nb", 16), ("xdac.nc", 2)]
    drawn = mismatch.offsets(devices, 3)
    lines = [f"delvt_2_{number} = {drawn[name]:.9e}" for number, (name, _) in enumerate(devices)]
    bench.check_offsets("\n".join(lines), [None, 3], devices)
    with pytest.raises(blocks.BlockError):
        bench.check_offsets("\n".join(lines[:2]), [None, 3], devices)
    lines[1] = f"delvt_2_1 = {-drawn['xdac.nb']:.9e}"
    with pytest.raises(bench.BenchError):
        bench.check_offsets("\n".join(lines), [None, 3], devices)


# --------------------------------------------------------------------------
# Readings and superposition
# --------------------------------------------------------------------------

def cell_readings(levels, binary, bands, drift=0.0, second=None):
    """Readings of every state from known cells, with an optional drift (A/s)
    within each binary group and another binary table at the checked level."""
    states = bench.schedule()
    starts, holds = bench.timing(states)
    read_at = starts + np.mean(blocks.SOURCE_SAMPLE) * holds
    held, opened = [], None
    for (kind, band, level, code, _), time in zip(states, read_at):
        cells = second if (second is not None and level == bench.CHECKED_LEVEL) else binary
        if kind == "level":
            opened = time
            held.append(levels[level] + bands[band])
        elif kind == "binary":
            held.append(levels[level] + cells[code] + bands[band] + drift * (time - opened))
        elif kind == "close":
            held.append(levels[level] + bands[band] + drift * (time - opened))
        else:
            held.append(levels[level] + bands[band])
    return np.array(held)


def known_cells():
    generator = np.random.default_rng(5)
    size = 1 << bench.BINARY_BITS
    units = size * LSB * (1 + 0.05 * generator.standard_normal(bench.LEVELS - 1))
    levels = BASE + np.concatenate([[0.0], np.cumsum(units)])
    binary = np.arange(size) * LSB * 1.02
    bands = np.array([0.0, BAND, 2 * BAND, 3 * BAND])
    return levels, binary, bands


def test_superposed_table_is_the_sum_of_its_cells():
    levels, binary, bands = known_cells()
    found, disagreement = bench.superposed(cell_readings(levels, binary, bands))
    expected = (levels[:, None] + binary[None, :]).reshape(256)[None, :] + bands[:, None]
    assert found == pytest.approx(expected, rel=0, abs=1e-12)
    assert disagreement == pytest.approx(0.0, abs=1e-15)


def test_settling_within_a_group_is_taken_out():
    levels, binary, bands = known_cells()
    found, disagreement = bench.superposed(cell_readings(levels, binary, bands, drift=0.2 * LSB / 1e-9))
    expected = (levels[:, None] + binary[None, :]).reshape(256)[None, :] + bands[:, None]
    assert found == pytest.approx(expected, rel=0, abs=1e-12)
    assert disagreement == pytest.approx(0.0, abs=1e-15)


def test_groups_that_differ_are_reported_and_taken_on_a_line():
    levels, binary, bands = known_cells()
    second = binary.copy()
    size, top = 1 << bench.BINARY_BITS, bench.CHECKED_LEVEL
    second[size - 1] += 0.1 * LSB
    found, disagreement = bench.superposed(cell_readings(levels, binary, bands, second=second))
    assert disagreement == pytest.approx(0.1 * LSB)
    for level, share in ((0, 0.0), (top, 1.0), (10, 10 / top)):
        step = found[0, size * level + size - 1] - found[0, size * level + size - 2]
        assert step == pytest.approx(binary[size - 1] - binary[size - 2] + share * 0.1 * LSB)


@pytest.mark.parametrize("cut", ["short", "nan"])
def test_garbled_readings_fail(cut):
    levels, binary, bands = known_cells()
    held = cell_readings(levels, binary, bands)
    if cut == "short":
        held = held[:-1]
    else:
        held[10] = np.nan
    with pytest.raises(bench.BenchError):
        bench.superposed(held)


@pytest.mark.parametrize("dropped", ["checked group", "band 0"])
def test_a_schedule_without_a_group_or_band_fails(dropped):
    if dropped == "band 0":
        states = [state for state in bench.schedule() if state[:2] != ("band", 0)]
    else:
        states = [state for state in bench.schedule() if not
                  (state[0] in ("binary", "close") and state[2] == bench.CHECKED_LEVEL)]
    with pytest.raises(bench.BenchError):
        bench.superposed(np.ones(len(states)), states)


def test_readings_of_a_held_waveform():
    states = bench.schedule()
    starts, holds = bench.timing(states)
    time = np.linspace(0, starts[-1] + holds[-1], 40000)
    index = np.searchsorted(starts, time, side="right") - 1
    value = 1e-3 + 1e-6 * index
    found = bench.readings({"time": time, "i(vring1)": value, "i(vring2)": 2 * value}, 2)
    assert found[0] == pytest.approx(1e-3 + 1e-6 * np.arange(len(states)))
    assert found[1] == pytest.approx(2 * found[0])


def test_readings_of_a_count_cut_short_fail():
    states = bench.schedule()
    starts, _ = bench.timing(states)
    time = np.linspace(0, starts[-1], 1000)
    with pytest.raises(bench.BenchError):
        bench.readings({"time": time, "i(vring1)": np.ones_like(time)}, 1)


def test_readings_of_a_missing_seed_fail():
    states = bench.schedule()
    starts, holds = bench.timing(states)
    time = np.linspace(0, starts[-1] + holds[-1], 4000)
    with pytest.raises(blocks.BlockError):
        bench.readings({"time": time, "i(vring1)": np.ones_like(time)}, 2)


# --------------------------------------------------------------------------
# Ring gain
# --------------------------------------------------------------------------

def test_power_law_ring_gives_its_own_steps():
    gain = power_gain()
    assert gain.exponent == pytest.approx((ALPHA, ALPHA))
    low, high = BASE, BASE + 2 * LSB
    found = np.expm1(gain.log_frequency(high) - gain.log_frequency(low)) * 1e6
    assert found == pytest.approx(step_ppm(low, high), rel=1e-6)


def test_ring_points_in_any_order():
    order = [3, 0, 2, 1]
    gain = bench.RingGain(RING[order], 4e9 * (RING[order] / BASE) ** ALPHA, SAME[::-1])
    assert gain.log_frequency(BASE + 100e-6) == pytest.approx(power_gain().log_frequency(BASE + 100e-6))


def test_source_currents_are_carried_to_the_ring():
    # the ring takes 120 uA more than the sources at BASE, and 3 % less of every step
    anchors = [(BASE, BASE + 120e-6), (BASE + 500e-6, BASE + 120e-6 + 0.97 * 500e-6)]
    gain = power_gain(anchors)
    assert gain.slope == pytest.approx(0.97)
    assert gain.ring_current(BASE + 100e-6) == pytest.approx(BASE + 120e-6 + 97e-6)
    low = BASE + 120e-6
    found = np.expm1(gain.log_frequency(BASE + LSB) - gain.log_frequency(BASE)) * 1e6
    assert found == pytest.approx(step_ppm(low, low + 0.97 * LSB), rel=1e-6)


@pytest.mark.parametrize("frequencies", [[4.0e9, 3.9e9, 4.4e9], [4.0e9, np.nan, 4.4e9], [4.0e9, 4.2e9]])
def test_bad_ring_points_fail(frequencies):
    currents = np.array([1.6e-3, 2.0e-3, 2.5e-3])[:len(frequencies)]
    with pytest.raises(bench.BenchError):
        bench.RingGain(currents, np.array(frequencies), SAME)


@pytest.mark.parametrize("anchors", [[(BASE, BASE)], [(BASE, BASE), (BASE, BASE + 1e-6)],
                                     [(BASE, BASE), (BASE + 500e-6, BASE + 1500e-6)],
                                     [(BASE, BASE), (BASE + 500e-6, np.nan)]])
def test_bad_anchors_fail(anchors):
    with pytest.raises(bench.BenchError):
        power_gain(anchors)


def test_a_ring_far_from_a_current_fed_one_fails():
    with pytest.raises(bench.BenchError):
        bench.RingGain(RING, 4e9 * (RING / BASE) ** 2, SAME)


def test_a_smooth_fit_is_required_of_four_points():
    frequencies = 4e9 * (RING / BASE) ** ALPHA
    frequencies[1] *= 1.002
    with pytest.raises(bench.BenchError):
        bench.RingGain(RING, frequencies, SAME)


def test_currents_past_the_ring_fail():
    with pytest.raises(bench.BenchError):
        power_gain().log_frequency(np.array([1.0e-3]))


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def seeds_with(big=None, small=None):
    """An ideal seed with one step of big LSB at code 100 (the next one
    smaller by as much), and one with small LSB at code 50."""
    first = np.ones(255)
    second = np.ones(255)
    if big is not None:
        first[99], first[100] = big, 2 - big
    if small is not None:
        second[49], second[50] = small, 2 - small
    return np.array([table(steps=first), table(steps=second)])


def test_ideal_dac():
    tables = np.array([table()])
    found = bench.figures(tables, tables, power_gain())
    assert found["seeds"] == 1
    assert found["step_max_lsb"] == pytest.approx(1.0)
    assert found["step_max_ppm"] == pytest.approx(step_ppm(BASE, BASE + LSB), rel=1e-6)
    assert found["step_max_band"] == 0 and found["step_max_code"] == 1
    assert found["dnl_sigma_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["monotonic"] == 1
    assert found["band_overlap_min"] == pytest.approx(255 * LSB / BAND)
    assert found["lsb_ua_nominal"] == pytest.approx(1.6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_step_in_either_seed_order(order):
    tables = seeds_with(big=2.0, small=1.5)[list(order)]
    found = bench.figures(tables, np.array([table()]), power_gain())
    low = BASE + 99 * LSB
    assert found["step_max_lsb"] == pytest.approx(2.0)
    assert found["step_max_ppm"] == pytest.approx(step_ppm(low, low + 2 * LSB), rel=1e-6)
    assert found["step_max_seed_index"] == order.index(0)
    assert found["step_max_code"] == 100 and found["step_max_band"] == 0


def test_a_step_twice_as_large_is_caught():
    low = BASE + 99 * LSB
    double = bench.figures(seeds_with(big=2.0), np.array([table()]), power_gain())["step_max_ppm"]
    assert double / step_ppm(low, low + LSB) == pytest.approx(2.0, rel=2e-3)


def test_the_same_current_step_is_largest_in_band_zero():
    ppm = bench.steps_ppm(np.array([table()]), power_gain())
    assert np.all(ppm[0, 0] > ppm[0, 1]) and np.all(ppm[0, 2] > ppm[0, 3])


def test_step_back_is_not_monotonic():
    tables = seeds_with(big=2.5)
    found = bench.figures(tables, np.array([table()]), power_gain())
    assert found["monotonic"] == 0
    assert found["step_min_lsb"] == pytest.approx(-0.5)


def test_dnl_sigma_of_one_carry_step_pair():
    steps = np.ones(255)
    steps[7], steps[15] = 1.5, 0.5
    deviant = table(steps=steps)
    nominal = np.array([table()])
    alone = bench.dnl_sigma(np.array([deviant]), nominal)
    assert alone == pytest.approx(np.sqrt(0.5 / 31))
    for pair in ([deviant, table()], [table(), deviant]):
        assert bench.dnl_sigma(np.array(pair), nominal) == pytest.approx(np.sqrt(0.5 / 62))


def test_dnl_sigma_is_taken_against_the_nominal_dnl():
    steps = np.ones(255)
    steps[7], steps[15] = 1.5, 0.5
    same = np.array([table(steps=steps)])
    assert bench.dnl_sigma(same, same) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_overlap_takes_the_widest_band_step_of_any_seed(order):
    wide = table()
    wide[3] += 100e-6
    tables = np.array([table(), wide])[list(order)]
    assert bench.band_overlap(tables) == pytest.approx(255 * LSB / (BAND + 100e-6))


def test_overlap_of_a_twice_as_large_lsb():
    assert bench.band_overlap(np.array([table(lsb=2 * LSB)])) == pytest.approx(2 * 255 * LSB / BAND)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_frequency_range_takes_the_narrowest_seed(order):
    low = table()
    high = table(lsb=1.2 * LSB)
    high += 100e-6
    tables = np.array([low, high])[list(order)]
    found = bench.figures(tables, np.array([table()]), power_gain())
    assert found["range_low_max_ghz"] == pytest.approx(4 * ((BASE + 100e-6) / BASE) ** ALPHA)
    assert found["range_high_min_ghz"] == pytest.approx(4 * ((BASE + 3 * BAND + 255 * LSB) / BASE) ** ALPHA)
    assert found["range_low_nominal_ghz"] == pytest.approx(4.0)


def test_seed_rows_name_each_seed_and_its_worst():
    rows = bench.seed_rows(seeds_with(big=2.0, small=1.5), [None, 9], power_gain())
    assert [row["seed"] for row in rows] == ["nominal", 9]
    assert [float(row["step_max_lsb"]) for row in rows] == pytest.approx([2.0, 1.5])
    assert [float(row["step_min_lsb"]) for row in rows] == pytest.approx([0.0, 0.5])
    assert float(rows[0]["base_ma"]) == pytest.approx(BASE * 1e3)
    with pytest.raises(bench.BenchError):
        bench.seed_rows(seeds_with(), [None], power_gain())


@pytest.mark.parametrize("bad", [np.zeros((1, 4, 255)), np.full((1, 4, 256), np.nan), np.zeros((4, 256))])
def test_garbled_tables_fail(bad):
    with pytest.raises(bench.BenchError):
        bench.figures(bad, np.array([table()]), power_gain())


def test_falling_dac_fails():
    with pytest.raises(bench.BenchError):
        bench.lsbs(np.array([table(lsb=-LSB)]))


def test_bands_out_of_order_fail():
    with pytest.raises(bench.BenchError):
        bench.band_overlap(np.array([table(band=-BAND)]))


def test_bench_current_steps_with_the_staircase(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    held = [(0, 0, -1e-3), (0, 0, -1e-3), (2, 5, 0.0), (2, 9, 2e-3)]
    deck = bench.ring_deck("/tmp/header.spice", held, 0.4e-15)
    lines = [line for line in deck.splitlines() if line.startswith("iextra ")]
    assert len(lines) == 1 and lines[0].startswith("iextra vdd vsrc pwl(")
    points = [float(word) for word in lines[0].split("pwl(")[1].rstrip(")").split()]
    times, currents = points[0::2], points[1::2]
    second = blocks.STAIR_START + 2 * bench.RING_DWELL
    third = blocks.STAIR_START + 3 * bench.RING_DWELL
    assert times == pytest.approx([0.0, 50e-12, second - 25e-12, second + 25e-12,
                                   third - 25e-12, third + 25e-12])
    assert currents == pytest.approx([0.0, -1e-3, -1e-3, 0.0, 0.0, 2e-3])
    assert deck.index("iextra") < deck.index(".control")
    # the band and code steps of the deck land with the bench current's
    band1 = [line for line in deck.splitlines() if line.startswith("vband1 ")][0]
    edges = [float(word) for word in band1.split("pwl(")[1].rstrip(")").split()[0::2]]
    assert edges == pytest.approx([0.0, second - 10e-12, second + 10e-12])
    code2 = [line for line in deck.splitlines() if line.startswith("vcode2 ")][0]
    edges = [float(word) for word in code2.split("pwl(")[1].rstrip(")").split()[0::2]]
    assert edges == pytest.approx([0.0, second - 10e-12, second + 10e-12, third - 10e-12, third + 10e-12])
    # and the run stops at the end of the last step
    assert f"tran 1p {blocks.STAIR_START + 4 * bench.RING_DWELL:.4e}" in deck


def test_ring_staircase_reads_every_step():
    held, read = blocks.held_steps(list(bench.RING_STEPS))
    assert held == list(bench.RING_STEPS) and all(read)
    assert sum(1 for _, _, extra in bench.RING_STEPS if extra == 0) == 2


# --------------------------------------------------------------------------
# Pump, cover and Kp
# --------------------------------------------------------------------------

def pump_log(slopes, rest=1e-6):
    return "\n".join(f"{bench.pump_name(index, net)} = {rest + slope * net:.9e}"
                     for index, slope in enumerate(slopes, 1) for net in bench.VOTES)


def test_pump_slopes_of_known_lines():
    found = bench.pump_slopes(pump_log([2.0e-6, 2.4e-6, -1.0e-6]), 3)
    assert found == pytest.approx([2.0e-6, 2.4e-6, -1.0e-6], rel=1e-6)


def test_pump_that_is_not_a_line_fails():
    lines = pump_log([2.0e-6]).splitlines()
    lines[-1] = f"{bench.pump_name(1, 4)} = {1e-6 + 2e-6 * 8:.9e}"
    with pytest.raises(bench.BenchError):
        bench.pump_slopes("\n".join(lines), 1)


def test_missing_or_garbled_pump_value_fails():
    with pytest.raises(blocks.BlockError):
        bench.pump_slopes(pump_log([2.0e-6]), 2)
    with pytest.raises(blocks.BlockError):
        bench.pump_slopes(pump_log([2.0e-6]).replace("pump_1_p2 = ", "pump_1_p2 = nan "), 1)


def grouped_pump_runs(monkeypatch, seeds, slope_of):
    """bench.pump() on a stub simulator whose log gives each seed slope_of(seed);
    returns the slopes and the (folder, seeds) of each deck."""
    decks = []

    def fake_deck(header, group, devices, level):
        return group

    def fake_simulate(group, folder, name):
        decks.append((Path(folder).name, list(group)))
        return pump_log([slope_of(seed) for seed in group])

    monkeypatch.setattr(bench, "pump_deck", fake_deck)
    monkeypatch.setattr(bench.blocks, "simulate", fake_simulate)
    monkeypatch.setattr(bench, "check_offsets", lambda log, group, devices: None)
    return bench.pump("/tmp/run", "/tmp/header.spice", seeds, [], 0.36), decks


def test_pump_runs_in_decks_of_nine_in_seed_order(monkeypatch):
    # unequal slopes, so a lost or reordered deck shows
    seeds = [None] + list(range(1, 21))
    found, decks = grouped_pump_runs(monkeypatch, seeds, lambda seed: (2.0 + 0.01 * (seed or 0)) * 1e-6)
    assert [name for name, _ in decks] == ["pump", "pump1", "pump2"]
    assert [len(group) for _, group in decks] == [9, 9, 3]
    assert found == pytest.approx([(2.0 + 0.01 * (seed or 0)) * 1e-6 for seed in seeds], rel=1e-6)


def test_pump_of_the_nominal_and_eight_seeds_is_one_deck(monkeypatch):
    seeds = [None] + list(range(1, 9))
    found, decks = grouped_pump_runs(monkeypatch, seeds, lambda seed: 2.2e-6)
    assert decks == [("pump", seeds)]
    assert found.shape == (9,)


def test_gain_and_current_at_a_known_frequency():
    gain = power_gain()
    current = gain.current_at(4.1e9)
    assert current == pytest.approx(BASE * (4.1 / 4.0) ** (1 / ALPHA), rel=1e-5)
    # dF/dI of F = F0 (I/I0)^a is a F / I
    assert gain.gain_hz_per_a(current) == pytest.approx(ALPHA * 4.1e9 / current, rel=1e-4)
    with pytest.raises(bench.BenchError):
        gain.current_at(9e9)


def test_lock_level_between_ring_points():
    frequency = [3.5e9, 3.9e9, 4.3e9, 4.6e9]
    voltage = [0.30, 0.34, 0.38, 0.41]
    level = bench.lock_level(frequency[::-1], voltage[::-1])
    expected = 0.34 + 0.04 * np.log(4.0 / 3.9) / np.log(4.3 / 3.9)
    assert level == pytest.approx(expected, rel=1e-9)
    with pytest.raises(bench.BenchError):
        bench.lock_level([4.1e9, 4.3e9], [0.3, 0.4])


def cover_gain():
    """A ring at ALPHA over currents wide enough for tables reaching 3.6 to 4.5 GHz."""
    ring = np.array([0.7e-3, 1.4e-3, 2.4e-3, 4.2e-3])
    return bench.RingGain(ring, 4e9 * (ring / BASE) ** ALPHA, [(1e-3, 1e-3), (3e-3, 3e-3)])


def ring_table(low_hz, high_hz):
    """4 x 256 currents whose ring frequency runs from low_hz to high_hz, evenly in current."""
    low = BASE * (low_hz / 4e9) ** (1 / ALPHA)
    high = BASE * (high_hz / 4e9) ** (1 / ALPHA)
    return np.linspace(low, high, 1024).reshape(4, 256)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_cover_takes_the_worst_seed_in_either_order(order):
    gain = cover_gain()
    seeds = [ring_table(3.70e9, 4.30e9), ring_table(3.75e9, 4.25e9)]
    tables = np.array([seeds[index] for index in order])
    kp = np.array([650.0, 780.0])[list(order)]
    found = bench.cover_figures(tables, gain, kp)
    assert found["cover_low_ghz"] == pytest.approx(3.75, rel=1e-5)
    assert found["cover_high_ghz"] == pytest.approx(4.25, rel=1e-5)
    assert found["kp_low_ppm"] == 650.0 and found["kp_high_ppm"] == 780.0
    assert found["all_monotonic"] == 1
    assert found["seeds_missed"] == 0


@pytest.mark.parametrize("low, high, kp, missed", [
    (3.85e9, 4.30e9, 700.0, ["cover low"]),
    (3.70e9, 4.15e9, 700.0, ["cover high"]),
    (3.70e9, 4.30e9, 590.0, ["Kp"]),
    (3.70e9, 4.30e9, 810.0, ["Kp"]),
    (3.70e9, 4.30e9, -700.0, ["Kp"])])
def test_each_miss_is_named(low, high, kp, missed):
    gain = cover_gain()
    tables = np.array([ring_table(3.70e9, 4.30e9), ring_table(low, high)])
    found = bench.seed_misses(tables, gain, [700.0, kp])
    assert found == [[], missed]
    assert bench.cover_figures(tables, gain, [700.0, kp])["seeds_missed"] == 1


def test_step_and_step_back_are_misses():
    gain = cover_gain()
    bad = ring_table(3.70e9, 4.30e9)
    bad[2, 100] = bad[2, 99] - 1e-9
    big = ring_table(3.70e9, 4.30e9)
    big[1, 51:] += 3e-6
    found = bench.seed_misses(np.array([bad, big]), gain, [700.0, 700.0])
    assert "monotonic" in found[0]
    assert "step" in found[1] and "monotonic" not in found[1]
    assert bench.cover_figures(np.array([bad, big]), gain, [700.0, 700.0])["all_monotonic"] == 0


def test_kp_of_the_wrong_count_fails():
    with pytest.raises(bench.BenchError):
        bench.seed_misses(np.array([ring_table(3.7e9, 4.3e9)]), cover_gain(), [700.0, 700.0])
    with pytest.raises(bench.BenchError):
        bench.seed_misses(np.array([ring_table(3.7e9, 4.3e9)]), cover_gain(), [float("nan")])


def test_seeds_in_count_groups():
    assert bench.groups(range(1, 3), 3) == [[None, 1, 2]]
    assert bench.groups(range(1, 3), 2) == [[None, 1], [2]]
    split = bench.groups(range(1, 65))
    assert [seed for group in split for seed in group] == [None] + list(range(1, 65))
    assert max(len(group) for group in split) == bench.COUNT_SEEDS


def test_table_names_the_seeds_that_miss_and_failures(tmp_path):
    found = {name: 1.0 for _, name, _ in bench.SUMMARY}
    rows = [{"seed": "nominal", "missed": "none"},
            {"seed": 3, "step_max_ppm": "1200.0", "low_ghz": "3.85", "high_ghz": "4.3", "kp_ppm": "700.0",
             "missed": "cover low, step"}]
    text = bench.table_text("ss", found, rows)
    assert "Corner ss" in text and "cover low, step" in text and "   * - 3" in text
    assert "failed" in bench.table_text("ff", failure="ngspice aborted")
    (tmp_path / "tt.rst").write_text(text)
    bench.document([tmp_path / "tt.rst"], tmp_path / "page.rst")
    assert "Generated by make mismatch" in (tmp_path / "page.rst").read_text()
    with pytest.raises(bench.BenchError):
        bench.document([tmp_path / "tt.rst", tmp_path / "ss.rst"], tmp_path / "page.rst")


def test_failed_count_is_tried_again_on_a_finer_step(monkeypatch, tmp_path):
    decks = []

    def simulate(deck, folder, name, cpu_s=3600):
        decks.append(deck)
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{name}.log").write_text("failed")
        if len(decks) == 1:
            raise bench.spice.SpiceError("count: Timestep too small")
        raise bench.spice.SpiceError("count: Timestep too small again")

    monkeypatch.setattr(bench.blocks, "simulate", simulate)
    with pytest.raises(bench.spice.SpiceError, match="again"):
        bench.count(tmp_path, "/tmp/header.spice", [None], [("xdac.na", 4)])
    assert len(decks) == 2
    assert f" 0 {bench.MAX_STEP}\n" in decks[0] and f" 0 {bench.RETRY_STEP}\n" in decks[1]
    assert (tmp_path / "count" / f"count_{bench.MAX_STEP}.log").is_file()


def test_chosen_seeds_by_count_or_by_name():
    assert bench.chosen_seeds(3) == [1, 2, 3]
    assert bench.chosen_seeds(64, [31, 28]) == [31, 28]


@pytest.mark.parametrize("count, only", [(0, None), (8, [0, 28]), (8, [28, 28]), (8, [-3])])
def test_bad_seed_choices_fail(count, only):
    with pytest.raises(bench.BenchError):
        bench.chosen_seeds(count, only)


# --------------------------------------------------------------------------
# Workers
# --------------------------------------------------------------------------

def test_runs_at_once_under_signoff_and_alone():
    assert bench.default_workers({"SIGNOFF_DIR": "/tmp/run"}) == bench.SIGNOFF_WORKERS == 2
    assert bench.default_workers({"SIGNOFF_DIR": ""}) == bench.WORKERS
    assert bench.default_workers({}) == bench.WORKERS > 1
