# ==========================================================================
# test_cm_range.py  transmitter common mode option of the lane bench
# ==========================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

from model import tx

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def bench(name):
    specification = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


lane = bench("lane")
sampler = bench("sampler")
cm_range = bench("cm_range")


@pytest.fixture
def line_at():
    """Sets the line's common mode for one test and puts the default back."""
    yield tx.set_line_common_mode
    tx.set_line_common_mode(tx.COMMON_MODE)


# --------------------------------------------------------------------------
# Decks at another common mode
# --------------------------------------------------------------------------

def test_decks_follow_the_line(line_at):
    line_at(0.40)
    bits = [1, 0, 0, 1]
    free = lane.free_run_deck("header.spice", 1, 128, {}, 5e-9)
    assert "vtx txcm 0 0.4\n" in free
    deck = lane.lane_deck("header.spice", 1, 128, {}, bits, 1e-9, 1.2e-9, 2e-9)
    # idle at 0.40 V, the first one at 0.40 + 0.2 V open circuit on the p side
    assert "vtxp tx_srcp 0 pwl(\n+ 0p 0.4  " in deck
    assert " 0.6  " in deck.split("vtxn")[0]
    front = lane.front_end_deck("header.spice", [0, 1, 0], 0.1e-9, 0.4e-9)
    # settled in the first zero: 0.40 -/+ 0.2 V open circuit
    assert "vtxp tx_srcp 0 pwl(\n+ 0p 0.2  " in front
    assert "vtxn tx_srcn 0 pwl(\n+ 0p 0.6  " in front
    assert "vin bufin 0 0.4\n" in sampler.common_mode_deck("header.spice")


def test_decks_default_to_0p45():
    assert tx.line_common_mode() == pytest.approx(0.45)
    assert "vtx txcm 0 0.45\n" in lane.free_run_deck("header.spice", 1, 128, {}, 5e-9)
    assert "vin bufin 0 0.45\n" in sampler.common_mode_deck("header.spice")


def test_explicit_common_mode_wins(line_at):
    line_at(0.50)
    points = tx.source_points([1, 0], 100e-12, common_mode=0.30)
    assert points[0] == (0.0, pytest.approx(0.30))
    assert tx.source_points([1, 0], 100e-12)[0] == (0.0, pytest.approx(0.50))


@pytest.mark.parametrize("volts", [0.1, 0.65, "abc"])
def test_line_out_of_range_fails(volts):
    with pytest.raises(ValueError):
        tx.set_line_common_mode(volts)
    assert tx.line_common_mode() == pytest.approx(0.45)


def test_option_rejects_a_bad_level(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["lane.py", "lane", "--tx-cm", "0.9", "--out", "/nonexistent/never"])
    with pytest.raises(SystemExit) as stop:
        lane.main()
    assert stop.value.code != 0
    assert "outside" in capsys.readouterr().err
    assert tx.line_common_mode() == pytest.approx(0.45)


# --------------------------------------------------------------------------
# Offsets after trim
# --------------------------------------------------------------------------

def plan(trims):
    # shift of +1 mV per code, so code k moves the offset by k mV
    codes = [-31, -16, -8, 0, 8, 16, 31]
    return {"offsets_mv": [5.0, -3.0, 0.0, 0.0, 0.0, 0.0, 0.0, 2.0], "trim_shift_mv": [float(c) for c in codes],
            "trims": trims}


def test_trimmed_offsets_known_answer():
    trims = {name: 0 for name in lane.blocks.SAMPLERS}
    trims.update(d0=-5, d1=3, e3=-2)
    found = lane.trimmed_offsets(plan(trims))
    assert found["d0"] == pytest.approx(0.0)
    assert found["d1"] == pytest.approx(0.0)
    assert found["e3"] == pytest.approx(0.0)
    # a swapped sign doubles the offset instead
    trims.update(d0=5)
    assert lane.trimmed_offsets(plan(trims))["d0"] == pytest.approx(10.0)


def test_trimmed_offsets_missing_or_out_of_range():
    trims = {name: 0 for name in lane.blocks.SAMPLERS}
    with pytest.raises(lane.BenchError):
        lane.trimmed_offsets({"offsets_mv": [0.0] * 8, "trims": trims})
    bad = dict(trims)
    del bad["e2"]
    with pytest.raises(lane.BenchError):
        lane.trimmed_offsets(plan(bad))
    with pytest.raises(lane.BenchError):
        lane.trimmed_offsets(plan(dict(trims, d2=32)))
    short = plan(trims)
    short["offsets_mv"] = short["offsets_mv"][:7]
    with pytest.raises(lane.BenchError):
        lane.trimmed_offsets(short)


# --------------------------------------------------------------------------
# Range document
# --------------------------------------------------------------------------

def test_command_carries_the_level():
    argv, environment = cm_range.command("ss", 0.4, "build/cm_range/0.40")
    assert argv[1:] == ["benches/lane.py", "lane", "--tx-cm", "0.40", "--out", "build/cm_range/0.40"]
    assert environment["SIGNOFF_CORNER"] == "ss"
    assert "SIGNOFF_DIR" not in environment


def test_document_from_a_run_and_a_failure():
    good = (cm_range.figures((CASES / "cm_range_lane.log").read_text()), 0, "")
    failed = ({}, 1, "lane: ring did not run at band 1 code 131")
    text = cm_range.document("ss", [0.40, 0.50], [good, failed], [["python3", "benches/lane.py"]])
    assert text.startswith(".. Generated by benches/cm_range.py")
    assert "   * - eye height at the sampler inputs (mV)\n     - 301.5\n     - failed (lane: ring" in text
    assert "   * - largest sampler offset after trim (mV)\n     - 2.5\n" in text
    assert "   * - offset of sampler d1 after trim (mV)\n     - -2.5\n" in text
    assert "The runs at 0.50 V failed" in text


def test_document_garbled_figures_are_not_printed():
    garbled = (cm_range.figures((CASES / "cm_range_garbled.log").read_text()), 0, "")
    text = cm_range.document("ss", [0.40], [garbled], [])
    assert "   * - bit errors over the checked bits\n     - not printed" in text
    assert "   * - eye height at the sampler inputs (mV)\n     - not printed" in text


def test_document_needs_an_outcome_per_level():
    with pytest.raises(cm_range.RangeError):
        cm_range.document("ss", [0.40, 0.50], [({}, 0, "")], [])


@pytest.mark.parametrize("text", ["0.7", "zero", ""])
def test_bad_level_fails(text):
    with pytest.raises(cm_range.RangeError):
        cm_range.level(text)
