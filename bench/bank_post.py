#!/usr/bin/env python3
# Bank hold shift and unit step

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasureError, finite, read_wrdata  # noqa: E402

WINDOW_S = 25e-9
MIN_EDGES = 20
COLUMNS = ("time", "v(tp)", "v(tn)", "v(hold)", "v(bank1)", "v(xvco.xu1.s)", "v(xvco.xu2.s)")


def fine_crossings(time, value, level=0.0):
    """Rising crossings of level, each placed by a cubic through the four samples around it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if len(time) != len(value) or len(time) < 4:
        raise MeasureError("waveform too short")
    hits = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    result = []
    for index in hits:
        lower = min(max(index - 1, 0), len(time) - 4)
        span = slice(lower, lower + 4)
        origin = time[index]
        scale = time[index + 1] - origin
        if scale <= 0:
            raise MeasureError(f"time does not advance at {origin:g} s")
        coefficients = np.polyfit((time[span] - origin) / scale, value[span], 3)
        roots = np.roots(coefficients)
        inside = [root.real for root in roots if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
        if inside:
            result.append(origin + scale * min(inside, key=lambda root: abs(root - 0.5)))
        else:
            result.append(origin + scale * (-value[index]) / (value[index + 1] - value[index]))
    return np.array(result)


def logic_edges(time, value, vdd, edge):
    """Times at which a logic input crosses half of vdd in the given direction."""
    level = 0.5 * vdd
    above = np.asarray(value) >= level
    if edge == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    return np.asarray(time)[hits + 1]


def window_edges(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < MIN_EDGES:
        raise MeasureError(f"only {len(inside)} oscillator edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return inside


def frequency(edges, start, stop):
    """Mean frequency over a window, from a line fit of the edge times."""
    inside = window_edges(edges, start, stop)
    slope = np.polyfit(np.arange(len(inside)), inside, 1)[0]
    return 1.0 / slope


def largest_period_jump(edges, start, stop):
    """Largest change of the period from one cycle to the next inside a window."""
    periods = np.diff(window_edges(edges, start, stop))
    return float(np.max(np.abs(np.diff(periods))))


def settle_time(time, bias, vdd, start):
    """Time from start until a unit's switch bias falls within 10% of vdd of ground."""
    time = np.asarray(time)
    done = (time >= start) & (np.asarray(bias) <= 0.1 * vdd)
    if not np.any(done):
        raise MeasureError(f"the unit's switch bias does not settle after {start * 1e9:.1f} ns")
    return float(time[np.argmax(done)] - start)


def one_edge(edges, name):
    if len(edges) != 1:
        raise MeasureError(f"{len(edges)} {name} edges, expected 1")
    return float(edges[0])


def measure(data):
    """Every figure of the tank run from its waveforms."""
    for name in COLUMNS:
        if name not in data:
            raise MeasureError(f"no column {name}")
    time = data["time"]
    vdd = float(np.max(data["v(hold)"]))
    if not 1.5 < vdd < 2.0:
        raise MeasureError(f"hold reaches {vdd:.3f} V, not a supply level")

    hold_fall = one_edge(logic_edges(time, data["v(hold)"], vdd, "fall"), "hold fall")
    hold_rise = one_edge(logic_edges(time, data["v(hold)"], vdd, "rise"), "hold rise")
    step_on = one_edge(logic_edges(time, data["v(bank1)"], vdd, "rise"), "step on")
    end = float(time[-1])
    if not hold_fall < hold_rise < step_on < end - WINDOW_S:
        raise MeasureError("hold and step edges out of order")

    edges = fine_crossings(time, data["v(tp)"] - data["v(tn)"])
    f_hold = frequency(edges, hold_fall - WINDOW_S, hold_fall)
    f_released = frequency(edges, hold_rise - WINDOW_S, hold_rise)
    settle = settle_time(time, data["v(xvco.xu1.s)"], vdd, step_on)
    if step_on + settle > end - WINDOW_S:
        raise MeasureError(f"unit 1 settles {settle * 1e9:.1f} ns after its step, inside the last window")
    f_on = frequency(edges, end - WINDOW_S, end)
    band = f_hold - f_on
    if band <= 0:
        raise MeasureError(f"turning a unit on moved the frequency by {band / 1e6:+.2f} MHz, not down")

    off_bias = data["v(xvco.xu2.s)"]
    return {
        "hold_shift_bands": abs(f_hold - f_released) / band,
        "hold_shift_mhz": (f_hold - f_released) / 1e6,
        "band_step_mhz": band / 1e6,
        "step_period_change_fs": (1.0 / f_on - 1.0 / f_hold) * 1e15,
        "step_period_jump_fs": largest_period_jump(edges, step_on, end - WINDOW_S) * 1e15,
        "quiet_period_jump_fs": largest_period_jump(edges, hold_fall - WINDOW_S, hold_fall) * 1e15,
        "tank_settle_on_us": settle * 1e6,
        "off_bias_hold_v": float(np.mean(off_bias[(time >= hold_fall - WINDOW_S) & (time <= hold_fall)])),
        "off_bias_released_v": float(np.mean(off_bias[(time >= hold_rise - WINDOW_S) & (time <= hold_rise)])),
        "f_hold_ghz": f_hold / 1e9,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not set to a folder")
    print("bank_post: reading the tank run", flush=True)
    figures = measure(read_wrdata(os.path.join(folder, "bank_tank.txt")))
    for name, number in figures.items():
        print(f"{name} = {finite(name, number):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"bank_post: {error}", file=sys.stderr)
        sys.exit(1)
