# ==========================================================================
# test_flow.py  flow bench report parsing on known reports
# ==========================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

SLOW = (CASES / "flow_slow.rpt").read_text()
FAST = (CASES / "flow_fast.rpt").read_text()
TYPICAL = (CASES / "flow_typical.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
ROUTE_METRICS = (CASES / "flow_route.json").read_text()


# --------------------------------------------------------------------------
# Timing reports
# --------------------------------------------------------------------------

def test_slow_report():
    assert flow.parse_timing(SLOW, "slow") == {"setup": 103.11, "hold": 13.73}


def test_fast_report_keeps_negative_hold():
    assert flow.parse_timing(FAST, "fast") == {"setup": 187.40, "hold": -6.25}


def test_hold_line_first():
    text = SLOW.replace("worst slack max 103.11\nworst slack min 13.73",
                        "worst slack min 13.73\nworst slack max 103.11")
    assert flow.parse_timing(text, "slow") == {"setup": 103.11, "hold": 13.73}


def test_corner_swapped():
    with pytest.raises(flow.FlowError, match="not from the slow corner"):
        flow.parse_timing(FAST, "slow")
    with pytest.raises(flow.FlowError, match="not from the fast corner"):
        flow.parse_timing(SLOW, "fast")


def test_other_corner_library():
    text = SLOW.replace("SEQ_SLVT_SS", "SEQ_SLVT_FF")
    with pytest.raises(flow.FlowError, match="other corners' libraries"):
        flow.parse_timing(text, "slow")


def test_no_library():
    text = "\n".join(line for line in SLOW.splitlines() if not line.startswith("liberty "))
    with pytest.raises(flow.FlowError, match="no Liberty"):
        flow.parse_timing(text, "slow")


def test_garbled_library_line():
    text = SLOW.replace("liberty asap7sc7p5t_SEQ_SLVT_SS_nldm_220123.lib", "liberty ")
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.parse_timing(text, "slow")


def test_check_setup_warning():
    text = SLOW.replace("--- check_setup\n",
                        "--- check_setup\nWarning: There are 16 unclocked register/latch pins.\n")
    with pytest.raises(flow.FlowError, match="unclocked"):
        flow.parse_timing(text, "slow")


@pytest.mark.parametrize("old, new, message", [
    ("worst slack min 13.73\n", "", "no worst min"),
    ("worst slack max 103.11\n", "", "no worst max"),
    ("worst slack max 103.11\n", "worst slack max 103.11\nworst slack max 90.00\n", "twice"),
    ("worst slack max 103.11", "worst slack max INF", "not understood"),
    ("worst slack min 13.73", "worst slack min 13.73 ps", "not understood"),
    ("--- end\n", "", "cut short"),
    ("--- worst slack\n", "", "check_setup: worst slack max"),
])
def test_garbled_timing(old, new, message):
    assert old in SLOW
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_timing(SLOW.replace(old, new), "slow")


def test_empty_report():
    with pytest.raises(flow.FlowError):
        flow.parse_timing("", "slow")


# --------------------------------------------------------------------------
# Area, cells and power
# --------------------------------------------------------------------------

def test_typical_report():
    found = flow.parse_typical(TYPICAL)
    assert found["area_um2"] == pytest.approx(1200.0)
    assert found["cell_area_um2"] == 647
    assert found["cells"] == 11762 - 6614 - 331
    assert found["power_uw"] == pytest.approx(5590.0)


def test_typical_is_not_slow():
    with pytest.raises(flow.FlowError, match="not from the typical corner"):
        flow.parse_typical(SLOW)


@pytest.mark.parametrize("old, new, message", [
    ("Total                  4.17e-03   1.38e-03   4.35e-05   5.59e-03 100.0%\n", "", "power total"),
    ("5.59e-03 100.0%", "nan 100.0%", "power total"),
    ("  Total                                 11762    1279.83\n", "", "no total"),
    ("  Inverter                                615      27.29", "  Inverter                                lots     27.29",
     "not understood"),
    ("die 0.0 0.0 40.0 30.0", "die 0.0 0.0 40.0", "die line"),
    ("die 0.0 0.0 40.0 30.0", "die 0.0 0.0 0.0 30.0", "empty"),
    ("Design area 647 um^2 51% utilization.", "Design area um^2", "design area"),
    ("--- power\n", "", "cell usage line not understood"),
])
def test_garbled_typical(old, new, message):
    assert old in TYPICAL
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_typical(TYPICAL.replace(old, new))


# --------------------------------------------------------------------------
# Detailed route
# --------------------------------------------------------------------------

def test_route_takes_last_iteration():
    assert flow.parse_route(ROUTE_LOG, ROUTE_METRICS) == 5


def test_route_clean():
    log = ROUTE_LOG.replace("Number of violations = 5.", "Number of violations = 0.")
    metrics = ROUTE_METRICS.replace('"detailedroute__route__drc_errors": 5', '"detailedroute__route__drc_errors": 0')
    assert flow.parse_route(log, metrics) == 0


def test_route_metrics_disagree():
    metrics = ROUTE_METRICS.replace('"detailedroute__route__drc_errors": 5', '"detailedroute__route__drc_errors": 0')
    with pytest.raises(flow.FlowError, match="metrics 0"):
        flow.parse_route(ROUTE_LOG, metrics)


@pytest.mark.parametrize("log, metrics, message", [
    (ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""), ROUTE_METRICS, "completion"),
    ("\n".join(line for line in ROUTE_LOG.splitlines() if "Number of violations" not in line),
     ROUTE_METRICS, "no violation count"),
    (ROUTE_LOG, "{", "not JSON"),
    (ROUTE_LOG, '{"detailedroute__route__drc_errors__iter:0": 934}', "no violation count"),
    (ROUTE_LOG, "", "not JSON"),
])
def test_garbled_route(log, metrics, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_route(log, metrics)


# --------------------------------------------------------------------------
# Missing inputs
# --------------------------------------------------------------------------

def test_missing_report(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "report_slow.rpt")


def test_missing_flow(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.make(tmp_path, ["route"], tmp_path / "flow.log")
