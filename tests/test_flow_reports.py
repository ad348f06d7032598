# ==============================================================================
# test_flow_reports.py   Known-answer tests of the flow's report reader
# ==============================================================================

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flow_reports  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def flow_run(folder, report="flow_report.json", route="flow_route.json"):
    """A work folder laid out as the flow leaves it, with the chosen cases."""
    logs = os.path.join(folder, "logs", flow_reports.RUN)
    os.makedirs(logs)
    if report:
        shutil.copy(case(report), os.path.join(logs, "6_report.json"))
    if route:
        shutil.copy(case(route), os.path.join(logs, "5_2_route.json"))
    return str(folder)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


def test_slack_is_read_as_written():
    path = case("flow_report.json")
    assert flow_reports.read_metric(path, "finish__timing__setup__ws") == 12498.7
    assert flow_reports.read_metric(path, "finish__timing__hold__ws") == 0.123565


def test_key_written_twice_gives_the_last_value():
    # the router ran again after antenna repair and left no violation
    assert flow_reports.read_metric(case("flow_route.json"), "detailedroute__route__drc_errors") == 0


def test_figures_of_a_flow_run(tmp_path):
    assert flow_reports.figures(flow_run(tmp_path)) == {
        "setup_slack_ns": 12498.7,
        "hold_slack_ns": 0.123565,
        "route_violations": 0,
    }


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_reports.ReportError, match="missing"):
        flow_reports.figures(flow_run(tmp_path, route=None))


def test_garbled_line_fails():
    with pytest.raises(flow_reports.ReportError, match="line 4"):
        flow_reports.read_metric(case("flow_report_garbled.json"), "finish__timing__setup__ws")


def test_value_that_is_no_number_fails():
    with pytest.raises(flow_reports.ReportError, match="not a number"):
        flow_reports.read_metric(case("flow_report_null.json"), "finish__timing__hold__ws")


def test_missing_key_fails():
    with pytest.raises(flow_reports.ReportError, match="has no"):
        flow_reports.read_metric(case("flow_route.json"), "finish__timing__hold__ws")
