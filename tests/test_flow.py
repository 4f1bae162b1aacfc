"""Reading of the flow's reports on excerpts with known counts and slacks."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# Router's report and log

def test_drc_report_counts_each_marker():
    assert flow.drc_violations(case("flow_route_drc.rpt")) == 3


def test_empty_drc_report_is_clean():
    assert flow.drc_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.drc_violations(case("flow_route_drc_garbled.rpt"))


def test_route_log_gives_the_last_iteration():
    assert flow.route_violations(case("flow_route.log")) == 3


def test_antenna_count_is_the_last_check():
    assert flow.antenna_violations(case("flow_route.log")) == 1


def test_route_log_without_counts_fails():
    log = "\n".join(line for line in case("flow_route.log").splitlines()
                    if "DRT-0199" not in line and "ANT-0002" not in line)
    with pytest.raises(flow.FlowError, match="routing violations"):
        flow.route_violations(log)
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.antenna_violations(log)


def test_violations_add_every_kind():
    found = flow.violations(case("flow_route_drc.rpt"), case("flow_route.log"),
                            case("flow_timing_slow.log"))
    assert found == {"drc": 3, "antenna": 1, "unrouted": 2}
    assert sum(found.values()) == 6


def test_report_and_log_that_disagree_fail():
    log = case("flow_route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    with pytest.raises(flow.FlowError, match="disagree"):
        flow.violations(case("flow_route_drc.rpt"), log, case("flow_timing_slow.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read_report(tmp_path / "5_route_drc.rpt")


# Timing logs

def test_slacks_read_back_exactly():
    slow = case("flow_timing_slow.log")
    assert flow.worst_slack(slow, "max") == -0.0312
    assert flow.worst_slack(slow, "min") == 0.15
    fast = case("flow_timing_fast.log")
    assert flow.worst_slack(fast, "max") == 0.5971
    assert flow.worst_slack(fast, "min") == -0.02


def test_worse_takes_the_lower_in_both_orders():
    assert flow.worse(-0.0312, 0.15) == -0.0312
    assert flow.worse(0.15, -0.0312) == -0.0312
    assert flow.worse(0.5971, 0.13) == 0.13
    assert flow.worse(0.13, 0.5971) == 0.13


def test_corner_slack_keeps_setup_or_hold_whichever_misses():
    slow = case("flow_timing_slow.log")
    fast = case("flow_timing_fast.log")
    assert flow.worse(flow.worst_slack(slow, "max"), flow.worst_slack(slow, "min")) == -0.0312
    assert flow.worse(flow.worst_slack(fast, "max"), flow.worst_slack(fast, "min")) == -0.02


def test_design_summary():
    assert flow.design_size(case("flow_timing_slow.log")) == (47, 100.0, 100.0)
    assert flow.unrouted_nets(case("flow_timing_slow.log")) == 2
    assert flow.unrouted_nets(case("flow_timing_fast.log")) == 0


def test_garbled_slack_fails():
    garbled = case("flow_timing_garbled.log")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.worst_slack(garbled, "max")
    with pytest.raises(flow.FlowError, match="found 0"):
        flow.worst_slack(garbled, "min")


def test_untimed_design_fails():
    with pytest.raises(flow.FlowError, match="no path"):
        flow.worst_slack("worst slack max INF\n", "max")
    with pytest.raises(flow.FlowError, match="no path"):
        flow.worst_slack("worst slack max 1e+30\n", "max")


def test_repeated_slack_line_fails():
    log = case("flow_timing_fast.log") + "worst slack min 0.3000\n"
    with pytest.raises(flow.FlowError, match="found 2"):
        flow.worst_slack(log, "min")


# Tools and exit status

def test_failing_tool_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="exited with 3"):
        flow.run_logged(["sh", "-c", "echo Running step; exit 3"], tmp_path / "step.log",
                        dict(os.environ), 60)


def test_bench_without_the_flow_exits_non_zero(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"),
                             "--out", str(tmp_path / "run")],
                            env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "FLOW_HOME" in result.stderr
    assert "slack_slow_ns" not in result.stdout


def test_missing_input_delays_of_the_clear_pass():
    flow.check_constraints(case("flow_timing_slow.log"))


def test_unclocked_flops_fail():
    with pytest.raises(flow.FlowError, match="unclocked"):
        flow.check_constraints(case("flow_timing_garbled.log"))
