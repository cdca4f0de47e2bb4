# Logic bench figure tests

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))

from measure import (MeasureError, Outputs, bank_jumps, first_lock_s, hold_pulses, hold_rises, lock_claims,  # noqa: E402
                     lock_drops, peak_phase_error_s, relock_time_s)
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


# output records: a cold start and a relock on the period of the logic
US = 1e-6
READ, SETTLE, SLACK = 1 * US, 1 * US, 30e-9


def outputs(*rows):
    return [Outputs(time * US, band, bool(hold), bool(pd), bool(locked), bool(cal_fail))
            for time, band, hold, pd, locked, cal_fail in rows]


def cold_start(lock_at=15.0):
    """Bias wait, two trials of a search with their reads, release at 9 us, then lock."""
    return outputs(
        (0.0, 0, 1, 1, 0, 0),
        (0.05, 0, 1, 0, 0, 0),
        (5.0, 1, 1, 0, 0, 0), (5.01, 2, 1, 0, 0, 0),
        (6.0, 2, 0, 0, 0, 0),
        (7.0, 2, 1, 0, 0, 0), (7.01, 3, 1, 0, 0, 0),
        (8.0, 3, 0, 0, 0, 0),
        (lock_at, 3, 0, 0, 1, 0),
    )


def test_a_clean_start_has_no_pulse_jump_or_early_lock():
    record = cold_start()
    assert hold_pulses(record, READ, SETTLE, SLACK) == []
    assert bank_jumps(record) == []
    claims = lock_claims(record)
    assert len(claims) == 1
    assert claims[0]["release_s"] == pytest.approx(8.0 * US)
    assert claims[0]["claim_s"] == pytest.approx(15.0 * US)
    assert claims[0]["band_changes"] == 0


def test_a_jump_of_two_units_is_found_either_way():
    up = outputs((0.0, 4, 1, 0, 0, 0), (1.0, 6, 1, 0, 0, 0), (2.0, 7, 1, 0, 0, 0))
    down = outputs((0.0, 7, 1, 0, 0, 0), (1.0, 5, 1, 0, 0, 0), (2.0, 4, 1, 0, 0, 0))
    assert bank_jumps(up) == [(pytest.approx(1.0 * US), 4, 6)]
    assert bank_jumps(down) == [(pytest.approx(1.0 * US), 7, 5)]


def test_hold_rising_while_locked_is_a_pulse():
    record = cold_start() + outputs((30.0, 3, 1, 0, 1, 0), (30.01, 3, 0, 0, 1, 0))
    assert hold_pulses(record, READ, SETTLE, SLACK) == [pytest.approx(30.0 * US)]


def test_hold_rising_long_after_release_is_a_pulse():
    record = cold_start(lock_at=20.0)[:-1] + outputs((10.0, 3, 1, 0, 0, 0), (11.5, 3, 0, 0, 0, 0))
    assert hold_pulses(record, READ, SETTLE, SLACK) == [pytest.approx(10.0 * US)]


def test_a_code_held_shorter_than_a_settle_is_a_pulse():
    early = cold_start()[:2] + outputs((4.0, 0, 0, 0, 0, 0), (4.5, 0, 1, 0, 0, 0), (5.0, 0, 0, 0, 0, 0))
    assert hold_pulses(early, READ, SETTLE, SLACK) == [pytest.approx(4.5 * US)]


def test_a_search_after_a_lock_drop_is_no_pulse():
    relock = cold_start() + outputs((40.0, 3, 0, 0, 0, 0), (40.02, 3, 1, 0, 0, 0), (41.02, 3, 0, 0, 0, 0),
                                    (42.02, 3, 1, 0, 0, 0), (43.02, 3, 0, 0, 0, 0), (50.0, 3, 0, 0, 1, 0))
    assert hold_pulses(relock, READ, SETTLE, SLACK) == []
    assert hold_rises(relock, 40.0 * US, 50.0 * US) == 2
    assert hold_rises(relock, 42.5 * US, 50.0 * US) == 0


def test_power_down_allows_any_hold():
    record = cold_start() + outputs((20.0, 3, 1, 1, 0, 0), (20.5, 0, 1, 1, 0, 0), (21.0, 0, 1, 0, 0, 0),
                                    (27.0, 0, 0, 0, 0, 0))
    assert hold_pulses(record, READ, SETTLE, SLACK) == []


def test_a_band_change_between_release_and_lock_is_counted():
    record = cold_start()[:-1] + outputs((10.0, 2, 0, 0, 0, 0), (15.0, 2, 0, 0, 1, 0))
    assert lock_claims(record)[0]["band_changes"] == 1


def test_lock_without_a_release_has_none():
    record = outputs((0.0, 5, 0, 0, 0, 0), (3.0, 5, 0, 0, 1, 0))
    assert lock_claims(record)[0]["release_s"] is None


@pytest.mark.parametrize("record", [
    [],
    outputs((1.0, 3, 0, 0, 0, 0), (0.5, 3, 0, 0, 0, 0)),
    outputs((0.0, 40, 0, 0, 0, 0)),
    [Outputs(0.0, 3, 1, False, False, False)],
    [(0.0, 3, True, False, False, False)],
    [Outputs(math.nan, 3, True, False, False, False)],
])
def test_output_figures_refuse_a_garbled_record(record):
    for figure in (bank_jumps, lock_claims, lambda rows: hold_pulses(rows, READ, SETTLE, SLACK),
                   lambda rows: hold_rises(rows, 0.0, 1.0)):
        with pytest.raises(MeasureError):
            figure(record)


def test_hold_pulses_refuse_a_missing_time():
    with pytest.raises(MeasureError):
        hold_pulses(cold_start(), None, SETTLE, SLACK)
