import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

TIMING = (CASES / "flow_timing.log").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def test_worst_slack_over_both_corners():
    slacks = run_flow.read_slacks(TIMING)
    assert slacks["setup"] == pytest.approx(5.0248, abs=1e-4)
    assert slacks["hold"] == pytest.approx(-0.1622, abs=1e-4)


def test_route_violations():
    assert run_flow.read_violations(DRC, ROUTE) == 5


def test_clean_route():
    log = ROUTE.replace("Number of violations = 5.", "Number of violations = 0.")
    assert run_flow.read_violations("", log) == 0


@pytest.mark.parametrize("text", [
    "",
    TIMING.split("== hold fast")[0],
    TIMING.replace("Corner: fast", "Corner: slow"),
    TIMING.replace("5.6168   slack", "5.6l68   slack"),
    TIMING.replace("5.6168   slack", "INF   slack"),
    TIMING.replace("== setup fast", "== setup fast\nNo paths found.\n== unused fast"),
])
def test_unread_timing_raises(text):
    with pytest.raises(run_flow.ReportError):
        run_flow.read_slacks(text)


@pytest.mark.parametrize("report, log", [
    (DRC, ""),
    (DRC, ROUTE.replace("Number of violations = 5.", "Number of violations = 4.")),
    (DRC.replace("violation type: Short", "Short", 1), ROUTE),
    ("", ROUTE),
])
def test_unread_route_raises(report, log):
    with pytest.raises(run_flow.ReportError):
        run_flow.read_violations(report, log)


def test_missing_report_raises(tmp_path):
    with pytest.raises(run_flow.ReportError):
        run_flow.read_text(tmp_path / "timing.log")
