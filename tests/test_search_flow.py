"""Tests of the report parsing of the band search's flow script."""

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import search_flow  # noqa: E402
from search_flow import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "search"


def metrics(tmp_path, count):
    data = json.loads((CASES / "route_metrics_zero.json").read_text())
    data["detailedroute__route__drc_errors"] = count
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(data))
    return path


def sta_output(setup, hold):
    return f"worst slack max {setup}\nworst slack min {hold}\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"


# route violations

def test_clean_route_reads_zero(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert search_flow.route_violations(report, CASES / "route_metrics_zero.json") == 0


def test_route_report_with_eight_markers(tmp_path):
    assert search_flow.route_violations(CASES / "route_drc_eight.rpt", metrics(tmp_path, 8)) == 8


@pytest.mark.parametrize("count", [0, 4, 16])
def test_report_and_metrics_that_disagree_fail(tmp_path, count):
    with pytest.raises(FlowError):
        search_flow.route_violations(CASES / "route_drc_eight.rpt", metrics(tmp_path, count))


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(FlowError):
        search_flow.route_violations(tmp_path / "5_route_drc.rpt", CASES / "route_metrics_zero.json")


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(FlowError):
        search_flow.route_violations(CASES / "route_drc_eight.rpt", tmp_path / "5_2_route.json")


def test_garbled_route_report_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text((CASES / "route_drc_eight.rpt").read_text() + "Segmentation fault\n")
    with pytest.raises(FlowError):
        search_flow.route_violations(report, metrics(tmp_path, 8))


@pytest.mark.parametrize("value", ["8", 8.0, None, True])
def test_metrics_count_that_is_not_an_integer_fails(tmp_path, value):
    with pytest.raises(FlowError):
        search_flow.route_violations(CASES / "route_drc_eight.rpt", metrics(tmp_path, value))


def test_metrics_without_the_final_count_fail(tmp_path):
    data = json.loads((CASES / "route_metrics_zero.json").read_text())
    del data["detailedroute__route__drc_errors"]
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FlowError):
        search_flow.route_violations(CASES / "route_drc_eight.rpt", path)


# slack of one corner

def test_slow_corner_log_gives_its_hold_slack():
    # setup 14.9647 ns, hold 0.4654 ns in this run
    assert search_flow.corner_slack((CASES / "sta_slow.log").read_text()) == pytest.approx(0.4654)


def test_fast_corner_log_gives_its_hold_slack():
    assert search_flow.corner_slack((CASES / "sta_fast.log").read_text()) == pytest.approx(0.1933)


@pytest.mark.parametrize("setup, hold, worst", [
    (-0.3125, 0.2, -0.3125),
    (0.2, -0.3125, -0.3125),
    (1.5, 3.0, 1.5),
    (3.0, 1.5, 1.5),
])
def test_worst_of_setup_and_hold_in_either_order(setup, hold, worst):
    assert search_flow.corner_slack(sta_output(setup, hold)) == pytest.approx(worst)


def test_missing_io_delays_fail():
    with pytest.raises(FlowError):
        search_flow.corner_slack((CASES / "sta_no_io_delay.log").read_text())


@pytest.mark.parametrize("text", [
    "",
    sta_output(1.0, 0.5).replace("hold_slack_ns = 0.5\n", ""),
    sta_output(1.0, 0.5).replace("setup_slack_ns = 1.0\n", ""),
    sta_output("INF", 0.5),
    sta_output(1.0, "nan"),
    sta_output("1e30", 0.5),
    sta_output(1.0, 0.5) + "hold_slack_ns = 0.4\n",
    sta_output(1.0, 0.5) + "Error: sta.tcl, 9 cannot open spef\n",
])
def test_garbled_or_missing_slack_fails(text):
    with pytest.raises(FlowError):
        search_flow.corner_slack(text)
