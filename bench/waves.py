# Waveform reading and edge timing

import math
import os

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row") from None
    if not header or not rows:
        raise MeasureError(f"{path}: empty waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(header)}


def crossings(time, value, level, edge="rise"):
    """Interpolated times where value crosses level in the given direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("waveform too short")
    if edge == "rise":
        hits = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    elif edge == "fall":
        hits = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    v0 = value[hits]
    v1 = value[hits + 1]
    t0 = time[hits]
    t1 = time[hits + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def mean_frequency(time, value, level, start=0.0, min_edges=4):
    """Frequency from the rising crossings after start, by a line fit of edge times."""
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    if len(edges) < min_edges:
        raise MeasureError(f"only {len(edges)} rising edges after {start:g} s")
    index = np.arange(len(edges))
    slope = np.polyfit(index, edges, 1)[0]
    return 1.0 / slope


def duty_cycle(time, value, level, start=0.0):
    """High time over period, averaged over whole cycles after start."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises >= start]
    if len(rises) < 3:
        raise MeasureError("fewer than three rising edges")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        between = falls[(falls > first) & (falls < second)]
        if len(between) != 1:
            raise MeasureError("not one falling edge in a cycle")
        highs.append((between[0] - first) / (second - first))
    return 100.0 * float(np.mean(highs))


def finite(name, number):
    if number is None or not math.isfinite(number):
        raise MeasureError(f"{name} is not a finite number")
    return number


def transition_time(time, value, low, high, edge="rise", start=0.0):
    """Median time from the low level to the high level (rise) or back (fall) over the edges after start."""
    first, second = (low, high) if edge == "rise" else (high, low)
    begins = crossings(time, value, first, edge)
    ends = crossings(time, value, second, edge)
    ends = ends[ends >= start]
    spans = []
    for end in ends:
        before = begins[begins < end]
        if len(before):
            spans.append(end - before[-1])
    if not spans:
        raise MeasureError(f"no whole {edge} edge after {start:g} s")
    return float(np.median(spans))
