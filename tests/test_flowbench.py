import shutil
from pathlib import Path

import pytest

from ledam import flowbench
from ledam.flowbench import (FlowError, check_agreement, check_constraints, parse_corner_slacks,
                             parse_drc_report, parse_metrics, parse_route_log, worst)

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_corner_slacks_are_read():
    slacks = parse_corner_slacks(read("flow_corner_slack.rpt"))
    assert slacks == {"setup": {"slow": -0.214, "fast": 0.3241},
                      "hold": {"slow": 0.3154, "fast": 0.1094}}


def test_worst_slack_is_the_least_in_either_order():
    slow_first = "setup slow -0.5\nhold slow 0.2\nsetup fast 0.3\nhold fast 0.1\n"
    fast_first = "setup fast -0.5\nhold fast 0.2\nsetup slow 0.3\nhold slow 0.1\n"
    for text in (slow_first, fast_first):
        slacks = parse_corner_slacks(text)
        assert worst(slacks["setup"]) == -0.5
        assert worst(slacks["hold"]) == 0.1


@pytest.mark.parametrize("text, message", [
    ("setup slow -0.2\nhold slow 0.3\nsetup fast 0.3\n", "no hold slack for fast"),
    ("setup slow -0.2\nsetup slow 0.1\nhold slow 0.3\nsetup fast 0.3\nhold fast 0.1\n", "two"),
    ("setup slow -0.2\nhold slow 0.3\nsetup nokit 0.3\nhold fast 0.1\n", "unknown corner"),
    ("setup slow -0.2 ns\nhold slow 0.3\nsetup fast 0.3\nhold fast 0.1\n", "unparsed"),
    ("", "no setup slack"),
])
def test_bad_corner_report_fails(text, message):
    with pytest.raises(FlowError, match=message):
        parse_corner_slacks(text)


def test_metrics_are_read():
    metrics = parse_metrics(read("flow_report.json"))
    assert metrics["setup"] == -0.214012
    assert metrics["instances"] - metrics["taps"] == 5431
    assert metrics["area"] == 52520.4


def test_metrics_without_a_figure_fail():
    text = read("flow_report.json").replace("finish__timing__hold__ws", "finish__timing__hold")
    with pytest.raises(FlowError, match="hold__ws"):
        parse_metrics(text)
    with pytest.raises(FlowError, match="not JSON"):
        parse_metrics(read("flow_report.json")[:-5])


def test_corner_report_must_agree_with_the_flow():
    slacks = parse_corner_slacks(read("flow_corner_slack.rpt"))
    metrics = parse_metrics(read("flow_report.json"))
    check_agreement(slacks, metrics)
    metrics["hold"] = 0.3154
    with pytest.raises(FlowError, match="hold"):
        check_agreement(slacks, metrics)


def test_route_log_gives_the_last_pass():
    assert parse_route_log(read("flow_route.log")) == (3, 0)


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        parse_route_log("[INFO DRT-0194] Start detail routing.\n")


def test_antenna_check_before_the_last_pass_only_fails():
    text = read("flow_route.log").rsplit("[INFO DRT-0198]", 1)[0]
    with pytest.raises(FlowError, match="antenna"):
        parse_route_log(text)


def test_violation_report_is_counted():
    assert parse_drc_report(read("flow_route_drc.rpt")) == 3
    assert parse_drc_report("") == 0


def test_garbled_violation_report_fails():
    text = read("flow_route_drc.rpt").replace("violation type: Short", "violation: Short")
    with pytest.raises(FlowError, match="unparsed"):
        parse_drc_report(text)


def test_constraint_check_must_be_empty():
    check_constraints("\n")
    with pytest.raises(FlowError, match="check_setup"):
        check_constraints("Warning: There is 1 unconstrained endpoint.\n  u_seq.step[0]/D\n")


def finished_run(folder, slack="flow_corner_slack.rpt", drc="flow_route_drc.rpt"):
    reports = folder / "reports" / flowbench.STAGE_PATH
    logs = folder / "logs" / flowbench.STAGE_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    (reports / "6_check_setup.rpt").write_text("")
    return reports


def test_figures_of_a_finished_run(tmp_path):
    finished_run(tmp_path)
    found = flowbench.figures(tmp_path)
    assert found["setup_slack_ns"] == -0.214
    assert found["hold_slack_ns"] == 0.1094
    assert found["drc_violations"] == 3
    assert found["cells"] == 5431
    assert found["setup_slack_fast_ns"] == 0.3241


def test_missing_report_fails(tmp_path):
    reports = finished_run(tmp_path)
    (reports / "6_corner_slack.rpt").unlink()
    with pytest.raises(FlowError, match="missing report"):
        flowbench.figures(tmp_path)


def test_router_count_must_match_its_report(tmp_path):
    reports = finished_run(tmp_path)
    (reports / "5_route_drc.rpt").write_text("")
    with pytest.raises(FlowError, match="counted 3"):
        flowbench.figures(tmp_path)
