# Deck result cache tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

from deckcache import CacheError, DeckCache, deck_outputs, instance_subckt, logical_lines  # noqa: E402

CELLS = """* cells
.subckt inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt buf vdd vss a y
x1 vdd vss a m inv
x2 vdd vss m y inv
.ends
.subckt filter a
xr1 a b vss sky130_fd_pr__res_high_po_0p69 l=36.25
.ends
"""


def project(tmp_path, name, cells=CELLS):
    root = tmp_path / name / "root"
    workdir = tmp_path / name / "work"
    os.makedirs(root / "ip")
    os.makedirs(workdir)
    kit = tmp_path / "kit.spice"
    if not kit.exists():
        kit.write_text("* kit\n")
    (workdir / "header.spice").write_text(f".param vdd=1.8\n.include {kit}\n")
    (workdir / "cells.spice").write_text(cells)
    (root / "ip" / "coil.spice").write_text(".subckt coil a b\nl1 a b 1n\n.ends\n")
    return str(root), str(workdir)


def deck(root, workdir, top="xb vdd 0 in out buf"):
    return (f"* test deck\n.include {workdir}/header.spice\n.include {workdir}/cells.spice\n"
            f".include {root}/ip/coil.spice\n{top}\n.control\ntran 1p 1n\n"
            f"wrdata out.txt v(out)\nwrdata {workdir}/second.txt v(in)\n.endc\n.end\n")


def test_logical_lines_join_continuations():
    assert logical_lines("* c\nx1 a b\n+ sub w=1\n\nr1 a 0 1k\n") == ["x1 a b  sub w=1", "r1 a 0 1k"]
    with pytest.raises(CacheError):
        logical_lines("+ orphan\n")


def test_instance_subckt():
    assert instance_subckt("x1 a b inv") == "inv"
    assert instance_subckt("X2 a b BUF w=1 l=2") == "buf"
    assert instance_subckt("x3 a b filt params: r=1") == "filt"
    assert instance_subckt("r1 a b 1k") is None
    with pytest.raises(CacheError):
        instance_subckt("x4 w=1")


def test_key_follows_the_content_not_the_folders(tmp_path):
    root_a, work_a = project(tmp_path, "a")
    root_b, work_b = project(tmp_path, "b")
    first = DeckCache(str(tmp_path / "cache"), root_a).key(deck(root_a, work_a), work_a)
    second = DeckCache(str(tmp_path / "cache"), root_b).key(deck(root_b, work_b), work_b)
    assert first == second


def test_key_sees_a_change_in_a_reached_cell_only(tmp_path):
    root_a, work_a = project(tmp_path, "a")
    root_b, work_b = project(tmp_path, "b", CELLS.replace("w=2 l=0.15", "w=3 l=0.15"))
    root_c, work_c = project(tmp_path, "c", CELLS.replace("0p69", "1p41"))
    base = DeckCache("", root_a).key(deck(root_a, work_a), work_a)
    assert DeckCache("", root_b).key(deck(root_b, work_b), work_b) != base
    assert DeckCache("", root_c).key(deck(root_c, work_c), work_c) == base
    top = "xf in filter"
    assert DeckCache("", root_c).key(deck(root_c, work_c, top), work_c) != \
        DeckCache("", root_a).key(deck(root_a, work_a, top), work_a)


def test_key_sees_the_header_and_the_kit_files(tmp_path):
    root, workdir = project(tmp_path, "a")
    cache = DeckCache("", root)
    base = cache.key(deck(root, workdir), workdir)
    with open(os.path.join(workdir, "header.spice"), "a") as handle:
        handle.write(".temp 125\n")
    hotter = cache.key(deck(root, workdir), workdir)
    assert hotter != base
    with open(tmp_path / "kit.spice", "a") as handle:
        handle.write("* changed kit\n")
    assert cache.key(deck(root, workdir), workdir) != hotter


def test_key_fails_on_a_missing_include_or_an_open_subckt(tmp_path):
    root, workdir = project(tmp_path, "a")
    cache = DeckCache("", root)
    with pytest.raises(CacheError):
        cache.key(f".include {workdir}/nothing.spice\n", workdir)
    with pytest.raises(CacheError):
        cache.key(".subckt open a\nr1 a 0 1k\n", workdir)


def test_outputs_are_named_ahead_or_not_cached(tmp_path):
    workdir = str(tmp_path)
    assert deck_outputs("wrdata b.txt v(x)\nwrite a.raw\n", workdir) == ["a.raw", "b.txt"]
    assert deck_outputs(f"wrdata {workdir}/c.txt v(x)\n", workdir) == ["c.txt"]
    assert deck_outputs("wrdata $&name v(x)\n", workdir) is None
    assert deck_outputs("wrdata /elsewhere/d.txt v(x)\n", workdir) is None
    assert deck_outputs('echo "filter 0 $&yr" >> e.txt\nprint v(x) > f.txt\n', workdir) == ["e.txt", "f.txt"]
    assert deck_outputs("shell cp a.txt b.txt\n", workdir) is None


def test_store_and_restore_round_trip(tmp_path):
    root, workdir = project(tmp_path, "a")
    cache = DeckCache(str(tmp_path / "cache"), root)
    text = deck(root, workdir)
    assert not cache.restore("run", text, workdir)

    # a finished run
    for name, body in (("out.txt", "time v(out)\n1 2\n"), ("second.txt", "time v(in)\n3 4\n"), ("run.log", "done\n")):
        with open(os.path.join(workdir, name), "w") as handle:
            handle.write(body)
    assert cache.store(os.path.join(workdir, "run.log"))

    # the same deck in another copy of the project reads the results back
    root_b, work_b = project(tmp_path, "b")
    again = DeckCache(str(tmp_path / "cache"), root_b)
    assert again.restore("copy", deck(root_b, work_b), work_b)
    with open(os.path.join(work_b, "out.txt")) as handle:
        assert handle.read() == "time v(out)\n1 2\n"
    with open(os.path.join(work_b, "copy.log")) as handle:
        assert handle.read() == "done\n"


def test_a_run_that_missed_an_output_is_not_kept(tmp_path):
    root, workdir = project(tmp_path, "a")
    cache = DeckCache(str(tmp_path / "cache"), root)
    assert not cache.restore("run", deck(root, workdir), workdir)
    with open(os.path.join(workdir, "out.txt"), "w") as handle:
        handle.write("time v(out)\n")
    with open(os.path.join(workdir, "run.log"), "w") as handle:
        handle.write("done\n")
    assert not cache.store(os.path.join(workdir, "run.log"))
    assert not cache.restore("run", deck(root, workdir), workdir)
