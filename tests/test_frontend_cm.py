# ==========================================================================
# test_frontend_cm.py  front end deck bench over the line's common mode
# ==========================================================================

import pytest

from benches.sim import spice

DECK = spice.ROOT / "benches" / "frontend_cm.sp"
FOLDER = spice.ROOT / "build" / "blocks" / "frontend_cm_tests"
WORST = ("tail_margin_min_mv", "gain_min", "out_cm_shift_mv")


def run(text, name):
    """The sign-off deck at tt with the header and cells put in, as run_block.py does."""
    folder = FOLDER / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header_text(spice.corners()["tt"]))
    title, _, body = text.partition("\n")
    cells = [f".include {spice.ROOT / 'cells' / cell}.sp" for cell in ("rx_pad", "rx_term", "cal_switch", "cml_buffer")]
    return spice.values(spice.run("\n".join([title, ".include header.spice"] + cells + [body]), folder, name))


@pytest.fixture(scope="module")
def nominal():
    return run(DECK.read_text(), "nominal")


def test_worst_figures_are_the_worst_of_the_range(nominal):
    margins = [nominal[f"tail_margin_mv_{label}"] for label in ("040", "045", "050")]
    gains = [nominal[f"gain_{label}"] for label in ("040", "045", "050")]
    levels = [nominal[f"out_cm_v_{label}"] for label in ("040", "045", "050")]
    assert nominal["tail_margin_min_mv"] == pytest.approx(min(margins))
    assert nominal["gain_min"] == pytest.approx(min(gains))
    assert nominal["out_cm_shift_mv"] == pytest.approx(1e3 * (max(levels) - min(levels)))
    # the margin grows with the line by about its 50 mV steps, the 0.35 V point stays out of the worst
    assert 35 < margins[1] - margins[0] < 65
    assert nominal["tail_margin_mv_035"] < nominal["tail_margin_min_mv"]


def test_an_insane_point_leaves_the_worst_figures_out():
    text = DECK.read_text().replace("out_cm gt 0.8", "out_cm gt 0.3")
    assert text != DECK.read_text()
    found = run(text, "insane")
    assert "out_cm_v_045" in found
    for name in WORST:
        assert name not in found


def test_a_missing_device_fails_the_run():
    text = DECK.read_text().replace("@n.xbuf.ntn[vdssat]", "@n.xbuf.nmissing[vdssat]")
    with pytest.raises(spice.SpiceError):
        run(text, "missing")
