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


def edge_counts(time, ref, fb, level, start):
    """Rising edges of ref and of fb after start."""
    ref_edges = crossings(time, ref, level, "rise")
    fb_edges = crossings(time, fb, level, "rise")
    return int(np.count_nonzero(ref_edges >= start)), int(np.count_nonzero(fb_edges >= start))


def correction_sign(first_error, last_error, integral_change):
    """1 when the loop acts against the error: it shrinks, and the filter's integral moves as fb late asks."""
    if first_error == 0:
        raise MeasureError("no starting phase error to correct")
    shrinks = abs(last_error) < abs(first_error) and (first_error - last_error) * first_error > 0
    # fb late (positive) needs a faster oscillator, so the integral must rise
    pushes = integral_change * first_error > 0
    return int(shrinks and pushes)


def ramp_capacitance(time, voltage, current, marks, rise, fall):
    """Capacitance on a voltage source from its current (ngspice's sign) over a rising and a falling ramp."""
    # Each window runs between whole oscillator cycles, so that the tank's own current averages out,
    # and the falling ramp cancels a steady leakage.
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    marks = np.asarray(marks, dtype=float)
    charges, steps = [], []
    for start, stop in (rise, fall):
        inside = marks[(marks >= start) & (marks <= stop)]
        if len(inside) < 2:
            raise MeasureError(f"fewer than two marks between {start:g} and {stop:g} s")
        between = time[(time > inside[0]) & (time < inside[-1])]
        grid = np.concatenate(([inside[0]], between, [inside[-1]]))
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
        steps.append(np.interp(inside[-1], time, voltage) - np.interp(inside[0], time, voltage))
    swing = steps[0] - steps[1]
    if swing <= 0:
        raise MeasureError("the ramps do not rise and then fall")
    return float(-(charges[0] - charges[1]) / swing)


def track_mismatch(first, second, count):
    """Largest difference between two phase-error tracks over their first count cycles."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if count < 1 or len(first) < count or len(second) < count:
        raise MeasureError(f"a track has fewer than {count} cycles")
    return float(np.max(np.abs(first[:count] - second[:count])))


def window_drift(errors, window, lag):
    """Change in the mean of the last window errors over the last lag errors; None while there are too few."""
    errors = np.asarray(errors, dtype=float)
    if window < 1 or lag < 1:
        raise MeasureError("window and lag must be at least one cycle")
    if len(errors) < window + lag:
        return None
    return float(np.mean(errors[-window:]) - np.mean(errors[-window - lag:-lag]))


def tail_decided(model, measured, drift, allowance, extra=0.0):
    """1 when the cycles still to come cannot raise the largest model difference.

    The measured track is taken to stay within allowance times its last window drift, plus extra, of the
    mean of its last five errors, while the model track is known for every cycle to come."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    count = len(measured)
    if count < 5 or len(model) < count or not np.all(np.isfinite(model)) or not np.all(np.isfinite(measured)):
        raise MeasureError("the tracks to compare are too short or not finite")
    if not extra >= 0:
        raise MeasureError("the extra allowance must not be negative")
    so_far = float(np.max(np.abs(model[:count] - measured)))
    if len(model) == count:
        return 1
    settled = float(np.mean(measured[-5:]))
    rest = float(np.max(np.abs(model[count:] - settled))) + allowance * abs(drift) + extra
    return int(so_far >= rest)
