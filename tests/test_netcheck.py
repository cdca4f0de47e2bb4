# Netlist parse check set-up

import os
import subprocess
import sys

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "bench", "netcheck.py")


def run(environment):
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True, timeout=60)


def test_without_pdk_root_it_fails():
    print("no PDK_ROOT: the check fails instead of guessing a kit path")
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run(environment)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stdout


def test_a_missing_kit_fails(tmp_path):
    print("a PDK_ROOT without the kit's model library fails")
    result = run(dict(os.environ, PDK_ROOT=str(tmp_path), PDK="nokit"))
    assert result.returncode == 1
    assert "no model library" in result.stdout
