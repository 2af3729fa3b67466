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


def test_cts_report():
    text = SLOW.replace("--- stage\nroute\n", "--- stage\ncts\n")
    assert flow.parse_timing(text, "slow", "cts") == {"setup": 103.11, "hold": 13.73}


def test_stage_swapped():
    with pytest.raises(flow.FlowError, match="not of the cts stage"):
        flow.parse_timing(SLOW, "slow", "cts")
    text = SLOW.replace("--- stage\nroute\n", "--- stage\ncts\n")
    with pytest.raises(flow.FlowError, match="not of the route stage"):
        flow.parse_timing(text, "slow")
    with pytest.raises(flow.FlowError, match="not of the route stage"):
        flow.parse_typical(TYPICAL.replace("--- stage\nroute\n", "--- stage\ncts\n"))


def test_no_stage():
    with pytest.raises(flow.FlowError, match="no 'stage' section"):
        flow.parse_timing(SLOW.replace("--- stage\nroute\n", ""), "slow")
    with pytest.raises(flow.FlowError, match="not of the route stage"):
        flow.parse_timing(SLOW.replace("--- stage\nroute\n", "--- stage\nroute\ncts\n"), "slow")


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


# --------------------------------------------------------------------------
# Routing threads
# --------------------------------------------------------------------------

def stat(idle, total):
    """/proc/stat text whose cpu line holds idle of total jiffies."""
    busy = total - idle
    return (f"cpu  {busy - busy // 4} 0 {busy // 4} {idle - idle // 10} {idle // 10} 0 0 0 0 0\n"
            "cpu0 1 0 1 1 0 0 0 0 0 0\nintr 12345\n")


START = stat(50_000, 400_000)


def after(idle, total):
    return stat(50_000 + idle, 400_000 + total)


@pytest.mark.parametrize("idle, least, threads", [
    (250, 4, 4),     # a quarter idle: 2 cores, raised to the floor
    (250, 1, 2),
    (625, 4, 5),     # five cores idle
    (737, 4, 5),     # 5.9 cores idle
    (750, 4, 6),     # three quarters idle
    (1000, 4, 6),    # all idle: held to the ceiling
    (0, 4, 4),
    (0, 1, 1),
])
def test_route_threads(idle, least, threads):
    assert flow.route_threads(START, after(idle, 1000), 8, least) == threads


def test_route_threads_ceiling():
    assert flow.route_threads(START, after(1000, 1000), 8, 4, most=8) == 8
    assert flow.route_threads(START, after(500, 1000), 16, 4) == 6
    assert flow.route_threads(START, after(312, 1000), 16, 4, most=8) == 4


def test_route_threads_readings_swapped():
    assert flow.route_threads(START, after(625, 1000), 8, 4) == 5
    with pytest.raises(flow.FlowError, match="out of order"):
        flow.route_threads(after(750, 1000), START, 8, 4)


@pytest.mark.parametrize("garbled", [
    "cpu  10 0 x 40 0 0 0 0 0 0\n",
    "cpu  10 0 20\n",
    "cpu0 1 0 1 1 0 0 0 0 0 0\n",
    "",
])
def test_route_threads_garbled(garbled):
    with pytest.raises(flow.FlowError, match="idle cores"):
        flow.route_threads(START, garbled, 8, 4)
    with pytest.raises(flow.FlowError, match="idle cores"):
        flow.route_threads(garbled, START, 8, 4)


def test_configured_threads():
    assert flow.configured_threads(flow.CONFIG.read_text()) == 4
    assert flow.configured_threads("export NUM_CORES         ?= 6\n") == 6
    for text in ("", "export NUM_CORES ?= four\n", "export NUM_CORES ?= 0\n", "# export NUM_CORES ?= 4\n"):
        with pytest.raises(flow.FlowError, match="NUM_CORES"):
            flow.configured_threads(text)


class Recorder:
    """Stands in for make, /proc/stat and the pause between them."""

    def __init__(self, readings):
        self.readings = list(readings)
        self.calls = []
        self.slept = []

    def make(self, folder, targets, log, extra_environment=None):
        self.calls.append((targets, extra_environment))

    def stat(self):
        return self.readings.pop(0)


def under_signoff(tmp_path, recorder):
    return flow.build(tmp_path, environment={"SIGNOFF_DIR": str(tmp_path)}, stat=recorder.stat,
                      sleep=recorder.slept.append, cores=8)


def test_build_by_hand(tmp_path, monkeypatch):
    recorder = Recorder([])
    monkeypatch.setattr(flow, "make", recorder.make)
    assert flow.build(tmp_path, environment={}, stat=recorder.stat, sleep=recorder.slept.append) is None
    assert recorder.calls == [(["route"], None)]
    assert recorder.slept == []


def test_build_under_signoff(tmp_path, monkeypatch, capsys):
    recorder = Recorder([START, after(625, 1000)])
    monkeypatch.setattr(flow, "make", recorder.make)
    assert under_signoff(tmp_path, recorder) == 5
    assert recorder.calls == [(["grt"], None), (["route"], {"NUM_CORES": "5"})]
    assert recorder.slept == [flow.STAT_SAMPLE_S]
    assert "detailed routing on 5 threads" in capsys.readouterr().err


def test_build_garbled_reading(tmp_path, monkeypatch):
    recorder = Recorder([START, "cpu  garbled\n"])
    monkeypatch.setattr(flow, "make", recorder.make)
    with pytest.raises(flow.FlowError, match="idle cores"):
        under_signoff(tmp_path, recorder)
    assert recorder.calls == [(["grt"], None)]


def test_cts_reads_its_own_report(tmp_path, monkeypatch):
    """The short run makes the flow through cts and reads its slow report."""
    calls = []

    def make(folder, targets, log, extra_environment=None):
        calls.append(targets)
        if extra_environment:
            assert extra_environment["FLOW_REPORT_STAGE"] == "cts"
            assert extra_environment["FLOW_REPORT_CORNER"] == "slow"
            Path(extra_environment["FLOW_REPORT_FILE"]).write_text(
                SLOW.replace("--- stage\nroute\n", "--- stage\ncts\n").replace("103.11", "-58.20"))

    monkeypatch.setattr(flow, "make", make)
    assert flow.run_cts(tmp_path) == {"setup_slack_slow_ps": -58.20}
    assert calls[0] == ["cts"] and calls[1][0] == "run" and len(calls) == 2


def test_cts_without_report(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "make", lambda *arguments, **keywords: None)
    with pytest.raises(flow.FlowError, match="missing"):
        flow.run_cts(tmp_path)


def test_missing_flow_under_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.build(tmp_path, environment={"SIGNOFF_DIR": str(tmp_path)}, stat=lambda: START, sleep=lambda s: None)


def test_make_runs_the_target_and_fails_on_its_exit(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("grt:\n\ttouch grt.done\nbroken:\n\texit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    flow.make(tmp_path, ["grt"], tmp_path / "grt.log")
    assert (tmp_path / "grt.done").is_file()
    with pytest.raises(flow.FlowError, match="exit 2"):
        flow.make(tmp_path, ["broken"], tmp_path / "broken.log")
