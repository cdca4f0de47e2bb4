# Lock and phase-error measurement

import numpy as np

from waves import MeasureError, crossings


def phase_errors(time, ref, fb, level):
    """Edge times of ref, and fb's nearest rising edge minus each ref rising edge (fb late is positive)."""
    ref_edges = crossings(time, ref, level, "rise")
    fb_edges = crossings(time, fb, level, "rise")
    if len(ref_edges) < 2 or len(fb_edges) < 2:
        raise MeasureError("fewer than two rising edges on ref or fb")
    period = float(np.median(np.diff(ref_edges)))
    nearest = np.searchsorted(fb_edges, ref_edges)
    errors = []
    times = []
    for edge, index in zip(ref_edges, nearest):
        candidates = [fb_edges[i] for i in (index - 1, index) if 0 <= i < len(fb_edges)]
        best = min(candidates, key=lambda other: abs(other - edge))
        if abs(best - edge) < period / 2:
            times.append(edge)
            errors.append(best - edge)
    if not times:
        raise MeasureError("no fb edge lies within half a period of a ref edge")
    return np.array(times), np.array(errors)


def settle_time(times, errors, bound, start):
    """Time after start at which |error| enters bound for good; None if it never does."""
    times = np.asarray(times)
    errors = np.asarray(errors)
    after = times >= start
    if not np.any(after):
        raise MeasureError("no ref edge after the start")
    outside = np.nonzero(after & (np.abs(errors) > bound))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        return None
    return float(times[last + 1] - start)


def lock_state(time, ref, fb, level, window, bound):
    """Lock over the final window: equal edge counts and every phase error inside bound."""
    stop = time[-1]
    ref_edges = crossings(time, ref, level, "rise")
    fb_edges = crossings(time, fb, level, "rise")
    if len(ref_edges) < 3:
        raise MeasureError("fewer than three ref edges")
    period = float(np.median(np.diff(ref_edges)))
    begin = stop - window * period
    if begin < time[0]:
        raise MeasureError("run shorter than the lock window")
    ref_count = int(np.count_nonzero(ref_edges >= begin))
    fb_count = int(np.count_nonzero(fb_edges >= begin))
    times, errors = phase_errors(time, ref, fb, level)
    final = errors[times >= begin]
    if len(final) < window - 1:
        locked = False
    else:
        locked = ref_count == fb_count and bool(np.all(np.abs(final) <= bound))
    return {
        "locked": int(locked),
        "ref_count": ref_count,
        "fb_count": fb_count,
        "final_error": float(np.mean(final)) if len(final) else float("nan"),
        "peak_final_error": float(np.max(np.abs(final))) if len(final) else float("nan"),
    }


def mean_power(time, supply_current, vdd, start, stop):
    """Average power drawn from a supply whose branch current is negative when it delivers."""
    time = np.asarray(time)
    current = np.asarray(supply_current)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples in the power window")
    energy = np.trapezoid(-current[inside] * vdd, time[inside])
    return float(energy / (time[inside][-1] - time[inside][0]))
