"""Flow report reader tests"""

import pathlib
import shutil

import pytest

from puktune import flowreport
from puktune.flowreport import FlowReportError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def figures(case):
    return flowreport.figures(CASES / case, CASES / case)


def copy_case(case, tmp_path):
    target = tmp_path / case
    shutil.copytree(CASES / case, target)
    return target


def test_known_answer():
    values = figures("flow_known")
    # Two DRC markers, one antenna net and three unrouted nets
    assert values["violations"] == 6
    assert values["setup_slack_ns"] == pytest.approx(12.5)
    assert values["hold_slack_ns"] == pytest.approx(0.2)
    assert values["die_area_um2"] == pytest.approx(10990.4)
    assert values["cells"] == 163


def test_worst_corner_in_either_order():
    # Here the fast corner is listed first, its setup is the worse and the slow hold is negative
    values = figures("flow_swapped")
    assert values["violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(9.75)
    assert values["hold_slack_ns"] == pytest.approx(-0.05)

    slack, counts = flowreport.read_checks(CASES / "flow_known/6_checks.rpt")
    assert slack[("slow", "setup")] < slack[("fast", "setup")]
    assert slack[("fast", "hold")] < slack[("slow", "hold")]
    assert counts == {"unrouted_nets": 3, "antenna_nets": 1}


def test_drc_count():
    assert flowreport.count_drc(CASES / "flow_known/5_route_drc.rpt") == 2
    assert flowreport.count_drc(CASES / "flow_swapped/5_route_drc.rpt") == 0


def test_missing_corner_fails():
    with pytest.raises(FlowReportError, match="fast hold"):
        figures("flow_missing")


def test_missing_files_fail(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        flowreport.figures(tmp_path, tmp_path)
    for name in ("6_checks.rpt", "5_route_drc.rpt", "5_2_route.json", "6_report.json"):
        case = copy_case("flow_known", tmp_path / name)
        (case / name).unlink()
        with pytest.raises(FlowReportError, match="missing"):
            flowreport.figures(case, case)


def test_garbled_reports_fail():
    with pytest.raises(FlowReportError, match="not a number"):
        figures("flow_garbled")
    with pytest.raises(FlowReportError, match="unread line"):
        flowreport.count_drc(CASES / "flow_garbled/5_route_drc.rpt")
    with pytest.raises(FlowReportError):
        flowreport.read_metrics(CASES / "flow_garbled/6_report.json")


def test_repeated_or_untimed_lines_fail(tmp_path):
    case = copy_case("flow_known", tmp_path)
    checks = case / "6_checks.rpt"
    text = checks.read_text()
    checks.write_text(text + "slow hold 0.1000\n")
    with pytest.raises(FlowReportError, match="twice"):
        flowreport.read_checks(checks)
    checks.write_text(text.replace("fast setup 25.0000", "fast setup 1e+30"))
    with pytest.raises(FlowReportError, match="untimed"):
        flowreport.read_checks(checks)


def test_disagreeing_metrics_fail(tmp_path):
    case = copy_case("flow_known", tmp_path)
    route = case / "5_2_route.json"
    route.write_text(route.read_text().replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 1'))
    with pytest.raises(FlowReportError, match="DRC errors"):
        flowreport.figures(case, case)

    case = copy_case("flow_known", tmp_path / "slack")
    final = case / "6_report.json"
    final.write_text(final.read_text().replace('"finish__timing__setup__ws": 12.5', '"finish__timing__setup__ws": 25.0'))
    with pytest.raises(FlowReportError, match="setup slack"):
        flowreport.figures(case, case)
