# ============================================================================
# test_flow.py: report reading of the flow script
# ============================================================================
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def timing_case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Timing logs
# ----------------------------------------------------------------------------

def test_met_log_gives_both_slacks():
    slacks = flow.read_timing_log(timing_case("flow_timing_met.log"), "slow")
    assert slacks == {"setup_slack_ns": pytest.approx(21.5014), "hold_slack_ns": pytest.approx(0.2815)}


@pytest.mark.parametrize("name", ["flow_timing_unannotated.log", "flow_timing_unconstrained.log",
                                  "flow_timing_truncated.log"])
def test_faulty_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.read_timing_log(timing_case(name), "fast")


def test_empty_log_fails():
    with pytest.raises(flow.FlowError):
        flow.read_timing_log("", "fast")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_is_taken_in_either_order(order):
    corners = [{"setup_slack_ns": 21.5, "hold_slack_ns": 0.3},
               {"setup_slack_ns": 23.0, "hold_slack_ns": -0.1}][::order]
    assert flow.worst(corners, "setup_slack_ns") == 21.5
    assert flow.worst(corners, "hold_slack_ns") == -0.1


# ----------------------------------------------------------------------------
# Route metrics
# ----------------------------------------------------------------------------

def test_route_metrics_give_the_last_count(tmp_path):
    shutil.copy(CASES / "flow_route.json", tmp_path / "5_2_route.json")
    assert flow.route_violations(tmp_path) == 3


def test_garbled_route_metrics_fail(tmp_path):
    shutil.copy(CASES / "flow_route_garbled.json", tmp_path / "5_2_route.json")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)
