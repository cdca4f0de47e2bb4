# Parameter files

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
sys.path.insert(0, os.path.dirname(__file__))

from model_cases import simple_params  # noqa: E402
from params import ParamsError, load_params, validate, write_params  # noqa: E402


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
