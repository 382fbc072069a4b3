# ============================================================================
# test_flow.py: report reading of the flow script
# ============================================================================
import importlib.util
import shutil
import subprocess
import sys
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


# ----------------------------------------------------------------------------
# Designs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("design", sorted(flow.DESIGNS))
def test_each_design_has_its_config_and_constraints(design):
    config, sdc = flow.DESIGNS[design]
    assert config.is_file() and sdc.is_file()
    if design != "slamixcal_cal":
        assert "include $(dir $(DESIGN_CONFIG))config.mk" in config.read_text()
    assert f"DESIGN_NAME        = {design}" in config.read_text()


def test_pair_constraints_time_both_comparators():
    text = flow.DESIGNS["slamixcal_iq_cal"][1].read_text()
    assert text.count("[get_ports {cmp_i cmp_q}]") == 2
    assert "set_timing_derate -late  1.05" in text


def test_sar_stays_the_default_design(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert flow.DEFAULT_DESIGN == "slamixcal_cal"
    env = flow.flow_environment(tmp_path, "slamixcal_iq_cal")
    assert env["DESIGN_CONFIG"] == str(flow.DESIGN_DIR / "slamixcal_iq_cal.mk")


def test_unknown_design_is_refused(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches/flow.py"), str(tmp_path / "run"),
                          "--design", "slamixcal_nothing"], capture_output=True, text=True)
    assert run.returncode == 2
    assert "invalid choice" in run.stderr
