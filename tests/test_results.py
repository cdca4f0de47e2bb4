# Results table tests

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))

from results import (BEGIN, END, ResultsError, corner_values, deck_cells, drawn_text, read_figures,  # noqa: E402
                     replace_section, run_name, worst)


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


def test_figures_are_read_and_garbage_skipped(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("spe_ps = 21.5\nnoise here\nspur_dbc = -70\nspe_ps = nonsense\n")
    assert read_figures(str(log)) == {"spe_ps": 21.5, "spur_dbc": -70.0}


def test_samples_are_gathered_per_corner(tmp_path):
    for folder, value in (("tt_sample_1", 10.0), ("tt_sample_2", 25.0), ("ss_hot_sample_1", 40.0)):
        path = tmp_path / "spec" / "pump" / folder
        path.mkdir(parents=True)
        (path / "post.log").write_text(f"spe_ps = {value}\n")
    assert sorted(corner_values(str(tmp_path), "pump", "spe_ps", "tt")) == [10.0, 25.0]
    assert corner_values(str(tmp_path), "pump", "spe_ps", "ff_cold") == []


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
    subprocess.run(git + ["add", "doc"], check=True)
    subprocess.run(git + ["commit", "-qm", "a"], check=True)
    (tree / "doc" / "results.md").write_text("new\n")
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
