# Logic bench figure tests

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))

from measure import MeasureError, first_lock_s, lock_drops, peak_phase_error_s, relock_time_s  # noqa: E402
from run import summary  # noqa: E402

PERIOD = 10e-9


def steps(count):
    return [index * PERIOD for index in range(count)]


def test_peak_is_the_largest_magnitude_with_its_sign():
    times = steps(6)
    late_worst = [1e-12, None, 40e-12, -25e-12, 3e-12, 0.0]
    early_worst = [1e-12, None, 25e-12, -40e-12, 3e-12, 0.0]
    assert peak_phase_error_s(times, late_worst, 0.0, 1.0) == pytest.approx(40e-12)
    assert peak_phase_error_s(times, early_worst, 0.0, 1.0) == pytest.approx(-40e-12)


def test_peak_keeps_to_its_span():
    times = steps(5)
    errors = [900e-12, 10e-12, 20e-12, 15e-12, 800e-12]
    assert peak_phase_error_s(times, errors, PERIOD, 3 * PERIOD) == pytest.approx(20e-12)


@pytest.mark.parametrize("times, errors", [
    ([], []),
    (steps(3), [1e-12, 2e-12]),
    ([0.0, 2 * PERIOD, PERIOD], [0.0, 0.0, 0.0]),
    (steps(3), [1e-12, math.nan, 0.0]),
    (steps(3), [1e-12, "5 ps", 0.0]),
    (steps(3), [None, None, None]),
])
def test_peak_refuses_a_garbled_record(times, errors):
    with pytest.raises(MeasureError):
        peak_phase_error_s(times, errors, 0.0, 1.0)


def test_drops_are_the_falling_edges_of_lock():
    times = steps(8)
    locked = [False, True, True, False, True, False, False, True]
    assert lock_drops(times, locked, 0.0, 1.0) == pytest.approx([3 * PERIOD, 5 * PERIOD])
    assert lock_drops(times, locked, 4 * PERIOD, 1.0) == pytest.approx([5 * PERIOD])
    assert lock_drops(times, [True] * 8, 0.0, 1.0) == []


def test_a_rising_lock_is_no_drop():
    times = steps(4)
    assert lock_drops(times, [False, False, True, True], 0.0, 1.0) == []


@pytest.mark.parametrize("locked", [[True, 1, False], [True, None, False], [True, False]])
def test_drops_refuse_garbled_levels(locked):
    with pytest.raises(MeasureError):
        lock_drops(steps(3), locked, 0.0, 1.0)


def test_relock_is_timed_from_the_return():
    times = steps(10)
    locked = [True, True, False, False, False, False, False, True, True, True]
    assert relock_time_s(times, locked, 4 * PERIOD) == pytest.approx(3 * PERIOD)
    assert first_lock_s(times, locked, 2 * PERIOD) == pytest.approx(7 * PERIOD)


def test_relock_that_never_comes_is_none():
    times = steps(5)
    assert relock_time_s(times, [True, False, False, False, False], 2 * PERIOD) is None


def test_relock_refuses_a_lock_held_at_the_return():
    with pytest.raises(MeasureError):
        relock_time_s(steps(4), [True, True, True, True], PERIOD)


def test_relock_refuses_a_return_after_the_record():
    with pytest.raises(MeasureError):
        relock_time_s(steps(4), [True, False, False, True], 1.0)


def ramp_case(peak, held):
    return {"peak_phase_error_ps": peak, "lock_held": held, "passed": True}


def test_summary_takes_the_worse_ramp_in_either_order():
    first = {"ramp_cold": ramp_case(310.0, 1), "ramp_hot": ramp_case(120.0, 1)}
    second = {"ramp_cold": ramp_case(120.0, 1), "ramp_hot": ramp_case(310.0, 1)}
    for cases in (first, second):
        assert summary(cases, ["ramp_cold", "ramp_hot"])["ramp_error_ps"] == 310.0


def test_summary_lock_held_needs_both_ramps():
    cases = {"ramp_cold": ramp_case(100.0, 1), "ramp_hot": ramp_case(100.0, 0)}
    assert summary(cases, ["ramp_cold", "ramp_hot"])["ramp_lock_held"] == 0
    cases = {"ramp_cold": ramp_case(100.0, 0), "ramp_hot": ramp_case(100.0, 1)}
    assert summary(cases, ["ramp_cold", "ramp_hot"])["ramp_lock_held"] == 0


def test_summary_refuses_a_case_without_its_figure():
    with pytest.raises(KeyError):
        summary({"ramp_cold": {"passed": True}}, ["ramp_cold"])
