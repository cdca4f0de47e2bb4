# Control logic closed around the loop model

import copy
import functools
import json
import math
import os
import statistics

import cocotb

from closed_loop import (ADDR_SHIFT, CAL_FAIL_BIT, ClosedLoop, HOLD_BIT, LOCKED_BIT, PD_BIT, PERIOD_S, WINDOW,
                         BenchError, cpu_seconds)
from measure import MeasureError, first_lock_s, hold_rises, lock_drops, peak_phase_error_s, relock_time_s
from model.params import load_params
from model.plant import Plant, comparator_trips, oscillator_frequency

TARGET_HZ = 3.2e9
LOCK_LIMIT = 10000
RAMP_CYCLES = int(os.environ.get("LOGIC_RAMP_CYCLES", "1000000"))
RAMP_LIMIT_PS = 500.0
OUTAGE_S = 20e-6
SLIP_HZ = 25e6
SEARCH_RUNS = 50
RELOCK_LIMIT_S = 10e-6
RELOCK_CODES = 3
SCALE_SPAN = (0.93, 1.07)
# vctrl, as a share of vdd, at which the end codes phase-lock in the cal_fail case, beyond vc_hi and vc_lo
# and inside the pump's output range (1.458 and 0.358 V at 1.8 V)
RAIL_LOCK_FRACTIONS = (0.81, 0.199)
OUTER_SCALES = (0.85, 1.20)
PHASE_LOCK_PS = 100.0
SWEEP_OFFSET_C = 3e-15
SWEEP_WINDOWS = 20
SWEEP_STEP = 32


def parameters():
    return load_params(os.environ["LOGIC_PARAMS"])


def begin_case():
    """Forget the loops of an earlier case and start the CPU count."""
    ClosedLoop.made.clear()
    return cpu_seconds()


def record_case(dut, name, passed, figures, started):
    """Add one case's figures to the results file and log them."""
    figures = dict(figures, passed=passed, cpu_s=round(cpu_seconds() - started, 1))
    path = os.environ["LOGIC_RESULTS"]
    results = {}
    if os.path.exists(path):
        with open(path) as handle:
            results = json.load(handle)
    results[name] = figures
    with open(path + ".tmp", "w") as handle:
        json.dump(results, handle, indent=1)
    os.replace(path + ".tmp", path)
    dut._log.info("%s: %s", name, ", ".join(f"{key} = {value}" for key, value in figures.items()))


def recorded(body):
    """Record a case that stops on an error as a failed case, with the error as its figure."""
    @functools.wraps(body)
    async def case(dut):
        started = cpu_seconds()
        try:
            await body(dut)
        except AssertionError:
            raise
        except Exception as problem:
            ClosedLoop.made.clear()
            record_case(dut, body.__name__.removeprefix("test_"), False,
                        {"error": f"{type(problem).__name__}: {problem}"}, started)
            raise
    return case


def finish(dut, name, misses, figures, started):
    """Add the output rules of every loop that the case ran, then record the case."""
    for loop in ClosedLoop.made:
        try:
            misses += loop.output_misses()
        except MeasureError as problem:
            misses.append(f"{loop.label or 'loop'}: output record unreadable: {problem}")
    ClosedLoop.made.clear()
    record_case(dut, name, not misses, figures, started)
    assert not misses, f"{name}: " + "; ".join(misses)


def locked_or_failed(state):
    return bool(state & (LOCKED_BIT | CAL_FAIL_BIT))


async def cold_start(loop, limit=LOCK_LIMIT):
    """Reset the logic and run until it claims lock or gives up; return the time taken."""
    await loop.start()
    began = loop.time_s
    await loop.run(limit, stop=locked_or_failed)
    return loop.time_s - began


def code_frequency(params, code, vctrl_v, temp_c):
    """Oscillator frequency with bank code code, whose units 0 to code are on."""
    return oscillator_frequency(params["oscillator"], code + 1, vctrl_v, temp_c)[0]


def search_span(params, temp_c):
    """Band plan scales at which codes 1 to 38 hold 3.2 GHz at vc_mid, inside 0.93 to 1.07.

    The scales follow the plant, because the bank's range moves with the corner."""
    vc_mid = params["monitor"]["vc_mid_v"]
    low = max(SCALE_SPAN[0], TARGET_HZ / code_frequency(params, 1, vc_mid, temp_c))
    high = min(SCALE_SPAN[1], TARGET_HZ / code_frequency(params, 38, vc_mid, temp_c))
    if not high > low:
        raise BenchError(f"no band plan scale between {SCALE_SPAN[0]} and {SCALE_SPAN[1]} puts 3.2 GHz inside the bank")
    return low, high


def rail_scales(params, temp_c):
    """Scales at which code 0 phase-locks above vc_hi and code 39 below vc_lo, so only the rail check refuses lock."""
    vdd = params["vdd_v"]
    slow = TARGET_HZ / code_frequency(params, 0, RAIL_LOCK_FRACTIONS[0] * vdd, temp_c)
    fast = TARGET_HZ / code_frequency(params, 39, RAIL_LOCK_FRACTIONS[1] * vdd, temp_c)
    return round(slow, 4), round(fast, 4)


def tie_points(params):
    """Lock points of a tie pair in vctrl, half vc_mid's hysteresis above its rising trip and below its falling trip.

    The plant's comparator switches at the measured trips where the set has them, which need not be centred on
    vc_mid, so the points are placed from the trips and not from the threshold."""
    falling, rising = comparator_trips(params["monitor"])["vc_mid"]
    width = rising - falling
    if not width > 0:
        raise BenchError(f"vc_mid trips at {falling!r} and {rising!r} V leave no hysteresis")
    return rising + width / 2, falling - width / 2


def tie_pairs(params, temp_c, count):
    """Band plan scales either side of a tie, with 3.2 GHz at a band's two tie points.

    Each lock point lies half the hysteresis outside a trip, so the two scales of a pair give opposite
    reads of vc_mid unless the read still carries the release transient."""
    above_v, below_v = tie_points(params)
    low, high = search_span(params, temp_c)
    pairs = []
    for band in range(40):
        above = TARGET_HZ / code_frequency(params, band, above_v, temp_c)
        below = TARGET_HZ / code_frequency(params, band, below_v, temp_c)
        if low <= above and below <= high:
            pairs.append((band, above, below))
    if len(pairs) < count:
        raise BenchError(f"only {len(pairs)} bands tie inside the {low:.4f} to {high:.4f} scale")
    step = len(pairs) / count
    return [pairs[int(index * step)] for index in range(count)]


def answer_scale(params, code, temp_c):
    """Band plan scale that puts 3.2 GHz a quarter of a band step below code's vc_mid frequency.

    A search trial of code then reads fast and one of the code above reads slow, each by a quarter or
    three quarters of a step in vctrl, far beyond the release transient, so the search must end on code."""
    vc_mid = params["monitor"]["vc_mid_v"]
    lower = min(code, 38)
    step = code_frequency(params, lower, vc_mid, temp_c) - code_frequency(params, lower + 1, vc_mid, temp_c)
    return TARGET_HZ / (code_frequency(params, code, vc_mid, temp_c) - step / 4)


def nearest_band(params, scale, temp_c):
    """The band whose vc_mid frequency, with the plan scaled, is nearest 3.2 GHz."""
    vc_mid = params["monitor"]["vc_mid_v"]
    return min(range(40), key=lambda band: abs(scale * oscillator_frequency(params["oscillator"], band + 1, vc_mid,
                                                                              temp_c)[0] - TARGET_HZ))


@cocotb.test()
@recorded
async def test_cold_start(dut):
    started = begin_case()
    params = parameters()
    loop = ClosedLoop(dut, params, temp_c=params["temp_c"])
    dut._log.info("cold start at %.0f C", params["temp_c"])
    lock_s = await cold_start(loop)
    misses = []
    if not loop.is_locked:
        misses.append(f"no lock within {lock_s * 1e6:.1f} us (cal_fail {int(loop.cal_fail)})")

    # hold lock for 20 windows
    loop.record = True
    held_from = loop.time_s
    await loop.run(20 * WINDOW)
    drops = lock_drops(loop.times, loop.locked, held_from, loop.time_s)
    settled = [error for error in loop.errors[-WINDOW:] if error is not None]
    vctrl = loop.last["vctrl_v"]
    monitor = params["monitor"]
    if drops:
        misses.append(f"lock dropped {len(drops)} times in 20 windows after lock")
    if not monitor["vc_lo_v"] < vctrl < monitor["vc_hi_v"]:
        misses.append(f"vctrl {vctrl:.3f} V outside the window")
    if loop.cal_fail:
        misses.append("cal_fail set")
    finish(dut, "cold_start", misses, {
        "lock_us": round(lock_s * 1e6, 2),
        "band": loop.band,
        "vctrl_v": round(vctrl, 3),
        "settled_phase_error_ps": round(statistics.fmean(settled) * 1e12, 1),
        "drops_after_lock": len(drops),
    }, started)


@cocotb.test()
@recorded
async def test_band_search(dut):
    started = begin_case()
    params = parameters()
    temp = params["temp_c"]
    ties = tie_pairs(params, temp, 5)
    runs = []
    for _, above, below in ties:
        runs += [above, below]
    spread = SEARCH_RUNS - len(runs)
    low, high = search_span(params, temp)
    runs += [low + (high - low) * index / (spread - 1) for index in range(spread)]

    locked_runs = 0
    worst_s = 0.0
    worst_units = 0
    misses = []
    bands = []
    for index, scale in enumerate(runs):
        phase_s = ((index * 0.382) % 1.0 - 0.5) * PERIOD_S
        loop = ClosedLoop(dut, params, temp_c=temp, label=f"scale {scale:.5f}", freq_scale=scale,
                          phase_error_s=phase_s)
        loop_s = await cold_start(loop)
        if loop.is_locked:
            locked_runs += 1
            worst_s = max(worst_s, loop_s)
            bands.append(loop.band)
            nearest = nearest_band(params, scale, temp)
            worst_units = max(worst_units, abs(loop.band - nearest))
            if abs(loop.band - nearest) > 1:
                misses.append(f"scale {scale:.5f}: locked in band {loop.band}, {abs(loop.band - nearest)} units "
                              f"from band {nearest}")
        else:
            bands.append(None)
            misses.append(f"scale {scale:.5f} phase {phase_s * 1e9:+.2f} ns: no lock (band {loop.band}, "
                          f"cal_fail {int(loop.cal_fail)})")
        dut._log.info("run %d: scale %.5f, start phase %+.2f ns, band %d, %s after %.1f us", index, scale,
                      phase_s * 1e9, loop.band, "locked" if loop.is_locked else "not locked", loop_s * 1e6)

    # count the pairs that end either side of their tie
    # A pair may end in one band, because the read 1 us after release still carries the release
    # transient, and a search may end one unit from the nearest band.
    split = sum(1 for index in range(len(ties)) if bands[2 * index] != bands[2 * index + 1])
    above_v, below_v = tie_points(params)
    vc_mid = params["monitor"]["vc_mid_v"]
    dut._log.info("%d of %d tie pairs, locking %+.1f and %+.1f mV from vc_mid, end in different bands", split,
                  len(ties), (above_v - vc_mid) * 1e3, (below_v - vc_mid) * 1e3)
    bands = [band for band in bands if band is not None]
    finish(dut, "band_search", misses, {
        "runs": len(runs),
        "locked_runs": locked_runs,
        "tie_pairs": len(ties),
        "tie_pairs_split": split,
        "tie_above_mv": round((above_v - vc_mid) * 1e3, 1),
        "tie_below_mv": round((below_v - vc_mid) * 1e3, 1),
        "worst_units_from_nearest": worst_units,
        "worst_lock_us": round(worst_s * 1e6, 2),
        "lowest_band": min(bands) if bands else -1,
        "highest_band": max(bands) if bands else -1,
    }, started)


@cocotb.test()
@recorded
async def test_cal_fail(dut):
    started = begin_case()
    params = parameters()
    misses = []
    figures = {}
    rails = rail_scales(params, params["temp_c"])
    outer = (min(OUTER_SCALES[0], rails[0] - 0.03), max(OUTER_SCALES[1], rails[1] + 0.03))
    dut._log.info("rail scales %g and %g, outer scales %g and %g", *rails, *outer)
    for label, scale in (("slow_outer", outer[0]), ("slow_rail", rails[0]), ("fast_rail", rails[1]),
                         ("fast_outer", outer[1])):
        loop = ClosedLoop(dut, params, temp_c=params["temp_c"], label=f"scale {scale:g}", freq_scale=scale)
        loop.record = True
        dut._log.info("target outside the bank, band plan scaled by %g", scale)
        loop_s = await cold_start(loop)
        await loop.run(20 * WINDOW)
        claims = sum(loop.locked)
        settled = [error for error in loop.errors[-2 * WINDOW:] if error is not None]
        worst_ps = max(abs(error) for error in settled) * 1e12 if settled else math.inf
        name = label
        figures[f"{name}_scale"] = scale
        figures[f"{name}_cal_fail_us"] = round(loop_s * 1e6, 2)
        figures[f"{name}_lock_claims"] = claims
        figures[f"{name}_band"] = loop.band
        if not loop.cal_fail:
            misses.append(f"scale {scale}: cal_fail not set after {loop.time_s * 1e6:.1f} us")
        if claims:
            misses.append(f"scale {scale}: lock claimed in {claims} cycles")

        # the loop must phase-lock at these scales, so that only the rail check can refuse lock
        if label.endswith("rail"):
            figures[f"{name}_vctrl_v"] = round(loop.last["vctrl_v"], 3)
            figures[f"{name}_phase_error_ps"] = round(worst_ps, 1)
            dut._log.info("scale %g: vctrl %.3f V, phase error within %.1f ps", scale, loop.last["vctrl_v"],
                          worst_ps)
            if not worst_ps < PHASE_LOCK_PS:
                misses.append(f"scale {scale}: phase error {worst_ps:.0f} ps over {PHASE_LOCK_PS:.0f} ps, "
                              "so the loop did not phase-lock and the rail check is not exercised")
    finish(dut, "cal_fail", misses, figures, started)


async def ramp(dut, name, start_c, end_c):
    started = begin_case()
    params = parameters()
    loop = ClosedLoop(dut, params, temp_c=start_c)
    dut._log.info("banded at %.0f C", start_c)
    lock_s = await cold_start(loop)
    misses = []
    if not loop.is_locked:
        misses.append(f"no lock at {start_c:.0f} C within {lock_s * 1e6:.1f} us")
    await loop.run(2 * WINDOW)
    start_band = loop.band

    dut._log.info("ramping to %.0f C over %d reference cycles", end_c, RAMP_CYCLES)
    loop.record = True
    ramp_from = loop.time_s
    slope = (end_c - start_c) / RAMP_CYCLES
    chunk = RAMP_CYCLES // 10
    for part in range(10):
        await loop.run(chunk, temp_slope_c=slope)
        dut._log.info("%3d%%: %.1f C, band %d, vctrl %.3f V, locked %d", 10 * (part + 1), loop.temp_c,
                      loop.band, loop.last["vctrl_v"], int(loop.is_locked))
    peak = peak_phase_error_s(loop.times, loop.errors, ramp_from, loop.time_s)
    drops = lock_drops(loop.times, loop.locked, ramp_from, loop.time_s)
    held = loop.locked[0] and not drops
    if not held:
        misses.append(f"lock lost {len(drops)} times during the ramp" if drops else "not locked at the ramp start")
    if abs(peak) * 1e12 > RAMP_LIMIT_PS:
        misses.append(f"peak phase error {peak * 1e12:.0f} ps over {RAMP_LIMIT_PS:.0f} ps")
    finish(dut, name, misses, {
        "ramp_cycles": RAMP_CYCLES,
        "peak_phase_error_ps": round(abs(peak) * 1e12, 1),
        "lock_held": int(held),
        "band_start": start_band,
        "band_end": loop.band,
    }, started)


@cocotb.test()
@recorded
async def test_ramp_cold(dut):
    await ramp(dut, "ramp_cold", -40.0, 125.0)


@cocotb.test()
@recorded
async def test_ramp_hot(dut):
    await ramp(dut, "ramp_hot", 125.0, -40.0)


@cocotb.test()
@recorded
async def test_relock(dut):
    started = begin_case()
    params = parameters()
    loop = ClosedLoop(dut, params, temp_c=params["temp_c"])
    lock_s = await cold_start(loop)
    misses = []
    if not loop.is_locked:
        misses.append(f"no lock within {lock_s * 1e6:.1f} us")
    loop.record = True
    await loop.run(3 * WINDOW)

    # stop the reference; the model steps on its own feedback edges with dn held on
    dut._log.info("reference stopped at %.2f us", loop.time_s * 1e6)
    stopped = loop.time_s
    while loop.time_s - stopped < OUTAGE_S:
        await loop.run(1, ref_present=False)
    back = loop.time_s
    drops = lock_drops(loop.times, loop.locked, stopped, back)
    outage_locked = loop.locked[-1]
    dut._log.info("reference back at %.2f us, vctrl %.3f V", back * 1e6, loop.last["vctrl_v"])
    if not drops:
        misses.append("lock held through the reference outage")
    elif outage_locked:
        misses.append("lock claimed again while the reference was absent")

    await loop.run(LOCK_LIMIT, stop=lambda state: state & LOCKED_BIT)
    await loop.run(2)
    relock = relock_time_s(loop.times, loop.locked, back) if drops else None
    watched = loop.time_s - back
    if relock is None:
        misses.append(f"no relock within {watched * 1e6:.1f} us of the return")
    if loop.cal_fail:
        misses.append("cal_fail set on relock")

    # the search around the held band: two bits and the final code under hold, inside 10 us
    codes = hold_rises(loop.outputs(), back, back + (relock if relock is not None else watched))
    if relock is not None and relock > RELOCK_LIMIT_S:
        misses.append(f"relock {relock * 1e6:.2f} us after the return, over {RELOCK_LIMIT_S * 1e6:.0f} us")
    if codes > RELOCK_CODES:
        misses.append(f"relock applied {codes} codes under hold, more than the {RELOCK_CODES} of a two-bit search")
    finish(dut, "relock", misses, {
        "drop_after_stop_ns": round((drops[0] - stopped) * 1e9, 1) if drops else -1,
        "relock_us": round((relock if relock is not None else watched) * 1e6, 2),
        "relocked": int(relock is not None),
        "codes_under_hold": codes,
        "band": loop.band,
    }, started)


@cocotb.test()
@recorded
async def test_relock_far(dut):
    await relock_beyond_window(dut, "relock_far", 1.03)


@cocotb.test()
@recorded
async def test_relock_far_low(dut):
    await relock_beyond_window(dut, "relock_far_low", 1 / 1.03)


async def outage_and_return(dut, loop, scale, misses):
    """Stop the reference for the outage, rescale the band plan meanwhile and run until lock returns.

    Returns the return time, the relock time after it or None, and the time watched after the return."""
    stopped = loop.time_s
    while loop.time_s - stopped < OUTAGE_S:
        await loop.run(1, ref_present=False)
    loop.replace_plant(freq_scale=scale)
    back = loop.time_s
    dut._log.info("reference back")
    await loop.run(LOCK_LIMIT, stop=lambda state: state & LOCKED_BIT)
    await loop.run(2)
    drops = lock_drops(loop.times, loop.locked, stopped, back)
    relock = relock_time_s(loop.times, loop.locked, back) if drops else None
    watched = loop.time_s - back
    if not drops:
        misses.append("lock held through the reference outage")
    if relock is None:
        misses.append(f"no relock within {watched * 1e6:.1f} us of the return")
    return back, relock, watched


async def relock_beyond_window(dut, name, scale):
    """Relock after the band plan moves by scale while the reference is away, beyond band - 2 to band + 1.

    A faster plan needs a higher band, so the two-bit search ends on the window's top code, and a slower one
    ends on its bottom code. Either end must fall back to the full search."""
    started = begin_case()
    params = parameters()
    temp = params["temp_c"]
    loop = ClosedLoop(dut, params, temp_c=temp)
    lock_s = await cold_start(loop)
    misses = []
    if not loop.is_locked:
        misses.append(f"no lock within {lock_s * 1e6:.1f} us")
    loop.record = True
    await loop.run(3 * WINDOW)
    held = loop.band

    # move the band plan while the reference is away
    back, relock, watched = await outage_and_return(dut, loop, scale, misses)
    dut._log.info("band plan scaled by %.4f, band %d held", scale, held)

    # judge the fallback by where it ends
    nearest = nearest_band(params, scale, temp)
    if abs(nearest - held) < 3:
        misses.append(f"the nearest band moved from {held} to {nearest} only, so the full search was not needed")
    if abs(loop.band - nearest) > 1:
        misses.append(f"relocked in band {loop.band}, {abs(loop.band - nearest)} units from band {nearest}")
    if loop.cal_fail:
        misses.append("cal_fail set on relock")
    finish(dut, name, misses, {
        "relock_us": round((relock if relock is not None else watched) * 1e6, 2),
        "relocked": int(relock is not None),
        "band_before": held,
        "band_after": loop.band,
        "nearest_band": nearest,
    }, started)


async def relock_at_bank_end(dut, name, held_band, answer_band):
    """Relock from held_band, whose window reaches the end of the bank, after the answer moves to answer_band.

    The window's end code is also the bank's, so the search must settle there without falling back to the
    full search, as it does at a window end inside the bank."""
    started = begin_case()
    params = parameters()
    temp = params["temp_c"]
    loop = ClosedLoop(dut, params, temp_c=temp, freq_scale=answer_scale(params, held_band, temp))
    lock_s = await cold_start(loop)
    misses = []
    if not loop.is_locked:
        misses.append(f"no lock within {lock_s * 1e6:.1f} us")
    loop.record = True
    await loop.run(3 * WINDOW)
    held = loop.band
    if held != held_band:
        misses.append(f"cold start ended in band {held}, not {held_band}, so the window is not the intended one")

    # move the answer to the window's end while the reference is away
    back, relock, watched = await outage_and_return(dut, loop, answer_scale(params, answer_band, temp), misses)
    dut._log.info("3.2 GHz moved to band %d, band %d held", answer_band, held)

    # judge the relock as the relock case does, and its band
    codes = hold_rises(loop.outputs(), back, back + (relock if relock is not None else watched))
    if relock is not None and relock > RELOCK_LIMIT_S:
        misses.append(f"relock {relock * 1e6:.2f} us after the return, over {RELOCK_LIMIT_S * 1e6:.0f} us")
    if codes > RELOCK_CODES:
        misses.append(f"relock applied {codes} codes under hold, more than the {RELOCK_CODES} of a two-bit search")
    if loop.band != answer_band:
        misses.append(f"relocked in band {loop.band}, not {answer_band}")
    if loop.cal_fail:
        misses.append("cal_fail set on relock")
    finish(dut, name, misses, {
        "relock_us": round((relock if relock is not None else watched) * 1e6, 2),
        "relocked": int(relock is not None),
        "codes_under_hold": codes,
        "band_before": held,
        "band_after": loop.band,
    }, started)


@cocotb.test()
@recorded
async def test_relock_low_edge(dut):
    await relock_at_bank_end(dut, "relock_low_edge", 1, 0)


@cocotb.test()
@recorded
async def test_relock_high_edge(dut):
    await relock_at_bank_end(dut, "relock_high_edge", 38, 39)


@cocotb.test()
@recorded
async def test_lock_slip(dut):
    started = begin_case()
    params = parameters()
    temp = params["temp_c"]
    loop = ClosedLoop(dut, params, temp_c=temp)
    lock_s = await cold_start(loop)
    misses = []
    if not loop.is_locked:
        misses.append(f"no lock within {lock_s * 1e6:.1f} us")
    await loop.run(3 * WINDOW)

    # pin vctrl just inside vc_hi with the oscillator 25 MHz slow
    pin = params["monitor"]["vc_hi_v"] - 0.02
    probe = Plant(params, loop.band, pin, temp, vctrl_pin_v=pin)
    offset = TARGET_HZ - SLIP_HZ - probe.frequency_hz(pin, temp)[0]
    loop.replace_plant(vctrl_pin_v=pin, freq_offset_hz=offset)
    dut._log.info("vctrl pinned at %.2f V, oscillator %.0f MHz slow, %.2f feedback cycles a window", pin,
                  SLIP_HZ / 1e6, SLIP_HZ / 32 * WINDOW * PERIOD_S)
    loop.record = True
    pinned = loop.time_s
    await loop.run(40 * WINDOW)
    drops = lock_drops(loop.times, loop.locked, pinned, loop.time_s)
    if not drops:
        misses.append("lock held for 40 windows while slipping")
    reclaimed = first_lock_s(loop.times, loop.locked, drops[0]) if drops else None
    if reclaimed is not None:
        misses.append(f"lock claimed again at {(reclaimed - pinned) * 1e6:.1f} us while pinned")
    finish(dut, "lock_slip", misses, {
        "drop_us": round((drops[0] - pinned) * 1e6, 2) if drops else -1,
        "windows_to_drop": round((drops[0] - pinned) / (WINDOW * PERIOD_S), 1) if drops else -1,
        "claims_after_drop": int(reclaimed is not None),
    }, started)


@cocotb.test()
@recorded
async def test_edge_after_ref(dut):
    started = begin_case()
    params = copy.deepcopy(parameters())
    pump = params["pump"]
    pump["offset_c"] = [-3e-15] * len(pump["offset_c"])
    loop = ClosedLoop(dut, params, temp_c=params["temp_c"])
    dut._log.info("pump offset set to -3 fC a cycle, so the feedback edge settles just after ref")
    lock_s = await cold_start(loop)
    misses = []
    if not loop.is_locked:
        misses.append(f"no lock within {lock_s * 1e6:.1f} us")
    loop.record = True
    held_from = loop.time_s
    await loop.run(20 * WINDOW)
    drops = lock_drops(loop.times, loop.locked, held_from, loop.time_s)
    settled = [error for error in loop.errors[-WINDOW:] if error is not None]
    after_ps = statistics.fmean(settled) * 1e12
    if not 0 < after_ps < 50:
        misses.append(f"feedback edge {after_ps:+.1f} ps from ref, not just after it")
    if drops:
        misses.append(f"lock dropped {len(drops)} times with clk_cnt edges just after ref")
    finish(dut, "edge_after_ref", misses, {
        "fb_after_ref_ps": round(after_ps, 1),
        "drops": len(drops),
    }, started)


@cocotb.test()
@recorded
async def test_edge_crossing(dut):
    started = begin_case()
    params = copy.deepcopy(parameters())
    offsets = params["pump"]["offset_c"]
    offsets[:] = [SWEEP_OFFSET_C] * len(offsets)
    loop = ClosedLoop(dut, params, temp_c=params["temp_c"])
    dut._log.info("pump offset %+.0f fC a cycle, so the feedback edge settles just before ref", SWEEP_OFFSET_C * 1e15)
    lock_s = await cold_start(loop)
    misses = []
    if not loop.is_locked:
        misses.append(f"no lock within {lock_s * 1e6:.1f} us")
    loop.record = True
    swept_from = loop.time_s

    # drop one clk_cnt cycle, which moves the carried difference by one and must leave lock held
    # A count read that moved as the feedback edge crosses ref would then take the difference to two.
    await loop.run(WINDOW)
    loop.drop_count_cycle()

    # sweep the offset through zero to the other sign and back, settling 5 windows at each end
    # The plant reads the offset table on every step, so changing the list in place moves it.
    settled = {}
    sweep = SWEEP_WINDOWS * WINDOW // SWEEP_STEP
    for sign in (-1.0, 1.0):
        await loop.run(5 * WINDOW)
        settled[-sign] = [error for error in loop.errors[-WINDOW:] if error is not None]
        for index in range(1, sweep + 1):
            value = SWEEP_OFFSET_C * -sign * (1 - 2 * index / sweep)
            offsets[:] = [value] * len(offsets)
            await loop.run(SWEEP_STEP)
        dut._log.info("offset now %+.1f fC, vctrl %.3f V, locked %d", offsets[0] * 1e15, loop.last["vctrl_v"],
                      int(loop.is_locked))
    await loop.run(5 * WINDOW)
    settled[1.0] = [error for error in loop.errors[-WINDOW:] if error is not None]
    early_ps = statistics.fmean(settled[1.0]) * 1e12
    late_ps = statistics.fmean(settled[-1.0]) * 1e12
    drops = lock_drops(loop.times, loop.locked, swept_from, loop.time_s)
    if not early_ps < 0 < late_ps:
        misses.append(f"feedback edge at {early_ps:+.1f} and {late_ps:+.1f} ps from ref, so it did not cross ref")
    if not loop.locked[0]:
        misses.append("not locked when the sweep began")
    if drops:
        misses.append(f"lock dropped {len(drops)} times while the feedback edge crossed ref")
    finish(dut, "edge_crossing", misses, {
        "fb_early_ps": round(early_ps, 1),
        "fb_late_ps": round(late_ps, 1),
        "crossings": 2,
        "count_cycles_dropped": 1,
        "drops": len(drops),
    }, started)


@cocotb.test()
@recorded
async def test_registers(dut):
    started = begin_case()
    params = parameters()
    loop = ClosedLoop(dut, params, temp_c=params["temp_c"])
    await loop.start()
    misses = []

    async def read(address):
        loop.write = address << ADDR_SHIFT
        await loop.run(1)
        return dut.reg_rdata.value.to_unsigned()

    # reset values
    expected = {0: 0x05, 1: 0x00, 2: 0x00, 3: 0x00}
    for address, value in expected.items():
        got = await read(address)
        if got != value:
            misses.append(f"register {address} reads {got:#04x} after reset, not {value:#04x}")

    # disable powers down and holds
    loop.write_register(0, 0x04)
    await loop.run(3)
    if not loop.state & PD_BIT or not loop.state & HOLD_BIT:
        misses.append(f"enable low leaves pd {int(bool(loop.state & PD_BIT))}, hold {int(loop.hold)}")

    # band override with icp code 2
    loop.write_register(1, 20)
    await loop.run(1)
    loop.write_register(0, 0x0B)
    await loop.run(700)
    icp = (loop.state >> 6) & 3
    override_band = loop.band
    if override_band != 20 or icp != 2 or loop.hold:
        misses.append(f"override gives band {override_band}, icp {icp}, hold {int(loop.hold)}")
    for address, value in {0: 0x0B, 1: 20, 3: 20}.items():
        got = await read(address)
        if got != value:
            misses.append(f"register {address} reads {got:#04x}, not {value:#04x}")
    # restart in the middle of a search
    loop.write_register(0, 0x04)
    await loop.run(3)
    loop.write_register(0, 0x05)
    await loop.run(800)
    searching = loop.hold
    loop.write_register(0, 0x04)
    await loop.run(10)
    loop.write_register(0, 0x05)
    restart_s = loop.time_s
    await loop.run(LOCK_LIMIT, stop=locked_or_failed)
    restart_lock_s = loop.time_s - restart_s
    if not searching:
        misses.append("the loop was not under search when enable fell")
    if not loop.is_locked:
        misses.append(f"no lock within {restart_lock_s * 1e6:.1f} us of a restart during the search, cal_fail {int(loop.cal_fail)}, band {loop.band}")
    finish(dut, "registers", misses, {
        "override_band": override_band,
        "icp": icp,
        "restart_lock_us": round(restart_lock_s * 1e6, 2),
        "restart_band": loop.band,
    }, started)
