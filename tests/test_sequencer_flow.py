import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "sequencer_flow.py")
CASES = os.path.join(ROOT, "tests", "cases", "sequencer_flow")

spec = importlib.util.spec_from_file_location("sequencer_flow", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_slack_is_read_with_its_sign():
    text = case("sta.log")
    assert flow.read_slack(text, "setup_slack_ns") == pytest.approx(795.7157)
    assert flow.read_slack(text, "hold_slack_ns") == pytest.approx(-0.0412)
    assert flow.read_count(text, "registers") == 62


def test_an_unconstrained_design_fails():
    with pytest.raises(flow.FlowError, match="nothing was timed"):
        flow.read_slack(case("sta_unconstrained.log"), "setup_slack_ns")


def test_a_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slack(case("sta_garbled.log"), "hold_slack_ns")


def test_a_missing_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slack(case("layout.log"), "setup_slack_ns")


def test_worst_slack_over_corners_and_checks_in_both_orders():
    assert flow.worst_slack({"slow": {"setup": 3.0, "hold": 0.5}, "fast": {"setup": 4.0, "hold": -0.2}}) \
        == (-0.2, "fast", "hold")
    assert flow.worst_slack({"fast": {"setup": 4.0, "hold": 0.5}, "slow": {"hold": 0.7, "setup": -1.5}}) \
        == (-1.5, "slow", "setup")
    assert flow.worst_slack({"slow": {"setup": 0.25, "hold": 0.5}, "fast": {"setup": 0.5, "hold": 0.75}}) \
        == (0.25, "slow", "setup")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})


def test_drc_violations_are_counted():
    assert flow.count_drc(case("drc.rpt")) == 5
    assert flow.count_drc("") == 0


def test_a_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.count_drc(case("drc_garbled.rpt"))


def test_antenna_and_unrouted_nets_are_counted():
    text = case("layout.log")
    assert flow.count_antennas(text) == 2
    assert flow.read_count(text, "unrouted_nets") == 1
    assert flow.read_count(text, "routed_nets") == 543


def test_a_cut_off_layout_log_fails():
    with pytest.raises(flow.FlowError):
        flow.count_antennas(case("layout_cut_off.log"))
    with pytest.raises(flow.FlowError):
        flow.read_count(case("layout_cut_off.log"), "unrouted_nets")
