"""Tests of the figures that flow/run_flow.py reads from the flow's reports."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "flow")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402


def case(name):
    return run_flow.read_text(os.path.join(CASES, name))


def test_corner_slacks_known_report():
    assert run_flow.corner_slacks(case("timing_slow.log")) == (0.1615, 0.1391)
    assert run_flow.corner_slacks(case("timing_fast.log")) == (1.0903, 0.0989)


def test_negative_hold_keeps_its_sign():
    assert run_flow.corner_slacks(case("timing_hold_miss.log")) == (0.1615, -1.284)


def test_worst_over_corners_in_both_orders():
    slow = run_flow.corner_slacks(case("timing_slow.log"))
    fast = run_flow.corner_slacks(case("timing_fast.log"))
    assert run_flow.worst_slacks({"slow": slow, "fast": fast}) == (0.1615, 0.0989)
    assert run_flow.worst_slacks({"fast": fast, "slow": slow}) == (0.1615, 0.0989)


def test_worst_takes_a_negative_slack():
    miss = run_flow.corner_slacks(case("timing_hold_miss.log"))
    fast = run_flow.corner_slacks(case("timing_fast.log"))
    assert run_flow.worst_slacks({"slow": miss, "fast": fast}) == (0.1615, -1.284)


def test_missing_or_garbled_timing_fails():
    with pytest.raises(FlowError):
        case("timing_none.log")
    with pytest.raises(FlowError):
        run_flow.corner_slacks(case("timing_truncated.log"))
    with pytest.raises(FlowError):
        run_flow.corner_slacks(case("timing_slow.log") + case("timing_fast.log"))
    with pytest.raises(FlowError):
        run_flow.corner_slacks("worst slack max INF\nworst slack min INF\n")
    with pytest.raises(FlowError):
        run_flow.worst_slacks({})


def test_route_violations_final_count():
    assert run_flow.route_violations(case("route_clean.json")) == 0
    assert run_flow.route_violations(case("route_rerouted.json")) == 1


def test_missing_or_garbled_route_metrics_fail():
    with pytest.raises(FlowError):
        run_flow.route_violations(case("route_truncated.json"))
    with pytest.raises(FlowError):
        run_flow.route_violations('{"detailedroute__route__net": 178}')
    with pytest.raises(FlowError):
        run_flow.route_violations('{"detailedroute__route__drc_errors": "none"}')
    with pytest.raises(FlowError):
        run_flow.route_violations('{"detailedroute__route__drc_errors": true}')


def test_antenna_net_count():
    assert run_flow.antenna_violations(case("antennas_clean.log")) == 0
    assert run_flow.antenna_violations(case("antennas_violations.log")) == 2


def test_missing_antenna_count_fails():
    with pytest.raises(FlowError):
        run_flow.antenna_violations(case("antennas_clean.log").replace("ANT-0002", "ANT-0003"))
    with pytest.raises(FlowError):
        run_flow.antenna_violations("")


def test_failed_flow_prints_no_figures(tmp_path):
    environment = {**os.environ, "FLOW_HOME": str(tmp_path / "none"), "SIGNOFF_DIR": str(tmp_path)}
    script = os.path.join(HERE, "..", "flow", "run_flow.py")
    result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout
