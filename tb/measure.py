# Figures of the logic bench

import math
from collections import namedtuple


class MeasureError(ValueError):
    pass


# outputs of the logic from time_s on, one record each time they change
Outputs = namedtuple("Outputs", "time_s band hold pd locked cal_fail")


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


def check_outputs(record):
    """Refuse an output record that is empty, out of time order or garbled."""
    if not record:
        raise MeasureError("outputs: empty record")
    previous = -math.inf
    for outputs in record:
        if not isinstance(outputs, Outputs):
            raise MeasureError(f"outputs: {outputs!r} is not an output record")
        time = outputs.time_s
        if not isinstance(time, (int, float)) or not math.isfinite(time) or time <= previous:
            raise MeasureError(f"outputs: times are not finite and rising at {time!r}")
        if not isinstance(outputs.band, int) or isinstance(outputs.band, bool) or not 0 <= outputs.band <= 39:
            raise MeasureError(f"outputs: band {outputs.band!r} at {time * 1e6:.3f} us")
        check_levels([outputs.hold, outputs.pd, outputs.locked, outputs.cal_fail], "outputs")
        previous = time


def bank_jumps(record):
    """Changes of more than one bank unit from one record to the next: (time, band before, band after).

    The logic's outputs are recorded at every step that changes them, so each change is one step.
    """
    check_outputs(record)
    return [(now.time_s, before.band, now.band) for before, now in zip(record, record[1:])
            if abs(now.band - before.band) > 1]


def hold_pulses(record, read_s, settle_s, slack_s):
    """Times at which hold rose outside a search, or held a code for less than a bank settle.

    Hold may rise while powered down, when lock has dropped since hold last fell, and after a search's
    read of vc_mid, which keeps hold low for read_s. Every code under hold lasts settle_s.
    """
    check_outputs(record)
    for name, value in (("read", read_s), ("settle", settle_s), ("slack", slack_s)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise MeasureError(f"hold pulses: {name} time {value!r}")
    pulses = []
    previous = record[0]
    high_from = None if previous.pd or not previous.hold else previous.time_s
    fell_at = None
    dropped = False
    for now in record[1:]:
        if previous.locked and not now.locked:
            dropped = True
        if now.pd:
            high_from, fell_at, dropped = None, None, True
        elif previous.pd:
            high_from = now.time_s if now.hold else None
        elif now.hold and not previous.hold:
            after_read = (fell_at is not None and now.time_s - fell_at <= read_s + slack_s
                          and not previous.locked and not previous.cal_fail)
            if not (dropped or after_read):
                pulses.append(now.time_s)
            high_from = now.time_s
        elif previous.hold and not now.hold:
            short = high_from is not None and now.time_s - high_from < settle_s - slack_s
            if short and (not pulses or pulses[-1] != high_from):
                pulses.append(high_from)
            high_from, fell_at, dropped = None, now.time_s, False
        previous = now
    return pulses


def lock_claims(record):
    """Each rise of lock with the last fall of hold before it and the band changes in between."""
    check_outputs(record)
    claims = []
    released = None
    band_changes = 0
    for before, now in zip(record, record[1:]):
        if now.pd:
            released, band_changes = None, 0
        elif before.hold and not now.hold:
            released, band_changes = now.time_s, 0
        elif released is not None and now.band != before.band:
            band_changes += 1
        if now.locked and not before.locked:
            claims.append({"claim_s": now.time_s, "release_s": released, "band_changes": band_changes})
    return claims


def hold_rises(record, start_s, end_s):
    """Number of times hold rose from start_s to end_s: the codes that a search applied under hold."""
    check_outputs(record)
    if not start_s <= end_s:
        raise MeasureError(f"hold rises: span from {start_s!r} to {end_s!r}")
    return sum(1 for before, now in zip(record, record[1:])
               if start_s <= now.time_s <= end_s and now.hold and not before.hold)
