# Loop model step and equations

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
sys.path.insert(0, os.path.dirname(__file__))

from model_cases import simple_params  # noqa: E402
from plant import (DOWN, IDLE, UP, Plant, comparator, comparator_trips, filter_step, icp_scale,  # noqa: E402
                   oscillator_frequency, pump_charge, pump_currents_a)


def euler_filter(vctrl, zero, current, duration, r1, c1, c2, steps=200000):
    """Reference solution of the filter by small forward steps."""
    dt = duration / steps
    integral = 0.0
    for _ in range(steps):
        through = (vctrl - zero) / r1
        integral += vctrl * dt
        vctrl += (current - through) / c2 * dt
        zero += through / c1 * dt
    return vctrl, zero, integral


def test_filter_step_matches_small_steps():
    print("filter step against a fine forward-Euler run")
    exact = filter_step(0.9, 0.85, 440e-6, 300e-12, 17.6e3, 16e-12, 0.8e-12)
    reference = euler_filter(0.9, 0.85, 440e-6, 300e-12, 17.6e3, 16e-12, 0.8e-12)
    for got, want in zip(exact, reference):
        assert got == pytest.approx(want, rel=1e-4)


def test_filter_step_charge_is_conserved_and_relaxes():
    print("filter relaxes to the shared voltage with no current")
    vctrl, zero, _ = filter_step(1.0, 0.8, 0.0, 1e-6, 17.6e3, 16e-12, 0.8e-12)
    shared = (16e-12 * 0.8 + 0.8e-12 * 1.0) / 16.8e-12
    assert vctrl == pytest.approx(shared, abs=1e-9)
    assert zero == pytest.approx(shared, abs=1e-9)


def test_filter_step_current_sign():
    print("a positive current raises vctrl by about I t / C2 at first")
    vctrl, _, _ = filter_step(0.9, 0.9, 440e-6, 100e-12, 17.6e3, 16e-12, 0.8e-12)
    assert vctrl - 0.9 == pytest.approx(440e-6 * 100e-12 / 0.8e-12, rel=0.02)


def test_pump_charge_signs_and_offset():
    print("pump charge for fb late, early and in phase")
    assert pump_charge(100e-12, 440e-6, 400e-6, 1e-15) == pytest.approx(44e-15 + 1e-15)
    assert pump_charge(-100e-12, 440e-6, 400e-6, 1e-15) == pytest.approx(-40e-15 + 1e-15)
    assert pump_charge(0.0, 440e-6, 400e-6, -2e-15) == pytest.approx(-2e-15)


def test_icp_codes():
    print("icp codes 0 to 3 give 0.75 to 1.5 of code 1")
    assert [icp_scale(code) for code in range(4)] == [0.75, 1.0, 1.25, 1.5]
    with pytest.raises(ValueError):
        icp_scale(4)


def test_pump_currents_fall_to_zero_at_their_rails():
    print("down current vanishes at ground, up current at vdd")
    pump = simple_params()["pump"]
    up, down = pump_currents_a(pump, 0.0, 1.8)
    assert down == 0.0 and up == pytest.approx(440e-6)
    up, down = pump_currents_a(pump, 1.8, 1.8)
    assert up == 0.0 and down == pytest.approx(440e-6)


def test_oscillator_frequency_and_gain():
    print("3.2 GHz in band 20 at vmid, Kvco as built in")
    params = simple_params(kvco_hz_per_v=57e6)
    frequency, gain = oscillator_frequency(params["oscillator"], 21, 0.9, 27.0)
    assert frequency == pytest.approx(3.2e9, rel=1e-9)
    assert gain == pytest.approx(57e6, rel=1e-6)
    lower, _ = oscillator_frequency(params["oscillator"], 22, 0.9, 27.0)
    assert lower < frequency


def test_comparator_hysteresis():
    print("comparator holds its state between its falling and rising trips")
    trips = (1.295, 1.305)
    assert comparator(False, 1.304, trips) is False
    assert comparator(False, 1.306, trips) is True
    assert comparator(True, 1.296, trips) is True
    assert comparator(True, 1.294, trips) is False


MEASURED_TRIPS = {"vc_lo": [0.4950, 0.5210], "vc_mid": [0.8902, 0.8996], "vc_hi": [1.2930, 1.3010]}


def test_measured_trips_replace_the_centred_ones():
    print("a monitor with trips_v keeps them as measured, one without centres each width on its threshold")
    params = simple_params()
    params["monitor"].update({"vc_mid_hysteresis_v": 0.02, "trips_v": MEASURED_TRIPS})
    assert comparator_trips(params["monitor"]) == {name: tuple(pair) for name, pair in MEASURED_TRIPS.items()}
    del params["monitor"]["trips_v"]
    centred = comparator_trips(params["monitor"])
    assert centred["vc_mid"] == pytest.approx((0.89, 0.91))
    assert centred["vc_lo"] == pytest.approx((0.495, 0.505)) and centred["vc_hi"] == pytest.approx((1.295, 1.305))


def test_plant_switches_at_the_measured_trips():
    print("each comparator of a plant with asymmetric measured trips switches at them, rising and falling")
    params = simple_params()
    params["monitor"]["trips_v"] = MEASURED_TRIPS
    plant = Plant(params, 20, 0.9, 27.0, vctrl_pin_v=0.3)
    margin = 1e-5

    def at(level):
        plant.vctrl_pin_v = plant.vctrl_v = level
        return plant.step(20, False, True, 27.0)

    # rising: vc_lo releases at its rising trip, vc_mid and vc_hi assert at theirs
    for name, asserted in (("vc_lo", False), ("vc_mid", True), ("vc_hi", True)):
        falling, rising = MEASURED_TRIPS[name]
        assert at(rising - margin)[name] is not asserted, name
        assert at(rising + margin)[name] is asserted, name

    # falling: vc_hi and vc_mid release at their falling trips, vc_lo asserts at its own
    for name, asserted in (("vc_hi", False), ("vc_mid", False), ("vc_lo", True)):
        falling, rising = MEASURED_TRIPS[name]
        assert at(falling + margin)[name] is not asserted, name
        assert at(falling - margin)[name] is asserted, name

    # the plant and comparator() agree across each hysteresis in both directions
    for name in ("vc_mid", "vc_hi"):
        trips = plant.trips_v[name]
        state = False
        for level in (trips[0] - margin, trips[1] - margin, trips[1] + margin, trips[0] + margin, trips[0] - margin):
            state = comparator(state, level, trips)
            assert at(level)[name] is state, (name, level)


def test_each_comparator_takes_its_own_hysteresis():
    print("vc_hi with 30 mV holds at +12 mV where vc_mid with 10 mV trips, and both release in order")
    params = simple_params()
    params["monitor"].update({"vc_hi_hysteresis_v": 0.030, "vc_mid_hysteresis_v": 0.010, "vc_lo_hysteresis_v": 0.020})
    plant = Plant(params, 20, 0.9, 27.0, vctrl_pin_v=0.5 - 0.012)

    def at(level):
        plant.vctrl_pin_v = plant.vctrl_v = level
        return plant.step(20, False, True, 27.0)

    assert at(0.5 - 0.012)["vc_lo"] is True
    assert at(0.5 + 0.008)["vc_lo"] is True
    assert at(0.5 + 0.012)["vc_lo"] is False
    assert at(0.9 + 0.004)["vc_mid"] is False
    assert at(0.9 + 0.006)["vc_mid"] is True
    assert at(1.3 + 0.012)["vc_hi"] is False
    assert at(1.3 + 0.016)["vc_hi"] is True
    assert at(1.3 - 0.012)["vc_hi"] is True
    assert at(1.3 - 0.016)["vc_hi"] is False
    assert at(0.9 - 0.004)["vc_mid"] is True
    assert at(0.9 - 0.006)["vc_mid"] is False


def test_one_hysteresis_serves_every_comparator_without_its_own():
    print("a set with hysteresis_v alone gives each comparator that width")
    plant = Plant(simple_params(), 20, 0.9, 27.0, vctrl_pin_v=1.29)
    plant.vctrl_pin_v = plant.vctrl_v = 1.304
    assert plant.step(20, False, True, 27.0)["vc_hi"] is False
    plant.vctrl_pin_v = plant.vctrl_v = 1.306
    assert plant.step(20, False, True, 27.0)["vc_hi"] is True


def settle(plant, cycles, band=20):
    return [plant.step(band, False, True, 27.0) for _ in range(cycles)]


def test_locked_plant_stays_locked():
    print("a plant started in lock keeps one fb edge a cycle and no error")
    plant = Plant(simple_params(), 20, 0.9, 27.0)
    reports = settle(plant, 50)
    assert all(len(report["fb_edges_s"]) == 1 for report in reports)
    assert max(abs(report["phase_error_s"]) for report in reports) < 1e-13


def test_phase_step_is_corrected_with_the_right_sign():
    print("fb late by 300 ps: vctrl rises, error shrinks below 15 ps")
    plant = Plant(simple_params(), 20, 0.9, 27.0, phase_error_s=300e-12)
    reports = settle(plant, 200)
    assert reports[0]["phase_error_s"] == pytest.approx(300e-12, abs=1e-12)
    assert reports[1]["vctrl_v"] > 0.9
    assert abs(reports[-1]["phase_error_s"]) < 15e-12
    plant = Plant(simple_params(), 20, 0.9, 27.0, phase_error_s=-300e-12)
    reports = settle(plant, 200)
    assert reports[0]["phase_error_s"] == pytest.approx(-300e-12, abs=1e-12)
    assert reports[1]["vctrl_v"] < 0.9


def test_frequency_offset_is_taken_up_by_vctrl():
    print("an oscillator 2 MHz slow settles with vctrl raised by 2 MHz / Kvco")
    plant = Plant(simple_params(), 20, 0.9, 27.0, freq_offset_hz=-2e6)
    reports = settle(plant, 1500)
    assert reports[-1]["vctrl_v"] - 0.9 == pytest.approx(2e6 / 57e6, rel=0.05)
    assert abs(reports[-1]["phase_error_s"]) < 2e-12


def test_offset_charge_gives_static_error():
    print("a positive offset charge is cancelled by fb early by Q / Icp")
    plant = Plant(simple_params(offset_c=4.4e-15), 20, 0.9, 27.0)
    reports = settle(plant, 1500)
    assert reports[-1]["phase_error_s"] == pytest.approx(-10e-12, rel=0.05)


def test_hold_presets_vctrl_and_stops_the_detector():
    print("hold ties vctrl to vmid and reports no phase error")
    plant = Plant(simple_params(), 20, 1.2, 27.0)
    reports = [plant.step(20, True, True, 27.0) for _ in range(200)]
    assert reports[-1]["vctrl_v"] == pytest.approx(0.9, abs=2e-3)
    assert reports[-1]["phase_error_s"] is None
    assert sum(len(report["fb_edges_s"]) for report in reports) >= 190


def test_no_reference_steps_on_fb_edges_with_dn_held():
    print("with no reference each step ends on an fb edge and vctrl falls")
    plant = Plant(simple_params(), 20, 0.9, 27.0)
    settle(plant, 5)
    previous = plant.vctrl_v
    reports = [plant.step(20, False, False, 27.0) for _ in range(20)]
    assert all(len(report["fb_edges_s"]) == 1 for report in reports)
    assert all(report["phase_error_s"] is None for report in reports)
    assert reports[-1]["vctrl_v"] < previous - 0.3
    periods = [second["time_s"] - first["time_s"] for first, second in zip(reports, reports[1:])]
    assert min(periods) > 1.0e-8


def test_bank_step_follows_the_track_profile():
    print("one unit on moves over the 2 us track profile and lowers the frequency")
    plant = Plant(simple_params(), 20, 0.9, 27.0)
    start = plant.step(20, False, True, 27.0)["freq_hz"]
    reports = [plant.step(21, False, True, 27.0) for _ in range(300)]
    assert not reports[10]["band_settled"]
    assert reports[-1]["band_settled"]
    assert plant.units[21] == 1.0
    assert abs(reports[-1]["phase_error_s"]) < 20e-12
    held = Plant(simple_params(), 20, 0.9, 27.0)
    reports = [held.step(21, True, True, 27.0) for _ in range(25)]
    assert reports[-1]["band_settled"]
    assert reports[-1]["freq_hz"] < start


def test_pinned_vctrl_slips():
    print("a loop pinned at a rail with a slow oscillator slips cycles")
    plant = Plant(simple_params(), 20, 1.7, 27.0, freq_offset_hz=-200e6, vctrl_pin_v=0.5)
    reports = settle(plant, 200)
    assert sum(len(report["fb_edges_s"]) for report in reports) < 195
    assert all(report["vctrl_v"] == 0.5 for report in reports)
    assert reports[-1]["vc_lo"] is False or reports[-1]["vc_lo"] is True


def test_band_outside_bank_fails():
    print("a band beyond the bank raises")
    plant = Plant(simple_params(), 20, 0.9, 27.0)
    with pytest.raises(ValueError):
        plant.step(40, False, True, 27.0)


def test_first_correction_matches_the_filter_response():
    print("fb late by 100 ps: the next error falls by Kvco / f0 Icp e h(T)")
    params = simple_params()
    plant = Plant(params, 20, 0.9, 27.0, phase_error_s=100e-12)
    first = plant.step(20, False, True, 27.0)["phase_error_s"]
    second = plant.step(20, False, True, 27.0)["phase_error_s"]
    r1, c1, c2 = 17.6e3, 16e-12, 0.8e-12
    tau_zero, tau_pole = r1 * c1, r1 * c1 * c2 / (c1 + c2)
    period = 10e-9
    response = (period + (tau_zero - tau_pole) * (1 - math.exp(-period / tau_pole))) / (c1 + c2)
    expected = 57e6 / 3.2e9 * 440e-6 * first * response
    assert first - second == pytest.approx(expected, rel=0.05)


def varied_params():
    """Test set with unequal oscillator rows, a pump offset and a hold shift, so every term of the step counts."""
    params = simple_params(offset_c=2e-15)
    params["oscillator"]["band0_s2"] = [[value * scale for value in row] for row, scale in
                                        zip(params["oscillator"]["band0_s2"], (1.01, 1.0, 0.98))]
    params["pump"]["up_a"] = [430e-6, 440e-6, 455e-6]
    params["pump"]["dn_a"] = [450e-6, 440e-6, 425e-6]
    params["bank"]["hold_shift_ratio"] = -1e-4
    return params


def test_plant_oscillator_matches_the_table_functions():
    print("the plant's oscillator equals oscillator_frequency bit for bit, inside and beyond the table")
    params = varied_params()
    for band in (0, 20, 39):
        plant = Plant(params, band, 0.9, 27.0)
        for temp in (-60.0, -40.0, 0.0, 27.0, 80.0, 125.0, 150.0):
            for vctrl in (0.0, 0.1, 0.33, 0.9, 1.2999, 1.7, 1.8):
                got = plant.frequency_hz(vctrl, temp)
                want = oscillator_frequency(params["oscillator"], band + 1, vctrl, temp)
                assert got == want, (band, temp, vctrl)


def test_plant_pump_matches_the_table_functions():
    print("the plant's pump current equals pump_currents_a bit for bit, with the sign of the pulse")
    params = varied_params()
    plant = Plant(params, 20, 0.9, 27.0)
    for vctrl in (0.0, 0.05, 0.2, 0.6, 0.9, 1.3, 1.6, 1.7, 1.8):
        for code in range(4):
            up, down = pump_currents_a(params["pump"], vctrl, 1.8, code)
            plant.vctrl_v = vctrl
            plant.state = UP
            assert plant.pump_current(code) == up
            plant.state = DOWN
            assert plant.pump_current(code) == -down
            plant.state = IDLE
            assert plant.pump_current(code) == 0.0
    with pytest.raises(ValueError):
        plant.pump_current(4)


def test_plant_filter_matches_filter_step():
    print("a move with no fb edge lands on filter_step bit for bit, clamped at vdd, and counts its cycles")
    params = varied_params()
    plant = Plant(params, 20, 0.9, 27.0)
    plant.step(20, False, True, 27.0)
    plant.vctrl_v, plant.zero_v = 0.93, 0.91
    plant.cycles_left = 1000.0
    levels = []
    for current in (40e-6, -40e-6, 0.0, 2e-3, -4e-3):
        vctrl, zero, left = plant.vctrl_v, plant.zero_v, plant.cycles_left
        duration, edge = plant.advance_to_edge(current, 1e-9)
        want = filter_step(vctrl, zero, current, 1e-9, 17.6e3, 16e-12, 0.8e-12)
        cycles = plant.base_hz * 1e-9 + plant.gain_hz_per_v * (want[2] - plant.base_v * 1e-9)
        assert (duration, edge) == (1e-9, False)
        assert (plant.vctrl_v, plant.zero_v) == (min(max(want[0], 0.0), 1.8), want[1])
        assert plant.cycles_left == left - cycles
        assert 3.0 < left - plant.cycles_left < 3.5
        levels.append(plant.vctrl_v)
    assert levels[-2:] == [1.8, 0.0]


def mixed_run():
    """600 steps through a band change, a hold, an outage of the reference and icp codes 1 to 3 on a ramp."""
    plant = Plant(varied_params(), 20, 0.9, 20.0, phase_error_s=150e-12)
    temp = 20.0
    reports = []
    for cycle in range(600):
        band = 20 if cycle < 100 else 21 if cycle < 300 else 19
        hold = 300 <= cycle < 330
        ref = not 450 <= cycle < 460
        reports.append(plant.step(band, hold, ref, temp, 1 + cycle // 200))
        temp += 0.05
    return plant, reports


def test_mixed_run_matches_the_recorded_figures():
    print("600 mixed steps end on the figures that the model of commit 7ed754e gave, bit for bit")
    plant, reports = mixed_run()
    assert plant.vctrl_v.hex() == "0x1.cc7b550efd684p-2"
    assert plant.zero_v.hex() == "0x1.d680644b18a64p-2"
    assert plant.last_fb_s.hex() == "0x1.92ce1c84c57b9p-18"
    assert sum(report["phase_error_s"] or 0.0 for report in reports).hex() == "-0x1.f6715b207f888p-27"
    assert sum(report["freq_hz"] for report in reports).hex() == "0x1.bf799948fcff2p+40"
    assert sum(len(report["fb_edges_s"]) for report in reports) == 602
    assert [sum(report[name] for report in reports) for name in ("vc_lo", "vc_mid", "vc_hi")] == [225, 373, 41]


def test_copy_steps_on_alone():
    print("a copy steps on exactly as the plant does, and leaves the plant alone")
    plant = Plant(varied_params(), 20, 0.9, 27.0)
    plant.step(21, False, True, 27.0)
    clone = plant.copy()
    ahead = [clone.step(21, False, True, 27.0) for _ in range(20)]
    assert plant.units[21] < 1.0 and clone.units[21] > plant.units[21]
    assert [plant.step(21, False, True, 27.0) for _ in range(20)] == ahead
