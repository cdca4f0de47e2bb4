# Model against the settling run

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

from compare import charge_row, linear_oscillator, model_track, step_mismatch, step_params  # noqa: E402
from plant import oscillator_frequency  # noqa: E402

FIT = {"kvco_hz_per_v": 55e6, "lock_v": 0.8, "up_a": 440e-6, "dn_a": 440e-6, "offset_c": 0.0,
       "r1_ohm": 17.6e3, "c1_f": 16e-12, "c2_f": 0.8e-12}


def test_step_mismatch_of_known_tracks():
    print("tracks 30 ps apart at most, against a 300 ps step, give 10%")
    measured = [300e-12 * 0.9 ** k for k in range(20)]
    model = list(measured)
    model[5] += 30e-12
    model[7] -= 12e-12
    assert step_mismatch(model, measured, 300e-12) == pytest.approx(0.10)
    assert step_mismatch(measured, model, 300e-12) == pytest.approx(0.10)


def test_step_mismatch_bad_inputs():
    print("short, missing or non-finite tracks fail")
    with pytest.raises(ValueError):
        step_mismatch([0.0] * 5, [0.0] * 5, 300e-12)
    with pytest.raises(ValueError):
        step_mismatch([None] * 20, [0.0] * 20, 300e-12)
    with pytest.raises(ValueError):
        step_mismatch([float("nan")] * 20, [0.0] * 20, 300e-12)
    with pytest.raises(ValueError):
        step_mismatch([0.0] * 20, [0.0] * 20, 0.0)


def test_linear_oscillator_gain():
    print("the table gives 3.2 GHz at the lock voltage and the fitted Kvco")
    table = linear_oscillator(55e6, 0.8, 27.0)
    frequency, gain = oscillator_frequency(table, 1, 0.8 + 0.005, 27.0)
    assert frequency == pytest.approx(3.2e9 + 55e6 * 0.005, rel=1e-6)
    assert gain == pytest.approx(55e6, rel=0.01)


def test_model_track_settles_from_the_step():
    print("the model's track starts at the step and settles under 5 ps within 1.2 us")
    params = step_params(FIT, 1.8, 27.0)
    track = model_track(params, 0.8, 300e-12, 120)
    assert track[0] == pytest.approx(300e-12, abs=2e-12)
    assert track[1] < track[0]
    assert abs(track[-1]) < 5e-12
    with pytest.raises(ValueError):
        step_params(dict(FIT, kvco_hz_per_v=float("nan")), 1.8, 27.0)
    with pytest.raises(ValueError):
        step_params({key: value for key, value in FIT.items() if key != "r1_ohm"}, 1.8, 27.0)


def test_step_track_does_not_depend_on_the_monitor():
    print("the phase-step track is the same with 10 mV and 35 mV of comparator hysteresis")
    narrow = step_params(FIT, 1.8, 27.0)
    wide = step_params(FIT, 1.8, 27.0)
    wide["monitor"] = dict(wide["monitor"], hysteresis_v=0.035)
    assert model_track(narrow, FIT["lock_v"], 300e-12, 40) == model_track(wide, FIT["lock_v"], 300e-12, 40)


ERRORS = [-200e-12, -20e-12, 0.0, 20e-12, 200e-12]


def test_charge_table_joins_the_pump():
    print("a charge table in the fit becomes the pump's one-row table at the lock voltage")
    charges = [-88e-15, -12e-15, 0.0, 12e-15, 88e-15]
    params = step_params(dict(FIT, phase_error_s=ERRORS, charge_c=charges), 1.8, 27.0)
    assert params["pump"]["charge_table"] == {"vctrl_v": [0.8], "phase_error_s": ERRORS, "charge_c": [charges]}
    assert "charge_table" not in step_params(FIT, 1.8, 27.0)["pump"]


def test_charge_table_gain_shows_in_the_track():
    print("a pump 1.5 times as steep within +-20 ps corrects a 30 ps step faster than its chord")
    steep = [-88e-15, -13.2e-15, 0.0, 13.2e-15, 88e-15]
    flat = step_params(FIT, 1.8, 27.0)
    table = step_params(dict(FIT, phase_error_s=ERRORS, charge_c=steep), 1.8, 27.0)
    assert model_track(table, 0.8, 30e-12, 3)[1] < model_track(flat, 0.8, 30e-12, 3)[1]


def test_bad_charge_tables_fail():
    print("a table with uneven lengths, no zero crossing or a non-finite charge fails")
    with pytest.raises(ValueError):
        charge_row(dict(FIT, phase_error_s=ERRORS, charge_c=[0.0] * 4))
    with pytest.raises(ValueError):
        charge_row(dict(FIT, phase_error_s=[20e-12, 200e-12], charge_c=[1e-15, 2e-15]))
    with pytest.raises(ValueError):
        charge_row(dict(FIT, phase_error_s=ERRORS, charge_c=[0.0, 0.0, float("nan"), 0.0, 0.0]))
    with pytest.raises(ValueError):
        charge_row(dict(FIT, charge_c=[0.0] * 5))


def test_track_starts_from_the_given_filter_state():
    print("vctrl 80 mV below the zero node pulls fb later over the first cycle than a start in lock")
    params = step_params(FIT, 1.8, 27.0)
    in_lock = model_track(params, 0.8, 30e-12, 5)
    low = model_track(params, 0.8, 30e-12, 5, vctrl_v=0.72, zero_v=0.8)
    assert low[0] == pytest.approx(in_lock[0], abs=0.01e-12)
    assert low[1] > in_lock[1]
    high = model_track(params, 0.8, 30e-12, 5, vctrl_v=0.88, zero_v=0.8)
    assert high[1] < in_lock[1]
