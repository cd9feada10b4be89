import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


seq = load("seq")
flow = load("flow")


def case(name):
    return (CASES / name).read_text()


# SEQUENCER BENCH SUMMARY

def test_clean_run_counts():
    counts = seq.parse_summary(case("seq_pass.log"))
    assert counts == {"cycles": 25002, "pulses": 2541, "failures": 0, "reset_unknowns": 0}


def test_failing_run_keeps_both_counts_apart():
    counts = seq.parse_summary(case("seq_fail.log"))
    assert counts["failures"] == 4
    assert counts["reset_unknowns"] == 22


@pytest.mark.parametrize("name", ["seq_truncated.log", "seq_garbled.log"])
def test_missing_or_garbled_summary_fails(name):
    with pytest.raises(seq.BenchError):
        seq.parse_summary(case(name))


def test_two_summaries_fail():
    text = case("seq_pass.log")
    with pytest.raises(seq.BenchError):
        seq.parse_summary(text + text)


def test_a_run_that_checked_nothing_fails():
    text = case("seq_pass.log").replace("cycles=25002", "cycles=0")
    with pytest.raises(seq.BenchError):
        seq.parse_summary(text)


# ROUTER VIOLATIONS

def test_empty_drc_report_is_clean():
    assert flow.count_route_violations(case("flow_drc_clean.rpt")) == 0


def test_drc_report_entries_are_counted():
    assert flow.count_route_violations(case("flow_drc_three.rpt")) == 3


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(case("flow_drc_garbled.rpt"))


def test_router_log_gives_its_last_count():
    assert flow.router_final_count(case("flow_route.log")) == 0
    first_iteration = case("flow_route.log").split("Start 1st optimization")[0]
    assert flow.router_final_count(first_iteration) == 66


def test_router_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.router_final_count("[INFO DRT-0194] Start detail routing.\n")


# SLACK

def test_worst_slack_found_after_other_paths():
    # each path type lists a better path before the worst one
    assert flow.worst_slacks(case("flow_timing_slow.log")) == (2.7939, 0.0986)


def test_negative_worst_slack_found_before_other_paths():
    assert flow.worst_slacks(case("flow_timing_negative.log")) == (-0.152, -0.042)


def test_report_without_paths_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(case("flow_timing_empty.log"))


def test_stated_worst_must_match_paths():
    text = case("flow_timing_slow.log").replace("worst slack min 0.0986", "worst slack min 0.1947")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_missing_worst_line_fails():
    text = case("flow_timing_slow.log").replace("worst slack max 2.7939\n", "")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_verdict_must_match_sign():
    text = case("flow_timing_negative.log").replace("-0.1520   slack (VIOLATED)", "-0.1520   slack (MET)")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)
