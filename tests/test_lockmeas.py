# Lock measurement tests

import numpy as np
import pytest

from lockmeas import lock_state, mean_power, phase_errors, settle_time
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
