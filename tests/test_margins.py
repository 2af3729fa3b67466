# ==========================================================================
# test_margins.py  margin table of two settings
# ==========================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import margins  # noqa: E402


def test_settings_parse_and_garbage_fails():
    assert margins.setting("wire=2") == {"wire": 2.0}
    assert margins.setting("temp=0,vdd=0.665") == {"temp": 0.0, "vdd": 0.665}
    for text in ("wire=two", "colour=2", "wire"):
        with pytest.raises(margins.MarginError):
            margins.setting(text)


def test_figures_take_name_number_lines_only():
    text = "band = 2\ntrim_d0 = -1\nlane: note = something\neye_height_mv = 352.76\nerrors = 0\n"
    found = margins.figures(text)
    assert found == {"band": 2.0, "trim_d0": -1.0, "eye_height_mv": 352.76, "errors": 0.0}


def _outcomes(first, second):
    one, two = margins.label({"wire": 1.0}), margins.label({"wire": 2.0})
    return {(one, "lane"): (first, 0, ""), (two, "lane"): (second, 0, "")}


def test_difference_is_second_less_first_in_either_order():
    low, high = {"eye_height_mv": 300.0}, {"eye_height_mv": 350.0}
    text = margins.table("ss", [{"wire": 1.0}, {"wire": 2.0}], _outcomes(high, low), ["lane"])
    row = text.split("eye height")[1].split("* -")[0]
    assert "350" in row and "300" in row and "-50" in row
    text = margins.table("ss", [{"wire": 1.0}, {"wire": 2.0}], _outcomes(low, high), ["lane"])
    assert "+50" in text.split("eye height")[1].split("* -")[0]


def test_a_failed_run_and_a_missing_figure_are_written_as_such():
    one, two = margins.label({"wire": 1.0}), margins.label({"wire": 2.0})
    outcomes = {(one, "lane"): ({"errors": 0.0}, 0, ""),
                (two, "lane"): ({}, 1, "lane: BlockError: sampler thresholds")}
    text = margins.table("ss", [{"wire": 1.0}, {"wire": 2.0}], outcomes, ["lane"])
    assert "failed (lane: BlockError: sampler thresholds)" in text
    assert "not printed" in text.split("eye height")[1].split("* -")[0]


def test_the_table_needs_two_settings():
    with pytest.raises(margins.MarginError):
        margins.table("ss", [{"wire": 1.0}], {}, ["lane"])


def test_commands_carry_the_setting():
    argv, environment = margins.command("lane", "ss", {"wire": 2.0}, Path("/tmp/run"))
    assert argv[1:] == ["benches/lane.py", "lane", "--out", "/tmp/run"]
    assert environment["SIGNOFF_CORNER"] == "ss" and environment["SIGNOFF_WIRE"] == "2"
    argv, _ = margins.command("startup", "ss", {"temp": 0.0}, Path("/tmp/run"))
    assert argv[-2:] == ["--temp", "0"]
    with pytest.raises(margins.MarginError):
        margins.command("flow", "ss", {}, Path("/tmp/run"))
