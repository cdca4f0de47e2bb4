#!/usr/bin/env python3
# Closed-loop transistor bench

import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from lockmeas import lock_state, mean_power, phase_errors, settle_time  # noqa: E402
from waves import MeasureError, crossings, mean_frequency, read_wrdata  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "bench")

TARGET_HZ = 3.2e9
BANDS = 40
STEP_ERROR = 300e-12
RUN_AFTER_STEP = 1.2e-6
LOCK_WINDOW = 30
LOCK_BOUND = 50e-12
SETTLE_BOUND = 15e-12
PROBE_STOP = 40e-9
FIRST_EDGE_AFTER = 20e-9
MAX_STEP = 6.25e-12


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


def run_deck(name, text, workdir):
    deck = os.path.join(workdir, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    logfile = os.path.join(workdir, f"{name}.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "-o", logfile, deck], cwd=workdir,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    with open(logfile, errors="replace") as handle:
        output = handle.read()
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line
              or "Timestep too small" in line]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {name}: rc {result.returncode}: {errors[:3]}")
    return seconds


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


def oscillator_frequency(corner, band, vctrl):
    out = os.path.join(corner.workdir, f"lp_b{band}_v{vctrl:.3f}.txt")
    values = corner.common()
    values.update({"VCTRL": f"{vctrl:.4f}", "BANK_NODES": bank_nodes(band), "STOP": "14n", "OUT": out})
    run_deck(f"lp_b{band}_v{vctrl:.3f}", fill("lockpoint.sp", values), corner.workdir)
    wave = read_wrdata(out)
    return mean_frequency(wave["time"], wave["vdiff"], 0.0, start=6e-9)


def lock_point(corner):
    """Band whose frequency at vmid lies nearest the target, and the control voltage that gives the target."""
    vmid = corner.vdd / 2
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = oscillator_frequency(corner, band, vmid)
            log(f"band {band} at vmid: {measured[band] / 1e9:.4f} GHz")
        return measured[band]

    # locate by two bands and the slope between them
    first, second = 12, 28
    slope = (frequency(first) - frequency(second)) / (second - first)
    if slope <= 0:
        raise MeasureError("frequency does not fall with band code")
    band = int(round(first + (frequency(first) - TARGET_HZ) / slope))
    band = min(max(band, 0), BANDS - 1)

    # walk to the bracketing pair
    for _ in range(6):
        if frequency(band) < TARGET_HZ and band > 0:
            band -= 1
        elif band < BANDS - 1 and frequency(band + 1) >= TARGET_HZ:
            band += 1
        else:
            break
    candidates = [b for b in (band, band + 1) if b < BANDS]
    band = min(candidates, key=lambda b: abs(frequency(b) - TARGET_HZ))

    # slope at vmid
    upper = oscillator_frequency(corner, band, vmid + 0.1)
    lower = oscillator_frequency(corner, band, vmid - 0.1)
    kvco = (upper - lower) / 0.2
    if kvco <= 0:
        raise MeasureError("oscillator gain is not positive")
    vctrl = vmid + (TARGET_HZ - frequency(band)) / kvco
    log(f"lock point: band {band}, Kvco {kvco / 1e6:.1f} MHz/V, vctrl {vctrl:.3f} V")
    return band, kvco, vctrl


def loop_deck(corner, band, vctrl, ref_delay, hold_end, stop, out):
    values = corner.common()
    values.update({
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


def behavioural_deck(corner, kvco, vlock, ref_delay, stop, out, varactor):
    values = corner.common()
    period = 10e-9
    first_fb = ref_delay + 25e-12 + STEP_ERROR
    values.update({
        "KVCO": f"{kvco:.6e}",
        "VLOCK": f"{vlock:.4f}",
        "FTARGET": f"{TARGET_HZ:.6e}",
        "PHASE0": f"{-(first_fb / period) % 1.0:.6f}",
        "CVARACTOR": f"{varactor:.4e}",
        "FILTER_IC": f"v(xlpf.zero)={vlock:.4f}",
        "REF_DELAY": f"{ref_delay:.6e}",
        "STOP": f"{stop:.6e}",
        "MAXSTEP": "20p",
        "OUT": out,
    })
    return fill("loop_behav.sp", values)


def behavioural_main(kvco, vlock, varactor):
    """Settling run with the oscillator and dividers as a phase integrator fitted at the lock point."""
    corner = Corner()
    level = corner.vdd / 2
    ref_edge = 5e-9
    out = os.path.join(corner.workdir, "behavioural.txt")
    deck = behavioural_deck(corner, kvco, vlock, ref_edge - 25e-12, ref_edge + RUN_AFTER_STEP, out, varactor)
    seconds = run_deck("behavioural", deck, corner.workdir)
    wave = read_wrdata(out)
    t = wave["time"]
    times, errors = phase_errors(t, wave["v(ref)"], wave["v(fb)"], level)
    state = lock_state(t, wave["v(ref)"], wave["v(fb)"], level, LOCK_WINDOW, LOCK_BOUND)
    settled = settle_time(times, errors - state["final_error"], SETTLE_BOUND, ref_edge - 1e-9)
    print(f"behavioural_initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"behavioural_phase_error_ps = {state['final_error'] * 1e12:.2f}")
    print(f"behavioural_settle_us = {settled * 1e6:.3f}" if settled is not None else "behavioural_settle_us = 999")
    print(f"behavioural_cpu_s = {seconds:.0f}")
    print(f"behavioural_locked = {state['locked']}")
    return times, errors


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--behavioural":
        kvco, vlock, varactor = (float(value) for value in sys.argv[2:5])
        behavioural_main(kvco, vlock, varactor)
        return
    corner = Corner()
    level = corner.vdd / 2
    band, kvco, vctrl = lock_point(corner)

    # probe the start-up with the detector held, ref quiet
    probe_out = os.path.join(corner.workdir, "probe.txt")
    deck = loop_deck(corner, band, vctrl, 1.0, PROBE_STOP, PROBE_STOP, probe_out)
    run_deck("probe", deck, corner.workdir)
    probe = read_wrdata(probe_out)
    fb_edges = crossings(probe["time"], probe["v(fb)"], level, "rise")
    fb_edges = fb_edges[fb_edges > FIRST_EDGE_AFTER]
    if len(fb_edges) == 0:
        raise MeasureError("no feedback edge after start-up in the probe run")
    target_edge = fb_edges[0]
    log(f"first feedback edge after start-up at {target_edge * 1e9:.3f} ns")

    # whole run: ref leads that edge by the step
    ref_edge = target_edge - STEP_ERROR
    hold_end = target_edge - 3e-9
    stop = ref_edge + RUN_AFTER_STEP
    loop_out = os.path.join(corner.workdir, "loop.txt")
    deck = loop_deck(corner, band, vctrl, ref_edge - 25e-12, hold_end, stop, loop_out)
    run_seconds = run_deck("loop", deck, corner.workdir)
    log(f"transistor loop took {run_seconds:.0f} s")

    wave = read_wrdata(loop_out)
    t = wave["time"]
    times, errors = phase_errors(t, wave["v(ref)"], wave["v(fb)"], level)
    after = times >= ref_edge - 1e-9
    initial = errors[after][0]
    state = lock_state(t, wave["v(ref)"], wave["v(fb)"], level, LOCK_WINDOW, LOCK_BOUND)
    settled = settle_time(times, errors - state["final_error"], SETTLE_BOUND, ref_edge - 1e-9)
    window_start = t[-1] - LOCK_WINDOW * 10e-9
    power = mean_power(t, wave["i(vdd)"], corner.vdd, window_start, t[-1])
    fb_hz = mean_frequency(t, wave["v(fb)"], level, start=window_start)
    core_hz = mean_frequency(t, wave["v(clk_core)"], level, start=window_start)
    vctrl_final = float(np.mean(wave["v(xpll.vctrl)"][t >= window_start]))

    # save the phase error track for plots
    with open(os.path.join(corner.workdir, "phase_error.txt"), "w") as handle:
        handle.write("time error\n")
        for when, error in zip(times, errors):
            handle.write(f"{when:.6e} {error:.6e}\n")

    print(f"band = {band}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"vctrl_predicted = {vctrl:.4f}")
    print(f"vctrl_final = {vctrl_final:.4f}")
    print(f"initial_error_ps = {initial * 1e12:.1f}")
    print(f"phase_error_ps = {state['final_error'] * 1e12:.2f}")
    print(f"peak_final_error_ps = {state['peak_final_error'] * 1e12:.2f}")
    print(f"settle_us = {settled * 1e6:.3f}" if settled is not None else "settle_us = 999")
    print(f"fb_mhz = {fb_hz / 1e6:.4f}")
    print(f"core_clock_mhz = {core_hz / 1e6:.3f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"loop_cpu_s = {run_seconds:.0f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"locked = {state['locked']}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        log(f"failed: {problem}")
        sys.exit(1)
