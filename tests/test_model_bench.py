# Model bench measurements

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

import bench as model_bench  # noqa: E402
from waves import MeasureError  # noqa: E402


class FakeCorner:
    def __init__(self, workdir, vdd=1.8):
        self.workdir = str(workdir)
        self.vdd = vdd

    def common(self):
        return {"HEADER": "header.spice", "NETLIST": "cells.spice", "ROOT": "/project"}


def write_held_run(path, levels, up, down, offset):
    """A held deck's output: up times the error when fb is late, down times it when early, offset each cycle."""
    time = np.arange(0.0, model_bench.GAIN_REF_DELAY_S + levels[-1][2] * 10e-9 + 1e-12, 2e-12)
    current = np.zeros_like(time)
    for error, first, end in levels:
        charge = offset + (up if error > 0 else down) * error
        for cycle in range(first, end):
            edge = model_bench.GAIN_REF_DELAY_S + cycle * 10e-9
            current[(time >= edge) & (time < edge + 1e-9)] = charge / 1e-9
    with open(path, "w") as handle:
        handle.write("time i(vvc1)\n")
        for when, value in zip(time, current):
            handle.write(f"{when:.6e} {value:.6e}\n")


def test_pump_table_of_known_currents(tmp_path):
    print("440 uA up, 400 uA down and +2 fC come back from the held decks, and from the gain decks at the lock points")
    corner = FakeCorner(tmp_path)
    held = model_bench.level_schedule(model_bench.PUMP_ERRORS_S, model_bench.PUMP_LEVEL_CYCLES)
    voltages = model_bench.pump_voltages(corner.vdd)
    for index in range(len(voltages)):
        write_held_run(tmp_path / f"pump_charge_{index}.txt", held, 440e-6, 400e-6, 2e-15)
    for label in model_bench.LOCK_LABELS:
        write_held_run(tmp_path / f"pump_gain_{label}.txt", model_bench.gain_schedule(), 400e-6, 440e-6, -3e-15)
    own = model_bench.pump_table(corner)
    shared = model_bench.pump_table(corner, shared=True)
    assert own["vctrl_v"] == shared["vctrl_v"] == [round(value, 4) for value in voltages]
    assert own["up_a"] == pytest.approx([440e-6] * 5, rel=5e-3)
    assert own["dn_a"] == pytest.approx([400e-6] * 5, rel=5e-3)
    assert own["offset_c"] == pytest.approx([2e-15] * 5, abs=0.02e-15)
    # the three lock points come from the gain decks, whose currents are the other way round
    assert shared["up_a"] == pytest.approx([440e-6, 400e-6, 400e-6, 400e-6, 440e-6], rel=5e-3)
    assert shared["dn_a"] == pytest.approx([400e-6, 440e-6, 440e-6, 440e-6, 400e-6], rel=5e-3)
    assert shared["offset_c"][1] == pytest.approx(-3e-15, abs=0.02e-15)

    # with shared the decks at the lock points are not made
    names = [name for name, _ in model_bench.pump_decks(corner, shared=True)]
    assert names == ["pump_charge_0", "pump_charge_4"]

    os.remove(tmp_path / "pump_charge_4.txt")
    with pytest.raises(MeasureError):
        model_bench.pump_table(corner)
    with open(tmp_path / "pump_charge_0.txt", "w") as handle:
        handle.write("time v(vc1)\n0 0.5\n1e-9 0.5\n")
    with pytest.raises(MeasureError):
        model_bench.pump_table(corner, shared=True)


def test_frequency_track_of_a_chirp():
    print("a tank stepping from 3.2 to 3.18 GHz is tracked in windows of 32 cycles")
    time = np.arange(0, 60e-9, 2e-12)
    frequency = np.where(time < 30e-9, 3.2e9, 3.18e9)
    phase = np.cumsum(frequency) * 2e-12
    times, values = model_bench.frequency_track(time, np.sin(2 * math.pi * phase))
    assert values[1] == pytest.approx(3.2e9, rel=2e-4)
    assert values[-1] == pytest.approx(3.18e9, rel=2e-4)
    assert times[-1] > times[0]
    with pytest.raises(MeasureError):
        model_bench.frequency_track(time[:200], np.sin(2 * math.pi * phase[:200]))


def test_turn_on_profile_of_a_linear_slew():
    print("a bias falling 0.24 V/us crosses the 80% to 55% window in 1.875 us")
    vdd = 1.8
    time = np.arange(0, 10e-6, 10e-9)
    bias = np.clip(vdd - 0.24e6 * np.maximum(time - 0.2e-6, 0.0), 0.0, vdd)
    profile = model_bench.turn_on_profile(time, bias, vdd, 0.2e-6)
    start = (vdd - 0.8 * vdd) / 0.24e6
    stop = (vdd - 0.55 * vdd) / 0.24e6
    assert profile["time_s"][-1] == pytest.approx(stop, abs=20e-9)
    first = next(t for t, f in zip(profile["time_s"], profile["fraction"]) if f > 0)
    assert first == pytest.approx(start, abs=20e-9)
    with pytest.raises(MeasureError):
        model_bench.turn_on_profile(time, np.full_like(time, vdd), vdd, 0.2e-6)


def test_switch_bias_is_found_by_its_swing():
    print("the unit bias s that falls from vdd to ground is picked, not a rising node or the kicked drain")
    time = np.arange(0, 5e-6, 10e-9)
    falling = np.where(time < 1e-6, 1.8, 0.05)
    kicked = np.where(time < 1e-6, 1.8, 0.05)
    kicked[(time > 0.2e-6) & (time < 0.3e-6)] = 1.4
    wave = {"time": time, "xvco.tp": np.full_like(time, 0.65), "xvco.rise": 1.8 - falling,
            "xvco.xu21.a": kicked, "xvco.xu21.s": falling}
    assert model_bench.switch_bias(wave, 1.8, 0.2e-6) is falling

    print("a bias that ends at 0.31 of vdd, past the window, is still picked, and one that stops at 0.6 is not")
    slow = np.where(time < 1e-6, 1.8, 0.56)
    assert model_bench.switch_bias(dict(wave, **{"xvco.xu21.s": slow}), 1.8, 0.2e-6) is slow
    with pytest.raises(MeasureError):
        model_bench.switch_bias(dict(wave, **{"xvco.xu21.s": np.where(time < 1e-6, 1.8, 1.08)}), 1.8, 0.2e-6)
    with pytest.raises(MeasureError):
        model_bench.switch_bias({"time": time, "xvco.tp": np.full_like(time, 0.65)}, 1.8, 0.2e-6)


def test_bank_sources_thermometer():
    print("band 2 turns on units 0 to 2, the stepping unit has its own node")
    sources, nodes = model_bench.bank_sources(1.8, 2, stepping=3)
    names = nodes.split()
    assert len(names) == 40 and names[3] == "bstep"
    assert "vbank2 drive2 0 dc 1.8000" in sources
    assert "vbank4 drive4 0 dc 0.0000" in sources


def test_filter_table_reads_and_fits(tmp_path):
    print("filter results at three control voltages are fitted, a garbled line fails")
    lines = []
    for index in range(3):
        for frequency in model_bench.FILTER_FREQUENCIES:
            w = 2 * math.pi * frequency
            y = 1j * w * 0.8e-12 + 1j * w * 16e-12 / (1 + 1j * w * 17.6e3 * 16e-12)
            lines.append(f"filter {index} {frequency:g} {y.real:.6e} {y.imag:.6e}")
    (tmp_path / "filter_ac.txt").write_text("\n".join(lines) + "\n")
    fits = model_bench.filter_table(FakeCorner(tmp_path))
    assert len(fits) == 3
    assert fits[0][0] == pytest.approx(17.6e3, rel=1e-3)
    assert fits[2][2] == pytest.approx(0.8e-12, rel=1e-3)
    (tmp_path / "filter_ac.txt").write_text("\n".join(lines[:-1]) + "\nfilter 2 1e8 nan-ish 3\n")
    with pytest.raises(MeasureError):
        model_bench.filter_table(FakeCorner(tmp_path))
    (tmp_path / "filter_ac.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError):
        model_bench.filter_table(FakeCorner(tmp_path))
    os.remove(tmp_path / "filter_ac.txt")
    with pytest.raises(MeasureError):
        model_bench.filter_table(FakeCorner(tmp_path))


def write_point(path, frequency, band=15, vctrl=0.9, chirp_hz_per_s=0.0):
    time = np.arange(2e-9, 4e-9, 5.5e-12)
    phase = frequency * (time - 2e-9) + 0.5 * chirp_hz_per_s * (time - 2e-9) ** 2
    swing = 0.5 * np.sin(2 * math.pi * phase)
    rows = [f"{t:.6e} {0.65 + v:.6e} {0.65 - v:.6e} {vctrl:.6e} {band:.6e}" for t, v in zip(time, swing)]
    path.write_text("time v(tp) v(tn) v(vctrl) v(bandid)\n" + "\n".join(rows) + "\n")


def test_oscillator_points_must_have_settled(tmp_path):
    print("a steady 3.2 GHz point is read back; one drifting 2 MHz a ns across its reading fails")
    write_point(tmp_path / "osc_000.txt", 3.2e9)
    write_point(tmp_path / "osc_001.txt", 3.21e9, band=16, vctrl=0.5)
    results = model_bench.oscillator_results(FakeCorner(tmp_path), "osc", [(15, 0.9), (16, 0.5)])
    assert results[0][2] == pytest.approx(3.2e9, rel=1e-5)
    assert results[1][:2] == (16, 0.5) and results[1][2] == pytest.approx(3.21e9, rel=1e-5)
    assert abs(model_bench.settling_drift(tmp_path / "osc_000.txt")) < 0.05e6
    write_point(tmp_path / "osc_001.txt", 3.21e9, band=16, vctrl=0.5, chirp_hz_per_s=1e6 / 1e-9)
    assert model_bench.settling_drift(tmp_path / "osc_001.txt") == pytest.approx(0.623e6, rel=0.1)
    write_point(tmp_path / "osc_001.txt", 3.21e9, band=16, vctrl=0.5, chirp_hz_per_s=-2e6 / 1e-9)
    with pytest.raises(MeasureError):
        model_bench.oscillator_results(FakeCorner(tmp_path), "osc", [(15, 0.9), (16, 0.5)])
    write_point(tmp_path / "osc_001.txt", 3.21e9, band=17, vctrl=0.5)
    with pytest.raises(MeasureError):
        model_bench.oscillator_results(FakeCorner(tmp_path), "osc", [(15, 0.9), (16, 0.5)])


def test_window_points_pairs():
    print("paired bands get both ends and a pair 50 mV either side of vc_lo, vmid and vc_hi; guards their ends")
    points = model_bench.window_points(1.8, [14, 15], guards=[13, 16])
    assert len(points) == 2 * 8 + 2 * 2
    assert (14, 0.5) in points and (14, 0.45) in points and (15, 1.35) in points and (15, 0.95) in points
    assert sorted(vctrl for band, vctrl in points if band == 13) == [0.5, 1.3]
    assert (14, 0.9) not in points


def test_window_decks_follow_the_bands_that_hold(monkeypatch, tmp_path):
    print("a prediction one band low is followed by decks until every holding band has pairs and both neighbours")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")

    def frequency(band, vctrl):
        return 3.5e9 - 18e6 * band + 60e6 * (vctrl - 0.9)

    monkeypatch.setattr(model_bench, "oscillator_deck", lambda corner, name, temp, points: (name, points))
    monkeypatch.setattr(model_bench, "oscillator_results",
                        lambda corner, name, points: [(band, vctrl, frequency(band, vctrl)) for band, vctrl in points])
    bench = model_bench.Bench(FakeCorner(tmp_path))
    queued = bench.window_deck([15, 16], [14, 17])
    rounds = 1
    while queued:
        name, points = queued[0]
        queued = bench.follow(name)
        rounds += 1
    gains = bench.window_table()
    assert sorted(gains) == [16, 17, 18]
    assert gains[17][1] == pytest.approx(60e6 * (3.2e9 / frequency(17, 0.9)) ** 3, rel=1e-3)
    assert sorted(bench.paired) == [15, 16, 17, 18]
    assert rounds == 4

    bench = model_bench.Bench(FakeCorner(tmp_path))
    bench.window_deck([16, 17], [15, 18])
    with pytest.raises(MeasureError):
        bench.window_table()


def test_combine_logic_takes_the_worst_ramp_and_relock_in_either_order():
    print("worst ramp error, lock and relock and the failed cases from two runs, in either order; "
          "a missing, doubled or garbled case fails")
    cold = {"ramp_error_ps": 120.0, "ramp_lock_held": 1, "relock_us": 6.6,
            "cases": {"ramp_cold": {"passed": True}, "relock": {"relock_us": 6.6, "passed": True},
                      "relock_far": {"relock_us": 19.7, "passed": True}, "cold_start": {"passed": False}}}
    hot = {"ramp_error_ps": 180.0, "ramp_lock_held": 0,
           "cases": {"ramp_hot": {"passed": False}, "band_search": {"passed": True}, "cal_fail": {"passed": True}}}
    for parts in ([cold, hot], [hot, cold]):
        figures = model_bench.combine_logic(parts)
        assert figures == {"ramp_error_ps": 180.0, "ramp_lock_held": 0, "relock_us": 19.7,
                           "relock_near_us": 6.6, "relock_far_us": 19.7, "logic_failures": 2, "logic_cases": 7}
    near_worse = dict(cold, cases=dict(cold["cases"], relock={"relock_us": 21.0, "passed": True}))
    assert model_bench.combine_logic([hot, near_worse])["relock_us"] == 21.0
    fixed = dict(cold, cases=dict(cold["cases"], cold_start={"passed": True}))
    assert model_bench.combine_logic([fixed, hot])["logic_failures"] == 1
    with pytest.raises(MeasureError):
        model_bench.combine_logic([cold])
    with pytest.raises(MeasureError):
        model_bench.combine_logic([cold, dict(hot, ramp_error_ps="lots")])
    with pytest.raises(MeasureError):
        model_bench.combine_logic([cold, dict(hot, ramp_error_ps=float("nan"))])
    without_far = {name: case for name, case in cold["cases"].items() if name != "relock_far"}
    with pytest.raises(MeasureError):
        model_bench.combine_logic([dict(cold, cases=without_far), hot])
    with pytest.raises(MeasureError):
        model_bench.combine_logic([dict(cold, cases=dict(cold["cases"], relock_far={"passed": True})), hot])
    with pytest.raises(MeasureError):
        model_bench.combine_logic([cold, dict(hot, cases=dict(hot["cases"], relock={"relock_us": 6.6, "passed": True}))])
    without_cal = {name: case for name, case in hot["cases"].items() if name != "cal_fail"}
    with pytest.raises(MeasureError):
        model_bench.combine_logic([cold, dict(hot, cases=without_cal)])
    with pytest.raises(MeasureError):
        model_bench.combine_logic([cold, dict(hot, cases=dict(hot["cases"], cal_fail={"passed": "yes"}))])


def monitor_run(tmp_path, trips, vdd=1.8, drop=None):
    """Ideal comparators with the given (falling, rising) trips, driven by the bench's vctrl ramps."""
    wave, stop, _ = model_bench.monitor_schedule(vdd)
    numbers = [float(value) for value in wave[4:-1].split()]
    times, levels = numbers[0::2], numbers[1::2]
    time = np.arange(0.0, stop, 20e-9)
    vctrl = np.interp(time, times, levels)
    columns = {"v(vctrl)": vctrl}
    for comparator, centre in zip(model_bench.COMPARATORS, model_bench.window_voltages(vdd)):
        lower, upper = trips[comparator]
        state, output = vctrl[0] > centre, []
        for level in vctrl:
            state = level > (lower if state else upper)
            output.append(state)
        output = np.array(output)
        columns[f"v({comparator})"] = np.where(~output if comparator == "vc_lo" else output, vdd, 0.0)
    if drop:
        del columns[drop]
    names = ["time"] + list(columns)
    rows = [" ".join(f"{value:.6e}" for value in row) for row in zip(time, *columns.values())]
    (tmp_path / "monitor.txt").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


TRIPS = {"vc_lo": (0.485, 0.515), "vc_mid": (0.8825, 0.9175), "vc_hi": (1.296, 1.308)}


def test_monitor_trips_give_each_comparators_hysteresis(tmp_path):
    print("trips 30, 35 and 12 mV apart are read back for vc_lo, vc_mid and vc_hi, the widest kept")
    monitor_run(tmp_path, TRIPS)
    found = model_bench.monitor_table(FakeCorner(tmp_path))
    for comparator, (lower, upper) in TRIPS.items():
        assert found[comparator][0] == pytest.approx(lower, abs=0.2e-3)
        assert found[comparator][1] == pytest.approx(upper, abs=0.2e-3)
    section = model_bench.monitor_section(1.8, found)
    assert section["vc_lo_hysteresis_v"] == pytest.approx(0.030, abs=0.3e-3)
    assert section["vc_mid_hysteresis_v"] == pytest.approx(0.035, abs=0.3e-3)
    assert section["vc_hi_hysteresis_v"] == pytest.approx(0.012, abs=0.3e-3)
    assert section["hysteresis_v"] == pytest.approx(0.035, abs=0.3e-3)
    assert section["vc_lo_v"] == pytest.approx(0.5) and section["vc_hi_v"] == pytest.approx(1.3)
    assert section["trips_v"]["vc_hi"] == pytest.approx([1.296, 1.308], abs=0.2e-3)


def test_monitor_trips_catch_inverted_missing_and_chattering_outputs(tmp_path):
    print("an output that moves the wrong way, never or twice, a short run or a missing column, all fail")
    inverted = dict(TRIPS, vc_mid=(0.9175, 0.8825))
    monitor_run(tmp_path, inverted)
    with pytest.raises(MeasureError):
        model_bench.monitor_table(FakeCorner(tmp_path))
    monitor_run(tmp_path, dict(TRIPS, vc_hi=(1.4, 1.45)))
    with pytest.raises(MeasureError):
        model_bench.monitor_table(FakeCorner(tmp_path))
    monitor_run(tmp_path, TRIPS, drop="v(vc_lo)")
    with pytest.raises(MeasureError):
        model_bench.monitor_table(FakeCorner(tmp_path))
    monitor_run(tmp_path, TRIPS)
    lines = (tmp_path / "monitor.txt").read_text().splitlines()
    (tmp_path / "monitor.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError):
        model_bench.monitor_table(FakeCorner(tmp_path))
    os.remove(tmp_path / "monitor.txt")
    with pytest.raises(MeasureError):
        model_bench.monitor_table(FakeCorner(tmp_path))
    level = np.array([0.40, 0.45, 0.50, 0.55, 0.60])
    with pytest.raises(MeasureError):
        model_bench.trip_point(level, np.array([0.0, 1.8, 0.0, 1.8, 1.8]), 0.9, True)
    assert model_bench.trip_point(level, np.array([0.0, 0.0, 0.0, 1.8, 1.8]), 0.9, True) == pytest.approx(0.525)


def test_monitor_ramps_cross_each_threshold_both_ways():
    print("vctrl climbs through vc_lo, vmid and vc_hi at 5 mV/us and comes back down through each")
    wave, stop, windows = model_bench.monitor_schedule(1.8)
    numbers = [float(value) for value in wave[4:-1].split()]
    times, levels = numbers[0::2], numbers[1::2]
    for comparator, centre in zip(model_bench.COMPARATORS, (0.5, 0.9, 1.3)):
        (rise_start, rise_end), (fall_start, fall_end) = windows[comparator]["rise"], windows[comparator]["fall"]
        assert np.interp(rise_start, times, levels) == pytest.approx(centre - 0.06)
        assert np.interp(rise_end, times, levels) == pytest.approx(centre + 0.06)
        assert np.interp(fall_start, times, levels) == pytest.approx(centre + 0.06)
        assert np.interp(fall_end, times, levels) == pytest.approx(centre - 0.06)
        assert rise_end - rise_start == pytest.approx(0.12 / 5e3)
        assert fall_start > rise_end
    assert stop > max(window["fall"][1] for window in windows.values())


def test_deck_parts_sum_by_part():
    print("deck CPU is summed by part, and a deck of no part fails")
    parts = model_bench.deck_parts({"osc_t127": 70.0, "window0": 150.0, "pump_charge_late": 60.0,
                                    "pump_charge_early": 61.0, "filter_ac": 10.0, "bank_hold": 300.0,
                                    "bank_slew": 40.0, "monitor_ramp": 2.0})
    assert parts == {"oscillator": 220.0, "pump": 121.0, "filter": 10.0, "bank": 340.0, "monitor": 2.0}
    with pytest.raises(MeasureError):
        model_bench.deck_parts({"mystery": 1.0})


def test_noise_run_passes_every_window_point(tmp_path):
    print("the jitter estimate gets each window point as a loop sample, and a failed noise run fails")
    run = model_bench.NoiseRun(FakeCorner(tmp_path))
    seen = {}

    def integrate(sources, loop):
        seen["loop"] = loop
        return {"jitter_s": 0.9e-12, "source_jitter_s": {}}

    run.measure = lambda corner, workdir, band_at: {"sources": {}}
    run.integrate = integrate
    run.plot = lambda result, path: None
    run.start()
    points = [{"icp_a": 440e-6 + index * 1e-6, "r1_ohm": 17.6e3, "c1_f": 16e-12, "c2_f": 0.8e-12,
               "kvco_hz_per_v": 55e6} for index in range(3)]
    assert run.jitter(points)["jitter_s"] == pytest.approx(0.9e-12)
    samples = seen["loop"]["samples"]
    assert [sample["icp_a"] for sample in samples] == pytest.approx([440e-6, 441e-6, 442e-6])
    assert all(sample["n"] == 32 and sample["fref_hz"] == 100e6 for sample in samples)

    failing = model_bench.NoiseRun(FakeCorner(tmp_path))
    failing.measure = lambda corner, workdir, band_at: (_ for _ in ()).throw(RuntimeError("deck failed"))
    failing.start()
    with pytest.raises(MeasureError):
        failing.jitter(points)


def test_noise_band_is_the_one_nearest_the_target_at_vmid(monkeypatch, tmp_path):
    print("with 1/f^2 of band b at vmid placed at 3.2 GHz for b = 15.4, the noise decks take band 15")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    bench = model_bench.Bench(FakeCorner(tmp_path))
    unit = 2e-21
    base = 3.2e9 ** -2 - 15.4 * unit
    bench.table[27.0] = ([base - 1e-21, base, base + 1e-21], unit, [0.5, 0.9, 1.3])
    bench.table_ready.set()
    band, frequency = bench.noise_band()
    assert band == 15
    assert frequency == pytest.approx((base + 15 * unit) ** -0.5)
    bench.table[27.0] = ([base - 1e-21, base - 1.0 * unit, base + 1e-21], unit, [0.5, 0.9, 1.3])
    assert bench.noise_band()[0] == 16
