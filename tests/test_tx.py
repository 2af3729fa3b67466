# ==========================================================================
# test_tx.py  bench transmitter and PRBS7 source
# ==========================================================================

import numpy as np
import pytest

from benches.sim import spice
from model.prbs import PERIOD, prbs7
from model.tx import EDGE, tx_lines

FOLDER = spice.ROOT / "build" / "blocks" / "tx_tests"
UI = 62.5e-12
START = 100e-12
SLOW = [0] * 8 + [1] * 8 + [0] * 8 + [1] * 8


def transient(bits, name, stop):
    """Transmitter into 50 ohm a side to 0.45 V, source and pad nodes saved."""
    deck = f"""* bench transmitter into a matched load
{tx_lines(bits, "txp", "txn", START, UI)}
vcm cm 0 0.45
rloadp txp cm 50
rloadn txn cm 50
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.1p {stop:.6e} 0 0.1p
wrdata {name}.txt v(tx_srcp) v(tx_srcn) v(txp) v(txn)
.endc
.end
"""
    spice.run(deck, FOLDER, name)
    table = np.loadtxt(FOLDER / f"{name}.txt", skiprows=1)
    return table[:, 0], table[:, 1], table[:, 2], table[:, 3], table[:, 4]


@pytest.fixture(scope="module")
def slow_run():
    return transient(SLOW, "tx_slow", START + len(SLOW) * UI + 100e-12)


def at(time, wave, when):
    return float(np.interp(when, time, wave))


def crossing(time, wave, level, after):
    """First time after `after` that wave passes level, linearly interpolated."""
    index = np.nonzero((time[:-1] >= after) & (np.diff(np.sign(wave - level)) != 0))[0][0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# --------------------------------------------------------------------------
# Levels
# --------------------------------------------------------------------------

def test_swing_into_matched_load(slow_run):
    time, _, _, outp, outn = slow_run
    differential = outp - outn
    low = at(time, differential, START + 7 * UI)
    high = at(time, differential, START + 15 * UI)
    swing = high - low
    print(f"swing_vppd = {swing:.5f}")
    assert swing == pytest.approx(0.4, rel=0.02)
    assert high == pytest.approx(-low, abs=1e-3)


def test_common_mode(slow_run):
    time, _, _, outp, outn = slow_run
    common = (outp + outn) / 2
    settled = (time > START + 2 * UI) & (time < START + 31 * UI)
    print(f"common_mode = {common[settled].mean():.5f}")
    assert np.abs(common[settled] - 0.45).max() < 2e-3


# --------------------------------------------------------------------------
# Edges
# --------------------------------------------------------------------------

def test_source_edges_are_15_ps(slow_run):
    time, srcp, srcn, _, _ = slow_run
    boundary = START + 8 * UI
    low, high = 0.25, 0.65
    for wave, rising in ((srcp, True), (srcn, False)):
        ten = low + 0.1 * (high - low) if rising else high - 0.1 * (high - low)
        ninety = low + 0.9 * (high - low) if rising else high - 0.9 * (high - low)
        start = crossing(time, wave, ten, boundary - UI / 2)
        stop = crossing(time, wave, ninety, boundary - UI / 2)
        full = (stop - start) / 0.8
        print(f"edge_0_100_ps = {full * 1e12:.3f}")
        assert full == pytest.approx(EDGE, abs=0.2e-12)
        middle = crossing(time, wave, 0.45, boundary - UI / 2)
        assert middle == pytest.approx(boundary, abs=0.2e-12)


def test_edges_land_on_exact_bit_boundaries():
    bits = prbs7(40, 0x15)
    text = tx_lines(bits, "a", "b", START, UI)
    body = text.split("vtxp", 1)[1].split("pwl(", 1)[1].split(")", 1)[0]
    numbers = body.replace("+", " ").split()
    times = [float(value.rstrip("p")) * 1e-12 for value in numbers[0::2]]
    for begin, end in zip(times[1::2], times[2::2]):
        assert end - begin == pytest.approx(EDGE, abs=1e-18)
        boundary = (begin + end) / 2 - START
        assert boundary / UI == pytest.approx(round(boundary / UI), abs=1e-9)


def test_prbs_bits_at_bit_centres():
    bits = prbs7(24, 0x7F)
    stop = START + len(bits) * UI
    time, _, _, outp, outn = transient(bits, "tx_prbs", stop)
    centres = START + (np.arange(len(bits)) + 0.5) * UI
    differential = np.interp(centres, time, outp - outn)
    assert list((differential > 0).astype(int)) == bits
    assert np.abs(differential).min() > 0.18


# --------------------------------------------------------------------------
# PRBS7
# --------------------------------------------------------------------------

def test_prbs7_period_and_balance():
    bits = prbs7(3 * PERIOD)
    assert bits[:PERIOD] == bits[PERIOD:2 * PERIOD] == bits[2 * PERIOD:]
    assert sum(bits[:PERIOD]) == 64
    assert PERIOD - sum(bits[:PERIOD]) == 63
    for shorter in range(1, PERIOD):
        if PERIOD % shorter == 0:
            assert bits[:shorter] * (PERIOD // shorter) != bits[:PERIOD]


def test_prbs7_seed_rotates_sequence():
    reference = prbs7(PERIOD, 0x7F)
    other = prbs7(PERIOD, 0x2A)
    assert other != reference
    doubled = reference + reference
    assert any(doubled[shift:shift + PERIOD] == other for shift in range(PERIOD))


def test_prbs7_refuses_bad_seed():
    with pytest.raises(ValueError):
        prbs7(10, 0)
    with pytest.raises(ValueError):
        prbs7(10, 128)


def test_settled_line_idles_at_its_first_bit():
    from model.tx import COMMON_MODE, SWING, source_points

    idle = source_points([0, 1, 0], START)
    settled = source_points([0, 1, 0], START, settled=True)
    assert idle[0] == (0.0, COMMON_MODE)
    assert settled[0] == (0.0, pytest.approx(COMMON_MODE - SWING / 2))
    # the same levels from the first bit on, in both
    assert idle[2:] == settled[2:]
    high = source_points([1, 0], START, sign=-1, settled=True)
    assert high[0][1] == pytest.approx(COMMON_MODE - SWING / 2)
