# Flow report figure tests

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

from report import (  # noqa: E402
    ReportError, check_against_metrics, corner_slacks, design_size, drc_violations, reported_slacks,
)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def write_json(path, table):
    path.write_text(json.dumps(table))
    return str(path)


def test_corner_slacks_keep_each_corner_and_check_apart():
    slacks = corner_slacks(case("flow_corner_slack.rpt"))
    assert slacks == {
        ("slow_hot", "setup"): pytest.approx(0.1423),
        ("slow_hot", "hold"): pytest.approx(0.3511),
        ("slow_cold", "setup"): pytest.approx(0.0871),
        ("slow_cold", "hold"): pytest.approx(0.4102),
        ("fast", "setup"): pytest.approx(4.8820),
        ("fast", "hold"): pytest.approx(0.1074),
    }


def test_slow_figures_take_the_worse_temperature():
    reported = reported_slacks(corner_slacks(case("flow_corner_slack.rpt")))
    assert reported == {
        ("slow", "setup"): pytest.approx(0.0871),
        ("slow", "hold"): pytest.approx(0.3511),
        ("fast", "setup"): pytest.approx(4.8820),
        ("fast", "hold"): pytest.approx(0.1074),
    }


@pytest.mark.parametrize("hot, cold", [(0.30, -0.12), (-0.12, 0.30)])
def test_slow_figures_in_both_orders(hot, cold):
    slacks = {(corner, check): 1.0 for corner in ("slow_hot", "slow_cold", "fast") for check in ("setup", "hold")}
    slacks[("slow_hot", "setup")] = hot
    slacks[("slow_cold", "setup")] = cold
    slacks[("slow_hot", "hold")] = cold
    slacks[("slow_cold", "hold")] = hot
    reported = reported_slacks(slacks)
    assert reported[("slow", "setup")] == pytest.approx(-0.12)
    assert reported[("slow", "hold")] == pytest.approx(-0.12)
    assert reported[("fast", "setup")] == pytest.approx(1.0)


def test_negative_slack_keeps_its_sign(tmp_path):
    text = open(case("flow_corner_slack.rpt")).read().replace("setup 0.1423", "setup -0.1423")
    report = tmp_path / "negative.rpt"
    report.write_text(text)
    assert corner_slacks(str(report))[("slow_hot", "setup")] == pytest.approx(-0.1423)


@pytest.mark.parametrize("name", ["flow_corner_slack_garbled.rpt", "flow_corner_slack_cut.rpt", "missing.rpt"])
def test_bad_corner_report_raises(name):
    with pytest.raises(ReportError):
        corner_slacks(case(name))


def test_repeated_or_unknown_entry_raises(tmp_path):
    text = open(case("flow_corner_slack.rpt")).read()
    changes = (
        ("repeated", text.replace("fast hold", "slow_hot hold")),
        ("unknown", text.replace("fast", "typical")),
        ("old name", text.replace("slow_hot", "slow")),
    )
    for name, changed in changes:
        report = tmp_path / f"{name}.rpt"
        report.write_text(changed)
        with pytest.raises(ReportError):
            corner_slacks(str(report))


def test_unconstrained_corner_raises(tmp_path):
    text = open(case("flow_corner_slack.rpt")).read().replace("hold 0.1074", "hold INF")
    report = tmp_path / "unconstrained.rpt"
    report.write_text(text)
    with pytest.raises(ReportError):
        corner_slacks(str(report))


def test_metrics_agree_with_the_worse_corner():
    slacks = corner_slacks(case("flow_corner_slack.rpt"))
    check_against_metrics(slacks, case("flow_finish.json"))


@pytest.mark.parametrize("hot, cold, fast", [(0.1423, 0.9000, 0.9500), (0.9000, 0.1423, 0.9500), (0.9000, 0.9500, 0.1423)])
def test_metrics_check_picks_the_worst_corner_in_every_order(tmp_path, hot, cold, fast):
    slacks = {("slow_hot", "setup"): hot, ("slow_cold", "setup"): cold, ("fast", "setup"): fast,
              ("slow_hot", "hold"): 0.3511, ("slow_cold", "hold"): 0.4102, ("fast", "hold"): 0.1074}
    matching = write_json(tmp_path / "matching.json", {
        "finish__timing__setup__ws": 0.142318, "finish__timing__hold__ws": 0.107391})
    check_against_metrics(slacks, matching)

    # A better corner alone must not pass for the worst
    metrics = write_json(tmp_path / "finish.json", {
        "finish__timing__setup__ws": 0.9, "finish__timing__hold__ws": 0.1074})
    with pytest.raises(ReportError):
        check_against_metrics(slacks, metrics)


def test_metrics_without_worst_slack_raise(tmp_path):
    slacks = corner_slacks(case("flow_corner_slack.rpt"))
    metrics = write_json(tmp_path / "finish.json", {"finish__timing__setup__ws": 0.142318})
    with pytest.raises(ReportError):
        check_against_metrics(slacks, metrics)


def test_drc_count_from_metrics_and_report():
    assert drc_violations(case("flow_route.json"), case("flow_route_drc.rpt")) == 2


def test_clean_route(tmp_path):
    metrics = write_json(tmp_path / "route.json", {"detailedroute__route__drc_errors": 0})
    report = tmp_path / "drc.rpt"
    report.write_text("")
    assert drc_violations(metrics, str(report)) == 0


def test_drc_count_disagreeing_with_report_raises(tmp_path):
    metrics = write_json(tmp_path / "route.json", {"detailedroute__route__drc_errors": 0})
    with pytest.raises(ReportError):
        drc_violations(metrics, case("flow_route_drc.rpt"))


@pytest.mark.parametrize("table", [{}, {"detailedroute__route__drc_errors": "none"}, {"detailedroute__route__drc_errors": 1.5}])
def test_bad_drc_metric_raises(tmp_path, table):
    metrics = write_json(tmp_path / "route.json", table)
    with pytest.raises(ReportError):
        drc_violations(metrics, case("flow_route_drc.rpt"))


def test_missing_or_garbled_metrics_raise(tmp_path):
    garbled = tmp_path / "route.json"
    garbled.write_text('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(ReportError):
        drc_violations(str(garbled), case("flow_route_drc.rpt"))
    with pytest.raises(ReportError):
        drc_violations(case("missing.json"), case("flow_route_drc.rpt"))
    with pytest.raises(ReportError):
        drc_violations(case("flow_route.json"), case("missing_drc.rpt"))


def test_design_size():
    assert design_size(case("flow_finish.json")) == (1353, pytest.approx(11265.8))
