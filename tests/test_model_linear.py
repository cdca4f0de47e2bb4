# Sampled open loop figures

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

from linear import continuous_crossover_hz, loop_figures, open_loop_gain, worst_figures  # noqa: E402

NOMINAL = dict(icp_a=440e-6, r1_ohm=17.6e3, c1_f=16e-12, c2_f=0.8e-12, kvco_hz_per_v=57e6, division=32,
               fref_hz=100e6)


def test_crossover_of_a_slow_loop_is_the_linear_formula():
    print("large C1, tiny C2, fast reference: crossover is Icp R1 Kvco / (2 pi N)")
    figures = loop_figures(440e-6, 17.6e3, 16e-9, 1e-16, 57e6, 32, 1e10)
    assert figures["crossover_hz"] == pytest.approx(continuous_crossover_hz(440e-6, 17.6e3, 57e6, 32), rel=0.01)
    assert figures["phase_margin_deg"] > 89


def test_crossover_scales_with_pump_current():
    print("doubling Icp roughly doubles the crossover")
    single = loop_figures(**NOMINAL)["crossover_hz"]
    double = loop_figures(**dict(NOMINAL, icp_a=880e-6))["crossover_hz"]
    assert 1.7 < double / single < 2.1


def test_nominal_loop_matches_the_plan():
    print("nominal loop: about 2.1 MHz crossover, 65 deg, 3.1 MHz closed-loop")
    figures = loop_figures(**NOMINAL)
    assert figures["crossover_hz"] == pytest.approx(2.14e6, rel=0.03)
    assert figures["phase_margin_deg"] == pytest.approx(64.6, abs=1.5)
    assert figures["bandwidth_hz"] == pytest.approx(3.14e6, rel=0.03)


def test_sampling_delay_costs_phase():
    print("a slower reference with the same loop loses phase margin")
    fast = loop_figures(**dict(NOMINAL, fref_hz=1e9))
    slow = loop_figures(**NOMINAL)
    assert slow["phase_margin_deg"] < fast["phase_margin_deg"]


def test_open_loop_phase_sign():
    print("well below the zero the loop is a double integrator, near -180 deg")
    value = open_loop_gain(20e3, **NOMINAL)
    assert abs(math.degrees(math.atan2(value.imag, value.real))) > 160
    assert abs(value) > 100


def test_worst_point_either_order():
    print("worst bandwidth is the one furthest from the log centre, in either order")
    narrow = {"bandwidth_hz": 2.2e6, "phase_margin_deg": 60.0, "name": "narrow"}
    wide = {"bandwidth_hz": 4.0e6, "phase_margin_deg": 58.0, "name": "wide"}
    for points in ([narrow, wide], [wide, narrow]):
        widest, weakest = worst_figures(points)
        assert widest["name"] == "narrow"
        assert weakest["name"] == "wide"
    far = {"bandwidth_hz": 4.9e6, "phase_margin_deg": 61.0, "name": "far"}
    for points in ([narrow, far], [far, narrow]):
        assert worst_figures(points)[0]["name"] == "far"


def test_bad_inputs_fail():
    print("zero current and an empty list raise")
    with pytest.raises(ValueError):
        loop_figures(**dict(NOMINAL, icp_a=0.0))
    with pytest.raises(ValueError):
        worst_figures([])
