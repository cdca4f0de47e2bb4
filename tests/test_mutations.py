# Mutation run tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))

from mutations import (BEGIN, END, MutationError, PATCHES, caught_by, failed_cases, patched_files,  # noqa: E402
                       read_header, replace_marked, table)

HEADER = "This patch is a deliberate test bug for the logic bench.\nSlip: lock after one window\n\ndiff --git a/x b/x\n"


def cases(**passed):
    return {name: {"passed": value} for name, value in passed.items()}


def test_the_slip_is_read_from_the_header():
    assert read_header(HEADER, "x.patch") == "lock after one window"


@pytest.mark.parametrize("text", [
    "",
    "Slip: lock after one window\ndiff --git a/x b/x\n",
    "This patch is a deliberate test bug.\ndiff --git a/x b/x\nSlip: hidden in the diff\n",
    "This patch is a deliberate test bug.\nSlip: \ndiff --git a/x b/x\n",
])
def test_a_patch_without_its_header_is_refused(text):
    with pytest.raises(MutationError):
        read_header(text, "x.patch")


def test_every_kept_patch_opens_as_a_test_bug():
    patches = sorted(PATCHES.glob("*.patch"))
    assert len(patches) == 5
    for path in patches:
        assert read_header(path.read_text(), path.name)


def test_caught_cases_are_those_that_fail_only_with_the_slip():
    baseline = cases(relock=True, cold_start=True, ramp_cold=True)
    assert caught_by(baseline, cases(relock=False, cold_start=True, ramp_cold=True), "m") == ["relock"]
    assert caught_by(baseline, cases(relock=True, cold_start=True, ramp_cold=True), "m") == []


def test_a_failing_baseline_or_a_missing_case_is_refused():
    with pytest.raises(MutationError):
        caught_by(cases(relock=False, cold_start=True), cases(relock=False, cold_start=False), "m")
    with pytest.raises(MutationError):
        caught_by(cases(relock=True, cold_start=True), cases(relock=False), "m")


@pytest.mark.parametrize("results", [{}, {"cases": {}}, {"cases": {"relock": {}}}, {"cases": {"relock": {"passed": 1}}},
                                     [], None])
def test_garbled_results_are_refused(results):
    with pytest.raises(MutationError):
        failed_cases(results, "m")


def test_failed_cases_are_listed():
    assert failed_cases({"cases": cases(relock=False, cold_start=True)}, "m") == ["relock"]


def test_the_table_lists_misses_and_catches():
    text = table([("full search on every relock", "tests/mutations/a.patch", ["relock"]),
                  ("count on the rising edge", "tests/mutations/b.patch", [])], "abc1234", "p.json")
    assert "abc1234" in text and "tb/mutations.py" in text
    assert "| full search on every relock | `tests/mutations/a.patch` | yes | relock |" in text
    assert "| count on the rising edge | `tests/mutations/b.patch` | no, a listed miss | none |" in text


def test_the_table_goes_between_the_markers_only():
    text = f"# Title\n\nbefore\n{BEGIN}\nold table\n{END}\nafter\n"
    assert replace_marked(text, "new") == f"# Title\n\nbefore\n{BEGIN}\nnew\n{END}\nafter\n"


@pytest.mark.parametrize("text", [
    "no markers\n",
    f"{BEGIN}\n{END}\n{BEGIN}\n{END}\n",
    f"a\n{END}\n{BEGIN}\n",
    f"a\n{BEGIN}\n",
    f"a {BEGIN}\n{END}\n",
])
def test_misplaced_markers_are_refused(text):
    with pytest.raises(MutationError):
        replace_marked(text, "table")


def test_the_patched_files_come_from_the_diff():
    text = HEADER + "--- a/rtl/x.sv\n+++ b/rtl/x.sv\n@@ -1 +1 @@\n-a\n+b\n"
    assert patched_files(text) == ["rtl/x.sv"]
    with pytest.raises(MutationError):
        patched_files(HEADER)
