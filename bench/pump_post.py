# Pump bench figures from the lock waveforms

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasureError, crossings, finite, read_wrdata  # noqa: E402

POINTS = (("lo", "1"), ("mid", "2"), ("hi", "3"))
CYCLES = 10


def pair_edges(reference, feedback, period):
    """Feedback edge nearest each reference edge, within half a period."""
    if len(feedback) == 0:
        raise MeasureError("no feedback edges")
    index = np.clip(np.searchsorted(feedback, reference), 1, len(feedback) - 1)
    before = feedback[index - 1]
    after = feedback[index]
    nearest = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    if len(feedback) == 1:
        nearest = np.full_like(reference, feedback[0])
    if np.any(np.abs(nearest - reference) > period / 2):
        raise MeasureError("a reference edge has no feedback edge within half a period")
    return nearest


def static_phase_error(time, ref, fb, level, cycles=CYCLES):
    """Mean of t(fb rise) - t(ref rise) over the last whole cycles, in seconds."""
    ref_edges = crossings(time, ref, level, "rise")
    fb_edges = crossings(time, fb, level, "rise")
    if len(ref_edges) < cycles + 2:
        raise MeasureError(f"only {len(ref_edges)} reference edges, need {cycles + 2}")
    period = float(np.mean(np.diff(ref_edges)))
    last = ref_edges[-cycles - 1:-1]
    return float(np.mean(pair_edges(last, fb_edges, period) - last)), period


def fundamental_amplitude(time, value, frequency, stop, cycles=CYCLES):
    """Amplitude of the component at frequency over whole cycles ending at stop, trend removed."""
    start = stop - cycles / frequency
    if start < time[0] - 1e-15:
        raise MeasureError("waveform shorter than the analysis window")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 8 * cycles:
        raise MeasureError("too few samples in the analysis window")
    t = time[keep]
    v = value[keep] - np.polyval(np.polyfit(t, value[keep], 1), t)
    span = t[-1] - t[0]
    omega = 2 * math.pi * frequency
    cosine = np.trapezoid(v * np.cos(omega * t), t) * 2 / span
    sine = np.trapezoid(v * np.sin(omega * t), t) * 2 / span
    return math.hypot(cosine, sine)


def spur_dbc(amplitude, kvco, fref):
    """Reference spur from the ripple amplitude by narrow-band FM."""
    beta = kvco * amplitude / fref
    if beta <= 0:
        raise MeasureError("no ripple at the reference frequency")
    return 20 * math.log10(beta / 2)


def read_balance(path):
    """Pre-run figures that ngspice printed as name = value lines: start error, charge slope, balance point."""
    if not os.path.isfile(path):
        raise MeasureError(f"no pre-run file {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if not match:
                raise MeasureError(f"{path}: unparsed line {line.strip()!r}")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {match.group(1)} is not a number") from None
    figures = {}
    for label, index in POINTS:
        for name in (f"slope{index}", f"balance{index}"):
            if name not in values or not math.isfinite(values[name]):
                raise MeasureError(f"{path}: no {name}")
        # a slope that is not positive means the pre-run's charge did not follow the phase
        if values[f"slope{index}"] <= 0:
            raise MeasureError(f"lock point {label}: pre-run charge slope {values[f'slope{index}']:.3g} is not positive")
        figures[f"start_{label}_ps"] = values[f"balance{index}"] * 1e12
    return figures


def worst_magnitude(values):
    return max(abs(value) for value in values)


def window_spread(values):
    """Largest less smallest of the lock points' signed errors."""
    values = list(values)
    if len(values) != len(POINTS):
        raise MeasureError(f"spread needs {len(POINTS)} lock points, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("spread of a lock point error that is not a number")
    return max(values) - min(values)


def measure(path):
    waves = read_wrdata(path)
    for name in ["time", "vdd", "kvco"] + [f"{kind}{index}" for _, index in POINTS for kind in ("ref", "fb", "vc")]:
        if name not in waves:
            raise MeasureError(f"{path}: no column {name}")
    time = waves["time"]
    level = float(np.mean(waves["vdd"])) / 2
    kvco = float(np.mean(waves["kvco"])) * 1e6
    if not level > 0 or not kvco > 0:
        raise MeasureError("supply or oscillator gain missing")

    figures = {}
    errors = []
    spurs = []
    for label, index in POINTS:
        print(f"measuring lock point {label}", file=sys.stderr)
        error, period = static_phase_error(time, waves[f"ref{index}"], waves[f"fb{index}"], level)
        ref_edges = crossings(time, waves[f"ref{index}"], level, "rise")
        amplitude = fundamental_amplitude(time, waves[f"vc{index}"], 1 / period, ref_edges[-1])
        spur = spur_dbc(amplitude, kvco, 1 / period)
        errors.append(error * 1e12)
        spurs.append(spur)
        figures[f"spe_{label}_ps"] = error * 1e12
        figures[f"ripple_{label}_uv"] = amplitude * 1e6
        figures[f"spur_{label}_dbc"] = spur

    figures["spe_ps"] = worst_magnitude(errors)
    figures["window_spread_ps"] = window_spread(errors)
    figures["spur_dbc"] = max(spurs)
    return figures


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "pump_wave.txt")
    balance = argv[2] if len(argv) > 2 else os.path.join(os.path.dirname(path), "pump_balance.txt")
    try:
        figures = read_balance(balance)
        figures.update(measure(path))
        for name, value in figures.items():
            print(f"{name} = {finite(name, value):.4g}")
    except MeasureError as error:
        print(f"pump_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
