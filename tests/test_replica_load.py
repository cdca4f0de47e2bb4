# Replica bench vctrl load

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "bench" / "replica.sp"
START = "* load of the pump and vcmon on vctrl"
FIGURE = re.compile(r"^cp_vcmon_load_pf\s*=\s*(\S+)\s*$", re.MULTILINE)


def measurement():
    """The replica deck's load measurement, from its comment to the end of the control block."""
    text = DECK.read_text()
    start = text.index(START)
    return text[start:text.index(".endc", start)]


def run_load(tmp_path, pump_load, monitor_load, ammeters=True):
    """Run the measurement on RC loads in place of the pump and vcmon, and return ngspice's output."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    meters = "vamm_cp cpo vctrl 0\nvamm_mon vcmon_in vctrl 0\n" if ammeters else ""

    # Feed vctrl through 20 kohm into the filter capacitor, so v(vctrl) is far from the source's 1 V.
    deck = f"""* Replica load measurement on known loads
.param vdd = 1.8
.csparam vload = {{vdd*0.7/1.8}}
vpd pd 0 pwl(0 1.8 1u 1.8)
rpd pd 0 1k
vstep stepsrc 0 pwl(0 0.9 1u 0.9)
rstep stepsrc vctrl 20k
cfilter vctrl 0 16p
{meters}{pump_load}
{monitor_load}
.control
set num_threads=1
{measurement()}
.endc
.end
"""
    path = tmp_path / "load.sp"
    path.write_text(deck)
    result = subprocess.run([ngspice, "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def load_pf(output):
    match = FIGURE.search(output)
    assert match, f"no cp_vcmon_load_pf in:\n{output}"
    return float(match.group(1))


def test_known_load(tmp_path):
    print("checking 150 fF on the pump side and 40 fF on the monitor side, each with a leak")
    code, output = run_load(tmp_path, "ccp cpo 0 150f\nrcp cpo 0 1meg", "cmon vcmon_in 0 40f\nrmon vcmon_in 0 2meg")
    assert code == 0, output
    assert load_pf(output) == pytest.approx(0.19, rel=0.01)


def test_each_side_counted(tmp_path):
    print("checking the pump side and the monitor side alone")
    code, output = run_load(tmp_path, "ccp cpo 0 150f", "rmon vcmon_in 0 1meg")
    assert code == 0, output
    assert load_pf(output) == pytest.approx(0.15, rel=0.01)
    code, output = run_load(tmp_path, "rcp cpo 0 1meg", "cmon vcmon_in 0 40f")
    assert code == 0, output
    assert load_pf(output) == pytest.approx(0.04, rel=0.01)


def test_missing_ammeters_fail(tmp_path):
    print("checking a deck without the load ammeters")
    code, output = run_load(tmp_path, "ccp vctrl 0 150f", "cmon vctrl 0 40f", ammeters=False)
    assert not FIGURE.search(output)
    assert code != 0 or "error" in output.lower()
