#!/usr/bin/env python3
# Closed-loop bench

import importlib.util
import json
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from lockmeas import (correction_sign, edge_counts, lock_state, mean_power, phase_errors,  # noqa: E402
                      ramp_capacitance, settle_time, tail_decided, track_mismatch, window_drift)
from waves import MeasureError, crossings, mean_frequency, read_wrdata, transition_time  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "bench")

TARGET_HZ = 3.2e9
DIVISION = 32
REF_PERIOD = 10e-9
BANDS = 40
STEP_ERROR = 300e-12
# The model is compared on a large and a small step, each in its own settling run
STEPS = (("settling", 300e-12), ("settling_small", 30e-12))
CYCLES = 10
RUN_AFTER_STEP = 1.2e-6
SETTLING_REF_EDGE = 10e-9
LOCK_WINDOW = 30
LOCK_BOUND = 50e-12
SETTLE_BOUND = 15e-12
PROBE_STOP = 21e-9
FIRST_EDGE_AFTER = 10e-9
MAX_STEP = 6.25e-12
RAMP_MV = 40
FIRST_BANDS = {"tt": 15, "ss_hot": 7, "ff_cold": 24}
SEARCH_PAIRS = 8
PROCESSES = 2
# 40 ps moved a 30 ps step's track by under 0.1 ps and its fb rise by 0.5 ps at tt against 20 ps, for about
# two thirds of the time points; at 100 ps the fitted fb edge fell inside single steps
SETTLING_MAX_STEP = "40p"
CHECK_CYCLES = 5
DRIFT_CYCLES = 10
DRIFT_BOUND = 1.25e-12
# C1's charge a cycle over the last DRIFT_CYCLES, as a phase error at the pump's gain, must also fall within
# DRIFT_BOUND, because the window mean can stand still while the zero node is still being charged
ZERO_BOUND = 1.25e-12
TAIL_ALLOWANCE = 4
HELD_NODES = {"xpll.tp", "xpll.tn", "xpll.vctrl", "xpll.xlpf.zero"}
SOURCE_NODES = {"vdd", "bon", "pd", "icp0", "icp1", "refsrc", "ref", "hold"}
SAME_POINT = 1e-3

def log(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def bank_nodes(band):
    return " ".join("bon" if unit <= band else "0" for unit in range(BANDS))


def fill(template, values):
    with open(os.path.join(BENCH, template)) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise MeasureError(f"{template}: unfilled {left}")
    return text


def start_deck(name, text, workdir):
    """Start ngspice on a deck."""
    deck = os.path.join(workdir, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    logfile = os.path.join(workdir, f"{name}.log")
    command = ["ngspice", "-b", "-o", logfile, deck]
    process = subprocess.Popen(command, cwd=workdir,
                               stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    return name, process, logfile


def log_errors(output):
    """Error lines of an ngspice log, less the kit varactor's cosh overflows met before the operating point."""
    lines = output.splitlines()
    solved = next((index for index, line in enumerate(lines)
                   if line.startswith("Initial Transient Solution") or line.strip() == "No. of Data Rows :"), None)
    errors = []
    for index, line in enumerate(lines):
        if not (re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line
                or "Timestep too small" in line):
            continue
        # Newton steps towards the operating point can overflow the varactor model's cosh, and the
        # step is then retried, so such a line counts only once the operating point is found.
        if "out of range for cosh" in line and solved is not None and index < solved:
            continue
        errors.append(line)
    return errors


def finish_deck(job):
    """Wait for one ngspice run, check its log and return its CPU seconds."""
    name, process, logfile = job
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    with open(logfile, errors="replace") as handle:
        output = handle.read()
    errors = log_errors(output)
    if process.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {name}: rc {process.returncode}: {errors[:3]}")
    log(f"{name} took {seconds:.0f} s")
    return seconds


class Later:
    """A deck built only once the decks at the given places in the same list have ended."""

    def __init__(self, after, make):
        self.after = set(after)
        self.make = make


def run_decks(decks, workdir, processes=PROCESSES):
    """Run decks, at most processes at once, and return their CPU seconds in the order given."""
    waiting = list(enumerate(decks))
    running = {}
    seconds = {}
    failure = None
    while waiting or running:
        # start what is ready, in the order given
        for item in list(waiting):
            if len(running) >= processes or failure is not None:
                break
            index, deck = item
            if isinstance(deck, Later):
                if not deck.after <= set(seconds):
                    continue
                try:
                    deck = deck.make()
                except MeasureError as problem:
                    failure = failure or problem
                    waiting.remove(item)
                    continue
            waiting.remove(item)
            job = start_deck(*deck, workdir)
            running[job[1].pid] = (index, job)
        if not running:
            break

        # wait for one of ours to end, and leave it for finish_deck to reap
        ended = None
        while ended is None:
            for pid in list(running):
                if os.waitid(os.P_PID, pid, os.WEXITED | os.WNOHANG | os.WNOWAIT) is not None:
                    ended = running.pop(pid)
                    break
            else:
                time.sleep(0.2)
        index, job = ended
        try:
            seconds[index] = finish_deck(job)
        except MeasureError as problem:
            failure = failure or problem
    if failure:
        raise failure
    if len(seconds) != len(decks):
        raise MeasureError("a deck waits on a deck that never ends")
    return [seconds[index] for index in range(len(decks))]


def run_deck(name, text, workdir):
    return run_decks([(name, text)], workdir)[0]


class Corner:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.workdir = os.environ["SIGNOFF_DIR"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.name = os.environ.get("SIGNOFF_CORNER", "unknown")
        except (KeyError, ValueError) as problem:
            raise MeasureError(f"corner settings missing: {problem}") from None
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise MeasureError(f"no file {path}")

    def common(self):
        return {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": ROOT}


def oscillator_deck(corner, name, band, wave, stop):
    values = corner.common()
    out = os.path.join(corner.workdir, f"{name}.txt")
    values.update({"VCTRL_WAVE": wave, "BANK_NODES": bank_nodes(band), "STOP": stop, "OUT": out})
    return name, fill("lockpoint.sp", values)


def oscillator_frequencies(corner, points):
    """Frequency of each (band, vctrl) point, the points run side by side."""
    decks = [oscillator_deck(corner, f"lp_b{band}_v{vctrl:.3f}", band, f"dc {vctrl:.4f}", "14n")
             for band, vctrl in points]
    run_decks(decks, corner.workdir)
    frequencies = []
    for name, _ in decks:
        wave = read_wrdata(os.path.join(corner.workdir, f"{name}.txt"))
        frequencies.append(mean_frequency(wave["time"], wave["vdiff"], 0.0, start=6e-9))
    return frequencies


def varactor_deck(corner, band, vctrl):
    top = vctrl + RAMP_MV / 1000
    triangle = f"pwl(0 {vctrl:.4f} 8n {vctrl:.4f} 16n {top:.4f} 24n {vctrl:.4f})"
    return oscillator_deck(corner, "varactor", band, triangle, "24n")


def varactor_capacitance(corner):
    """Capacitance that the oscillator puts on vctrl, from a slow triangle with the tank running."""
    wave = read_wrdata(os.path.join(corner.workdir, "varactor.txt"))
    marks = crossings(wave["time"], wave["vdiff"], 0.0, "rise")
    return ramp_capacitance(wave["time"], wave["v(vctrl)"], wave["i(vctrl)"], marks,
                            (8.5e-9, 15.5e-9), (16.5e-9, 23.5e-9))


def crossing_band(band, upper_hz, lower_hz):
    """Fractional band code at which the target is reached, from bands band and band + 1.

    The bank adds equal units of capacitance, so 1/f^2 is taken as linear in band code."""
    if upper_hz <= lower_hz:
        raise MeasureError("frequency does not fall with band code")
    upper, lower, target = upper_hz ** -2, lower_hz ** -2, TARGET_HZ ** -2
    return band + (target - upper) / (lower - upper)


def next_band(band, upper_hz, lower_hz):
    """Lower band of the next pair to measure, or None when bands band and band + 1 bracket the target."""
    if upper_hz >= TARGET_HZ > lower_hz:
        return None
    estimate = min(max(math.floor(crossing_band(band, upper_hz, lower_hz)), 0), BANDS - 2)
    if estimate != band:
        return estimate
    # past either end of the bank, or an estimate that does not move
    if upper_hz < TARGET_HZ and band > 0:
        return band - 1
    if lower_hz >= TARGET_HZ and band < BANDS - 2:
        return band + 1
    return None


def lock_point(corner):
    """Band whose frequency at vmid lies nearest the target, and the control voltage that gives the target."""
    vmid = corner.vdd / 2
    measured = {}

    def measure(bands):
        bands = [band for band in bands if band not in measured]
        if not bands:
            return
        for band, value in zip(bands, oscillator_frequencies(corner, [(band, vmid) for band in bands])):
            measured[band] = value
            log(f"band {band} at vmid: {value / 1e9:.4f} GHz")

    def frequency(band):
        measure([band])
        return measured[band]

    # Start from the pair that bracketed the target at the corner and jump from each pair measured to the
    # pair that it predicts, because each oscillator run costs half a minute.
    band = FIRST_BANDS.get(corner.name, FIRST_BANDS["tt"])
    tried = set()
    for _ in range(SEARCH_PAIRS):
        measure([band, band + 1])
        tried.add(band)
        following = next_band(band, frequency(band), frequency(band + 1))
        if following is None:
            break

        # step by one band where the estimate returns to a pair already measured
        if following in tried:
            following = band - 1 if frequency(band) < TARGET_HZ else band + 1
        band = following
    else:
        raise MeasureError(f"no pair of bands brackets {TARGET_HZ / 1e9:.3f} GHz after {SEARCH_PAIRS} pairs")
    band = min((band, band + 1), key=lambda b: abs(frequency(b) - TARGET_HZ))

    # slope at vmid
    upper, lower = oscillator_frequencies(corner, [(band, vmid + 0.1), (band, vmid - 0.1)])
    kvco = (upper - lower) / 0.2
    if kvco <= 0:
        raise MeasureError("oscillator gain is not positive")
    vctrl = vmid + (TARGET_HZ - frequency(band)) / kvco
    log(f"lock point: band {band}, Kvco {kvco / 1e6:.1f} MHz/V, vctrl {vctrl:.3f} V")
    return band, kvco, vctrl


def edge_steepness(rise_time, frequency):
    """Factor k of vdd/2 (1 + tanh(k sin(2 pi f t))) whose 20 to 80% rise takes rise_time."""
    if rise_time <= 0 or frequency <= 0:
        raise MeasureError("rise time and frequency must be positive")
    return 2 * math.atanh(0.6) / (2 * math.pi * frequency * rise_time)


def operating_point(logfile):
    """Node voltages of the initial transient solution that ngspice printed in a log, without branch currents."""
    try:
        with open(logfile, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        raise MeasureError(f"no operating point: {problem}") from None
    start = next((index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution"), None)
    header = lines[start + 3].split() if start is not None and start + 3 < len(lines) else []
    if header != ["Node", "Voltage"]:
        raise MeasureError(f"{logfile}: no operating point printed")
    values = {}
    for line in lines[start + 5:]:
        if not line.strip():
            break
        try:
            name, value = line.split()
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"{logfile}: unreadable operating point line {line.strip()!r}") from None
    values = {name: value for name, value in values.items() if "#" not in name}
    if not values:
        raise MeasureError(f"{logfile}: empty operating point")
    return values


def start_point(values):
    """Nodeset card that starts the operating point of a loop deck at the given node voltages.

    Nodes that the deck's sources and .ic already fix are left out."""
    cards = [f"v({name})={value!r}" for name, value in values.items()
             if name not in HELD_NODES and name not in SOURCE_NODES]
    if not cards:
        raise MeasureError("no node to start the operating point from")
    rows = [" ".join(cards[index:index + 6]) for index in range(0, len(cards), 6)]
    return "* start from the probe's operating point\n.nodeset " + "\n+ ".join(rows)


def point_difference(first, second):
    """Largest difference in volts between two operating points, which must hold the same nodes."""
    if set(first) != set(second):
        raise MeasureError(f"operating points differ in their nodes: {sorted(set(first) ^ set(second))[:5]}")
    return max(abs(first[name] - second[name]) for name in first)


def loop_deck(corner, band, vctrl, ref_delay, hold_end, stop, out, start=None):
    values = corner.common()
    values.update({
        "START": start_point(start) if start else "",
        "BANK_NODES": bank_nodes(band),
        "VCTRL": f"{vctrl:.4f}",
        "FILTER_IC": f"v(xpll.xlpf.zero)={vctrl:.4f}",
        "REF_DELAY": f"{ref_delay:.6e}",
        "HOLD_END": f"{hold_end:.6e}",
        "HOLD_FALL": f"{hold_end + 100e-12:.6e}",
        "STOP": f"{stop:.6e}",
        "MAXSTEP": f"{MAX_STEP:.3e}",
        "OUT": out,
    })
    return fill("loop_tran.sp", values)


def behavioural_deck(corner, fit, ref_delay, stop, out, step, name):
    values = corner.common()
    first_fb = ref_delay + 25e-12 + step
    workdir = corner.workdir
    values.update({
        "KVCO": f"{fit['kvco']:.6e}",
        "VLOCK": f"{fit['vctrl']:.4f}",
        "FTARGET": f"{TARGET_HZ:.6e}",
        "PHASE0": f"{-(first_fb / REF_PERIOD) % 1.0:.6f}",
        "STEEPNESS": f"{fit['steepness']:.3f}",
        "CVARACTOR": f"{fit['varactor']:.4e}",
        "FILTER_IC": f"v(xlpf.zero)={fit['vctrl']:.4f}",
        "REF_DELAY": f"{ref_delay:.6e}",
        "HOLD_END": f"{first_fb - 3e-9:.6e}",
        "HOLD_FALL": f"{first_fb - 3e-9 + 100e-12:.6e}",
        "STOP": f"{stop:.6e}",
        "MAXSTEP": SETTLING_MAX_STEP,
        "OUT": out,
        "FIRST_CHECK": f"{first_check():.6e}",
        "PARTIAL": os.path.join(workdir, f"{name}_part.txt"),
        "VERDICT": os.path.join(workdir, f"{name}_check.cmd"),
        "CHECK": f"{sys.executable} {os.path.abspath(__file__)} --check {workdir} {name}",
    })
    return fill("loop_behav.sp", values)


def probe_deck(corner, band, vctrl):
    out = os.path.join(corner.workdir, "probe.txt")
    return "probe", loop_deck(corner, band, vctrl, 1.0, PROBE_STOP, PROBE_STOP, out)


def probe_edge(corner):
    """First feedback edge after start-up, with the detector held and ref quiet, and the edge's rise time."""
    wave = read_wrdata(os.path.join(corner.workdir, "probe.txt"))
    edges = crossings(wave["time"], wave["v(fb)"], corner.vdd / 2, "rise")
    edges = edges[edges > FIRST_EDGE_AFTER]
    if len(edges) == 0:
        raise MeasureError("no feedback edge after start-up in the probe run")
    rise = transition_time(wave["time"], wave["v(fb)"], 0.2 * corner.vdd, 0.8 * corner.vdd, "rise",
                           start=FIRST_EDGE_AFTER)
    log(f"first feedback edge after start-up at {edges[0] * 1e9:.3f} ns, 20-80% rise {rise * 1e12:.1f} ps")
    return float(edges[0]), rise


def probe_point(corner):
    return operating_point(os.path.join(corner.workdir, "probe.log"))


def cycles_deck(corner, band, vctrl, target_edge):
    """Ten cycles from the lock point, the operating point started at the probe's, which solves the same circuit."""
    ref_edge = target_edge - STEP_ERROR
    stop = ref_edge + (CYCLES - 0.5) * REF_PERIOD
    out = os.path.join(corner.workdir, "cycles.txt")
    return "cycles", loop_deck(corner, band, vctrl, ref_edge - 25e-12, target_edge - 3e-9, stop, out,
                               probe_point(corner))


def check_same_point(corner, name):
    """Fail a loop deck whose operating point moved away from the probe's."""
    difference = point_difference(probe_point(corner), operating_point(os.path.join(corner.workdir, f"{name}.log")))
    log(f"{name}: operating point within {difference * 1e6:.1f} uV of the probe's")
    if difference > SAME_POINT:
        raise MeasureError(f"{name}: operating point {difference * 1e3:.1f} mV away from the probe's")


def cycles_figures(corner, target_edge):
    """Edge counts, correction and power of the ten transistor cycles, ref leading the first fb edge by the step."""
    level = corner.vdd / 2
    ref_edge = target_edge - STEP_ERROR
    wave = read_wrdata(os.path.join(corner.workdir, "cycles.txt"))
    t = wave["time"]

    start = ref_edge - REF_PERIOD / 2
    ref_count, fb_count = edge_counts(t, wave["v(ref)"], wave["v(fb)"], level, start)
    times, errors = phase_errors(t, wave["v(ref)"], wave["v(fb)"], level)
    times, errors = times[times >= start], errors[times >= start]
    if len(errors) < CYCLES:
        raise MeasureError(f"only {len(errors)} phase errors in the ten-cycle run")
    zero = wave["v(xpll.xlpf.zero)"]
    integral_change = float(np.interp(t[-1], t, zero) - np.interp(ref_edge, t, zero))
    window_start = t[-1] - 5 * REF_PERIOD
    write_track(os.path.join(corner.workdir, "cycles_error.txt"), times, errors)
    return {
        "ref_count": ref_count,
        "fb_count": fb_count,
        "count_ok": int(ref_count == CYCLES and fb_count == CYCLES),
        "errors": errors,
        "first_error": float(errors[0]),
        "last_error": float(errors[-1]),
        "integral_change": integral_change,
        "correction_ok": correction_sign(errors[0], errors[-1], integral_change),
        "power": mean_power(t, wave["i(vdd)"], corner.vdd, window_start, t[-1]),
        "core_hz": mean_frequency(t, wave["v(clk_core)"], level, start=window_start),
    }


def settling_deck(corner, fit, name, step):
    out = os.path.join(corner.workdir, f"{name}.txt")
    ref_edge = SETTLING_REF_EDGE
    return name, behavioural_deck(corner, fit, ref_edge - 25e-12, settling_stop(), out, step, name)


def settling_stop():
    return SETTLING_REF_EDGE + RUN_AFTER_STEP


def first_check():
    """Start of ref's fall in the first cycle after which the lock window and the drift window are full.

    A stop given as a number adds a time point, so it is placed on a breakpoint that ref already has."""
    ref_delay = SETTLING_REF_EDGE - 25e-12
    return ref_delay + 50e-12 + 4.95e-9 + (LOCK_WINDOW + DRIFT_CYCLES) * REF_PERIOD


def settling_errors(time, ref, fb, level):
    times, errors = phase_errors(time, ref, fb, level)
    after = times >= SETTLING_REF_EDGE - 1e-9
    return times, errors, errors[after]


def start_state(wave, level):
    """vctrl and the filter's zero node at the first ref edge after the step, where the model starts."""
    times, _, _ = settling_errors(wave["time"], wave["v(ref)"], wave["v(fb)"], level)
    first = times[times >= SETTLING_REF_EDGE - 1e-9]
    if len(first) == 0:
        raise MeasureError("no ref edge after the step")
    for column in ("v(vctrl)", "v(xlpf.zero)"):
        if column not in wave:
            raise MeasureError(f"the settling run wrote no {column}")
    return (float(np.interp(first[0], wave["time"], wave["v(vctrl)"])),
            float(np.interp(first[0], wave["time"], wave["v(xlpf.zero)"])))


def zero_drift(wave, level, c1_f, gain_a, lag):
    """Charge into C1 a cycle over the last lag ref edges, as a phase error at the pump's gain in seconds."""
    if not c1_f > 0 or not gain_a > 0:
        raise MeasureError("C1 and the pump gain must be positive")
    times, _, _ = settling_errors(wave["time"], wave["v(ref)"], wave["v(fb)"], level)
    if len(times) < lag + 1:
        return None
    zero = np.interp(times[[-lag - 1, -1]], wave["time"], wave["v(xlpf.zero)"])
    return float((zero[1] - zero[0]) * c1_f / lag / gain_a)


def settling_decision(wave, level, model_setup):
    """Whether the settling run has decided its lock, its settled error and the model comparison."""
    t = wave["time"]
    if t[-1] >= settling_stop() - 1e-12:
        return {"decided": 1, "reason": "full run"}
    state = lock_state(t, wave["v(ref)"], wave["v(fb)"], level, LOCK_WINDOW, LOCK_BOUND)
    if not state["locked"]:
        return {"decided": 0, "reason": "not locked over the window"}
    _, _, measured = settling_errors(t, wave["v(ref)"], wave["v(fb)"], level)
    drift = window_drift(measured, LOCK_WINDOW, DRIFT_CYCLES)
    if drift is None or abs(drift) > DRIFT_BOUND:
        return {"decided": 0, "reason": f"window mean still moving ({drift})"}
    zero = zero_drift(wave, level, model_setup["c1_f"], pump_gain(model_setup), DRIFT_CYCLES)
    if zero is None or abs(zero) > ZERO_BOUND:
        return {"decided": 0, "reason": f"zero node still charging ({zero})"}
    vctrl, zero_v = start_state(wave, level)
    model = comparison_track(model_setup, measured[0], int(round(RUN_AFTER_STEP / REF_PERIOD)), vctrl, zero_v)
    if not tail_decided(model, measured, drift, TAIL_ALLOWANCE, abs(zero)):
        return {"decided": 0, "reason": "model difference may still grow"}
    return {"decided": 1, "reason": f"locked, mean moved {drift * 1e12:.2f} ps and the zero node "
                                    f"{zero * 1e12:.2f} ps over {DRIFT_CYCLES} cycles"}


def pump_gain(setup):
    return 0.5 * (setup["up_a"] + setup["dn_a"])


def check_main(workdir, name):
    """One check of a settling run from its control block, written back as commands for it to source."""
    verdict = os.path.join(workdir, f"{name}_check.cmd")
    with open(os.path.join(workdir, "settling_model.json")) as handle:
        setup = json.load(handle)
    wave = read_wrdata(os.path.join(workdir, f"{name}_part.txt"))
    decision = settling_decision(wave, setup["vdd_v"] / 2, setup)
    stop = float(wave["time"][-1])
    with open(os.path.join(workdir, f"{name}_checks.txt"), "a") as handle:
        handle.write(f"{stop:.6e} {decision['decided']} {decision['reason']}\n")
    with open(verdict, "w") as handle:
        handle.write("*ng_script\n.control\n")
        handle.write(f"let decided = {decision['decided']}\n")
        handle.write(f"let checkpoint = {stop + CHECK_CYCLES * REF_PERIOD:.6e}\n")
        handle.write(".endc\n")


def settling_figures(corner, name):
    """Lock, settled phase error and settling time of a step with the oscillator and dividers fitted."""
    level = corner.vdd / 2
    ref_edge = SETTLING_REF_EDGE
    wave = read_wrdata(os.path.join(corner.workdir, f"{name}.txt"))
    t = wave["time"]

    # the run may end early only where its own check would stop it
    with open(os.path.join(corner.workdir, "settling_model.json")) as handle:
        setup = json.load(handle)
    decision = settling_decision(wave, level, setup)
    if not decision["decided"]:
        raise MeasureError(f"{name} run ended at {t[-1] * 1e6:.3f} us undecided: {decision['reason']}")
    log(f"{name} run ended at {t[-1] * 1e6:.3f} us: {decision['reason']}")

    times, errors, after = settling_errors(t, wave["v(ref)"], wave["v(fb)"], level)
    state = lock_state(t, wave["v(ref)"], wave["v(fb)"], level, LOCK_WINDOW, LOCK_BOUND)
    settled = settle_time(times, errors - state["final_error"], SETTLE_BOUND, ref_edge - 1e-9)
    rise = transition_time(t, wave["v(fb)"], 0.2 * corner.vdd, 0.8 * corner.vdd, "rise", start=ref_edge)
    write_track(os.path.join(corner.workdir, f"{name}_error.txt"), times, errors)
    return {
        "name": name,
        "start": start_state(wave, level),
        "errors": after,
        "initial_error": float(after[0]),
        "state": state,
        "settled": settled,
        "fb_rise": rise,
        "stop": float(t[-1]),
    }


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "model", "bench.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def comparison_model():
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import compare
    return compare


def late_wave(levels, ref_delay, period):
    """fb's delay in ps for each level of a charge deck, stepped 2.5 ns before each level's first ref edge."""
    points = [f"0 {levels[0][0] * 1e12:.1f}"]
    for (before, _, _), (error, first, _) in zip(levels, levels[1:]):
        step = ref_delay + first * period - 2.5e-9
        points += [f"{step:.5e} {before * 1e12:.1f}", f"{step + 1e-12:.5e} {error * 1e12:.1f}"]
    return "pwl(" + " ".join(points) + ")"


def comparison_pump_deck(corner, fit):
    """The pump's charge table at the lock voltage with the settling run's detector inputs and fb edge.

    The model bench's charge decks drive both detector inputs with 50 ps ramps, while the settling run's fb
    has the fitted edge of the fb pin and both inputs pass through pfd_tap, which moves the charge at a given
    pin error by several fC at ss_hot, so the comparison takes its table from the settling run's own inputs."""
    bench = model_bench()
    levels = bench.gain_schedule()
    ref_delay = bench.GAIN_REF_DELAY_S
    values = corner.common()
    values.update({
        "REF_DELAY": f"{ref_delay:.4e}",
        "REF_MID": f"{ref_delay + 25e-12:.4e}",
        "LATE_WAVE": late_wave(levels, ref_delay, REF_PERIOD),
        "STEEPNESS": f"{fit['steepness']:.3f}",
        "FREF": f"{1 / REF_PERIOD:.6e}",
        "VCTRL": f"{fit['vctrl']:.4f}",
        "STOP": f"{ref_delay + levels[-1][2] * REF_PERIOD:.4e}",
        "MAXSTEP": "50p",
        "OUT": os.path.join(corner.workdir, "cmp_charge.txt"),
    })
    return "cmp_charge", fill("loop_charge.sp", values)


def pin_offset(wave, level, levels, ref_delay):
    """Mean of the pin error less the set delay over every cycle of a charge deck, and its spread."""
    times, errors = phase_errors(wave["time"], wave["v(ref)"], wave["v(fb)"], level)
    offsets = []
    for error, first, end in levels:
        for cycle in range(first, end):
            edge = ref_delay + 25e-12 + cycle * REF_PERIOD
            near = np.abs(times - edge) < 1e-9
            if np.count_nonzero(near) != 1:
                raise MeasureError(f"charge deck: no single ref edge near {edge * 1e9:.3f} ns")
            offsets.append(float(errors[near][0]) - error)
    return float(np.mean(offsets)), float(np.max(offsets) - np.min(offsets))


def cycle_charge(time, current, start, period):
    """Charge that current carries over one period from start."""
    stop = start + period
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 10 or time[-1] < stop:
        raise MeasureError(f"too few samples in the cycle from {start * 1e9:.2f} ns")
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def paired_charges(time, current, levels, ref_delay, period=REF_PERIOD, settle_c=1.5e-15):
    """Charge a cycle of each level, the mean of its last four cycles, each read from 4 ns before its ref edge.

    With fb's load on clk_cnt the charge moves by up to 2 fC from cycle to cycle at ff_cold, so each level is
    read as two pairs of cycles, and a level whose pairs differ by more than settle_c has not settled."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charges = []
    for error, first, end in levels:
        if end - first < 4:
            raise MeasureError("a charge level needs four cycles")
        cycles = [cycle_charge(time, current, ref_delay + cycle * period - 4e-9, period)
                  for cycle in range(end - 4, end)]
        earlier, later = np.mean(cycles[:2]), np.mean(cycles[2:])
        if abs(later - earlier) > settle_c:
            raise MeasureError(f"the charge level at {error * 1e12:+.0f} ps moves {(later - earlier) * 1e15:+.2f} fC "
                               f"between its last two pairs of cycles")
        charges.append((error, float(np.mean(cycles))))
    return charges


def comparison_pump(corner, vctrl):
    """Charge table at the pin errors of the gain table, and its chord currents and offset over +-200 ps."""
    bench = model_bench()
    levels = bench.gain_schedule()
    wave = read_wrdata(os.path.join(corner.workdir, "cmp_charge.txt"))
    for column in ("time", "i(vvc1)", "v(ref)", "v(fb)"):
        if column not in wave:
            raise MeasureError(f"comparison charge deck: no column {column}")
    measured = dict(paired_charges(wave["time"], wave["i(vvc1)"], levels, bench.GAIN_REF_DELAY_S))
    set_errors = sorted(measured)
    row = [measured[error] for error in set_errors]

    # refer the table to the pins' error, as the settling run measures it
    offset, spread = pin_offset(wave, corner.vdd / 2, levels, bench.GAIN_REF_DELAY_S)
    if spread > 1e-12:
        raise MeasureError(f"comparison charge deck: the pins' offset spreads by {spread * 1e12:.2f} ps")
    pins = [error + offset for error in set_errors]
    errors = set_errors
    charges = [float(np.interp(error, pins, row)) for error in errors]
    for end in (0, -1):
        inner = 1 if end == 0 else -2
        slope = (row[end] - row[inner]) / (pins[end] - pins[inner])
        charges[end] = row[end] + slope * (errors[end] - pins[end])
    try:
        bench.charge_table_check(errors, [charges])
    except bench.FitError as problem:
        raise MeasureError(f"comparison charge deck: {problem}") from None
    log(f"comparison charge at {vctrl:.3f} V, fb pin {offset * 1e12:+.2f} ps from its set delay: " + ", ".join(
        f"{error * 1e12:+.0f} ps {charge * 1e15:+.1f} fC" for error, charge in zip(errors, charges)))

    large = bench.GAIN_LARGE_S
    table = dict(zip(errors, charges))
    if large not in table or -large not in table or 0.0 not in table:
        raise MeasureError("the charge table has no +-200 ps or in-phase level")
    try:
        up, down, offset_c = bench.pump_currents(table[large], table[-large], table[0.0], large)
    except bench.FitError as problem:
        raise MeasureError(f"comparison pump: {problem}") from None
    log(f"comparison pump at {vctrl:.3f} V: up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA, "
        f"offset {offset_c * 1e15:+.2f} fC")
    return {"up_a": up, "dn_a": down, "offset_c": offset_c, "phase_error_s": list(errors), "charge_c": charges,
            "pin_offset_s": offset}


def model_setup(corner, fit):
    """Pump charge table and filter at the lock voltage, with the settling run's varactor load, for the model."""
    bench = model_bench()
    vctrl = fit["vctrl"]
    pump = comparison_pump(corner, vctrl)
    (r1, c1, c2), = bench.filter_table(corner, "cmp_filter_ac", [vctrl])
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temp):
        raise MeasureError("SIGNOFF_TEMP is not set")
    setup = dict(pump, kvco_hz_per_v=fit["kvco"], lock_v=vctrl, r1_ohm=r1, c1_f=c1, c2_f=c2,
                 vdd_v=corner.vdd, temp_c=temp)
    with open(os.path.join(corner.workdir, "settling_model.json"), "w") as handle:
        json.dump(setup, handle, indent=1)
    return setup


def comparison_track(setup, initial_error, count, vctrl_v, zero_v):
    compare = comparison_model()
    try:
        params = compare.step_params(setup, setup["vdd_v"], setup["temp_c"])
    except ValueError as problem:
        raise MeasureError(f"model comparison: {problem}") from None
    return compare.model_track(params, setup["lock_v"], initial_error, count, vctrl_v, zero_v)


def model_comparison(corner, setup, settling, step):
    """Largest difference between the model's and a settling run's tracks after its step, in % of the step."""
    compare = comparison_model()

    # the model from the settling run's first error, vctrl and zero node
    measured = [float(error) for error in settling["errors"]]
    track = comparison_track(setup, measured[0], len(measured), *settling["start"])
    write_track(os.path.join(corner.workdir, f"{settling['name']}_model.txt"),
                [index * REF_PERIOD for index in range(len(track))], track)
    try:
        return 100 * compare.step_mismatch(track, measured, step)
    except ValueError as problem:
        raise MeasureError(f"model comparison: {problem}") from None


def write_track(path, times, errors):
    with open(path, "w") as handle:
        handle.write("time error\n")
        for when, error in zip(times, errors):
            handle.write(f"{when:.6e} {error:.6e}\n")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def split_main(corner):
    start = child_cpu()
    band, kvco, vctrl = lock_point(corner)
    lock_cpu = child_cpu() - start

    # start-up probe, varactor load, and the pump and filter for the model, two at a time
    bench = model_bench()
    decks = [probe_deck(corner, band, vctrl), varactor_deck(corner, band, vctrl)]
    decks.append(Later([1], lambda: bench.behavioural_filter_deck(corner, vctrl, varactor_capacitance(corner))))
    decks.append(Later([0], lambda: comparison_pump_deck(corner, {
        "vctrl": vctrl, "steepness": edge_steepness(probe_edge(corner)[1], TARGET_HZ / DIVISION)})))
    seconds = run_decks(decks, corner.workdir)
    probe_cpu, varactor_cpu, model_cpu = seconds[0], seconds[1], sum(seconds[2:])
    varactor = varactor_capacitance(corner)
    log(f"varactor load on vctrl {varactor * 1e15:.0f} fF")
    target_edge, fb_rise = probe_edge(corner)

    # ten transistor cycles from the lock point, and both settling runs on the fitted oscillator and dividers
    fit = {"kvco": kvco, "vctrl": vctrl, "varactor": varactor,
           "steepness": edge_steepness(fb_rise, TARGET_HZ / DIVISION)}
    setup = model_setup(corner, fit)
    seconds = run_decks([cycles_deck(corner, band, vctrl, target_edge)]
                        + [settling_deck(corner, fit, name, step) for name, step in STEPS], corner.workdir,
                        processes=1 + len(STEPS))
    cycles_cpu, settling_cpu = seconds[0], seconds[1:]
    check_same_point(corner, "cycles")
    cycles = cycles_figures(corner, target_edge)
    log(f"ten cycles: ref {cycles['ref_count']}, fb {cycles['fb_count']} edges, error "
        f"{cycles['first_error'] * 1e12:.1f} to {cycles['last_error'] * 1e12:.1f} ps")
    runs = {name: settling_figures(corner, name) for name, _ in STEPS}
    settling = runs[STEPS[0][0]]
    state = settling["state"]
    mismatch = track_mismatch(cycles["errors"], settling["errors"], CYCLES)

    print(f"band = {band}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"vctrl_predicted = {vctrl:.4f}")
    print(f"varactor_ff = {varactor * 1e15:.1f}")
    print(f"fb_rise_ps = {fb_rise * 1e12:.1f}")
    print(f"cycles_ref_edges = {cycles['ref_count']}")
    print(f"cycles_fb_edges = {cycles['fb_count']}")
    print(f"cycles_first_error_ps = {cycles['first_error'] * 1e12:.1f}")
    print(f"cycles_last_error_ps = {cycles['last_error'] * 1e12:.1f}")
    print(f"cycles_integral_mv = {cycles['integral_change'] * 1e3:.2f}")
    print(f"cycles_count_ok = {cycles['count_ok']}")
    print(f"cycles_correction_ok = {cycles['correction_ok']}")
    print(f"core_clock_mhz = {cycles['core_hz'] / 1e6:.3f}")
    print(f"power_mw = {cycles['power'] * 1e3:.2f}")
    print(f"cycles_fit_mismatch_ps = {mismatch * 1e12:.1f}")
    print(f"settling_fb_rise_ps = {settling['fb_rise'] * 1e12:.1f}")
    print(f"settling_initial_error_ps = {settling['initial_error'] * 1e12:.1f}")
    print(f"settling_phase_error_ps = {state['final_error'] * 1e12:.2f}")
    print(f"settling_peak_final_error_ps = {state['peak_final_error'] * 1e12:.2f}")
    settled = settling["settled"]
    print(f"settling_settle_us = {settled * 1e6:.3f}" if settled is not None else "settling_settle_us = 999")
    print(f"settling_locked = {state['locked']}")
    print(f"settling_stop_us = {(settling['stop'] - SETTLING_REF_EDGE) * 1e6:.3f}")
    print(f"settling_start_vctrl_mv = {(settling['start'][0] - vctrl) * 1e3:.1f}")
    print(f"comparison_pin_offset_ps = {setup['pin_offset_s'] * 1e12:.2f}")
    print(f"comparison_offset_fc = {setup['offset_c'] * 1e15:.2f}")

    # model against each step; the row takes the worse
    mismatches = []
    for name, step in STEPS:
        run = runs[name]
        label = f"{step * 1e12:.0f}ps"
        mismatch = model_comparison(corner, setup, run, step)
        mismatches.append(mismatch)
        print(f"step_{label}_initial_error_ps = {run['initial_error'] * 1e12:.1f}")
        print(f"step_{label}_stop_us = {(run['stop'] - SETTLING_REF_EDGE) * 1e6:.3f}")
        print(f"step_{label}_mismatch_pct = {mismatch:.2f}")
    print(f"step_mismatch_pct = {max(mismatches):.2f}")

    # CPU of each stage
    print(f"lock_point_cpu_s = {lock_cpu:.0f}")
    print(f"varactor_cpu_s = {varactor_cpu:.0f}")
    print(f"probe_cpu_s = {probe_cpu:.0f}")
    print(f"model_decks_cpu_s = {model_cpu:.0f}")
    print(f"cycles_cpu_s = {cycles_cpu:.0f}")
    for (name, _), seconds in zip(STEPS, settling_cpu):
        print(f"{name}_cpu_s = {seconds:.0f}")
    print(f"bench_cpu_s = {child_cpu() - start:.0f}")

    # locked needs both runs
    print(f"locked = {int(state['locked'] and cycles['count_ok'] and cycles['correction_ok'])}")


def whole_main(corner):
    """The whole transistor loop from the lock point until the step has settled (about 50 minutes of CPU)."""
    level = corner.vdd / 2
    band, kvco, vctrl = lock_point(corner)
    run_deck(*probe_deck(corner, band, vctrl), corner.workdir)
    target_edge, _ = probe_edge(corner)
    ref_edge = target_edge - STEP_ERROR
    out = os.path.join(corner.workdir, "loop.txt")
    deck = loop_deck(corner, band, vctrl, ref_edge - 25e-12, target_edge - 3e-9, ref_edge + RUN_AFTER_STEP, out)
    seconds = run_deck("loop", deck, corner.workdir)

    wave = read_wrdata(out)
    t = wave["time"]
    times, errors = phase_errors(t, wave["v(ref)"], wave["v(fb)"], level)
    state = lock_state(t, wave["v(ref)"], wave["v(fb)"], level, LOCK_WINDOW, LOCK_BOUND)
    settled = settle_time(times, errors - state["final_error"], SETTLE_BOUND, ref_edge - 1e-9)
    window_start = t[-1] - LOCK_WINDOW * REF_PERIOD
    write_track(os.path.join(corner.workdir, "phase_error.txt"), times, errors)

    print(f"band = {band}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"vctrl_predicted = {vctrl:.4f}")
    print(f"vctrl_final = {float(np.mean(wave['v(xpll.vctrl)'][t >= window_start])):.4f}")
    print(f"initial_error_ps = {errors[times >= ref_edge - 1e-9][0] * 1e12:.1f}")
    print(f"phase_error_ps = {state['final_error'] * 1e12:.2f}")
    print(f"peak_final_error_ps = {state['peak_final_error'] * 1e12:.2f}")
    print(f"settle_us = {settled * 1e6:.3f}" if settled is not None else "settle_us = 999")
    print(f"power_mw = {mean_power(t, wave['i(vdd)'], corner.vdd, window_start, t[-1]) * 1e3:.2f}")
    print(f"loop_cpu_s = {seconds:.0f}")
    print(f"locked = {state['locked']}")


def main():
    if sys.argv[1:2] == ["--check"] and len(sys.argv) == 4:
        check_main(sys.argv[2], sys.argv[3])
        return
    corner = Corner()
    if sys.argv[1:] == ["--whole"]:
        whole_main(corner)
    elif sys.argv[1:]:
        raise MeasureError(f"unknown arguments {sys.argv[1:]}")
    else:
        split_main(corner)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        log(f"failed: {problem}")
        sys.exit(1)
