# ==========================================================================
# test_ripple_deck.py  osc_ripple_tb's measurement on clocks of known ripple
# ==========================================================================

from pathlib import Path

import pytest

from benches.sim import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "osc_ripple_tb.sp"


def measurement():
    """The deck's own control section."""
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run(tmp_path, ppm_per_mv, lead_deg=0.0, stop_ns=None):
    """A 4 GHz clock on ck0 whose frequency moves ppm_per_mv for each mV of a
    1.5 mV, 30 MHz ripple that starts at 4 ns, lead_deg ahead of it."""
    control = measurement()
    depth = ppm_per_mv * 1.5e-6
    lead = lead_deg * 3.141592653589793 / 180
    phase = (f"4e9*(time + {depth:.6e}/(2*pi*30e6)*(cos({lead:.6f}) - "
             f"cos(2*pi*30e6*(time - 4e-9) + {lead:.6f}))*u(time - 4e-9))")
    gate = f"*u({stop_ns}e-9 - time)" if stop_ns else ""
    deck = f"""ripple_case  clock of known ripple
.param ripple=1.5m
.csparam ripple={{ripple}}
vddck vddck 0 0.7
bck ck0 0 v = 0.35 + 0.35*sin(2*pi*{phase}){gate}
rck ck0 0 1k
{control}
.end
"""
    log = spice.run(deck, tmp_path, "ripple_case", cpu_s=120)
    return spice.values(log)


def test_known_ripple_in_phase(tmp_path):
    found = run(tmp_path, 100.0)
    assert found["ripple_ppm_mv"] == pytest.approx(100.0, rel=0.02)
    assert found["in_phase_ppm_mv"] == pytest.approx(100.0, rel=0.02)
    assert abs(found["lag_deg"]) < 2
    assert found["freq_ghz"] == pytest.approx(4.0, rel=1e-4)


def test_smaller_ripple_in_antiphase(tmp_path):
    found = run(tmp_path, 40.0, lead_deg=180.0)
    assert found["ripple_ppm_mv"] == pytest.approx(40.0, rel=0.03)
    assert found["in_phase_ppm_mv"] == pytest.approx(-40.0, rel=0.03)


def test_lagging_ripple(tmp_path):
    found = run(tmp_path, 60.0, lead_deg=-30.0)
    assert found["ripple_ppm_mv"] == pytest.approx(60.0, rel=0.03)
    assert found["lag_deg"] == pytest.approx(30.0, abs=2)


def test_clock_that_stops_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, 100.0, stop_ns=30)
