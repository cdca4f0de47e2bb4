#!/usr/bin/env python3
# Loop noise sources

import json
import math
import os
import re
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))

from loop import Corner, bank_nodes, fill, run_decks  # noqa: E402
from waves import MeasureError, crossings, mean_frequency, read_wrdata, transition_time  # noqa: E402

BOLTZMANN = 1.380649e-23
TARGET_HZ = 3.2e9
REF_HZ = 100e6
BANDS = 40

# oscillator probes and kicks
PROBE_BANDS = (12, 28)
PROBE_STOP = "6.5n"
PROBE_SETTLE = 3e-9
KICK_START = 4e-9
KICK_SPACING_CYCLES = 7
KICK_SETTLE = 1.2e-9
KICK_WIDTH = 8e-12
TANK_CHARGE = 60e-15
KICKS = 12

# The tail sees the tank at twice the carrier, and its kicks showed a second harmonic under a third of the DC
# term, so the tail is given its DC term alone. It comes from a sustained step of the tail current, because a
# kick's step read 1.2 ns later missed part of the slow response of the bank and varactor bias nodes.
TAIL_STEP = 150e-6
TAIL_STEP_SETTLE = 2.5e-9
TAIL_STEP_WINDOW = 2.5e-9
ISF_STEP = "3.125p"
TANK_HARMONICS = 3
# Each device's noise is read at eight points of the cycle and weighted by the ISF there, rather than by an
# effective ISF, because the pair's noise peaks near the zero crossings where the tank ISF is largest.
BIAS_POINTS = 8
FLICKER_HZ = (1e4, 1e8)
FLICKER_PER_DECADE = 2
GOLDEN = (math.sqrt(5) - 1) / 2

# the specification's binding jitter limit, for the bench's own log
JITTER_LIMIT_S = 1.5e-12

# divider and detector
DIVIDER_STAGES = 4
EDGE_STOP = "12.5n"
JITTER_LOW_HZ = 10e3

PAIR_DEVICES = ("xvco.xpp", "xvco.xpn")


def log(message):
    print(f"noise: {message}", file=sys.stderr, flush=True)


def deck(name, template, values):
    return name, fill(os.path.join("..", "model", template), values)


# Raw files

def read_raw(path):
    """Vectors of an ngspice ASCII raw file of real values, by name."""
    if not os.path.isfile(path):
        raise MeasureError(f"no noise output {path}")
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ngspice ASCII raw file") from None
    names = [line.split()[1] for line in lines[start:start + variables]]
    if len(names) != variables or values_at != start + variables:
        raise MeasureError(f"{path}: variable list does not match its count")
    numbers = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise MeasureError(f"{path}: not a number: {line.strip()}") from None
    if points < 1 or len(numbers) != variables * points:
        raise MeasureError(f"{path}: {len(numbers)} values for {variables} vectors of {points} points")
    data = np.array(numbers).reshape(points, variables)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(names)}


def device_noise(raw):
    """Total and flicker current density (A^2/Hz) of every device, from a .noise run read through 1 ohm."""
    if "frequency" not in raw:
        raise MeasureError("the noise output is not a spectrum")
    names = set(raw)
    devices = {}
    for name in names:
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        for separator in (".", "_"):
            flicker = f"{name}{separator}1overf"
            if flicker in names:
                devices[device_name(name)] = (raw[name] ** 2, raw[flicker] ** 2)
    if not devices:
        raise MeasureError("the noise output holds no device contributions")
    return devices


def device_name(vector):
    """Instance path of a device's noise vector (onoise.m.xvco.xnp.msky130..., onoise_r.xcoil.rsp)."""
    name = re.sub(r"^onoise[._][a-z]\.", "", vector)
    return re.sub(r"\.msky130\w*$", "", name)


def group_noise(devices, groups):
    """Devices sorted into named groups by the first matching path prefix; unmatched ones are dropped."""
    sorted_devices = {group: {} for group, _ in groups}
    for device, value in devices.items():
        for group, prefixes in groups:
            if any(device.startswith(prefix) for prefix in prefixes):
                sorted_devices[group][device] = value
                break
    return sorted_devices


# Impulse sensitivity

def kick_schedule(period_s):
    """Tank kick times and charges at phases spread by the golden ratio, and the time of the tail step."""
    kicks = []
    for number in range(KICKS):
        phase = (number * GOLDEN) % 1.0
        when = KICK_START + (number * KICK_SPACING_CYCLES + phase) * period_s
        kicks.append({"time_s": when, "node": "tank", "charge_c": TANK_CHARGE})
    step = KICK_START + KICKS * KICK_SPACING_CYCLES * period_s
    return kicks, step


def kick_waves(kicks, step_s):
    """PWL lists of the tank kicks, each a triangle of the kick's charge, and of the tail current step."""
    points = ["0 0"]
    for kick in kicks:
        peak = 2 * kick["charge_c"] / KICK_WIDTH
        centre = kick["time_s"]
        points.append(f"{centre - KICK_WIDTH / 2:.6e} 0 {centre:.6e} {peak:.6e} {centre + KICK_WIDTH / 2:.6e} 0")
    tail = f"0 0 {step_s:.6e} 0 {step_s + KICK_WIDTH:.6e} {TAIL_STEP:.6e}"
    return {"tank": " ".join(points), "tail": tail}


def kick_steps(time, vdiff, kick_times, settle_s, start_s, step_s=None, step_settle_s=0.0):
    """Phase in cycles after a rising crossing at which each kick lands, the step (s) it moves later crossings
    by, the period, and the change of period after a sustained current step at step_s. Crossings inside
    settle_s after a kick, or step_settle_s after the step, are left out while the oscillator recovers."""
    edges = crossings(time, vdiff, 0.0, "rise")
    kick_times = np.asarray(kick_times, dtype=float)
    if len(kick_times) == 0 or np.any(np.diff(kick_times) <= settle_s):
        raise MeasureError("kicks must be spaced further apart than the settling time")
    index = np.arange(len(edges), dtype=float)
    last = np.inf if step_s is None else step_s
    bounds = np.concatenate(([start_s], kick_times, [last]))
    window = np.full(len(edges), -1)
    for number in range(len(bounds) - 1):
        low = bounds[number] + (settle_s if number else 0.0)
        chosen = (edges > low) & (edges < bounds[number + 1])
        if np.count_nonzero(chosen) < 2:
            raise MeasureError(f"fewer than two crossings in the window after kick {number}")
        window[chosen] = number
    windows = len(bounds) - 1
    after = np.zeros(len(edges), dtype=bool)
    if step_s is not None:
        after = edges > step_s + step_settle_s
        if np.count_nonzero(after) < 4:
            raise MeasureError("fewer than four crossings after the current step")
        window[after] = windows
        windows += 1

    # one smooth drift for the whole run, an offset for each window, and a period change after the step
    used = window >= 0
    scale = max(index[used].max(), 1.0)
    columns = [(index[used] / scale) ** power for power in (1, 2, 3)]
    for number in range(windows):
        columns.append((window[used] == number).astype(float))
    if step_s is not None:
        columns.append(np.where(after[used], index[used] - index[after][0], 0.0))
    solution, *_ = np.linalg.lstsq(np.array(columns).T, edges[used], rcond=None)
    drift, offsets = solution[:3], solution[3:3 + windows]
    period_change = float(solution[-1]) if step_s is not None else 0.0

    def trajectory(number, position):
        return offsets[number] + sum(drift[power - 1] * (position / scale) ** power for power in (1, 2, 3))

    period = float((trajectory(0, index[-1]) - trajectory(0, 0.0)) / index[-1])
    phases, steps = [], []
    for number, kick in enumerate(kick_times):
        grid = np.linspace(-1.0, index[-1] + 1.0, 8 * len(edges))
        position = float(np.interp(kick, trajectory(number, grid), grid))
        phases.append(position % 1.0)
        steps.append(offsets[number + 1] - offsets[number])
    return np.array(phases), np.array(steps), period, period_change


def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier coefficients [c0, a1, b1, ...] of values against phase in cycles."""
    orders = list(range(1, harmonics + 1))
    if len(phases) < 1 + 2 * len(orders):
        raise MeasureError(f"{len(phases)} kicks are too few for {len(orders)} harmonics")
    columns = [np.ones(len(phases))]
    for order in orders:
        columns += [np.cos(2 * np.pi * order * phases), np.sin(2 * np.pi * order * phases)]
    coefficients, *_ = np.linalg.lstsq(np.array(columns).T, values, rcond=None)
    return {"orders": orders, "coefficients": coefficients.tolist()}


def fourier_value(fit, phases):
    phases = np.asarray(phases, dtype=float)
    coefficients = fit["coefficients"]
    value = np.full(phases.shape, coefficients[0])
    for number, order in enumerate(fit["orders"]):
        value = value + coefficients[1 + 2 * number] * np.cos(2 * np.pi * order * phases)
        value = value + coefficients[2 + 2 * number] * np.sin(2 * np.pi * order * phases)
    return value


def impulse_sensitivity(wave, kicks, step_s):
    """Phase shift per charge (rad/C) against phase for the tank, fitted from the kicks, and for the tail,
    its DC term from the frequency step that a sustained tail current causes."""
    times = [kick["time_s"] for kick in kicks]
    phases, steps, period, period_change = kick_steps(wave["time"], wave["vdiff"], times, KICK_SETTLE,
                                                      KICK_START - 2e-9, step_s, TAIL_STEP_SETTLE)
    shifts = -2 * np.pi * steps / period
    sensitivity = shifts / np.array([kick["charge_c"] for kick in kicks])
    tail = -2 * np.pi * period_change / period ** 2 / TAIL_STEP
    return {"period_s": period,
            "tank": fourier_fit(phases, sensitivity, TANK_HARMONICS),
            "tail": {"orders": [], "coefficients": [tail]},
            "tail_hz_per_a": tail / (2 * np.pi),
            "kicks": [{"phase": float(p), "rad_per_c": float(s)} for p, s in zip(phases, sensitivity)]}


def bias_points(wave, count, before_s):
    """Tank and tail voltages at count phases of the last whole cycle before before_s."""
    edges = crossings(wave["time"], wave["vdiff"], 0.0, "rise")
    edges = edges[edges < before_s]
    if len(edges) < 2:
        raise MeasureError("no whole cycle before the first kick")
    first, period = edges[-2], edges[-1] - edges[-2]
    points = []
    for number in range(count):
        when = first + number * period / count
        points.append({"phase": number / count,
                       **{key: float(np.interp(when, wave["time"], wave[column]))
                          for key, column in (("tp", "v(tp)"), ("tn", "v(tn)"), ("tail", "v(xvco.tail)"))}})
    return points


# Oscillator

def probe_band(corner, workdir):
    """Band whose frequency at vmid lies nearest 3.2 GHz, from two probe bands and the line between them."""
    vmid = corner.vdd / 2
    decks = []
    for band in PROBE_BANDS:
        values = corner.common()
        values.update({"VCTRL_WAVE": f"dc {vmid:.4f}", "BANK_NODES": bank_nodes(band), "STOP": PROBE_STOP,
                       "OUT": os.path.join(workdir, f"noise_probe_b{band}.txt")})
        decks.append((f"noise_probe_b{band}", fill("lockpoint.sp", values)))
    seconds = sum(run_decks([job], workdir)[0] for job in decks)
    frequencies = []
    for band in PROBE_BANDS:
        wave = read_wrdata(os.path.join(workdir, f"noise_probe_b{band}.txt"))
        frequencies.append(mean_frequency(wave["time"], wave["vdiff"], 0.0, start=PROBE_SETTLE))
    slope = (frequencies[0] - frequencies[1]) / (PROBE_BANDS[1] - PROBE_BANDS[0])
    if slope <= 0:
        raise MeasureError("frequency does not fall with band code")
    band = int(round(PROBE_BANDS[0] + (frequencies[0] - TARGET_HZ) / slope))
    band = min(max(band, 0), BANDS - 1)
    estimate = frequencies[0] - (band - PROBE_BANDS[0]) * slope
    log(f"probes {frequencies[0] / 1e9:.4f} and {frequencies[1] / 1e9:.4f} GHz; band {band}")
    return band, estimate, seconds


def isf_deck(corner, workdir, band, kicks, step_s, stop_s):
    values = corner.common()
    waves = kick_waves(kicks, step_s)
    values.update({"VCTRL": f"{corner.vdd / 2:.4f}", "BANK_NODES": bank_nodes(band),
                   "KICK_TANK": waves["tank"], "KICK_TAIL": waves["tail"], "STEP": ISF_STEP,
                   "STOP": f"{stop_s:.4e}", "OUT": os.path.join(workdir, "noise_isf.txt")})
    return deck("noise_isf", "noise_isf.sp", values)


def oscillator_noise_deck(corner, workdir, band, points, frequency_hz):
    lines = []
    low, high = FLICKER_HZ
    for number, point in enumerate(points):
        lines += [f"alter vtp dc={point['tp']:.5f}", f"alter vtn dc={point['tn']:.5f}",
                  f"alter vtail dc={point['tail']:.5f}"]
        for sense, source, harmonic in (("tp", "vtp", 1), ("tail", "vtail", 2)):
            base = os.path.join(workdir, f"noise_osc_{sense}_{number}")
            lines += [f"noise v(sense_{sense}) {source} dec {FLICKER_PER_DECADE} {low:.0e} {high:.0e} 1",
                      "setplot previous", f"write {base}_lf.raw",
                      f"noise v(sense_{sense}) {source} lin 2 {harmonic * frequency_hz:.6e} "
                      f"{1.01 * harmonic * frequency_hz:.6e} 1", "setplot previous", f"write {base}_hf.raw"]
    values = corner.common()
    values.update({"VCTRL": f"{corner.vdd / 2:.4f}", "BANK_NODES": bank_nodes(band), "POINTS": "\n".join(lines)})
    return deck("noise_osc", "noise_osc.sp", values)


def oscillator_sources(isf, points, workdir, frequency_hz):
    """Free-running phase noise (rad^2/Hz) of the tank, tail and oscillator bias, from the ISF and the
    device noise at each bias point. White noise is uncorrelated from point to point, so a device adds the
    mean of ISF^2 times its density. A device's flicker is the same slow current scaled at each point, so it
    adds the square of the mean of ISF times its amplitude."""
    phases = np.array([point["phase"] for point in points])
    tank = fourier_value(isf["tank"], phases)
    opposite = fourier_value(isf["tank"], (phases + 0.5) % 1.0)
    tail = fourier_value(isf["tail"], phases)
    low, high = np.log10(FLICKER_HZ)
    flicker_hz = np.logspace(low, high, int(round((high - low) * FLICKER_PER_DECADE)) + 1)

    # each device's thermal density at the carrier and its flicker density at low frequency, per point
    white = {"oscillator_tank": 0.0, "oscillator_tail": 0.0, "bias_oscillator": 0.0}
    flicker = {name: np.zeros(len(flicker_hz)) for name in white}
    tank_groups = [("coil", ("xcoil.",)), ("tank", ("",))]
    tail_groups = [("pair", PAIR_DEVICES), ("bias", ("xbias.",)), ("tail", ("",))]
    per_point = {"tp": [], "tail": []}
    for number in range(len(points)):
        for sense, groups in (("tp", tank_groups), ("tail", tail_groups)):
            base = os.path.join(workdir, f"noise_osc_{sense}_{number}")
            low_raw, high_raw = read_raw(f"{base}_lf.raw"), read_raw(f"{base}_hf.raw")
            if not np.allclose(low_raw["frequency"], flicker_hz, rtol=1e-6):
                raise MeasureError(f"{base}_lf.raw: unexpected frequencies")
            per_point[sense].append(group_noise_pair(device_noise(low_raw), device_noise(high_raw), groups))

    def weighted_white(sense, group, sensitivity):
        return sum(float(np.mean(sensitivity ** 2 * np.array([per_point[sense][n][group][device][0]
                                                               for n in range(len(points))])))
                   for device in per_point[sense][0][group])

    def weighted_flicker(sense, group, sensitivity):
        total = np.zeros(len(flicker_hz))
        for device in per_point[sense][0][group]:
            amplitude = np.array([np.sqrt(per_point[sense][n][group][device][1]) for n in range(len(points))])
            total += np.mean(sensitivity[:, None] * amplitude, axis=0) ** 2
        return total

    difference = tank - opposite

    # The tank counts twice because tn's devices mirror tp's half a cycle later. The coil drives both ends at once.
    white["oscillator_tank"] = 2 * weighted_white("tp", "tank", tank) + weighted_white("tp", "coil", difference)
    flicker["oscillator_tank"] = 2 * weighted_flicker("tp", "tank", tank)
    white["oscillator_tail"] = weighted_white("tail", "tail", tail)
    flicker["oscillator_tail"] = weighted_flicker("tail", "tail", tail)
    white["bias_oscillator"] = weighted_white("tail", "bias", tail)
    flicker["bias_oscillator"] = weighted_flicker("tail", "bias", tail)

    offsets = np.logspace(np.log10(FLICKER_HZ[0]), np.log10(FLICKER_HZ[1]), 201)
    sources = {}
    for name in white:
        frequency_noise = white[name] + log_interp(offsets, flicker_hz, flicker[name])
        sources[name] = {"enters": "oscillator", "frequency_hz": offsets.tolist(),
                         "density_rad2_per_hz": (frequency_noise / (2 * np.pi * offsets) ** 2).tolist(),
                         "white_rad2_per_s": white[name],
                         "flicker_rad2_per_s_at_1mhz": float(log_interp(np.array([1e6]), flicker_hz,
                                                                         flicker[name])[0])}
    return sources


def group_noise_pair(low, high, groups):
    """Per group and device: thermal density at the high point and flicker densities at the low points."""
    grouped_low, grouped_high = group_noise(low, groups), group_noise(high, groups)
    result = {}
    for group, _ in groups:
        result[group] = {}
        for device, (total, flicker) in grouped_high[group].items():
            thermal = float(max(total[0] - flicker[0], 0.0))
            result[group][device] = (thermal, grouped_low[group].get(device, (None, np.zeros(1)))[1])
    return result


def log_interp(frequency, known_frequency, known_value):
    """Log-log interpolation, extended at either end along the 1/f line through the end point."""
    known_value = np.maximum(np.asarray(known_value, dtype=float), 1e-300)
    slope = -1.0
    value = np.exp(np.interp(np.log(frequency), np.log(known_frequency), np.log(known_value)))
    below, above = frequency < known_frequency[0], frequency > known_frequency[-1]
    value[below] = known_value[0] * (frequency[below] / known_frequency[0]) ** slope
    value[above] = known_value[-1] * (frequency[above] / known_frequency[-1]) ** slope
    return value


def free_running(sources):
    """L(f) in dBc/Hz of the free-running oscillator, its value at 1 MHz, and the 1/f^3 corners of the whole
    oscillator and of its tank alone."""
    offsets = np.array(sources["oscillator_tank"]["frequency_hz"])
    names = [name for name, source in sources.items() if source["enters"] == "oscillator"]
    total = sum(np.array(sources[name]["density_rad2_per_hz"]) for name in names)
    white = sum(sources[name]["white_rad2_per_s"] for name in names)
    level = 10 * np.log10(total / 2)
    tank = sources["oscillator_tank"]
    return {"frequency_hz": offsets.tolist(), "l_dbc_hz": level.tolist(),
            "l_1mhz_dbc_hz": float(np.interp(6.0, np.log10(offsets), level)),
            "flicker_corner_hz": flicker_corner(offsets, total, white),
            "tank_flicker_corner_hz": flicker_corner(offsets, np.array(tank["density_rad2_per_hz"]),
                                                     tank["white_rad2_per_s"])}


def flicker_corner(offsets, density, white):
    """Highest offset at which the flicker part of a phase noise density exceeds its white part."""
    flicker = density * (2 * np.pi * offsets) ** 2 - white
    above = np.nonzero(flicker > white)[0]
    return float(offsets[above[-1]]) if len(above) else float(offsets[0])


# Pump

def edge_deck(corner, workdir):
    values = corner.common()
    values.update({"VCTRL": f"{corner.vdd / 2:.4f}", "STOP": EDGE_STOP,
                   "OUT": os.path.join(workdir, "noise_edge.txt")})
    return deck("noise_edge", "noise_edge.sp", values)


def static_deck(corner, workdir):
    values = corner.common()
    values.update({"VCTRL": f"{corner.vdd / 2:.4f}", "VDD": f"{corner.vdd:.4f}",
                   "ON_RAW": os.path.join(workdir, "noise_pump_on.raw"),
                   "OFF_RAW": os.path.join(workdir, "noise_pump_off.raw"),
                   "DIV_RAW": os.path.join(workdir, "noise_divider.raw"),
                   "GATE_RAW": os.path.join(workdir, "noise_gate.raw")})
    return deck("noise_static", "noise_static.sp", values)


def both_on_time(time, up, dn, level):
    """Mean overlap of the up and dn pulses above level, over every pair of pulses that ends in the run."""
    up_rises, up_falls = crossings(time, up, level, "rise"), crossings(time, up, level, "fall")
    dn_rises, dn_falls = crossings(time, dn, level, "rise"), crossings(time, dn, level, "fall")
    overlaps = []
    for up_fall in up_falls:
        up_rise = up_rises[up_rises < up_fall]
        dn_fall = dn_falls[np.abs(dn_falls - up_fall) < 1e-9]
        if len(up_rise) == 0 or len(dn_fall) == 0:
            continue
        dn_rise = dn_rises[dn_rises < dn_fall[0]]
        if len(dn_rise) == 0:
            continue
        overlap = min(up_fall, dn_fall[0]) - max(up_rise[-1], dn_rise[-1])
        if overlap > 0:
            overlaps.append(overlap)
    if not overlaps:
        raise MeasureError("up and dn are never on together")
    return float(np.mean(overlaps))


def pump_sources(workdir, duty):
    """Pump and pump-bias output current noise (A^2/Hz) averaged over the cycle. White noise is weighted by the
    both-on duty, flicker by its square, because a slow current error acts only while the switches conduct."""
    on = read_raw(os.path.join(workdir, "noise_pump_on.raw"))
    off = read_raw(os.path.join(workdir, "noise_pump_off.raw"))
    frequency = on["frequency"]
    if not np.allclose(frequency, off["frequency"]):
        raise MeasureError("pump noise runs have different frequencies")
    groups = [("bias_pump", ("xbias.",)), ("pump", ("xcp.", "xpfd."))]
    densities = {}
    for state, raw, weight in (("on", on, duty), ("off", off, 1 - duty)):
        grouped = group_noise(device_noise(raw), groups)
        for name, _ in groups:
            total = sum((value[0] for value in grouped[name].values()), np.zeros(len(frequency)))
            flicker = sum((value[1] for value in grouped[name].values()), np.zeros(len(frequency)))
            densities[name] = densities.get(name, 0) + weight * (total - flicker) + weight ** 2 * flicker
    return {name: {"enters": "pump", "frequency_hz": frequency.tolist(), "density_a2_per_hz": value.tolist()}
            for name, value in densities.items()}


# Divider and detector

def edge_jitter(slope_v_per_s, edge_s, frequency, input_density):
    """Rms timing error (s) of one edge: input-referred noise from 10 kHz to a bandwidth of 1/(2 edge time),
    over the input's slope at the trip point."""
    if slope_v_per_s <= 0 or edge_s <= 0:
        raise MeasureError("slope and edge time must be positive")
    top = 1 / (2 * edge_s)
    grid = np.logspace(np.log10(JITTER_LOW_HZ), np.log10(top), 200)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(input_density, 1e-300))))
    variance = float(np.trapezoid(density, grid))
    return math.sqrt(variance) / slope_v_per_s


def slope_at(time, value, level, edge, start):
    """Slope (V/s) of the first crossing of level after start, from the two samples around it."""
    value = np.asarray(value)
    shifted = value - level
    if edge == "rise":
        hits = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0) & (time[:-1] >= start))[0]
    else:
        hits = np.nonzero((shifted[:-1] > 0) & (shifted[1:] <= 0) & (time[:-1] >= start))[0]
    if len(hits) == 0:
        raise MeasureError(f"no {edge} crossing of {level:.3f} V after {start:g} s")
    first = hits[0]
    low, high = max(first - 1, 0), min(first + 2, len(time) - 1)
    return abs(float((value[high] - value[low]) / (time[high] - time[low])))


def divider_detector_source(workdir, vdd, trips):
    """Input-referred timing noise (s^2/Hz) of the feedback divider and the detector's input inverters."""
    wave = read_wrdata(os.path.join(workdir, "noise_edge.txt"))
    time = wave["time"]
    start = 2e-9
    divider_raw = read_raw(os.path.join(workdir, "noise_divider.raw"))
    gate_raw = read_raw(os.path.join(workdir, "noise_gate.raw"))
    for raw, name in ((divider_raw, "divider"), (gate_raw, "detector")):
        if "inoise_spectrum" not in raw:
            raise MeasureError(f"{name} noise run has no input-referred spectrum")

    # fb rises when the last stage's inner node d falls through the output inverter's trip
    divider = edge_jitter(slope_at(time, wave["v(xdiv100.d)"], trips["divider"], "fall", start),
                          transition_time(time, wave["v(fb)"], 0.2 * vdd, 0.8 * vdd, "rise", start),
                          divider_raw["frequency"], divider_raw["inoise_spectrum"] ** 2)
    feedback = edge_jitter(slope_at(time, wave["v(fb)"], trips["detector"], "rise", start),
                           transition_time(time, wave["v(xpfd.fbb)"], 0.2 * vdd, 0.8 * vdd, "fall", start),
                           gate_raw["frequency"], gate_raw["inoise_spectrum"] ** 2)
    reference = edge_jitter(slope_at(time, wave["v(ref)"], trips["detector"], "rise", start),
                            transition_time(time, wave["v(xpfd.refb)"], 0.2 * vdd, 0.8 * vdd, "fall", start),
                            gate_raw["frequency"], gate_raw["inoise_spectrum"] ** 2)

    # the four divide-by-2 stages on the fb path are one cell, so each is given the last stage's figure
    variance = DIVIDER_STAGES * divider ** 2 + feedback ** 2 + reference ** 2
    density = 2 * variance / REF_HZ
    frequency = np.logspace(3, np.log10(REF_HZ / 2), 60)
    return ({"enters": "input", "frequency_hz": frequency.tolist(),
             "density_s2_per_hz": np.full(len(frequency), density).tolist()},
            {"divider_stage_s": divider, "detector_fb_s": feedback, "detector_ref_s": reference,
             "edge_rms_s": math.sqrt(variance)})


def printed_trips(logfile):
    """Trip voltages that the static deck echoes, which are missing when its dc measure failed."""
    with open(logfile, errors="replace") as handle:
        text = handle.read()
    trips = {}
    for key, name in (("divider", "divider_trip"), ("detector", "detector_trip")):
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not found:
            raise MeasureError(f"static deck printed no {name}")
        trips[key] = float(found[-1])
    return trips


def header_temperature(header):
    """Temperature in C from the last .temp card of the corner header."""
    with open(header) as handle:
        found = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)", handle.read(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise MeasureError(f"{header}: no .temp card")
    return float(found[-1])


def measure_noise(corner, workdir, band_at=None):
    """Noise sources of the loop at this corner: the free-running oscillator's phase noise from its impulse
    sensitivity and device noise, the pump's output current noise, and the divider and detector timing noise
    referred to the input. The reference is taken as noiseless. band_at, if given, returns the band nearest
    3.2 GHz at vmid and its frequency, and may wait for them; otherwise two probe runs find them."""
    os.makedirs(workdir, exist_ok=True)

    # one ngspice process at a time, the decks that need no band first
    seconds = run_decks([edge_deck(corner, workdir)], workdir)[0]
    seconds += run_decks([static_deck(corner, workdir)], workdir)[0]
    if band_at is None:
        band, estimate, probes = probe_band(corner, workdir)
        seconds += probes
    else:
        band, estimate = band_at()
    kicks, step = kick_schedule(1 / estimate)
    stop = step + TAIL_STEP_SETTLE + TAIL_STEP_WINDOW
    seconds += run_decks([isf_deck(corner, workdir, band, kicks, step, stop)], workdir)[0]

    wave = read_wrdata(os.path.join(workdir, "noise_isf.txt"))
    isf = impulse_sensitivity(wave, kicks, step)
    frequency = 1 / isf["period_s"]
    points = bias_points(wave, BIAS_POINTS, kicks[0]["time_s"] - 50e-12)
    seconds += run_decks([oscillator_noise_deck(corner, workdir, band, points, frequency)], workdir)[0]

    sources = oscillator_sources(isf, points, workdir, frequency)

    edges = read_wrdata(os.path.join(workdir, "noise_edge.txt"))
    both_on = both_on_time(edges["time"], edges["v(up)"], edges["v(dn)"], corner.vdd / 2)
    sources.update(pump_sources(workdir, both_on * REF_HZ))
    trips = printed_trips(os.path.join(workdir, "noise_static.log"))
    sources["divider_detector"], edge_figures = divider_detector_source(workdir, corner.vdd, trips)

    return {
        "corner": corner.name,
        "temperature_k": header_temperature(corner.header) + 273.15,
        "reference": "noiseless, not included",
        "band": band,
        "oscillator_hz": frequency,
        "vctrl_v": corner.vdd / 2,
        "bias_points": points,
        "isf": isf,
        "both_on_s": both_on,
        "trips_v": trips,
        "edges": edge_figures,
        "sources": sources,
        "free_running": free_running(sources),
        "cpu_s": seconds,
    }


# Development bench

def nominal_loop():
    """The plan's loop values, with Kvco 15% either side of its middle for the window ends."""
    middle = {"icp_a": 440e-6, "r1_ohm": 17.6e3, "c1_f": 16e-12, "c2_f": 0.8e-12, "kvco_hz_per_v": 57e6,
              "n": 32, "fref_hz": 100e6}
    samples = [dict(middle, kvco_hz_per_v=middle["kvco_hz_per_v"] * scale) for scale in (0.85, 1.0, 1.15)]
    return dict(middle, samples=samples)


def main():
    from jitter import integrated_jitter

    corner = Corner()
    result = measure_noise(corner, corner.workdir)
    loop = nominal_loop()
    jitter = integrated_jitter(result, loop)
    with open(os.path.join(corner.workdir, "noise.json"), "w") as handle:
        json.dump({"noise": result, "jitter": jitter, "loop": loop}, handle)

    free = result["free_running"]
    print(f"oscillator_ghz = {result['oscillator_hz'] / 1e9:.4f}")
    print(f"band = {result['band']}")
    print(f"l_1mhz_dbc_hz = {free['l_1mhz_dbc_hz']:.1f}")
    print(f"flicker_corner_khz = {free['flicker_corner_hz'] / 1e3:.1f}")
    print(f"tank_flicker_corner_khz = {free['tank_flicker_corner_hz'] / 1e3:.1f}")
    print(f"tail_mhz_per_ma = {result['isf']['tail_hz_per_a'] / 1e9:.2f}")
    print(f"both_on_ps = {result['both_on_s'] * 1e12:.1f}")
    print(f"edge_rms_fs = {result['edges']['edge_rms_s'] * 1e15:.1f}")
    for name, value in jitter["source_jitter_s"].items():
        print(f"jitter_{name}_fs = {value * 1e15:.1f}")
    print(f"dominant_{jitter['dominant']} = 1")
    print(f"jitter_ps = {jitter['jitter_s'] * 1e12:.4f}")
    over = (jitter["jitter_s"] - JITTER_LIMIT_S) * 1e12
    verdict = f"{over:.3f} ps over the limit" if over > 0 else f"{-over:.3f} ps under the limit"
    log(f"jitter {jitter['jitter_s'] * 1e12:.3f} ps, {verdict}, mostly {jitter['dominant']}; "
        f"referred to the 3.2 GHz oscillator, reference taken as noiseless")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"noise_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        log(f"failed: {problem}")
        sys.exit(1)
