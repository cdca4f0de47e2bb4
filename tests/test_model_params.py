# Parameter files

import json
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
sys.path.insert(0, os.path.dirname(__file__))

from model_cases import simple_params  # noqa: E402
from params import ParamsError, load_params, validate, write_params  # noqa: E402

NOMINAL = os.path.join(os.path.dirname(__file__), "cases", "model_params_nominal.json")


def test_nominal_set_loads_and_names_its_source():
    print("the nominal set passes the schema and says where it comes from")
    params = load_params(NOMINAL)
    assert "model bench" in params["source"]
    assert params["corner"] == "tt"
    assert params["oscillator"]["temps_c"][0] == -40.0 and params["oscillator"]["temps_c"][-1] == 125.0
    monitor = params["monitor"]
    widths = [monitor[f"{name}_hysteresis_v"] for name in ("vc_lo", "vc_mid", "vc_hi")]
    assert monitor["hysteresis_v"] == max(widths)
    for name in ("vc_lo", "vc_mid", "vc_hi"):
        lower, upper = monitor["trips_v"][name]
        assert upper - lower == pytest.approx(monitor[f"{name}_hysteresis_v"])


def run_nominal(arguments):
    command = [sys.executable, os.path.join(os.path.dirname(__file__), "..", "model", "nominal.py")] + arguments
    return subprocess.run(command, capture_output=True, text=True)


def test_nominal_copies_a_tt_set_with_measured_hysteresis(tmp_path):
    print("nominal.py writes a tt set that carries the measured hysteresis, and refuses one without it")
    measured = simple_params()
    measured["monitor"].update({"vc_lo_hysteresis_v": 0.0095, "vc_mid_hysteresis_v": 0.009, "vc_hi_hysteresis_v": 0.009,
                                "hysteresis_v": 0.0095,
                                "trips_v": {"vc_lo": [0.4964, 0.5059], "vc_mid": [0.8906, 0.8996],
                                            "vc_hi": [1.2846, 1.2936]}})
    write_params(tmp_path / "tt.json", measured)
    result = run_nominal(["--params", str(tmp_path / "tt.json"), "--commit", "abc1234", "--out", str(tmp_path / "out.json")])
    assert result.returncode == 0, result.stderr
    written = load_params(tmp_path / "out.json")
    assert written["monitor"] == measured["monitor"]
    assert "abc1234" in written["source"] and "nominal.py" in written["source"]

    write_params(tmp_path / "typed.json", simple_params())
    result = run_nominal(["--params", str(tmp_path / "typed.json"), "--commit", "abc1234", "--out", str(tmp_path / "no.json")])
    assert result.returncode != 0 and not (tmp_path / "no.json").exists()
    other = dict(measured, corner="ss_hot")
    write_params(tmp_path / "ss.json", other)
    result = run_nominal(["--params", str(tmp_path / "ss.json"), "--commit", "abc1234", "--out", str(tmp_path / "no.json")])
    assert result.returncode != 0 and not (tmp_path / "no.json").exists()


def test_round_trip(tmp_path):
    print("a written set reads back the same")
    path = tmp_path / "set.json"
    write_params(path, simple_params())
    assert load_params(path) == simple_params()


def test_missing_and_garbled_files_fail(tmp_path):
    print("no file, bad JSON, a missing key, a wrong length or a bad value all fail")
    with pytest.raises(ParamsError):
        load_params(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"source\": ")
    with pytest.raises(ParamsError):
        load_params(tmp_path / "bad.json")
    params = simple_params()
    del params["pump"]["dn_a"]
    with pytest.raises(ParamsError):
        validate(params)
    params = simple_params()
    params["oscillator"]["band0_s2"][1] = params["oscillator"]["band0_s2"][1][:-1]
    with pytest.raises(ParamsError):
        validate(params)
    params = simple_params()
    params["filter"]["c1_f"] = "16p"
    with pytest.raises(ParamsError):
        validate(params)
    params = simple_params()
    params["monitor"]["vc_lo_v"], params["monitor"]["vc_hi_v"] = 1.3, 0.5
    with pytest.raises(ParamsError):
        validate(params)
    params = simple_params()
    params["bank"]["track"]["fraction"] = [0.0, 0.5, 0.4, 1.0]
    with pytest.raises(ParamsError):
        validate(params)
    params = simple_params()
    params["oscillator"]["unit_s2"] = [-1e-21] * 3
    with pytest.raises(ParamsError):
        validate(params)
    (tmp_path / "list.json").write_text(json.dumps([1, 2]))
    with pytest.raises(ParamsError):
        load_params(tmp_path / "list.json")


def test_measured_monitor_keys_are_checked():
    print("each comparator's hysteresis must be positive and its trips in the order falling, rising")
    params = simple_params()
    params["monitor"].update({"vc_lo_hysteresis_v": 0.031, "vc_mid_hysteresis_v": 0.033, "vc_hi_hysteresis_v": 0.035,
                              "hysteresis_v": 0.035,
                              "trips_v": {"vc_lo": [0.485, 0.516], "vc_mid": [0.883, 0.916], "vc_hi": [1.282, 1.317]}})
    validate(params)
    for key, value in (("vc_mid_hysteresis_v", 0.0), ("vc_hi_hysteresis_v", "35m"), ("hysteresis_v", -0.01)):
        broken = simple_params()
        broken["monitor"].update(params["monitor"])
        broken["monitor"][key] = value
        with pytest.raises(ParamsError):
            validate(broken)
    for trips in ({"vc_lo": [0.516, 0.485], "vc_mid": [0.883, 0.916], "vc_hi": [1.282, 1.317]},
                  {"vc_lo": [0.485, 0.516], "vc_mid": [0.883, 0.916]},
                  {"vc_lo": [0.485], "vc_mid": [0.883, 0.916], "vc_hi": [1.282, 1.317]}):
        broken = simple_params()
        broken["monitor"].update(params["monitor"], trips_v=trips)
        with pytest.raises(ParamsError):
            validate(broken)
