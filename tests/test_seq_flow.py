from pathlib import Path

import pytest

from tools.seq_flow import FlowError, read_slacks, route_violations, worst_slack

CASES = Path(__file__).parent / "cases"


# SLACK
def test_read_slacks_gives_both_checks_of_a_timing_log():
    text = (CASES / "seq_flow_timing_slow.log").read_text()
    assert read_slacks(text, "slow") == {"setup": 45.7746, "hold": 0.8735}


def test_read_slacks_reads_a_negative_slack():
    text = "fast setup_slack_ns = 12.5000\nfast hold_slack_ns = -0.0420\n"
    assert read_slacks(text, "fast") == {"setup": 12.5, "hold": -0.042}


def test_read_slacks_ignores_the_other_corner():
    text = (CASES / "seq_flow_timing_slow.log").read_text()
    with pytest.raises(FlowError):
        read_slacks(text, "fast")


@pytest.mark.parametrize("text", [
    "",
    "slow setup_slack_ns = 45.7746\n",
    "slow setup_slack_ns = 45.77x\nslow hold_slack_ns = 0.8735\n",
    "slow setup_slack_ns = nan\nslow hold_slack_ns = 0.8735\n",
    "slow setup_slack_ns = 1e+39\nslow hold_slack_ns = 0.8735\n",
    "slow setup_slack_ns = 45.7746\nslow hold_slack_ns = 0.8735\nslow hold_slack_ns = 0.9\n",
])
def test_read_slacks_fails_on_a_missing_or_garbled_figure(text):
    with pytest.raises(FlowError):
        read_slacks(text, "slow")


def test_read_slacks_fails_on_a_truncated_log():
    text = (CASES / "seq_flow_timing_slow.log").read_text()
    with pytest.raises(FlowError):
        read_slacks(text[:text.index("slow hold_slack_ns")], "slow")


def test_worst_slack_picks_fast_hold():
    slacks = {"slow": {"setup": 45.8, "hold": 0.87}, "fast": {"setup": 47.9, "hold": 0.20}}
    assert worst_slack(slacks) == 0.20


def test_worst_slack_picks_slow_setup():
    slacks = {"slow": {"setup": 0.20, "hold": 0.87}, "fast": {"setup": 47.9, "hold": 45.8}}
    assert worst_slack(slacks) == 0.20


def test_worst_slack_picks_a_negative_slack_in_either_order():
    first = {"slow": {"setup": -1.5, "hold": 0.3}, "fast": {"setup": 2.0, "hold": -0.1}}
    second = {"slow": {"setup": 2.0, "hold": -0.1}, "fast": {"setup": -1.5, "hold": 0.3}}
    assert worst_slack(first) == -1.5
    assert worst_slack(second) == -1.5


def test_worst_slack_fails_without_a_corner():
    with pytest.raises(FlowError):
        worst_slack({"slow": {"setup": 45.8, "hold": 0.87}})


# ROUTING VIOLATIONS
def test_route_violations_counts_three():
    count = route_violations(CASES / "seq_flow_route_three.json", CASES / "seq_flow_drc_three.rpt")
    assert count == 3


def test_route_violations_reads_zero_from_an_empty_report():
    count = route_violations(CASES / "seq_flow_route_zero.json", CASES / "seq_flow_drc_empty.rpt")
    assert count == 0


@pytest.mark.parametrize("metrics, report", [
    ("seq_flow_route_zero.json", "seq_flow_drc_three.rpt"),
    ("seq_flow_route_three.json", "seq_flow_drc_empty.rpt"),
    ("seq_flow_route_three.json", "seq_flow_drc_garbled.rpt"),
    ("seq_flow_route_zero.json", "seq_flow_drc_missing.rpt"),
    ("seq_flow_route_missing.json", "seq_flow_drc_empty.rpt"),
    ("seq_flow_route_no_count.json", "seq_flow_drc_empty.rpt"),
    ("seq_flow_timing_slow.log", "seq_flow_drc_empty.rpt"),
])
def test_route_violations_fails_on_a_missing_garbled_or_disagreeing_report(metrics, report):
    with pytest.raises(FlowError):
        route_violations(CASES / metrics, CASES / report)

