# Figures of the logic bench

import math


class MeasureError(ValueError):
    pass


def check_series(times, values, name):
    """Refuse a record that is empty, of unequal lengths or out of time order."""
    if len(times) == 0:
        raise MeasureError(f"{name}: empty record")
    if len(times) != len(values):
        raise MeasureError(f"{name}: {len(times)} times against {len(values)} values")
    previous = -math.inf
    for time in times:
        if not isinstance(time, (int, float)) or not math.isfinite(time) or time <= previous:
            raise MeasureError(f"{name}: times are not finite and rising at {time!r}")
        previous = time


def peak_phase_error_s(times, errors, start_s, end_s):
    """Phase error of largest magnitude between start_s and end_s, steps with no reference skipped."""
    check_series(times, errors, "phase error")
    peak = None
    for time, error in zip(times, errors):
        if time < start_s or time > end_s or error is None:
            continue
        if not isinstance(error, (int, float)) or not math.isfinite(error):
            raise MeasureError(f"phase error: {error!r} at {time * 1e6:.3f} us")
        if peak is None or abs(error) > abs(peak):
            peak = error
    if peak is None:
        raise MeasureError(f"phase error: no sample from {start_s * 1e6:.3f} to {end_s * 1e6:.3f} us")
    return peak


def check_levels(levels, name):
    for level in levels:
        if level is not True and level is not False:
            raise MeasureError(f"{name}: {level!r} is not a lock level")


def lock_drops(times, locked, start_s, end_s):
    """Times at which lock fell between start_s and end_s."""
    check_series(times, locked, "lock")
    check_levels(locked, "lock")
    drops = []
    previous = None
    for time, level in zip(times, locked):
        if start_s <= time <= end_s:
            if previous and not level:
                drops.append(time)
            previous = level
    if previous is None:
        raise MeasureError(f"lock: no sample from {start_s * 1e6:.3f} to {end_s * 1e6:.3f} us")
    return drops


def first_lock_s(times, locked, after_s):
    """Time of the first locked sample at or after after_s, or None."""
    check_series(times, locked, "lock")
    check_levels(locked, "lock")
    for time, level in zip(times, locked):
        if time >= after_s and level:
            return time
    return None


def relock_time_s(times, locked, return_s):
    """Time from the reference's return to lock, or None if lock did not come back."""
    check_series(times, locked, "lock")
    check_levels(locked, "lock")
    after = [level for time, level in zip(times, locked) if time >= return_s]
    if not after:
        raise MeasureError(f"lock: no sample after the return at {return_s * 1e6:.3f} us")
    if after[0]:
        raise MeasureError("lock: still claimed when the reference returned, so no relock to time")
    found = first_lock_s(times, locked, return_s)
    return None if found is None else found - return_s
