# Power-down post-processing tests

import os
import shutil
import subprocess
import sys

import pytest

import powerdown_post
from waves import MeasureError

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "bench", "powerdown_post.py")
CASES = os.path.join(HERE, "cases")


def test_levels_are_taken_at_the_end_of_the_run():
    levels = powerdown_post.read_levels(os.path.join(CASES, "powerdown_nodes.txt"))
    assert levels["xpll.xvco.tail"] == pytest.approx(0.5)
    assert levels["xpll.xc2c.c"] == pytest.approx(0.37)
    assert "time" not in levels


def test_only_the_counted_blocks_between_20_and_80_percent():
    levels = powerdown_post.read_levels(os.path.join(CASES, "powerdown_nodes.txt"))
    found, total = powerdown_post.mid_rail_nodes(levels)
    assert [name for name, _ in found] == ["xpll.xbuf.vb", "xpll.xc2c.c", "xpll.xvco.tail"]
    assert total == 6


def test_the_band_edges_follow_vdd():
    levels = {"vdd": 1.8, "xpll.xvco.a": 0.40, "xpll.xvco.b": 1.40}
    assert len(powerdown_post.mid_rail_nodes(levels)[0]) == 2
    levels["vdd"] = 1.71
    assert [name for name, _ in powerdown_post.mid_rail_nodes(levels)[0]] == ["xpll.xvco.a"]


def test_missing_vdd_fails():
    with pytest.raises(MeasureError):
        powerdown_post.mid_rail_nodes({"xpll.xvco.tail": 0.5})


def test_no_counted_node_fails():
    with pytest.raises(MeasureError):
        powerdown_post.mid_rail_nodes({"vdd": 1.8, "xpll.xcp.dump": 0.9})


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_script_prints_the_count(tmp_path):
    shutil.copy(os.path.join(CASES, "powerdown_nodes.txt"), tmp_path / "powerdown_nodes.txt")
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "pd_mid_nodes = 3" in result.stdout


def test_script_fails_on_a_garbled_run(tmp_path):
    shutil.copy(os.path.join(CASES, "powerdown_nodes_garbled.txt"), tmp_path / "powerdown_nodes.txt")
    assert run_script(tmp_path).returncode != 0


def test_script_fails_without_a_run(tmp_path):
    assert run_script(tmp_path).returncode != 0
