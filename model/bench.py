#!/usr/bin/env python3
# Loop model bench

import json
import math
import os
import resource
import subprocess
import sys
import threading
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "bench"))

from fit import (FitError, charge_table_check, chord_gain, filter_values, gain_ratio_range, holding_bands,  # noqa: E402
                 inverse_square_table, kvco_referred, pump_currents, small_signal_gain, step_profile)
from linear import loop_figures, worst_figures  # noqa: E402
from lockmeas import ramp_capacitance  # noqa: E402
from loop import Corner, fill, finish_deck, start_deck  # noqa: E402
from osc_post import run_point  # noqa: E402
from params import ParamsError, write_params  # noqa: E402
from waves import MeasureError, crossings, read_wrdata  # noqa: E402

BANDS = 40
TARGET_HZ = 3.2e9
DIVISION = 32
FREF_HZ = 100e6
ICP_CODE = 1
PROCESSES = int(os.environ.get("MODEL_BENCH_PROCESSES", "4"))
TEMPERATURES = (-40.0, 125.0)
SPAN_BANDS = (0, 13, 26, 39)
CURVE_BAND = 20
CURVE_FRACTIONS = (0.05, 0.15, 0.2778, 0.4167, 0.5, 0.5833, 0.7222, 0.85, 0.95)
KVCO_STEP_V = 0.05
# Each point is kicked from the running common mode and read over 2 to 4 ns, which was within 0.6 MHz of
# the frequency after 40 ns. A point whose first and last three periods differ by over 1 MHz has not settled.
SETTLE_PERIODS = 3
SETTLE_LIMIT_HZ = 1e6
# vc_lo, vmid and vc_hi exactly, so that the corner's own table reads those three from the gain decks
PUMP_FRACTIONS = (0.15, 0.5 / 1.8, 0.9 / 1.8, 1.3 / 1.8, 0.85)
PUMP_OFFSET_S = 200e-12
# fb late, in phase and early by PUMP_OFFSET_S with vctrl held; each level came within 1 fC of its reading by
# its third cycle at tt, at 27, -40 and 125 C, where stepping vctrl under a fixed phase left the charge still
# moving by up to 6 fC a cycle after eight
PUMP_ERRORS_S = (PUMP_OFFSET_S, 0.0, -PUMP_OFFSET_S)
PUMP_LEVEL_CYCLES = 5
LOCK_LABELS = ("vc_lo", "vmid", "vc_hi")
GAIN_ERRORS_PS = (0, 10, -10, 20, -20, 50, -50, 100, -100, 200, -200)
# After a step of phase the charge a cycle settled within 0.3 fC by the fifth cycle at tt
GAIN_LEVEL_CYCLES = 6
GAIN_REF_DELAY_S = 2e-9
GAIN_SMALL_S = 20e-12
GAIN_LARGE_S = 200e-12
GAIN_SETTLE_C = 1.5e-15
FILTER_FREQUENCIES = (1e5, 1e6, 1e7, 1e8)
VARACTOR_SPAN_V = 0.02
VARACTOR_RAMP_S = (8e-9, 16e-9, 24e-9)
VARACTOR_GUARD_S = 0.5e-9
COMPARATORS = ("vc_lo", "vc_mid", "vc_hi")
# The monitor is read from slow ramps, because in DC sweeps ngspice fell back to gmin stepping near the
# trips and lost the comparators' state.
MONITOR_SPAN_V = 0.06
MONITOR_RATE_V_PER_S = 5e3
MONITOR_JUMP_S = 1e-6
MONITOR_START_S = 2e-6
BANK_DRIVE_OHM = "1k"
HOLD_RISE_S = 30e-9
HOLD_STEP_S = 80e-9
HOLD_STOP_S = 300e-9
BANK_MAX_STEP = "10p"
TRACK_STEP_S = 0.2e-6
TRACK_STOP_S = 8e-6
TURN_ON_WINDOW = (0.8, 0.55)
WINDOW_ROUNDS = 4
# The cases whose outcome rests on the plant run here on the corner's own parameters, in two runs side by side.
CASE_GROUPS = ("ramp_cold,relock,relock_far,cold_start", "ramp_hot,band_search,cal_fail")
RELOCK_CASES = ("relock", "relock_far")
LOGIC_CASES = tuple(name for group in CASE_GROUPS for name in group.split(","))
DECK_PARTS = (("oscillator", ("osc_", "window")), ("pump", ("pump_",)), ("filter", ("filter_",)),
              ("bank", ("bank_",)), ("monitor", ("monitor_",)))


def log(message):
    # write each line whole, since the noise thread logs too
    sys.stderr.write(f"model: {message}\n")
    sys.stderr.flush()


def window_voltages(vdd):
    """vc_lo, vmid and vc_hi, ratiometric to vdd."""
    return vdd * 0.5 / 1.8, vdd * 0.9 / 1.8, vdd * 1.3 / 1.8


# deck text
def bank_sources(vdd, band, stepping=None):
    """One source a bank bit through the logic's drive resistance; band b turns on units 0 to b."""
    lines, nodes = [], []
    for unit in range(BANDS):
        level = vdd if unit <= band else 0.0
        if unit == stepping:
            nodes.append("bstep")
            continue
        lines.append(f"vbank{unit} drive{unit} 0 dc {level:.4f}")
        lines.append(f"rbank{unit} drive{unit} bank{unit} {BANK_DRIVE_OHM}")
        nodes.append(f"bank{unit}")
    return "\n".join(lines), " ".join(nodes)


def oscillator_deck(corner, name, temp_c, points):
    """One ngspice run that steps the bank and vctrl through points, a 4 ns transient each, read after 2 ns."""
    vdd = corner.vdd
    sources, nodes = bank_sources(vdd, -1)
    state = [0.0] * BANDS
    lines = []
    for index, (band, vctrl) in enumerate(points):
        for unit in range(BANDS):
            level = vdd if unit <= band else 0.0
            if state[unit] != level:
                lines.append(f"alter vbank{unit} dc = {level:.4f}")
                state[unit] = level
        lines.append(f"alter vbandid dc = {band}")
        lines.append(f"alter vctrl dc = {vctrl:.5f}")
        lines.append("tran 5.5p 4n 2n 5.5p")
        lines.append(f"wrdata {name}_{index:03d}.txt v(tp) v(tn) v(vctrl) v(bandid)")
    values = corner.common()
    values.update({"TEMP": f"{temp_c:g}", "VMID": f"{vdd / 2:.4f}", "BANK_SOURCES": sources,
                   "BANK_NODES": nodes, "POINTS": "\n".join(lines)})
    return name, fill("../model/decks/osc_points.sp", values)


def settling_drift(path, periods=SETTLE_PERIODS):
    """Frequency over the last few periods of a point's run less that over its first few."""
    wave = read_wrdata(path)
    for column in ("time", "v(tp)", "v(tn)"):
        if column not in wave:
            raise MeasureError(f"{path}: no column {column}")
    edges = crossings(wave["time"], wave["v(tp)"] - wave["v(tn)"], 0.0, "rise")
    if len(edges) < periods + 2:
        raise MeasureError(f"{path}: only {len(edges)} rising edges")
    first = periods / (edges[periods] - edges[0])
    last = periods / (edges[-1] - edges[-1 - periods])
    return float(last - first)


def oscillator_results(corner, name, points):
    """(band, vctrl, frequency) of each point of an oscillator deck, each point checked for settling."""
    results = []
    for index, (band, vctrl) in enumerate(points):
        path = os.path.join(corner.workdir, f"{name}_{index:03d}.txt")
        measured_band, measured_v, frequency = run_point(path)
        drift = settling_drift(path)
        if abs(drift) > SETTLE_LIMIT_HZ:
            raise MeasureError(f"{name} point {index} (band {band} at {vctrl:.3f} V) still moves {drift / 1e6:+.2f} MHz "
                               f"across its reading")
        if measured_band != band or abs(measured_v - vctrl) > 1e-3:
            raise MeasureError(f"{name} point {index} ran band {measured_band} at {measured_v:.3f} V, "
                               f"not band {band} at {vctrl:.3f} V")
        results.append((band, vctrl, frequency))
    return results


def table_points(vdd):
    """Bands across the bank at vmid, and the varactor curve in one band."""
    vmid = vdd / 2
    points = [(band, vmid) for band in SPAN_BANDS]
    points += [(CURVE_BAND, round(vdd * fraction, 4)) for fraction in CURVE_FRACTIONS]
    return points


def window_points(vdd, bands, guards=()):
    """Window ends (vc_lo and vc_hi) of every band, and Kvco pairs about vc_lo, vmid and vc_hi for bands."""
    centres = [round(centre, 4) for centre in window_voltages(vdd)]
    points = []
    for band in sorted(set(bands) | set(guards)):
        points += [(band, centres[0]), (band, centres[2])]
        if band in bands:
            for centre in centres:
                points += [(band, round(centre - KVCO_STEP_V, 4)), (band, round(centre + KVCO_STEP_V, 4))]
    return points


def temp_line(temp_c):
    """A .temp card after the header for a temperature other than the corner's, which the header sets."""
    return "" if temp_c is None else f".temp {temp_c:g}"


def temp_suffix(temp_c):
    return "" if temp_c is None else f"_t{int(round(temp_c + 100))}"


def pump_voltages(vdd):
    return [vdd * fraction for fraction in PUMP_FRACTIONS]


def shared_index(vdd, vctrl):
    """Index of the lock point at vctrl, whose gain deck also serves the pump table, or None."""
    for index, (_, point) in enumerate(lock_points(vdd)):
        if abs(point - vctrl) < 1e-9:
            return index
    return None


def pump_decks(corner, voltages=None, name="pump_charge", temp_c=None, shared=False):
    """Detector and pump decks, one a control voltage held, with fb late, in phase and early in turn.

    With shared, the lock points are left to the gain decks, which run the same three phases."""
    voltages = pump_voltages(corner.vdd) if voltages is None else voltages
    levels = level_schedule(PUMP_ERRORS_S, PUMP_LEVEL_CYCLES)
    jobs = []
    for index, vctrl in enumerate(voltages):
        if shared and shared_index(corner.vdd, vctrl) is not None:
            continue
        jobs.append(held_deck(corner, f"{name}_{index}", vctrl, levels, temp_c))
    return jobs


def level_schedule(errors_s, cycles):
    """(phase error, first cycle, end cycle) of each level of a deck that runs errors_s in turn, cycles each."""
    return [(error, index * cycles, (index + 1) * cycles) for index, error in enumerate(errors_s)]


def gain_schedule():
    """Levels of a pump gain deck."""
    return level_schedule([error_ps * 1e-12 for error_ps in GAIN_ERRORS_PS], GAIN_LEVEL_CYCLES)


def gain_fb_wave(vdd, levels, ref_delay_s=GAIN_REF_DELAY_S, period_s=1 / FREF_HZ):
    """fb as a pwl with 50 ps edges, each cycle's rising edge moved from ref's by its level's phase error."""
    points = ["0 0"]
    for error, first, end in levels:
        for cycle in range(first, end):
            rise = ref_delay_s + cycle * period_s + error
            points += [f"{rise:.5e} 0", f"{rise + 50e-12:.5e} {vdd:.4f}", f"{rise + 5e-9:.5e} {vdd:.4f}",
                       f"{rise + 5.05e-9:.5e} 0"]
    return "pwl(" + " ".join(points) + ")"


def lock_points(vdd):
    return list(zip(LOCK_LABELS, window_voltages(vdd)))


def held_deck(corner, name, vctrl, levels, temp_c=None):
    """Detector and pump with vctrl held and fb's edges moved from ref's by each level's error in turn."""
    values = corner.common()
    values.update({
        "REF_DELAY": f"{GAIN_REF_DELAY_S:.4e}",
        "FB_WAVE": gain_fb_wave(corner.vdd, levels),
        "VCTRL_WAVE": f"dc {vctrl:.4f}",
        "STOP": f"{GAIN_REF_DELAY_S + levels[-1][2] / FREF_HZ:.4e}",
        "MAXSTEP": "50p",
        "OUT": os.path.join(corner.workdir, f"{name}.txt"),
        "TEMP_LINE": temp_line(temp_c),
    })
    return name, fill("../model/decks/pump_charge.sp", values)


def gain_decks(corner, points=None, prefix="pump_gain"):
    """Detector and pump with vctrl held at each (label, vctrl) point, vc_lo, vmid and vc_hi unless given, and
    fb stepped through the phase errors of the gain table, one deck a point."""
    levels = gain_schedule()
    return [held_deck(corner, f"{prefix}_{label}", vctrl, levels) for label, vctrl in points or lock_points(corner.vdd)]


def level_charges(time, current, levels, ref_delay_s=GAIN_REF_DELAY_S, period_s=1 / FREF_HZ,
                  settle_c=GAIN_SETTLE_C):
    """Charge a cycle in the last two cycles of each level, each cycle read from 4 ns before its ref edge.

    A level whose last two cycles differ by more than settle_c has not settled, and fails."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charges = []
    for error, first, end in levels:
        if end - first < 2:
            raise MeasureError("a gain level needs two cycles")
        cycles = []
        for cycle in (end - 2, end - 1):
            start = ref_delay_s + cycle * period_s - 4e-9
            stop = start + period_s
            inside = (time > start) & (time < stop)
            if np.count_nonzero(inside) < 10 or time[-1] < stop:
                raise MeasureError(f"too few samples in the pump gain level at {error * 1e12:+.0f} ps")
            grid = np.concatenate(([start], time[inside], [stop]))
            cycles.append(float(np.trapezoid(np.interp(grid, time, current), grid)))
        if abs(cycles[1] - cycles[0]) > settle_c:
            raise MeasureError(f"the pump gain level at {error * 1e12:+.0f} ps moves {(cycles[1] - cycles[0]) * 1e15:+.2f} "
                               f"fC between its last two cycles")
        charges.append((error, 0.5 * (cycles[0] + cycles[1])))
    return charges


def gain_table(corner, points=None, prefix="pump_gain"):
    """Charge a cycle against phase error at each (label, vctrl) point of gain_decks, and the slopes taken from it."""
    levels = gain_schedule()
    errors = sorted(error for error, _, _ in levels)
    table = {"vctrl_v": [], "phase_error_s": errors, "charge_c": []}
    gains = {}
    points = points or lock_points(corner.vdd)
    for label, vctrl in points:
        wave = read_wrdata(os.path.join(corner.workdir, f"{prefix}_{label}.txt"))
        for column in ("time", "i(vvc1)"):
            if column not in wave:
                raise MeasureError(f"pump gain deck at {label}: no column {column}")
        measured = dict(level_charges(wave["time"], wave["i(vvc1)"], levels))
        row = [measured[error] for error in errors]
        charge_table_check(errors, [row])
        table["vctrl_v"].append(round(vctrl, 4))
        table["charge_c"].append(row)
        gains[label] = {"small_a": small_signal_gain(errors, row, GAIN_SMALL_S),
                        "chord_small_a": chord_gain(errors, row, GAIN_SMALL_S),
                        "chord_large_a": chord_gain(errors, row, GAIN_LARGE_S)}
        log(f"pump gain at {label} ({vctrl:.3f} V): " + ", ".join(
            f"{error * 1e12:+.0f} ps {charge * 1e15:+.1f} fC" for error, charge in zip(errors, row)))
        log(f"pump gain at {label}: {gains[label]['small_a'] * 1e6:.0f} uA within +-{GAIN_SMALL_S * 1e12:.0f} ps, "
            f"{gains[label]['chord_large_a'] * 1e6:.0f} uA over +-{GAIN_LARGE_S * 1e12:.0f} ps")
    ratios = gain_ratio_range({label: (errors, row) for (label, _), row in zip(points, table["charge_c"])},
                              GAIN_SMALL_S, GAIN_LARGE_S)
    return table, gains, ratios


def held_charges(path, levels):
    """Charge a cycle at each level's error from a held deck's output."""
    wave = read_wrdata(path)
    for column in ("time", "i(vvc1)"):
        if column not in wave:
            raise MeasureError(f"{os.path.basename(path)}: no column {column}")
    # the pump drives current into the vctrl source, which ngspice counts as positive
    return dict(level_charges(wave["time"], wave["i(vvc1)"], levels))


def pump_table(corner, name="pump_charge", voltages=None, shared=False):
    """Up and down current and offset charge against vctrl from the held decks, and with shared from the gain
    decks at the lock points."""
    voltages = pump_voltages(corner.vdd) if voltages is None else voltages
    table = {"vctrl_v": [], "up_a": [], "dn_a": [], "offset_c": []}
    for index, vctrl in enumerate(voltages):
        point = shared_index(corner.vdd, vctrl) if shared else None
        if point is None:
            charges = held_charges(os.path.join(corner.workdir, f"{name}_{index}.txt"),
                                   level_schedule(PUMP_ERRORS_S, PUMP_LEVEL_CYCLES))
        else:
            charges = held_charges(os.path.join(corner.workdir, f"pump_gain_{LOCK_LABELS[point]}.txt"), gain_schedule())
        up, down, offset = pump_currents(charges[PUMP_OFFSET_S], charges[-PUMP_OFFSET_S], charges[0.0], PUMP_OFFSET_S)
        table["vctrl_v"].append(round(vctrl, 4))
        table["up_a"].append(up)
        table["dn_a"].append(down)
        table["offset_c"].append(offset)
        log(f"pump at {vctrl:.3f} V: up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA, offset {offset * 1e15:+.2f} fC")
    return table


def filter_deck(corner, band, temp_c=None):
    vdd = corner.vdd
    sources, nodes = bank_sources(vdd, band)
    name = "filter_ac" + temp_suffix(temp_c)
    values = corner.common()
    values.update({"VMID": f"{vdd / 2:.4f}", "BANK_SOURCES": sources, "BANK_NODES": nodes,
                   "POINTS": ac_points(window_voltages(vdd), name, ("vctrl_vco",)), "TEMP_LINE": temp_line(temp_c)})
    return name, fill("../model/decks/filter_ac.sp", values)


def varactor_deck(corner, label, band, vctrl):
    """Oscillator in band with vctrl ramped VARACTOR_SPAN_V either side of vctrl and back, the tank running."""
    vdd = corner.vdd
    sources, nodes = bank_sources(vdd, band)
    low, high = vctrl - VARACTOR_SPAN_V, vctrl + VARACTOR_SPAN_V
    start, top, stop = VARACTOR_RAMP_S
    wave = f"pwl(0 {low:.4f} {start:.4e} {low:.4f} {top:.4e} {high:.4f} {stop:.4e} {low:.4f})"
    name = f"filter_varactor_{label}"
    values = corner.common()
    values.update({"VCTRL_WAVE": wave, "BANK_SOURCES": sources, "BANK_NODES": nodes, "STOP": f"{stop:.4e}",
                   "OUT": os.path.join(corner.workdir, f"{name}.txt")})
    return name, fill("../model/decks/varactor_ramp.sp", values)


def varactor_load(corner, label):
    """Capacitance that the running oscillator puts on vctrl, from whole tank cycles of the rising and falling ramp."""
    wave = read_wrdata(os.path.join(corner.workdir, f"filter_varactor_{label}.txt"))
    for column in ("time", "vdiff", "v(vctrl)", "i(vctrl)"):
        if column not in wave:
            raise MeasureError(f"varactor run at {label}: no column {column}")
    start, top, stop = VARACTOR_RAMP_S
    marks = crossings(wave["time"], wave["vdiff"], 0.0, "rise")
    load = ramp_capacitance(wave["time"], wave["v(vctrl)"], wave["i(vctrl)"], marks,
                            (start + VARACTOR_GUARD_S, top - VARACTOR_GUARD_S),
                            (top + VARACTOR_GUARD_S, stop - VARACTOR_GUARD_S))
    if not 0 < load < 5e-12:
        raise MeasureError(f"varactor load at {label} is {load * 1e15:.0f} fF")
    return load


def monitor_deck(corner):
    """Bias and monitor with vctrl ramped slowly up and down through each threshold."""
    wave, stop, _ = monitor_schedule(corner.vdd)
    values = corner.common()
    values.update({"VCTRL_WAVE": wave, "STOP": f"{stop:.4e}", "OUT": os.path.join(corner.workdir, "monitor.txt")})
    return "monitor_ramp", fill("../model/decks/monitor_ramp.sp", values)


def monitor_schedule(vdd):
    """vctrl wave that climbs slowly through each threshold's window and fast between them, then comes back
    down the same way, the run's end, and each comparator's rising and falling window (start, stop) in s."""
    points = []
    windows = {comparator: {} for comparator in COMPARATORS}
    centres = dict(zip(COMPARATORS, window_voltages(vdd)))
    time = MONITOR_START_S
    slow = 2 * MONITOR_SPAN_V / MONITOR_RATE_V_PER_S
    for direction, order in (("rise", COMPARATORS), ("fall", COMPARATORS[::-1])):
        sign = 1 if direction == "rise" else -1
        for comparator in order:
            start_v = centres[comparator] - sign * MONITOR_SPAN_V
            if points:
                time += MONITOR_JUMP_S
            points.append((time, start_v))
            windows[comparator][direction] = (time, time + slow)
            time += slow
            points.append((time, centres[comparator] + sign * MONITOR_SPAN_V))
    wave = "pwl(0 " + f"{points[0][1]:.5f} " + " ".join(f"{t:.6e} {v:.5f}" for t, v in points) + ")"
    return wave, time + MONITOR_START_S, windows


def trip_point(sweep_v, output_v, level, output_rises):
    """Input at which the output crosses level, which it must do exactly once and in the given direction."""
    sweep = np.asarray(sweep_v, dtype=float)
    output = np.asarray(output_v, dtype=float)
    if len(sweep) != len(output) or len(sweep) < 3:
        raise MeasureError("monitor sweep too short")
    above = output > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) != 1:
        raise MeasureError(f"monitor output crosses {level:.2f} V {len(changes)} times in one sweep")
    index = changes[0]
    if above[index + 1] != output_rises:
        raise MeasureError("monitor output moves the wrong way")
    first, second = output[index] - level, output[index + 1] - level
    return float(sweep[index] + (sweep[index + 1] - sweep[index]) * first / (first - second))


def monitor_table(corner):
    """Lower and upper trip of each comparator (vctrl falling and rising) from the monitor's ramps."""
    wave = read_wrdata(os.path.join(corner.workdir, "monitor.txt"))
    for column in ("time", "v(vctrl)") + tuple(f"v({comparator})" for comparator in COMPARATORS):
        if column not in wave:
            raise MeasureError(f"monitor run: no column {column}")
    _, stop, windows = monitor_schedule(corner.vdd)
    time = wave["time"]
    if time[-1] < 0.999 * stop:
        raise MeasureError(f"monitor run ends at {time[-1] * 1e6:.1f} us, before {stop * 1e6:.1f} us")
    level = corner.vdd / 2
    trips = {}
    for comparator in COMPARATORS:
        found = {}
        for direction in ("rise", "fall"):
            start, end = windows[comparator][direction]
            inside = (time >= start) & (time <= end)
            # vc_lo is high below its threshold, the others above theirs
            rises = (direction == "rise") != (comparator == "vc_lo")
            found[direction] = trip_point(wave["v(vctrl)"][inside], wave[f"v({comparator})"][inside], level, rises)
        lower, upper = found["fall"], found["rise"]
        if upper <= lower:
            raise MeasureError(f"{comparator} trips at {upper:.4f} V rising and {lower:.4f} V falling, no hysteresis")
        trips[comparator] = (lower, upper)
        log(f"monitor {comparator}: trips at {upper:.4f} V rising and {lower:.4f} V falling, "
            f"hysteresis {(upper - lower) * 1e3:.1f} mV")
    return trips


def monitor_section(vdd, trips):
    """Monitor parameters: the ratiometric thresholds and each comparator's measured hysteresis."""
    low, middle, high = window_voltages(vdd)
    widths = {comparator: upper - lower for comparator, (lower, upper) in trips.items()}
    section = {"vmid_v": middle, "vc_lo_v": low, "vc_mid_v": middle, "vc_hi_v": high,
               "hysteresis_v": max(widths.values())}
    for comparator in COMPARATORS:
        section[f"{comparator}_hysteresis_v"] = widths[comparator]
    section["trips_v"] = {comparator: list(trips[comparator]) for comparator in COMPARATORS}
    return section


def ac_points(voltages, name, copies=()):
    """One ac point at a time for each vctrl, echoed to a file; each source in copies follows vctrl's level."""
    lines = []
    for index, vctrl in enumerate(voltages):
        for source in ("vctrl",) + tuple(copies):
            lines.append(f"alter {source} dc = {vctrl:.4f}")
        for frequency in FILTER_FREQUENCIES:
            lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
            lines.append("let yr = real(-i(vctrl))")
            lines.append("let yi = imag(-i(vctrl))")
            lines.append(f"echo \"filter {index} {frequency:g} $&yr $&yi\" >> {name}.txt")
    return "\n".join(lines)


def behavioural_filter_deck(corner, vctrl, varactor_f, name="cmp_filter_ac"):
    """Filter deck with the settling run's varactor capacitor in place of the oscillator."""
    values = corner.common()
    values.update({"VCTRL": f"{vctrl:.4f}", "CVARACTOR": f"{varactor_f:.4e}", "POINTS": ac_points([vctrl], name)})
    return name, fill("../model/decks/filter_behav_ac.sp", values)


def filter_table(corner, name="filter_ac", voltages=None):
    """R1, C1 and C2 in all on vctrl at each control voltage of a filter deck."""
    voltages = voltages or window_voltages(corner.vdd)
    path = os.path.join(corner.workdir, f"{name}.txt")
    if not os.path.isfile(path):
        raise MeasureError("filter deck wrote no results")
    rows = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 5 or fields[0] != "filter":
                raise MeasureError(f"{name}.txt:{number}: unexpected line {line.strip()!r}")
            try:
                index, frequency, real, imag = int(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])
            except ValueError:
                raise MeasureError(f"{name}.txt:{number}: not numbers") from None
            rows.setdefault(index, []).append((frequency, complex(real, imag)))
    if sorted(rows) != list(range(len(voltages))) or any(len(points) != len(FILTER_FREQUENCIES)
                                                         for points in rows.values()):
        raise MeasureError("filter deck did not give every point")
    fits = []
    for index in sorted(rows):
        frequencies, admittances = zip(*rows[index])
        fits.append(filter_values(list(frequencies), list(admittances)))
    for (r1, c1, c2), vctrl in zip(fits, voltages):
        log(f"filter at {vctrl:.3f} V: R1 {r1 / 1e3:.2f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")
    return fits


def bank_deck(corner, name, band, hold_wave, step_at_s, stop_s):
    """One bank unit switched on with the tank running, frequency against time."""
    vdd = corner.vdd
    sources, nodes = bank_sources(vdd, band, stepping=band + 1)
    step_wave = f"pwl(0 0 {step_at_s:.4e} 0 {step_at_s + 1e-9:.4e} {vdd:.4f})"
    values = corner.common()
    values.update({"VMID": f"{vdd / 2:.4f}", "BANK_SOURCES": sources + f"\nvstepsrc stepsrc 0 {step_wave}\n"
                   f"rstep stepsrc bstep {BANK_DRIVE_OHM}", "BANK_NODES": nodes, "HOLD_WAVE": hold_wave,
                   "STOP": f"{stop_s:.4e}", "MAXSTEP": BANK_MAX_STEP, "OUT": os.path.join(corner.workdir, f"{name}.txt")})
    return name, fill("../model/decks/bank_tank.sp", values)


def slew_deck(corner, band, temp_c=None):
    """One bank unit switched on with hold low and the tank stopped, every node written."""
    vdd = corner.vdd
    name = "bank_slew" + temp_suffix(temp_c)
    sources, nodes = bank_sources(vdd, band, stepping=band + 1)
    step_wave = f"pwl(0 0 {TRACK_STEP_S:.4e} 0 {TRACK_STEP_S + 1e-9:.4e} {vdd:.4f})"
    values = corner.common()
    values.update({"VMID": f"{vdd / 2:.4f}", "BANK_SOURCES": sources + f"\nvstepsrc stepsrc 0 {step_wave}\n"
                   f"rstep stepsrc bstep {BANK_DRIVE_OHM}", "BANK_NODES": nodes, "STOP": f"{TRACK_STOP_S:.4e}",
                   "OUT": os.path.join(corner.workdir, f"{name}.txt"), "TEMP_LINE": temp_line(temp_c)})
    return name, fill("../model/decks/bank_slew.sp", values)


def switch_bias(wave, vdd, step_s):
    """The oscillator node that falls from vdd through the turn-on window after the step: the switching unit's bias.

    At -40 C the bias is still above 0.3 of vdd at the end of the run, well past the window."""
    time = wave["time"]
    before = time < step_s
    if not np.any(before):
        raise MeasureError("no samples before the bank step")
    # Take the unit's slewed bias (s), because with the tank stopped the core is a latch whose flip
    # couples into the switch's own drain and source through the unit capacitors.
    found = [name for name, values in sorted(wave.items())
             if name.startswith("xvco.") and name.endswith(".s")
             and np.min(values[before]) > 0.9 * vdd and values[-1] < TURN_ON_WINDOW[1] * vdd]
    if not found:
        raise MeasureError("no oscillator node falls from vdd through the turn-on window after the bank step")
    return wave[found[0]]


def turn_on_profile(time, bias, vdd, step_s, window=TURN_ON_WINDOW):
    """Unit fraction against time, the switch bias crossing its turn-on window from the first to the second level."""
    start, stop = window[0] * vdd, window[1] * vdd
    fraction = np.clip((start - bias) / (start - stop), 0.0, 1.0)
    after = time >= step_s
    times = time[after] - step_s
    fractions = np.maximum.accumulate(fraction[after])
    if fractions[-1] < 1.0:
        raise MeasureError("the unit does not finish turning on inside the run")
    end = int(np.argmax(fractions >= 1.0))
    keep = [0]
    for index in range(1, end + 1):
        if fractions[index] > fractions[keep[-1]]:
            keep.append(index)
    result_times = [0.0] + [float(times[index]) for index in keep[1:]]
    result_fractions = [0.0] + [float(fractions[index]) for index in keep[1:]]
    result_fractions[-1] = 1.0
    return {"time_s": result_times, "fraction": result_fractions}


def slew_profile(corner, name="bank_slew"):
    wave = read_wrdata(os.path.join(corner.workdir, f"{name}.txt"))
    bias = switch_bias(wave, corner.vdd, TRACK_STEP_S)
    profile = turn_on_profile(wave["time"], bias, corner.vdd, TRACK_STEP_S)
    times, fractions = profile["time_s"], profile["fraction"]
    first = times[next(index for index, value in enumerate(fractions) if value > 0)]
    log(f"track: the unit starts turning on {first * 1e6:.2f} us after its code and is on at {times[-1] * 1e6:.2f} us")
    return profile


def frequency_track(time, difference, window_cycles=32):
    """Frequency against time from the tank's rising zero crossings, one value a window of cycles."""
    edges = crossings(time, difference, 0.0, "rise")
    if len(edges) < 2 * window_cycles:
        raise MeasureError("too few oscillator cycles for a frequency track")
    times, values = [], []
    for start in range(0, len(edges) - window_cycles, window_cycles):
        first, last = edges[start], edges[start + window_cycles]
        times.append(0.5 * (first + last))
        values.append(window_cycles / (last - first))
    return np.array(times), np.array(values)


def mean_between(times, values, start, stop):
    inside = (times >= start) & (times <= stop)
    if not np.any(inside):
        raise MeasureError(f"no frequency samples between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return float(np.mean(values[inside]))


def run_queue(jobs, workdir, follow=None, processes=PROCESSES):
    """Run decks from a queue, at most processes at once; follow(name) may queue more when one ends."""
    queue = list(jobs)
    running = {}
    seconds = {}
    failure = None
    while queue or running:
        while queue and len(running) < processes and failure is None:
            name, text = queue.pop(0)
            job = start_deck(name, text, workdir)
            running[job[1].pid] = job
        if not running:
            break
        # wait for one of ours to end without reaping it, since other threads have children too
        job = None
        while job is None:
            for pid in list(running):
                if os.waitid(os.P_PID, pid, os.WEXITED | os.WNOHANG | os.WNOWAIT) is not None:
                    job = running.pop(pid)
                    break
            else:
                time.sleep(0.2)
        try:
            seconds[job[0]] = finish_deck(job)
            # decks that wait on a result go first, because the model needs them last
            if follow and failure is None:
                queue = follow(job[0]) + queue
        except (MeasureError, FitError) as problem:
            failure = failure or problem
    if failure:
        raise failure
    return seconds


def bank_profile(corner, name, step_at_s, settled_from_s):
    """Unit fraction against time after the code change, and the frequencies before and after."""
    wave = read_wrdata(os.path.join(corner.workdir, f"{name}.txt"))
    times, frequencies = frequency_track(wave["time"], wave["vdiff"])
    before = mean_between(times, frequencies, step_at_s - 30e-9, step_at_s)
    after = mean_between(times, frequencies, settled_from_s, times[-1])
    profile = step_profile(list(times), list(frequencies), step_at_s, before, after)
    log(f"{name}: {before / 1e9:.4f} to {after / 1e9:.4f} GHz, "
        f"{profile['time_s'][-2] * 1e9:.0f} ns to the last sample below the settled value")
    return profile, times, frequencies, before, after


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.vdd = corner.vdd
        try:
            self.temp_c = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise MeasureError("SIGNOFF_TEMP is not set") from None
        self.temps = sorted({self.temp_c, *TEMPERATURES})
        self.table = {}
        self.window = []
        self.paired = set()
        self.varactor_bands = {}
        self.table_ready = threading.Event()

    def oscillator_name(self, temp_c):
        return f"osc_t{int(round(temp_c + 100))}"

    def jobs(self):
        """Decks that need nothing measured first, the longest first.

        The corner's oscillator table leads, because the window decks wait for it, and the bank step follows it."""
        jobs = [oscillator_deck(self.corner, self.oscillator_name(self.temp_c), self.temp_c, table_points(self.vdd))]
        jobs.append(bank_deck(self.corner, "bank_hold", CURVE_BAND, f"pwl(0 0 {HOLD_RISE_S:.4e} 0 "
                              f"{HOLD_RISE_S + 100e-12:.4e} {self.vdd:.4f})", HOLD_STEP_S, HOLD_STOP_S))
        jobs += gain_decks(self.corner)
        jobs += pump_decks(self.corner, shared=True)
        jobs.append(slew_deck(self.corner, CURVE_BAND))
        for temp in self.temps:
            if temp != self.temp_c:
                jobs.append(oscillator_deck(self.corner, self.oscillator_name(temp), temp, table_points(self.vdd)))
        jobs.append(filter_deck(self.corner, CURVE_BAND))
        jobs.append(monitor_deck(self.corner))

        # pump, filter and slew at the ramps' ends
        for temp in self.temps:
            if temp != self.temp_c:
                jobs += pump_decks(self.corner, name="pump_charge" + temp_suffix(temp), temp_c=temp)
                jobs.append(slew_deck(self.corner, CURVE_BAND, temp))
                jobs.append(filter_deck(self.corner, CURVE_BAND, temp))
        return jobs

    def temperature_section(self, loads):
        """Pump table, filter at vmid and hold-low unit profile at each temperature of the oscillator table.

        The varactor load with the tank running is taken at the corner's temperature for all of them."""
        section = {"temps_c": list(self.temps), "pump": [], "filter": [], "track": []}
        for temp in self.temps:
            suffix = "" if temp == self.temp_c else temp_suffix(temp)
            log(f"blocks at {temp:g} C")
            pump = pump_table(self.corner, "pump_charge" + suffix, shared=temp == self.temp_c)
            r1, c1, c2 = filter_table(self.corner, "filter_ac" + suffix)[1]
            section["pump"].append({key: pump[key] for key in ("up_a", "dn_a", "offset_c")})
            section["filter"].append({"r1_ohm": r1, "c1_f": c1, "c2_f": c2 + loads["vmid"]})
            section["track"].append(slew_profile(self.corner, "bank_slew" + suffix))
            if pump["vctrl_v"] != section.setdefault("vctrl_v", pump["vctrl_v"]):
                raise MeasureError(f"pump decks at {temp:g} C ran other control voltages")
        del section["vctrl_v"]
        return section

    def follow(self, name):
        """Queue the window decks: the first once the corner's oscillator table is known, then more while
        a band without Kvco pairs holds the target or the holding bands reach an unmeasured band."""
        if name == self.oscillator_name(self.temp_c):
            row, unit, grid = self.fit_table(self.temp_c)
            self.table_ready.set()
            low, _, high = window_voltages(self.vdd)
            predicted = {}
            for band in range(BANDS):
                ends = []
                for vctrl in (low, high):
                    value = float(np.interp(vctrl, grid, row)) + band * unit
                    ends.append(value ** -0.5)
                predicted[band] = tuple(ends)
            try:
                holding = holding_bands(predicted)
            except FitError:
                holding = [min(range(BANDS), key=lambda band: abs(sum(predicted[band]) / 2 - TARGET_HZ))]
            guards = [band for band in (holding[0] - 1, holding[-1] + 1) if 0 <= band < BANDS]
            log(f"bands predicted to hold {TARGET_HZ / 1e9:.1f} GHz: {holding}; their neighbours {guards} by their ends")
            return self.window_deck(holding, guards) + self.varactor_decks(row, unit, grid)
        if name.startswith("window"):
            ends, _ = self.window_results()
            holding = holding_bands(ends)
            missing = [band for band in holding if band not in self.paired]
            guards = [band for band in (holding[0] - 1, holding[-1] + 1) if 0 <= band < BANDS and band not in ends]
            if missing or guards:
                if len(self.window) >= WINDOW_ROUNDS:
                    raise MeasureError(f"bands {holding} still need measuring after {WINDOW_ROUNDS} window decks")
                log(f"bands {holding} hold the target; measuring pairs in {missing} and the ends of {guards}")
                return self.window_deck(missing, guards)
        return []

    def noise_band(self):
        """Band nearest 3.2 GHz at vmid and its frequency, from the corner's oscillator table once it is in."""
        self.table_ready.wait()
        row, unit, grid = self.table[self.temp_c]
        base = float(np.interp(self.vdd / 2, grid, row))
        frequencies = [(base + band * unit) ** -0.5 for band in range(BANDS)]
        band = min(range(BANDS), key=lambda number: abs(frequencies[number] - TARGET_HZ))
        log(f"noise decks in band {band}, {frequencies[band] / 1e9:.4f} GHz at vmid")
        return band, frequencies[band]

    def varactor_decks(self, row, unit, grid):
        """Varactor load decks at vc_lo, vmid and vc_hi, each in the band nearest 3.2 GHz there."""
        jobs = []
        for label, vctrl in zip(LOCK_LABELS, window_voltages(self.vdd)):
            base = float(np.interp(vctrl, grid, row))
            band = min(range(BANDS), key=lambda number: abs((base + number * unit) ** -0.5 - TARGET_HZ))
            self.varactor_bands[label] = band
            jobs.append(varactor_deck(self.corner, label, band, vctrl))
        return jobs

    def varactor_loads(self):
        loads = {}
        for label in LOCK_LABELS:
            loads[label] = varactor_load(self.corner, label)
            log(f"varactor load at {label} in band {self.varactor_bands[label]}: {loads[label] * 1e15:.0f} fF "
                "with the tank running")
        return loads

    def window_deck(self, bands, guards):
        name = f"window{len(self.window)}"
        points = window_points(self.vdd, bands, guards)
        self.window.append((name, points))
        self.paired.update(bands)
        return [oscillator_deck(self.corner, name, self.temp_c, points)]

    def window_results(self):
        """Window ends of every measured band, and the frequency at every measured point, by band."""
        measured = {}
        for name, points in self.window:
            for band, vctrl, frequency in oscillator_results(self.corner, name, points):
                measured.setdefault(band, {})[vctrl] = frequency
        low, _, high = (round(v, 4) for v in window_voltages(self.vdd))
        return {band: (own[low], own[high]) for band, own in measured.items()}, measured

    def fit_table(self, temp_c):
        if temp_c not in self.table:
            name = self.oscillator_name(temp_c)
            points = oscillator_results(self.corner, name, table_points(self.vdd))
            grid = sorted({vctrl for _, vctrl, _ in points})
            row, unit = inverse_square_table(points, grid)
            self.table[temp_c] = (row, unit, grid)
        return self.table[temp_c]

    def window_table(self):
        """Kvco of each band that holds 3.2 GHz, whose neighbours must be measured too."""
        ends, measured = self.window_results()
        low, middle, high = (round(v, 4) for v in window_voltages(self.vdd))
        holding = holding_bands(ends)
        for band in sorted(ends):
            log(f"band {band}: {ends[band][0] / 1e9:.4f} to {ends[band][1] / 1e9:.4f} GHz")
        unmeasured = [band for band in (holding[0] - 1, holding[-1] + 1) if 0 <= band < BANDS and band not in ends]
        if unmeasured or any(band not in self.paired for band in holding):
            raise MeasureError(f"bands {holding} hold the target, but the measured set {sorted(ends)} "
                               f"has Kvco pairs only in {sorted(self.paired)}")
        gains = {}
        for band in holding:
            own = measured[band]
            gains[band] = [kvco_referred([(round(centre - KVCO_STEP_V, 4), own[round(centre - KVCO_STEP_V, 4)]),
                                          (round(centre + KVCO_STEP_V, 4), own[round(centre + KVCO_STEP_V, 4)])])
                           for centre in (low, middle, high)]
            log(f"band {band}: Kvco " + ", ".join(f"{gain / 1e6:.1f}" for gain in gains[band]) + " MHz/V")
        return gains

    def bank_section(self):
        """Unit profiles with hold low and high, and the frequency shift under hold."""
        hold_profile, times, frequencies, before, _ = bank_profile(self.corner, "bank_hold", HOLD_STEP_S,
                                                                   HOLD_STOP_S - 40e-9)
        released = mean_between(times, frequencies, HOLD_RISE_S - 25e-9, HOLD_RISE_S)
        shift = before / released - 1
        # time constant of the shift from the first samples after hold rises
        rising = (times > HOLD_RISE_S) & (times < HOLD_STEP_S)
        settle = HOLD_STEP_S - HOLD_RISE_S
        if abs(before - released) > 0.2e6:
            reached = np.nonzero(rising & (np.abs(frequencies - released) >= 0.63 * abs(before - released)))[0]
            if len(reached):
                settle = max(float(times[reached[0]] - HOLD_RISE_S), 1e-9)
        log(f"hold shift {shift * 1e6:+.0f} ppm ({(before - released) / 1e6:+.2f} MHz), settling {settle * 1e9:.0f} ns")
        track_profile = slew_profile(self.corner)
        return {"track": track_profile, "hold": hold_profile, "hold_shift_ratio": shift, "hold_settle_s": settle,
                "hold_release_s": track_profile["time_s"][-1]}


def loop_points(params, gains, pump_gains):
    """Loop figures at vc_lo, vmid and vc_hi in every band that holds 3.2 GHz, with the pump's small-signal gain."""
    filters = params["filter_by_window"]
    points = []
    for band, band_gains in sorted(gains.items()):
        for label, gain, (r1, c1, c2) in zip(LOCK_LABELS, band_gains, filters):
            icp = pump_gains[label]["small_a"]
            figures = loop_figures(icp, r1, c1, c2, gain, DIVISION, FREF_HZ)
            figures.update({"band": band, "label": label, "icp_a": icp, "r1_ohm": r1, "c1_f": c1, "c2_f": c2,
                            "kvco_hz_per_v": gain})
            log(f"band {band} at {label}: Icp {icp * 1e6:.0f} uA, Kvco {gain / 1e6:.1f} MHz/V, bandwidth "
                f"{figures['bandwidth_hz'] / 1e6:.2f} MHz, phase margin {figures['phase_margin_deg']:.1f} deg")
            points.append(figures)
    return points


class NoiseRun(threading.Thread):
    """The noise decks at the corner, run beside the block decks in one more process."""

    def __init__(self, corner, band_at=None):
        super().__init__(daemon=True)
        self.corner = corner
        self.band_at = band_at
        self.sources = None
        self.failure = None
        self.cpu_s = None
        try:
            from jitter import integrated_jitter, plot_phase_noise
            from noise import measure_noise
            self.measure = measure_noise
            self.integrate = integrated_jitter
            self.plot = plot_phase_noise
        except ImportError as problem:
            self.failure = MeasureError(f"the noise functions are not there: {problem}")

    def run(self):
        if self.failure is None:
            try:
                self.sources = self.measure(self.corner, self.corner.workdir, self.band_at)
                self.cpu_s = self.sources.get("cpu_s")
            except Exception as problem:  # noqa: BLE001 - reported as the bench's failure
                self.failure = MeasureError(f"noise decks: {type(problem).__name__}: {problem}")

    def jitter(self, points):
        """Integrated jitter, worst over the window points."""
        self.join()
        if self.failure is not None:
            raise self.failure
        samples = [{"icp_a": point["icp_a"], "r1_ohm": point["r1_ohm"], "c1_f": point["c1_f"],
                    "c2_f": point["c2_f"], "kvco_hz_per_v": point["kvco_hz_per_v"], "n": DIVISION,
                    "fref_hz": FREF_HZ} for point in points]
        loop = dict(samples[len(samples) // 2], samples=samples)
        result = self.integrate(self.sources, loop)
        if "jitter_s" not in result or not math.isfinite(result["jitter_s"]) or result["jitter_s"] <= 0:
            raise MeasureError("the jitter estimate gave no finite jitter_s")
        self.plot(result, os.path.join(self.corner.workdir, "phase_noise.png"))
        return result


def start_logic(corner, params_path):
    """Start the logic bench's plant-set cases around the model, the two ramps side by side."""
    runner = os.path.join(ROOT, "tb", "run.py")
    if not os.path.isfile(runner):
        raise MeasureError("tb/run.py is not there, so the ramp and relock cases cannot run")
    runs = []
    for index, cases in enumerate(CASE_GROUPS):
        results = os.path.join(corner.workdir, f"logic_cases{index}.json")
        if os.path.exists(results):
            os.remove(results)
        command = [sys.executable, runner, "--params", params_path, "--cases", cases,
                   "--build", os.path.join(corner.workdir, f"tb_build{index}"), "--results", results]
        log("running " + " ".join(command[1:]))
        runs.append((subprocess.Popen(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=sys.stderr), results))
    return runs


def logic_number(key, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"logic result {key} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"logic result {key} is not finite")
    return number


def combine_logic(parts):
    """Worst ramp error, lock held only if held in every ramp, the worse of the two relock cases, and the
    count of failed cases, each case given exactly once."""
    errors, held, relocks, passed = [], [], {}, {}
    for figures in parts:
        if "ramp_error_ps" in figures:
            errors.append(logic_number("ramp_error_ps", figures["ramp_error_ps"]))
        if "ramp_lock_held" in figures:
            held.append(logic_number("ramp_lock_held", figures["ramp_lock_held"]))
        cases = figures.get("cases", {})
        if not isinstance(cases, dict):
            raise MeasureError("logic results hold no case table")
        for name, case in cases.items():
            if name in passed or not isinstance(case, dict) or not isinstance(case.get("passed"), bool):
                raise MeasureError(f"logic case {name} given twice or garbled")
            passed[name] = case["passed"]
            if name in RELOCK_CASES:
                relocks[name] = logic_number(f"{name}.relock_us", case.get("relock_us"))
    if len(errors) != 2 or len(held) != 2 or sorted(relocks) != sorted(RELOCK_CASES):
        raise MeasureError("the logic runs did not give both ramps and both relock cases")
    if sorted(passed) != sorted(LOGIC_CASES):
        raise MeasureError(f"the logic runs gave cases {sorted(passed)}, not {sorted(LOGIC_CASES)}")
    failed = sorted(name for name, ok in passed.items() if not ok)
    if failed:
        log(f"logic cases failed: {', '.join(failed)}")
    return {"ramp_error_ps": max(errors), "ramp_lock_held": min(held), "relock_us": max(relocks.values()),
            "relock_near_us": relocks["relock"], "relock_far_us": relocks["relock_far"],
            "logic_failures": len(failed), "logic_cases": len(passed)}


def logic_figures(runs):
    """Temperature ramps and relock from the logic bench's results, and the CPU seconds of the runs."""
    parts = []
    seconds = 0.0
    for process, results in runs:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        seconds += usage.ru_utime + usage.ru_stime
        if process.returncode != 0:
            raise MeasureError(f"tb/run.py exited with {process.returncode}")
        try:
            with open(results) as handle:
                parts.append(json.load(handle))
        except (OSError, ValueError) as problem:
            raise MeasureError(f"logic results unreadable: {problem}") from None
    return combine_logic(parts), seconds


def deck_parts(seconds):
    """CPU seconds of the block decks summed by the part of the model that they measure."""
    parts = {}
    for name, value in seconds.items():
        part = next((part for part, prefixes in DECK_PARTS if name.startswith(prefixes)), None)
        if part is None:
            raise MeasureError(f"deck {name} belongs to no part")
        parts[part] = parts.get(part, 0.0) + value
    return parts


def main():
    corner = Corner()
    bench = Bench(corner)
    failures = []

    # noise decks beside the block decks
    noise = NoiseRun(corner, bench.noise_band)
    noise.start()
    slots = PROCESSES if noise.failure else max(PROCESSES - 1, 1)
    seconds = run_queue(bench.jobs(), corner.workdir, bench.follow, slots)
    parts = deck_parts(seconds)
    log(f"decks took {sum(seconds.values()):.0f} s of CPU: "
        + ", ".join(f"{part} {value:.0f} s" for part, value in parts.items()))

    # parameters
    gains = bench.window_table()
    temps, rows, units = [], [], []
    grid = bench.fit_table(bench.temp_c)[2]
    for temp in bench.temps:
        row, unit, own_grid = bench.fit_table(temp)
        if own_grid != grid:
            raise MeasureError(f"oscillator runs at {temp:g} C used other control voltages")
        temps.append(temp)
        rows.append(row)
        units.append(unit)
    loads = bench.varactor_loads()
    filters = [(r1, c1, c2 + loads[label]) for (r1, c1, c2), label in zip(filter_table(corner), LOCK_LABELS)]
    monitor = monitor_section(corner.vdd, monitor_table(corner))
    monitor_levels = window_voltages(corner.vdd)
    charge_table, pump_gains, gain_ratios = gain_table(corner)
    params = {
        "source": (f"model bench at {corner.name} (schematic, {bench.temp_c:g} C, {corner.vdd:g} V), oscillator, pump, filter and hold-low slew also at "
                   + ", ".join(f"{t:g}" for t in bench.temps) + " C; model/bench.py"),
        "corner": corner.name,
        "vdd_v": corner.vdd,
        "temp_c": bench.temp_c,
        "fref_hz": FREF_HZ,
        "division": DIVISION,
        "oscillator": {"temps_c": temps, "vctrl_v": grid, "band0_s2": rows, "unit_s2": units,
                       "kvco_hz_per_v": {str(band): values for band, values in gains.items()}},
        "pump": dict(pump_table(corner, shared=True), charge_table=charge_table),
        "filter": {"r1_ohm": filters[1][0], "c1_f": filters[1][1], "c2_f": filters[1][2], "preset_ohm": 1.5e3},
        "monitor": monitor,
        "bank": bench.bank_section(),
        "temperature": bench.temperature_section(loads),
    }
    params_path = os.path.join(corner.workdir, f"model_params_{corner.name}.json")
    try:
        write_params(params_path, params)
    except ParamsError as problem:
        raise MeasureError(f"parameters do not fit the schema: {problem}") from None
    log(f"wrote {params_path}")
    try:
        logic = start_logic(corner, params_path)
    except MeasureError as problem:
        logic = None
        failures.append(f"logic cases: {problem}")

    # bandwidth and phase margin
    points = loop_points(dict(params, filter_by_window=filters), gains, pump_gains)
    widest, weakest = worst_figures(points)
    bandwidths = [point["bandwidth_hz"] for point in points]
    print(f"holding_bands = {len(gains)}")
    print(f"bw_low_mhz = {min(bandwidths) / 1e6:.3f}")
    print(f"bw_high_mhz = {max(bandwidths) / 1e6:.3f}")
    print(f"bw_mhz = {widest['bandwidth_hz'] / 1e6:.3f}")
    print(f"pm_deg = {weakest['phase_margin_deg']:.2f}")
    print(f"icp_vmid_ua = {float(np.interp(monitor_levels[1], params['pump']['vctrl_v'], params['pump']['up_a'])) * 1e6:.1f}")
    for label in LOCK_LABELS:
        print(f"pump_gain_{label}_ua = {pump_gains[label]['small_a'] * 1e6:.1f}")
        print(f"pump_gain_large_{label}_ua = {pump_gains[label]['chord_large_a'] * 1e6:.1f}")
    # the row judges every value printed under its name, so both ends of the range are printed
    (lowest, lowest_at), (highest, highest_at) = gain_ratios
    print(f"pump_gain_ratio = {highest:.3f}")
    print(f"pump_gain_ratio = {lowest:.3f}")
    print(f"pump_gain_ratio_high = {highest:.3f}")
    print(f"pump_gain_ratio_low = {lowest:.3f}")
    log(f"the gain ratio is highest at {highest_at} and lowest at {lowest_at}")
    print(f"c2_pf = {params['filter']['c2_f'] * 1e12:.3f}")
    for label in LOCK_LABELS:
        print(f"varactor_{label}_ff = {loads[label] * 1e15:.1f}")
    print(f"hold_shift_mhz = {params['bank']['hold_shift_ratio'] * TARGET_HZ / 1e6:.2f}")
    for comparator in COMPARATORS:
        print(f"hysteresis_{comparator}_mv = {monitor[comparator + '_hysteresis_v'] * 1e3:.1f}")

    # jitter from the noise sources
    try:
        result = noise.jitter(points)
        print(f"jitter_ps = {result['jitter_s'] * 1e12:.4f}")
        for name, value in sorted(result.get("source_jitter_s", {}).items()):
            print(f"jitter_{name}_ps = {value * 1e12:.4f}")
    except (MeasureError, FitError, ValueError) as problem:
        failures.append(f"jitter: {problem}")

    # ramps and relock around the logic
    if logic is not None:
        try:
            figures, parts["logic"] = logic_figures(logic)
            for key, value in figures.items():
                print(f"{key} = {value:g}")
        except MeasureError as problem:
            failures.append(f"logic cases: {problem}")

    # CPU of each part
    if noise.cpu_s is not None:
        parts["noise"] = noise.cpu_s
    for part, value in parts.items():
        print(f"cpu_{part}_s = {value:.0f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    for failure in failures:
        log(f"failed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, FitError, ParamsError) as problem:
        log(f"failed: {problem}")
        sys.exit(1)
