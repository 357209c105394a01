"""Flow report reader tests."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from potra import flow_report

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow"
ROUTE = Path(flow_report.LOGS) / "5_2_route.json"


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


def test_known_reports():
    assert flow_report.figures(CASE) == {
        "setup_slack_slow_ns": 14.9509,
        "hold_slack_slow_ns": 0.3908,
        "setup_slack_fast_ns": 15.5026,
        "hold_slack_fast_ns": -0.021,
        "route_violations": 3,
    }


def test_command_prints_figures():
    result = subprocess.run([sys.executable, "-m", "potra.flow_report", str(CASE)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "hold_slack_fast_ns = -0.0210" in result.stdout.splitlines()
    assert "route_violations = 3" in result.stdout.splitlines()


@pytest.mark.parametrize("name", ["slack_slow.rpt", "slack_fast.rpt", str(ROUTE)])
def test_missing_report_fails(work, name):
    (work / name).unlink()
    assert subprocess.run([sys.executable, "-m", "potra.flow_report", str(work)],
                          cwd=ROOT, capture_output=True).returncode == 1


@pytest.mark.parametrize("change", [
    ("hold_slack_ns = 0.3908\n", ""),
    ("hold_slack_ns = 0.3908", "hold_slack_ns = 0.3908\nhold_slack_ns = 0.5"),
    ("setup_slack_ns = 14.9509", "setup_slack_ns = INF"),
    ("setup_slack_ns = 14.9509", "setup_slack_ns = 1e+30"),
    ("setup_slack_ns = 14.9509", "setup_slack_ns = 14.95.09"),
])
def test_garbled_slack_fails(work, change):
    path = work / "slack_slow.rpt"
    path.write_text(path.read_text().replace(*change))
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(work)


@pytest.mark.parametrize("text", [
    "{",
    "[]",
    '{"detailedroute__route__drc_errors": 0}',
    '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}',
])
def test_garbled_route_metrics_fail(work, text):
    (work / ROUTE).write_text(text)
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(work)
