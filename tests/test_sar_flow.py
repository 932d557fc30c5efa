import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sar_flow"

spec = importlib.util.spec_from_file_location("sar_flow", ROOT / "flow" / "sar_flow.py")
sar_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sar_flow)

NAMES = ("setup_slack_ns", "hold_slack_ns")


def test_figures_from_a_timing_log():
    found = sar_flow.read_figures((CASES / "sta_fast.log").read_text(), NAMES)
    assert found == {"setup_slack_ns": pytest.approx(0.4507, abs=1e-6),
                     "hold_slack_ns": pytest.approx(0.1546, abs=1e-6)}


def test_negative_slack_keeps_its_sign():
    found = sar_flow.read_figures("setup_slack_ns = -0.2780\nhold_slack_ns = 0.0100\n", NAMES)
    assert found["setup_slack_ns"] == pytest.approx(-0.278)


def test_worst_corner_is_taken():
    slacks = {
        "slow": {"setup_slack_ns": 0.124, "hold_slack_ns": 0.373},
        "fast": {"setup_slack_ns": 0.451, "hold_slack_ns": -0.05},
    }
    assert sar_flow.worst_over_corners(slacks) == {"setup_slack_ns": 0.124, "hold_slack_ns": -0.05}


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 0.1\n",
    "setup_slack_ns = 0.1\nhold_slack_ns = abc\n",
    "setup_slack_ns = 0.1\nhold_slack_ns = nan\n",
    "setup_slack_ns = 1e30\nhold_slack_ns = 0.1\n",
    "setup_slack_ns = 0.1\nhold_slack_ns = 0.2\nhold_slack_ns = 0.3\n",
    "",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(sar_flow.FlowError):
        sar_flow.read_figures(text, NAMES)


def test_no_corner_fails():
    with pytest.raises(sar_flow.FlowError):
        sar_flow.worst_over_corners({})


def test_route_violations_from_metrics():
    metrics = json.loads((CASES / "route_metrics.json").read_text())
    assert sar_flow.route_violations(metrics) == 3


@pytest.mark.parametrize("metrics", [
    {},
    {"detailedroute__route__drc_errors__iter:0": 0},
    {"detailedroute__route__drc_errors": -1},
    {"detailedroute__route__drc_errors": 0.5},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": None},
])
def test_missing_or_garbled_route_count_fails(metrics):
    with pytest.raises(sar_flow.FlowError):
        sar_flow.route_violations(metrics)
