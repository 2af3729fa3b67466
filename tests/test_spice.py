# ==========================================================================
# test_spice.py  ngspice command lines
# ==========================================================================

from model import spice


def test_command_at_normal_priority_is_unchanged():
    spice.PRIORITY["nice"] = 0
    assert spice.command(["ngspice", "-b", "deck.sp"]) == ["ngspice", "-b", "deck.sp"]


def test_command_at_a_lower_priority_runs_under_nice():
    spice.PRIORITY["nice"] = 5
    try:
        assert spice.command(["ngspice", "-b", "deck.sp"]) == ["nice", "-n", "5", "ngspice", "-b", "deck.sp"]
    finally:
        spice.PRIORITY["nice"] = 0
