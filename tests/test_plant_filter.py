# Committed plants against the loop filter netlist

import glob
import json
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

from fit import filter_values  # noqa: E402
from params import load_params  # noqa: E402
from plan_plant import plan_params  # noqa: E402

FREQUENCIES = (1e5, 1e6, 1e7, 1e8)
TOLERANCE = 0.03


def plant_files():
    """Every committed parameter file in tests/cases."""
    paths = []
    for path in sorted(glob.glob(os.path.join(HERE, "cases", "*.json"))):
        with open(path) as handle:
            data = json.load(handle)
        if isinstance(data, dict) and "filter" in data and "oscillator" in data:
            paths.append(path)
    return paths


def netlist_filter(tmp_path):
    """R1, C1 and C2 of ip/lpf.spice at the typical corner, from its admittance in ngspice."""
    library = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.environ.get("PDK_ROOT") or not os.path.isfile(library):
        pytest.fail(f"no kit model library at {library!r}, so the filter netlist cannot be measured")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the filter netlist cannot be measured")
    out = tmp_path / "filter.txt"
    lines = ["* Loop filter admittance", f".lib {library} tt", ".param vdd=1.8",
             f".include {os.path.join(ROOT, 'ip', 'lpf.spice')}", "vctrl vctrl 0 dc 0.9 ac 1", "xlpf vctrl 0 lpf",
             ".control", "set num_threads=1"]
    for frequency in FREQUENCIES:
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", "let yr = real(-i(vctrl))", "let yi = imag(-i(vctrl))",
                  f"echo \"{frequency:g} $&yr $&yi\" >> {out}"]
    lines += [".endc", ".end"]
    deck = tmp_path / "filter.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    assert result.returncode == 0 and out.exists(), result.stdout[-2000:] + result.stderr[-2000:]
    rows = [line.split() for line in out.read_text().splitlines()]
    assert len(rows) == len(FREQUENCIES), f"filter deck gave {len(rows)} points"
    return filter_values([float(row[0]) for row in rows], [complex(float(row[1]), float(row[2])) for row in rows])


def test_committed_plants_carry_the_netlist_filter(tmp_path):
    print("every committed plant has R1 and C1 of ip/lpf.spice within 3%, and at least its C2")
    paths = plant_files()
    assert paths, "no committed plant in tests/cases"
    r1, c1, c2 = netlist_filter(tmp_path)
    print(f"ip/lpf.spice at tt: R1 {r1 / 1e3:.2f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")
    assert 10e3 < r1 < 20e3 and 10e-12 < c1 < 40e-12
    for path in paths:
        plant = load_params(path)["filter"]
        name = os.path.basename(path)
        assert plant["r1_ohm"] == pytest.approx(r1, rel=TOLERANCE), f"{name}: R1 {plant['r1_ohm']:.0f} ohm"
        assert plant["c1_f"] == pytest.approx(c1, rel=TOLERANCE), f"{name}: C1 {plant['c1_f']:.3e} F"
        assert plant["c2_f"] >= c2, f"{name}: C2 {plant['c2_f']:.3e} F below the drawn MIM"


def test_plan_plant_is_what_its_generator_writes():
    print("tests/cases/plan_plant.json is the output of model/plan_plant.py")
    with open(os.path.join(HERE, "cases", "plan_plant.json")) as handle:
        committed = json.load(handle)
    assert committed == json.loads(json.dumps(plan_params()))
