# Pump, filter and bank profile against temperature in the loop model

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
sys.path.insert(0, os.path.dirname(__file__))

import bench as model_bench  # noqa: E402
from model_cases import simple_params  # noqa: E402
from params import ParamsError, validate  # noqa: E402
from plant import UP, DOWN, Plant, blend_profiles  # noqa: E402


def temperature_params():
    """Pump at 300 uA cold and 600 uA hot, R1 10 and 30 kohm, and a track profile twice as slow hot."""
    params = simple_params()
    params["temperature"] = {
        "temps_c": [-40.0, 125.0],
        "pump": [{"up_a": [300e-6] * 3, "dn_a": [320e-6] * 3, "offset_c": [1e-15] * 3},
                 {"up_a": [600e-6] * 3, "dn_a": [640e-6] * 3, "offset_c": [-3e-15] * 3}],
        "filter": [{"r1_ohm": 10e3, "c1_f": 16e-12, "c2_f": 0.8e-12},
                   {"r1_ohm": 30e3, "c1_f": 16e-12, "c2_f": 1.2e-12}],
        "track": [{"time_s": [0.0, 1e-6, 2e-6], "fraction": [0.0, 0.5, 1.0]},
                  {"time_s": [0.0, 2e-6, 4e-6], "fraction": [0.0, 0.5, 1.0]}],
    }
    return params


def test_blocks_follow_the_step_temperature():
    print("pump, filter and offset sit between the cold and hot values at each step's temperature")
    plant = Plant(temperature_params(), 20, 0.9, -40.0)
    plant.state = UP
    assert plant.pump_current(1) == pytest.approx(300e-6)
    assert plant.r1_ohm == pytest.approx(10e3)
    plant.step(20, False, True, 42.5)
    plant.vctrl_v = 0.9
    plant.state = UP
    assert plant.pump_current(1) == pytest.approx(450e-6)
    plant.state = DOWN
    assert plant.pump_current(1) == pytest.approx(-480e-6)
    assert plant.r1_ohm == pytest.approx(20e3) and plant.c2_f == pytest.approx(1.0e-12)
    assert plant.pump["offset_c"][1] == pytest.approx(-1e-15)
    plant.step(20, False, True, 200.0)
    plant.vctrl_v = 0.9
    plant.state = UP
    assert plant.pump_current(1) == pytest.approx(600e-6)
    assert plant.tau_s == pytest.approx(30e3 * 16e-12 * 1.2e-12 / 17.2e-12)


def test_track_profile_follows_the_temperature():
    print("a unit turning on hot takes twice as long as cold, and halfway between at 42.5 C")
    for temp, half in ((-40.0, 1e-6), (42.5, 1.5e-6), (125.0, 2e-6)):
        plant = Plant(temperature_params(), 20, 0.9, temp)
        plant.move_bank(21, False, half)
        assert plant.units[21] == pytest.approx(0.5), temp


def test_blend_profiles_weighs_the_time_to_each_fraction():
    print("the blended profile reaches each fraction at the weighed time, in either order of its inputs")
    fast = {"time_s": [0.0, 1e-6, 2e-6], "fraction": [0.0, 0.8, 1.0]}
    slow = {"time_s": [0.0, 3e-6, 4e-6], "fraction": [0.0, 0.4, 1.0]}
    times, fractions = blend_profiles(fast, slow, 0.25)
    assert fractions == [0.0, 0.4, 0.8, 1.0]
    assert times == pytest.approx([0.0, 0.75 * 0.5e-6 + 0.25 * 3e-6, 0.75 * 1e-6 + 0.25 * (3e-6 + 1e-6 * 0.4 / 0.6),
                                   0.75 * 2e-6 + 0.25 * 4e-6])
    reverse, _ = blend_profiles(slow, fast, 0.75)
    assert reverse == pytest.approx(times)


def test_garbled_temperature_section_fails():
    print("a temperature section with a missing, short, negative or disordered entry fails")
    validate(temperature_params())
    for change in (lambda section: section["pump"].pop(),
                   lambda section: section["filter"][0].update(r1_ohm=-1.0),
                   lambda section: section["pump"][1].update(up_a=[1e-4, 1e-4]),
                   lambda section: section["track"][0].update(fraction=[0.0, 0.5, 0.9]),
                   lambda section: section.update(temps_c=[125.0, -40.0]),
                   lambda section: section.pop("filter")):
        params = temperature_params()
        change(params["temperature"])
        with pytest.raises(ParamsError):
            validate(params)


class FakeCorner:
    vdd = 1.8
    workdir = "/work"

    def common(self):
        return {"HEADER": "header.spice", "NETLIST": "cells.spice", "ROOT": "/project"}


def test_decks_at_other_temperatures_set_their_own():
    print("the decks at -40 C carry .temp -40 after the netlist, and the corner's carry none")
    corner = FakeCorner()
    for hot, own in ((model_bench.pump_decks(corner, name="pump_charge_t60", temp_c=-40.0)[0],
                      model_bench.pump_decks(corner)[0]),
                     (model_bench.slew_deck(corner, 20, -40.0), model_bench.slew_deck(corner, 20)),
                     (model_bench.filter_deck(corner, 20, -40.0), model_bench.filter_deck(corner, 20))):
        assert hot[0].endswith("_t60") or "_t60_" in hot[0]
        assert ".include cells.spice\n.temp -40\n" in hot[1]
        assert ".temp" not in own[1]
    assert "filter_ac_t60.txt" in model_bench.filter_deck(corner, 20, -40.0)[1]
