# Corner crossings record tests

import os

import pytest

from crossings import Crossing, Limit, RecordError, Run, parse_output, read_limits, results_table, write_record

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.join(os.path.dirname(__file__), "..")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_figures_of_a_moved_corner():
    figures = parse_output(case("crossings_pump_output.txt"), "pump", "ss_hot")
    assert figures["spe_ps"] == (7.576, 7.576)
    assert figures["spe_hi_ps"] == (-7.576, -7.576)
    assert figures["spur_dbc"] == (-70.85, -70.85)
    assert len(figures) == 7


def test_figures_of_two_moved_values():
    figures = parse_output(case("crossings_bank_output.txt"), "bank", "ff_cold")
    assert figures == {"window_on": (1.0871e-06,) * 2, "track_window_us": (0.97315,) * 2, "hold_settle_us": (0.0885,) * 2}


def test_figure_printed_as_a_range():
    figures = parse_output(case("crossings_osc_output.txt"), "osc", "ss_hot")
    assert figures["tfirst"] == (2.0104e-09, 2.3448e-09)
    assert figures["kvco_ratio_max"] == (1.255, 1.255)


def test_downward_range_raises():
    with pytest.raises(RecordError, match="downwards"):
        parse_output(case("crossings_range_output.txt"), "osc", "tt")


def test_line_of_another_bench_or_corner_is_not_taken():
    text = case("crossings_pump_output.txt") + case("crossings_bank_output.txt")
    with pytest.raises(RecordError):
        parse_output(text, "pump", "ff_cold")
    with pytest.raises(RecordError):
        parse_output(text, "osc", "ss_hot")


def test_failed_run_raises():
    with pytest.raises(RecordError, match="found nothing"):
        parse_output(case("crossings_failed_output.txt"), "osc", "tt")


def test_garbled_value_raises():
    with pytest.raises(RecordError, match="fall_ps"):
        parse_output(case("crossings_garbled_output.txt"), "clkdiv", "ss_hot_rclow")


def test_empty_output_raises():
    with pytest.raises(RecordError):
        parse_output("", "bank", "tt")


def test_limits_either_side():
    maximum = Limit("pump.spe_ps", None, 30, "ps", "row")
    assert maximum.met(29.9) and not maximum.met(30.1)
    minimum = Limit("bank.track_window_us", 1.0, None, "us", "row")
    assert minimum.met(1.01) and not minimum.met(0.97)
    window = Limit("clkdiv.duty_pct", 47.5, 52.5, "%", "row")
    assert window.met(50) and not window.met(47.4) and not window.met(52.6)


def test_lone_positive_maximum_is_not_met_by_a_negative_figure():
    assert not Limit("pump.spe_ps", None, 30, "ps", "row").met(-5)
    assert Limit("pump.spur_dbc", None, -40, "dBc", "row").met(-70)
    assert not Limit("pump.spur_dbc", None, -40, "dBc", "row").met(-30)


def test_limits_follow_the_include_and_skip_stretch(monkeypatch):
    monkeypatch.chdir(ROOT)
    limits = read_limits("tests/cases/crossings_config.toml")
    assert [limit.high for limit in limits["pump.spe_ps"]] == [30]
    assert [(limit.low, limit.high) for limit in limits["clkdiv.duty_pct"]] == [(47.5, 52.5)]
    assert limits["bank.track_window_us"][0].low == 1.0


def test_missing_configuration_raises(tmp_path):
    with pytest.raises(RecordError):
        read_limits(str(tmp_path / "none.toml"))


def test_table_marks_met_missed_and_failed():
    slow = Crossing("slow_cold", "ss_hot", {"temp": "-40"}, "")
    fast = Crossing("fast_hot_low", "ff_cold", {"temp": "125", "vdd": "1.71"}, "")
    limits = {"bank.track_window_us": [Limit("bank.track_window_us", 1.0, None, "us", "row window")]}
    runs = [
        Run("bank", slow, figures={"track_window_us": (1.93, 1.93)}, cpu_s=9.4),
        Run("bank", fast, figures={"track_window_us": (0.97, 0.97)}, cpu_s=8.6),
        Run("osc", slow, failure="the measure tlast found nothing", cpu_s=3.0),
    ]
    table = results_table(runs, limits, [slow, fast], [("bank", "bias, vco"), ("osc", "vco")])
    assert "| track_window_us | at least 1 us (row window) | 1.93 met | **0.97 missed** |" in table
    assert "At slow_cold the run failed: the measure tlast found nothing" in table
    assert "| bank | fast_hot_low | ff_cold temp=125 vdd=1.71 | 9 | missed track_window_us |" in table
    assert "| osc | slow_cold | ss_hot temp=-40 | 3 | failed |" in table
    assert "| osc | fast_hot_low" not in table


def test_record_keeps_the_text_around_the_table(tmp_path):
    path = tmp_path / "record.md"
    path.write_text(case("crossings_record.md"))
    write_record(str(path), "new table\n")
    text = path.read_text()
    assert "old table" not in text and "new table" in text
    assert text.startswith("# Record") and text.rstrip().endswith("Text after.")


def test_record_without_markers_raises(tmp_path):
    path = tmp_path / "record.md"
    path.write_text("# Record\n")
    with pytest.raises(RecordError):
        write_record(str(path), "table")


def test_range_is_judged_at_both_ends():
    slow = Crossing("slow_cold", "ss_hot", {}, "")
    limits = {"osc.kvco_ratio": [Limit("osc.kvco_ratio", 0.85, 1.15, "", "plan")]}
    for span, verdict in (((1.0, 1.2), "missed"), ((0.8, 1.0), "missed"), ((0.9, 1.1), "met")):
        run = Run("osc", slow, figures={"kvco_ratio": span})
        table = results_table([run], limits, [slow], [("osc", "vco")])
        row = table.split("| kvco_ratio |")[1].splitlines()[0]
        assert verdict in row, (span, row)
