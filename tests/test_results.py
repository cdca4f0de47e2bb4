# Results table tests

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))

from results import (BEGIN, END, ResultsError, corner_of, deck_cells, drawn_text, read_values,  # noqa: E402
                     replace_section, row_values, row_verdicts, run_name, statistic_of, table, verdict_text, worst)

VALUES = """row,where,value,unit,netlist
static_phase_error,tt sample 1,12.5,ps,layout
static_phase_error,tt sample 2,24.0,ps,layout
static_phase_error,ss_hot sample 1,28.0,ps,layout
core_clock_duty,tt,48.1,%,schematic
core_clock_duty,ss_hot,52.0,%,schematic
core_clock_duty,ss_hot,51.0,%,schematic
"""


def test_worst_of_a_maximum_is_the_largest_in_either_order():
    assert worst([12.0, 31.0], None, 30) == 31.0
    assert worst([31.0, 12.0], None, 30) == 31.0


def test_worst_of_a_minimum_is_the_smallest_in_either_order():
    assert worst([3.3, 3.1], 3.28, None) == 3.1
    assert worst([3.1, 3.3], 3.28, None) == 3.1


def test_worst_of_a_window_is_farthest_from_its_middle():
    assert worst([50.4, 48.0, 51.0], 47.5, 52.5) == 48.0
    assert worst([51.0, 48.0, 50.4], 47.5, 52.5) == 48.0


def test_no_values_is_none():
    assert worst([], None, 30) is None


def test_row_without_limit_fails():
    with pytest.raises(ResultsError):
        worst([1.0], None, None)


def test_values_are_read_with_their_corner_and_netlist(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = read_values(str(path))
    assert values[0] == ("static_phase_error", "tt sample 1", 12.5, "layout")
    assert len(values) == 6
    assert row_values(values, "static_phase_error", "tt") == ([12.5, 24.0], {"layout"}, True)
    assert row_values(values, "static_phase_error", "ss_hot") == ([28.0], {"layout"}, True)
    assert row_values(values, "static_phase_error", "ff_cold") == ([], set(), False)
    assert row_values(values, "core_clock_duty", "tt") == ([48.1], {"schematic"}, False)


def test_corner_is_read_from_the_place():
    assert corner_of("tt") == "tt"
    assert corner_of("ss_hot sample 8") == "ss_hot"
    assert corner_of("ff_cold") == "ff_cold"
    assert corner_of("ttx") is None
    assert corner_of("ss") is None
    assert corner_of("ss_hot, 3sigma of 8 samples") == "ss_hot"
    assert corner_of("ttx, 3sigma of 8 samples") is None


def test_statistic_is_read_from_the_place():
    assert statistic_of("tt, 3sigma of 8 samples") == "3sigma of 8 samples"
    assert statistic_of("tt sample 3") is None
    assert statistic_of("tt") is None
    assert statistic_of("tt,") is None


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(ResultsError):
        read_values(str(tmp_path / "nothing.csv"))
    cases = {
        "empty": "",
        "header only": "row,where,value,unit,netlist\n",
        "other header": "name,corner,value,unit,netlist\nrow,tt,1,ps,layout\n",
        "short line": "row,where,value,unit,netlist\nrow,tt,1\n",
        "not a number": "row,where,value,unit,netlist\nrow,tt,twelve,ps,layout\n",
        "no corner": "row,where,value,unit,netlist\nrow,,1,ps,layout\n",
    }
    for name, text in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.csv"
        path.write_text(text)
        with pytest.raises(ResultsError):
            read_values(str(path))


def test_verdicts_come_from_the_spec_check():
    report = {"checks": {"spec": {"items": [
        {"name": "static_phase_error", "status": "pass", "text": "24 ps"},
        {"name": "pump_window_spread", "status": "fail", "text": "34 ps", "pending": "reason"}]}}}
    assert row_verdicts(report) == {"static_phase_error": ("pass", False), "pump_window_spread": ("fail", True)}
    with pytest.raises(ResultsError):
        row_verdicts({"checks": {}})
    with pytest.raises(ResultsError):
        row_verdicts({"checks": {"spec": {"items": [{"status": "pass"}]}}})


def test_table_takes_the_worst_judged_value_in_either_order(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('''
[[bench]]
name = "pump"
deck = "bench/pump.sp"

[[spec]]
name = "static_phase_error"
figure = "pump.spe_ps"
max = 30
unit = "ps"

[[spec]]
name = "core_clock_duty"
figure = "clkdiv.duty_pct"
min = 47.5
max = 52.5
unit = "%"
corners = ["tt", "ss_hot"]
''')
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = read_values(str(path))
    verdicts = {"static_phase_error": ("pass", False), "core_clock_duty": ("fail", True)}
    assert verdict_text({"name": "jitter_stretch", "stretch": True}, verdicts) == "stretch row, gates nothing"
    assert verdict_text({"name": "jitter"}, verdicts) == "not judged"
    for ordered in (values, values[::-1]):
        lines = table(str(config), ordered, verdicts).splitlines()
        spe = next(line for line in lines if line.startswith("| static_phase_error "))
        assert "| 24 (2 samples) | 28 | no value |" in spe and "extracted layout" in spe and spe.endswith("| met |")
        duty = next(line for line in lines if line.startswith("| core_clock_duty "))
        assert "| 48.1 | 52 (worst of 2) |  |" in duty and duty.endswith("| missed, listed as pending |")


def test_statistic_row_shows_the_bound_that_binds_in_either_order(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('''
[[bench]]
name = "pump"
deck = "bench/pump.sp"

[[spec]]
name = "static_phase_error_3sigma"
figure = "pump.spe_ps"
max = 30
unit = "ps"
samples = 8
statistic = "3sigma"
''')
    path = tmp_path / "values.csv"
    path.write_text("""row,where,value,unit,netlist
static_phase_error_3sigma,"tt, 3sigma of 8 samples",6.5,ps,layout
static_phase_error_3sigma,"tt, 3sigma of 8 samples",34.96,ps,layout
static_phase_error_3sigma,"ss_hot, 3sigma of 8 samples",21.0,ps,layout
static_phase_error_3sigma,"ss_hot, 3sigma of 8 samples",2.0,ps,layout
""")
    values = read_values(str(path))
    verdicts = {"static_phase_error_3sigma": ("fail", True)}
    for ordered in (values, values[::-1]):
        line = table(str(config), ordered, verdicts).splitlines()[-1]
        assert "| 34.96 (3sigma of 8 samples) | 21 (3sigma of 8 samples) | no value |" in line
        assert line.endswith("| missed, listed as pending |")


def test_deck_cells_are_its_instances():
    deck = "* title\nxpfd vdd 0 ref fb hold up upb dn dnb pfd\nxm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    assert deck_cells(deck) == {"pfd"}
    assert "pll_core" in deck_cells(".include ../ip/pll_core.spice\n")


def test_drawn_cells_are_named_only_where_used():
    assert drawn_text({"pfd", "cp", "lpf"}, ["pfd", "cp"]) == ", pfd and cp extracted"
    assert drawn_text({"cp"}, ["pfd", "cp"]) == ", cp extracted"
    assert drawn_text({"vco", "bias"}, ["pfd", "cp"]) == ""
    assert drawn_text({"pll_core"}, ["pfd", "cp"]) == ", pfd and cp extracted"


def test_run_is_named_by_commit_and_verdict(tmp_path):
    tree = tmp_path / "clone"
    build = tree / "build" / "signoff" / "ocotillo"
    build.mkdir(parents=True)
    (build / "report.json").write_text('{"verdict": "OPEN"}')
    subprocess.run(["git", "init", "-q", str(tree)], check=True)
    (tree / "a.txt").write_text("a\n")
    git = ["git", "-C", str(tree), "-c", "user.name=t", "-c", "user.email=t@example.com"]
    subprocess.run(git + ["add", "a.txt"], check=True)
    subprocess.run(git + ["commit", "-qm", "a"], check=True)
    commit = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    assert run_name(str(build)) == f"the sign-off run of commit {commit}, verdict SIGNOFF OPEN"
    (tree / "a.txt").write_text("b\n")
    assert "uncommitted changes" in run_name(str(build))


def test_run_without_verdict_fails(tmp_path):
    build = tmp_path / "build" / "signoff" / "ocotillo"
    build.mkdir(parents=True)
    with pytest.raises(ResultsError):
        run_name(str(build))
    (build / "report.json").write_text("{not json")
    with pytest.raises(ResultsError):
        run_name(str(build))


def test_run_outside_git_fails(tmp_path):
    build = tmp_path / "build" / "signoff" / "ocotillo"
    build.mkdir(parents=True)
    (build / "report.json").write_text('{"verdict": "PASS"}')
    with pytest.raises(ResultsError):
        run_name(str(build))


def test_rewritten_docs_do_not_mark_the_run_changed(tmp_path):
    tree = tmp_path / "clone"
    build = tree / "build" / "signoff" / "ocotillo"
    build.mkdir(parents=True)
    (build / "report.json").write_text('{"verdict": "FAIL"}')
    (tree / "doc").mkdir()
    (tree / "doc" / "results.md").write_text("old\n")
    subprocess.run(["git", "init", "-q", str(tree)], check=True)
    git = ["git", "-C", str(tree), "-c", "user.name=t", "-c", "user.email=t@example.com"]
    (tree / "README.md").write_text("old\n")
    subprocess.run(git + ["add", "doc", "README.md"], check=True)
    subprocess.run(git + ["commit", "-qm", "a"], check=True)
    (tree / "doc" / "results.md").write_text("new\n")
    (tree / "README.md").write_text("new\n")
    assert run_name(str(build)).endswith("verdict SIGNOFF FAIL")
    assert "uncommitted" not in run_name(str(build))


def test_section_between_markers_is_replaced():
    text = f"# Sheet\n\n{BEGIN}\n\nold table\n\n{END}\n\n## Pins\n"
    out = replace_section(text, "new table")
    assert "new table" in out and "old table" not in out
    assert out.startswith("# Sheet\n") and out.endswith("## Pins\n")
    assert replace_section(out, "third") == f"# Sheet\n\n{BEGIN}\n\nthird\n\n{END}\n\n## Pins\n"


def test_missing_or_swapped_markers_fail():
    with pytest.raises(ResultsError):
        replace_section(f"{BEGIN}\nno end\n", "x")
    with pytest.raises(ResultsError):
        replace_section(f"{END}\n{BEGIN}\n", "x")
    with pytest.raises(ResultsError):
        replace_section(f"{BEGIN}{END}{BEGIN}{END}", "x")
