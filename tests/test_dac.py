# ==========================================================================
# test_dac.py  figures of the DAC bench from a current table
# ==========================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("dac_bench", ROOT / "benches" / "dac.py")
dac = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dac)

LSB = 1.6e-6
BASE = 1.4e-3
BAND = 170e-6


def table(lsb=LSB, band=BAND, back_at=None):
    """4 x 256 currents: base, a band step a band, lsb a code; one code may step back 7 LSB."""
    codes = np.arange(256) * lsb
    if back_at is not None:
        codes[back_at:back_at + 8] -= 8 * lsb
    return BASE + np.arange(4)[:, None] * band + codes[None, :]


def test_ideal_dac():
    found = dac.figures(table())
    assert found["lsb_ua"] == pytest.approx(1.6)
    assert found["current_monotonic"] == 1
    assert found["step_min_lsb"] == pytest.approx(1.0)
    assert found["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["full_scale_ua"] == pytest.approx(255 * 1.6)
    assert found["band_overlap"] == pytest.approx(255 * 1.6 / 170)


def test_a_lsb_twice_as_large_doubles_the_overlap():
    assert dac.figures(table(lsb=2 * LSB))["band_overlap"] == pytest.approx(2 * 255 * 1.6 / 170)


def test_step_back_is_not_monotonic():
    found = dac.figures(table(back_at=160))
    assert found["current_monotonic"] == 0
    assert found["step_min_lsb"] == pytest.approx(-7.0, abs=0.1)
    assert found["step_max_lsb"] == pytest.approx(9.0, abs=0.1)


def test_step_back_at_the_first_code_too():
    assert dac.figures(table(back_at=1))["current_monotonic"] == 0


def test_the_worst_overlap_is_taken_in_either_order():
    wide = table()
    wide[2] += 100e-6          # band 2 a larger step above band 1, a smaller one below band 3
    wide[3] += 100e-6
    forward = dac.figures(wide)["band_overlap"]
    flipped = table()
    flipped[3] += 100e-6       # the larger step now between bands 2 and 3
    backward = dac.figures(flipped)["band_overlap"]
    assert forward == pytest.approx(255 * 1.6 / 270)
    assert backward == pytest.approx(255 * 1.6 / 270)


@pytest.mark.parametrize("bad", [np.zeros((4, 255)), np.full((4, 256), np.nan)])
def test_garbled_tables_fail(bad):
    with pytest.raises(dac.BenchError):
        dac.figures(bad)


def test_falling_dac_fails():
    with pytest.raises(dac.BenchError):
        dac.figures(table(lsb=-LSB))


def test_bands_out_of_order_fail():
    with pytest.raises(dac.BenchError):
        dac.figures(table(band=-BAND))
