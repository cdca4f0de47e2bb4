# Lock measurement tests

import numpy as np
import pytest

from lockmeas import (correction_sign, edge_counts, lock_state, mean_power, phase_errors, ramp_capacitance,
                      settle_time, tail_decided, track_mismatch, window_drift)
from waves import MeasureError

PERIOD = 10e-9
STEP = 1e-12


def clock(stop, delays):
    """100 MHz square wave whose k-th rising edge is late by delays(k)."""
    time = np.arange(0.0, stop, STEP)
    value = np.zeros_like(time)
    count = int(stop / PERIOD)
    for k in range(count):
        rise = k * PERIOD + 1e-9 + delays(k)
        value[(time >= rise) & (time < rise + PERIOD / 2)] = 1.0
    return time, value


def test_fb_late_is_positive():
    time, ref = clock(200e-9, lambda k: 0.0)
    _, fb = clock(200e-9, lambda k: 40e-12)
    _, errors = phase_errors(time, ref, fb, 0.5)
    assert np.median(errors) == pytest.approx(40e-12, abs=2e-12)


def test_fb_early_is_negative():
    time, ref = clock(200e-9, lambda k: 0.0)
    _, fb = clock(200e-9, lambda k: -25e-12)
    _, errors = phase_errors(time, ref, fb, 0.5)
    assert np.median(errors) == pytest.approx(-25e-12, abs=2e-12)


def test_decaying_error_settles_where_expected():
    decay = lambda k: 300e-12 * np.exp(-k / 5.0)
    time, ref = clock(400e-9, lambda k: 0.0)
    _, fb = clock(400e-9, decay)
    times, errors = phase_errors(time, ref, fb, 0.5)
    settled = settle_time(times, errors, 10e-12, 0.0)
    # 300 exp(-k/5) < 10 first at k = 18
    assert settled == pytest.approx(18 * PERIOD + 1e-9, abs=0.5e-9)


def test_never_settling_gives_none():
    times = np.arange(10) * PERIOD
    errors = np.full(10, 50e-12)
    assert settle_time(times, errors, 10e-12, 0.0) is None


def test_locked_clock_is_locked():
    time, ref = clock(400e-9, lambda k: 0.0)
    _, fb = clock(400e-9, lambda k: 5e-12)
    state = lock_state(time, ref, fb, 0.5, window=20, bound=30e-12)
    assert state["locked"] == 1
    assert state["final_error"] == pytest.approx(5e-12, abs=2e-12)


def test_slipping_clock_is_not_locked():
    time = np.arange(0.0, 400e-9, STEP)
    ref = np.where(((time * 100e6) % 1.0) < 0.5, 1.0, 0.0)
    fb = np.where(((time * 101e6) % 1.0) < 0.5, 1.0, 0.0)
    state = lock_state(time, ref, fb, 0.5, window=20, bound=30e-12)
    assert state["locked"] == 0


def test_error_outside_bound_is_not_locked():
    time, ref = clock(400e-9, lambda k: 0.0)
    _, fb = clock(400e-9, lambda k: 45e-12 if k == 35 else 0.0)
    state = lock_state(time, ref, fb, 0.5, window=20, bound=30e-12)
    assert state["locked"] == 0
    assert state["peak_final_error"] == pytest.approx(45e-12, abs=2e-12)


def test_short_run_fails():
    time, ref = clock(50e-9, lambda k: 0.0)
    with pytest.raises(MeasureError):
        lock_state(time, ref, ref, 0.5, window=20, bound=30e-12)


def test_flat_fb_fails():
    time, ref = clock(200e-9, lambda k: 0.0)
    with pytest.raises(MeasureError):
        phase_errors(time, ref, np.zeros_like(ref), 0.5)


def test_power_of_a_constant_draw():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, -10e-3)
    assert mean_power(time, current, 1.8, 0.2e-6, 0.8e-6) == pytest.approx(18e-3)


def test_power_window_must_hold_samples():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        mean_power(time, -np.ones_like(time), 1.8, 2e-6, 3e-6)


def test_ten_cycles_count_ten_edges_each():
    time, ref = clock(100e-9, lambda k: 0.0)
    _, fb = clock(100e-9, lambda k: 300e-12)
    assert edge_counts(time, ref, fb, 0.5, 0.0) == (10, 10)


def test_a_missed_fb_edge_shows_in_the_count():
    time, ref = clock(100e-9, lambda k: 0.0)
    _, fb = clock(100e-9, lambda k: 300e-12)
    fb[(time > 40e-9) & (time < 50e-9)] = 0.0
    assert edge_counts(time, ref, fb, 0.5, 0.0) == (10, 9)


def test_late_fb_corrected_by_a_rising_integral():
    assert correction_sign(300e-12, 180e-12, 0.02) == 1


def test_early_fb_corrected_by_a_falling_integral():
    assert correction_sign(-300e-12, -180e-12, -0.02) == 1


def test_integral_of_the_wrong_sign_is_no_correction():
    assert correction_sign(300e-12, 180e-12, -0.02) == 0
    assert correction_sign(-300e-12, -180e-12, 0.02) == 0


def test_growing_error_is_no_correction():
    assert correction_sign(300e-12, 420e-12, 0.02) == 0
    assert correction_sign(-300e-12, -420e-12, -0.02) == 0


def test_overshoot_past_zero_is_no_correction_when_larger():
    assert correction_sign(100e-12, -150e-12, 0.02) == 0


def test_zero_starting_error_fails():
    with pytest.raises(MeasureError):
        correction_sign(0.0, 10e-12, 0.02)


def triangle_load(capacitance, leakage=0.0):
    """Source voltage with a 40 mV triangle from 8 to 24 ns, the current a capacitor draws, a 3.2 GHz tank
    current on top, and the tank's rising crossings."""
    time = np.arange(0.0, 24e-9, 1e-12)
    slope = 0.04 / 8e-9
    voltage = 0.9 + np.where(time < 8e-9, 0.0, np.where(time < 16e-9, slope * (time - 8e-9),
                                                         0.04 - slope * (time - 16e-9)))
    current = -capacitance * np.gradient(voltage, time) + leakage + 50e-6 * np.sin(2 * np.pi * 3.2e9 * time)
    marks = (np.arange(0, 80) + 0.0) / 3.2e9
    return time, voltage, current, marks


def test_ramp_capacitance_of_200_ff():
    time, voltage, current, marks = triangle_load(200e-15)
    found = ramp_capacitance(time, voltage, current, marks, (8.5e-9, 15.5e-9), (16.5e-9, 23.5e-9))
    assert found == pytest.approx(200e-15, rel=0.03)


def test_ramp_capacitance_of_400_ff_with_leakage():
    time, voltage, current, marks = triangle_load(400e-15, leakage=0.5e-6)
    found = ramp_capacitance(time, voltage, current, marks, (8.5e-9, 15.5e-9), (16.5e-9, 23.5e-9))
    assert found == pytest.approx(400e-15, rel=0.03)


def test_ramp_windows_in_the_wrong_order_fail():
    time, voltage, current, marks = triangle_load(200e-15)
    with pytest.raises(MeasureError):
        ramp_capacitance(time, voltage, current, marks, (16.5e-9, 23.5e-9), (8.5e-9, 15.5e-9))


def test_ramp_window_without_marks_fails():
    time, voltage, current, _ = triangle_load(200e-15)
    with pytest.raises(MeasureError):
        ramp_capacitance(time, voltage, current, np.array([1e-9]), (8.5e-9, 15.5e-9), (16.5e-9, 23.5e-9))


def test_track_mismatch_is_the_largest_gap():
    transistor = [300e-12, 280e-12, 250e-12]
    fitted = [300e-12, 290e-12, 230e-12, 100e-12]
    assert track_mismatch(transistor, fitted, 3) == pytest.approx(20e-12)
    assert track_mismatch(fitted, transistor, 3) == pytest.approx(20e-12)


def test_track_mismatch_sees_a_sign_error():
    assert track_mismatch([300e-12, 200e-12], [-300e-12, -200e-12], 2) == pytest.approx(600e-12)


def test_short_track_fails():
    with pytest.raises(MeasureError):
        track_mismatch([300e-12], [300e-12, 200e-12], 2)


def test_window_drift_of_a_ramp():
    # mean of the last 30 of 0, 1, 2, ... moves by exactly the lag
    errors = np.arange(60) * 1e-12
    assert window_drift(errors, 30, 10) == pytest.approx(10e-12)
    assert window_drift(-errors, 30, 10) == pytest.approx(-10e-12)


def test_window_drift_of_a_flat_track_is_zero():
    assert window_drift(np.full(45, -20e-12), 30, 10) == pytest.approx(0.0, abs=1e-18)


def test_window_drift_waits_for_enough_errors():
    assert window_drift(np.zeros(39), 30, 10) is None


def test_window_drift_needs_a_window():
    with pytest.raises(MeasureError):
        window_drift(np.zeros(50), 0, 10)


def test_tail_is_decided_when_the_model_has_settled_near_the_track():
    model = [300e-12, 100e-12] + [-20e-12] * 98
    measured = [300e-12, 130e-12] + [-21e-12] * 58
    assert tail_decided(model, measured, 0.5e-12, 4) == 1


def test_tail_is_open_while_the_model_moves_away():
    # model still heading for -60 ps while the track sits at -21 ps, so a gap over 30 ps may come
    model = [300e-12, 100e-12] + [-20e-12] * 58 + [-60e-12] * 40
    measured = [300e-12, 130e-12] + [-21e-12] * 58
    assert tail_decided(model, measured, 0.5e-12, 4) == 0


def test_tail_allowance_follows_the_drift():
    model = [300e-12, 100e-12] + [-20e-12] * 98
    measured = [300e-12, 130e-12] + [-21e-12] * 58
    assert tail_decided(model, measured, 5e-12, 4) == 1
    assert tail_decided(model, measured, 8e-12, 4) == 0


def test_tail_allowance_takes_the_extra():
    print("30 ps apart so far: an extra 20 ps leaves the tail decided, 28 ps does not")
    model = [300e-12, 100e-12] + [-20e-12] * 98
    measured = [300e-12, 130e-12] + [-21e-12] * 58
    assert tail_decided(model, measured, 0.5e-12, 4, 20e-12) == 1
    assert tail_decided(model, measured, 0.5e-12, 4, 28e-12) == 0
    with pytest.raises(MeasureError):
        tail_decided(model, measured, 0.5e-12, 4, -1e-12)


def test_tail_of_a_whole_track_is_decided():
    track = [300e-12, 100e-12, 50e-12, 20e-12, 10e-12]
    assert tail_decided(track, track, 0.0, 4) == 1


def test_tail_with_a_short_model_fails():
    with pytest.raises(MeasureError):
        tail_decided([300e-12] * 5, [300e-12] * 6, 0.0, 4)


def test_tail_with_a_missing_error_fails():
    with pytest.raises(MeasureError):
        tail_decided([300e-12] * 10, [300e-12, float("nan")] * 3, 0.0, 4)
