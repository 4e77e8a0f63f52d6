# ---------------------------------------------------------------------------
# test_flow_report.py  tests of the routed flow's figures
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_report  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return str(CASES / name)


def run(capsys, route="route_clean", corners=("slow", "fast"), final="final.json", seconds="106.2"):
    argv = ["--route-metrics", case(f"{route}.json"), "--route-drc", case(f"{route}.rpt"),
            "--final-metrics", case(final), "--flow-seconds", seconds]
    for corner in corners:
        argv += ["--sta", f"{corner}={case(f'sta_{corner}.rpt')}"]
    status = flow_report.main(argv)
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures


# ---------------------------------------------------------------------------
# Route violations
# ---------------------------------------------------------------------------

def test_clean_route_counts_zero():
    assert flow_report.route_violations(case("route_clean.json"), case("route_clean.rpt")) == 0


def test_listed_violations_are_counted():
    assert flow_report.route_violations(case("route_two.json"), case("route_two.rpt")) == 2


def test_list_that_disagrees_with_metric_fails():
    with pytest.raises(flow_report.ReportError, match="2 violations listed"):
        flow_report.route_violations(case("route_clean.json"), case("route_two.rpt"))


def test_missing_metric_fails():
    with pytest.raises(flow_report.ReportError, match="no detailedroute__route__drc_errors"):
        flow_report.route_violations(case("route_no_metric.json"), case("route_clean.rpt"))


def test_garbled_violation_list_fails():
    with pytest.raises(flow_report.ReportError, match="no violation entries"):
        flow_report.route_violations(case("route_clean.json"), case("route_garbled.rpt"))


def test_missing_violation_list_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(case("route_clean.json"), case("route_absent.rpt"))


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

def test_corner_slack_is_read():
    assert flow_report.corner_slack(case("sta_fast.rpt")) == (199.3336, 0.1308)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_each_check_is_taken_in_either_order(order):
    corners = {name: case(f"sta_{name}.rpt") for name in order}
    _, setup, hold = flow_report.worst_slack(corners)
    assert setup == 198.7395
    assert hold == 0.1308


def test_negative_slack_keeps_its_sign():
    _, setup, hold = flow_report.worst_slack({"slow": case("sta_failing.rpt"),
                                              "fast": case("sta_fast.rpt")})
    assert setup == -1.25
    assert hold == -0.05


@pytest.mark.parametrize("report, message", [
    ("sta_no_path.rpt", "no constrained path"),
    ("sta_unconstrained.rpt", "check_setup found"),
    ("sta_garbled.rpt", "unread line"),
    ("sta_no_hold.rpt", "no worst_hold_slack_ns"),
    ("sta_absent.rpt", "No such file"),
])
def test_bad_corner_report_fails(report, message):
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.corner_slack(case(report))


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

def test_figures_are_printed(capsys):
    status, figures = run(capsys)
    assert status == 0
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == 198.7395
    assert figures["hold_slack_ns"] == 0.1308
    assert figures["setup_slack_slow_ns"] == 198.7395
    assert figures["hold_slack_fast_ns"] == 0.1308
    assert figures["cell_count"] == 327
    assert figures["flow_wall_s"] == 106.2


def test_failing_corner_sets_the_figure(capsys):
    status, figures = run(capsys, route="route_two", corners=("fast", "failing"))
    assert status == 0
    assert figures["route_violations"] == 2
    assert figures["setup_slack_ns"] == -1.25
    assert figures["hold_slack_ns"] == -0.05


@pytest.mark.parametrize("options", [
    {"corners": ("slow", "garbled")},
    {"route": "route_no_metric"},
    {"final": "route_no_metric.json"},
    {"final": "absent.json"},
])
def test_bad_input_exits_non_zero(capsys, options):
    status, figures = run(capsys, **options)
    assert status == 1
    assert figures == {}
