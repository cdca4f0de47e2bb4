# Flow report figure tests

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

from report import (  # noqa: E402
    ReportError, check_against_metrics, check_parasitics, corner_report, corner_slacks, design_size, drc_violations,
    reported_slacks,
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
        ("slow_hot", "setup"): pytest.approx(0.1296),
        ("slow_hot", "hold"): pytest.approx(0.3570),
        ("slow_cold", "setup"): pytest.approx(0.1204),
        ("slow_cold", "hold"): pytest.approx(0.4169),
        ("fast", "setup"): pytest.approx(4.8791),
        ("fast", "hold"): pytest.approx(0.1158),
    }


def test_shared_slacks_rules_and_spef_are_kept_apart_from_own():
    report = corner_report(case("flow_corner_slack.rpt"))
    assert report.shared[("slow_cold", "setup")] == pytest.approx(0.0871)
    assert report.shared[("fast", "hold")] == pytest.approx(0.1074)
    assert report.rules["fast"].endswith("rules.openrcx.sky130A.min.calibre")
    assert report.rules["slow_cold"].endswith("rules.openrcx.sky130A.max.calibre")
    assert report.parasitics["slow_hot"].endswith("6_final_slow_hot.spef")
    assert len(set(report.parasitics.values())) == 3


def test_slow_figures_take_the_worse_temperature():
    reported = reported_slacks(corner_slacks(case("flow_corner_slack.rpt")))
    assert reported == {
        ("slow", "setup"): pytest.approx(0.1204),
        ("slow", "hold"): pytest.approx(0.3570),
        ("fast", "setup"): pytest.approx(4.8791),
        ("fast", "hold"): pytest.approx(0.1158),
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
    text = open(case("flow_corner_slack.rpt")).read().replace("own setup 0.1296", "own setup -0.1296")
    report = tmp_path / "negative.rpt"
    report.write_text(text)
    assert corner_slacks(str(report))[("slow_hot", "setup")] == pytest.approx(-0.1296)


@pytest.mark.parametrize("name", [
    "flow_corner_slack_garbled.rpt", "flow_corner_slack_cut.rpt", "flow_corner_slack_no_fast.rpt",
    "flow_corner_slack_shared_spef.rpt", "missing.rpt",
])
def test_bad_corner_report_raises(name):
    with pytest.raises(ReportError):
        corner_slacks(case(name))


def test_repeated_unknown_or_missing_entry_raises(tmp_path):
    text = open(case("flow_corner_slack.rpt")).read()
    changes = (
        ("repeated section", text.replace("corner fast", "corner slow_hot")),
        ("repeated slack", text.replace("own setup 4.8791", "own hold 4.8791")),
        ("unknown corner", text.replace("fast", "typical")),
        ("old name", text.replace("slow_hot", "slow")),
        ("unknown parasitics", text.replace("own setup 0.1204", "nominal setup 0.1204")),
        ("no rules", "\n".join(line for line in text.splitlines() if not line.endswith("min.calibre"))),
        ("no spef", "\n".join(line for line in text.splitlines() if not line.endswith("6_final_fast.spef"))),
        ("no shared figure", text.replace("shared hold 0.4102\n", "")),
        ("before a section", "own setup 0.1\n" + text),
        ("old format", "slow_hot setup 0.1423\n" + text),
    )
    for name, changed in changes:
        report = tmp_path / "changed.rpt"
        report.write_text(changed)
        with pytest.raises(ReportError):
            corner_slacks(str(report))


def test_unconstrained_corner_raises(tmp_path):
    text = open(case("flow_corner_slack.rpt")).read().replace("own hold 0.1158", "own hold INF")
    report = tmp_path / "unconstrained.rpt"
    report.write_text(text)
    with pytest.raises(ReportError):
        corner_slacks(str(report))


def spef_report(tmp_path, texts):
    lines = []
    for corner, text in texts.items():
        spef = tmp_path / f"6_final_{corner}.spef"
        if text is not None:
            spef.write_text(text)
        lines += [f"corner {corner}", "rules /pdk/rules", f"parasitics {spef}",
                  "shared setup 1.0", "shared hold 1.0", "own setup 1.0", "own hold 1.0"]
    report = tmp_path / "corner_slack.rpt"
    report.write_text("\n".join(lines) + "\n")
    return corner_report(str(report))


SPEF = '*SPEF "ieee 1481-1999"\n*DESIGN "pll_ctrl"\n*D_NET *1 0.0012\n*END\n'


def test_each_corner_spef_is_checked(tmp_path):
    check_parasitics(spef_report(tmp_path, {"slow_hot": SPEF, "slow_cold": SPEF, "fast": SPEF}), "pll_ctrl")

    bad = (
        ("missing", None),
        ("other design", SPEF.replace("pll_ctrl", "pll_core")),
        ("no nets", SPEF.replace("*D_NET *1 0.0012\n", "")),
    )
    for name, text in bad:
        report = spef_report(tmp_path, {"slow_hot": SPEF, "slow_cold": SPEF, "fast": text})
        if text is None:
            (tmp_path / "6_final_fast.spef").unlink(missing_ok=True)
        with pytest.raises(ReportError):
            check_parasitics(report, "pll_ctrl")


def test_metrics_agree_with_the_worse_shared_corner():
    report = corner_report(case("flow_corner_slack.rpt"))
    check_against_metrics(report.shared, case("flow_finish.json"))

    # Own parasitics move the slacks away from the metrics
    with pytest.raises(ReportError):
        check_against_metrics(report.slacks, case("flow_finish.json"))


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
    slacks = corner_report(case("flow_corner_slack.rpt")).shared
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
