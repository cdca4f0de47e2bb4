# Loop bench fit tests

import json
import os
import subprocess

import numpy as np
import pytest

import loop
from loop import edge_steepness
from waves import MeasureError, transition_time


def fitted_edge(rise_time):
    time = np.arange(0.0, 30e-9, 0.5e-12)
    k = edge_steepness(rise_time, 100e6)
    return time, 0.5 * (1 + np.tanh(k * np.sin(2 * np.pi * 100e6 * time)))


def test_fitted_edge_rises_in_70_ps():
    time, value = fitted_edge(70e-12)
    assert transition_time(time, value, 0.2, 0.8, "rise") == pytest.approx(70e-12, rel=0.02)


def test_fitted_edge_rises_in_35_ps():
    time, value = fitted_edge(35e-12)
    assert transition_time(time, value, 0.2, 0.8, "rise") == pytest.approx(35e-12, rel=0.02)


def test_zero_rise_time_fails():
    with pytest.raises(MeasureError):
        edge_steepness(0.0, 100e6)


def test_log_errors_drops_cosh_overflow_before_the_operating_point():
    log = "Error: -718.256 out of range for cosh\nNote: Starting dynamic gmin stepping\nInitial Transient Solution\nok"
    assert loop.log_errors(log) == []


def test_log_errors_keeps_cosh_overflow_after_the_operating_point():
    log = "Initial Transient Solution\nError: -718.256 out of range for cosh\n"
    assert loop.log_errors(log) == ["Error: -718.256 out of range for cosh"]


def test_log_errors_keeps_cosh_overflow_when_no_solution_is_reached():
    log = "Error: -718.256 out of range for cosh\nNote: Starting dynamic gmin stepping\n"
    assert loop.log_errors(log) == ["Error: -718.256 out of range for cosh"]


def test_log_errors_keeps_every_other_error():
    log = "Error: unknown subckt\nInitial Transient Solution\nTimestep too small\n"
    assert loop.log_errors(log) == ["Error: unknown subckt", "Timestep too small"]


SETUP = {"c1_f": 20e-12, "up_a": 700e-6, "dn_a": 660e-6}


def still(when):
    return 0.9


def settling_wave(stop, error, zero=still):
    """ref at 10 ns and every 10 ns after, fb late by error(k) on the k-th edge, on a 1 ps grid.

    vctrl starts 80 mV low and returns to the zero node, which follows zero(time)."""
    time = np.arange(0.0, stop, 1e-12)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    for k in range(int((stop - 10e-9) / 10e-9) + 1):
        edge = 10e-9 + k * 10e-9
        ref[(time >= edge) & (time < edge + 5e-9)] = 1.0
        fb[(time >= edge + error(k)) & (time < edge + error(k) + 5e-9)] = 1.0
    zero_v = np.array([zero(when) for when in time[::1000]])
    zero_v = np.interp(time, time[::1000], zero_v)
    vctrl = zero_v - 0.08 * np.exp(-time / 10e-9)
    return {"time": time, "v(ref)": ref, "v(fb)": fb, "v(vctrl)": vctrl, "v(xlpf.zero)": zero_v}


def settled_error(k):
    return -20e-12 + 320e-12 * np.exp(-k / 4.0)


@pytest.fixture
def model_follows(monkeypatch):
    starts = []

    def track(setup, first, count, vctrl, zero):
        starts.append((vctrl, zero))
        return [settled_error(k) + 5e-12 for k in range(count)]
    monkeypatch.setattr(loop, "comparison_track", track)
    return starts


def test_settled_run_is_decided(model_follows):
    decision = loop.settling_decision(settling_wave(615e-9, settled_error), 0.5, SETUP)
    assert decision["decided"] == 1
    print("the model starts from vctrl and the zero node at the first ref edge, 10 ns in")
    vctrl, zero = model_follows[-1]
    assert zero == pytest.approx(0.9)
    assert vctrl == pytest.approx(0.9 - 0.08 * np.exp(-1.0), abs=1e-4)


def test_drifting_run_is_not_decided(model_follows):
    decision = loop.settling_decision(settling_wave(615e-9, lambda k: -40e-12 + 0.3e-12 * k), 0.5, SETUP)
    assert decision["decided"] == 0
    assert "moving" in decision["reason"]


def test_run_outside_the_lock_bound_is_not_decided(model_follows):
    decision = loop.settling_decision(settling_wave(615e-9, lambda k: 60e-12 if k == 50 else -20e-12), 0.5, SETUP)
    assert decision["decided"] == 0
    assert "not locked" in decision["reason"]


def test_charging_zero_node_keeps_the_run_going(model_follows):
    print("1 fC a cycle into 20 pF is 1.47 ps at 680 uA, over the bound, either way")
    for sign in (1, -1):
        wave = settling_wave(615e-9, settled_error, lambda when: 0.9 + sign * 1e-15 / 20e-12 * when / 10e-9)
        decision = loop.settling_decision(wave, 0.5, SETUP)
        assert decision["decided"] == 0
        assert "zero node" in decision["reason"]
    print("0.5 fC a cycle, 0.74 ps, is within it")
    wave = settling_wave(615e-9, settled_error, lambda when: 0.9 - 0.5e-15 / 20e-12 * when / 10e-9)
    assert loop.settling_decision(wave, 0.5, SETUP)["decided"] == 1


def test_zero_drift_of_a_known_ramp():
    print("2 fC a cycle into 20 pF at 680 uA reads 2.94 ps a cycle, with its sign")
    wave = settling_wave(300e-9, settled_error, lambda when: 0.9 + 2e-15 / 20e-12 * when / 10e-9)
    assert loop.zero_drift(wave, 0.5, 20e-12, 680e-6, 10) == pytest.approx(2e-15 / 680e-6, rel=1e-3)
    falling = settling_wave(300e-9, settled_error, lambda when: 0.9 - 2e-15 / 20e-12 * when / 10e-9)
    assert loop.zero_drift(falling, 0.5, 20e-12, 680e-6, 10) == pytest.approx(-2e-15 / 680e-6, rel=1e-3)
    assert loop.zero_drift(wave, 0.5, 20e-12, 680e-6, 100) is None
    with pytest.raises(MeasureError):
        loop.zero_drift(wave, 0.5, 0.0, 680e-6, 10)


def test_start_state_without_the_filter_nodes_fails():
    wave = settling_wave(100e-9, settled_error)
    del wave["v(xlpf.zero)"]
    with pytest.raises(MeasureError):
        loop.start_state(wave, 0.5)


def test_model_moving_away_keeps_the_run_going(monkeypatch):
    monkeypatch.setattr(loop, "comparison_track",
                        lambda setup, first, count, vctrl, zero: [settled_error(k) - (80e-12 if k > 70 else 0.0)
                                                                  for k in range(count)])
    decision = loop.settling_decision(settling_wave(615e-9, settled_error), 0.5, SETUP)
    assert decision["decided"] == 0
    assert "model" in decision["reason"]


def test_first_check_falls_on_the_start_of_ref_fall():
    ref_delay = loop.SETTLING_REF_EDGE - 25e-12
    cycles = (loop.first_check() - ref_delay - 50e-12 - 4.95e-9) / loop.REF_PERIOD
    assert cycles == pytest.approx(loop.LOCK_WINDOW + loop.DRIFT_CYCLES, abs=1e-9)


def write_partial(path, wave, step=20):
    columns = ("v(ref)", "v(fb)", "v(vctrl)", "v(xlpf.zero)")
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for index in range(0, len(wave["time"]), step):
            handle.write(f"{wave['time'][index]:.9e} " + " ".join(f"{wave[column][index]:.6f}" for column in columns)
                         + "\n")


def test_check_writes_a_verdict_to_source(tmp_path, model_follows):
    wave = settling_wave(615e-9, settled_error)
    write_partial(tmp_path / "settling_small_part.txt", wave, step=1)
    (tmp_path / "settling_model.json").write_text(json.dumps(dict(SETUP, vdd_v=1.0)))
    loop.check_main(str(tmp_path), "settling_small")
    lines = (tmp_path / "settling_small_check.cmd").read_text().splitlines()
    assert lines[:3] == ["*ng_script", ".control", "let decided = 1"]
    checkpoint = float(lines[3].split("=")[1])
    assert checkpoint == pytest.approx(wave["time"][-1] + 50e-9, abs=1e-12)


def test_check_without_a_partial_run_fails(tmp_path):
    (tmp_path / "settling_model.json").write_text(json.dumps(dict(SETUP, vdd_v=1.0)))
    with pytest.raises(MeasureError):
        loop.check_main(str(tmp_path), "settling")
    assert not (tmp_path / "settling_check.cmd").exists()


def test_decks_wait_for_their_inputs_and_run_two_at_a_time(monkeypatch, tmp_path):
    started, finished, running, widest = [], [], set(), [0]

    def start(name, text, workdir):
        process = subprocess.Popen(["sleep", text])
        started.append((name, list(finished)))
        running.add(name)
        widest[0] = max(widest[0], len(running))
        return name, process, None

    def finish(job):
        os.waitpid(job[1].pid, 0)
        running.discard(job[0])
        finished.append(job[0])
        return float(len(finished))

    monkeypatch.setattr(loop, "start_deck", start)
    monkeypatch.setattr(loop, "finish_deck", finish)
    decks = [("long", "0.6"), ("short", "0.1"), loop.Later([0], lambda: ("after", "0.1")), ("next", "0.1")]
    seconds = loop.run_decks(decks, str(tmp_path))
    assert widest[0] == 2
    assert [name for name, _ in started] == ["long", "short", "next", "after"]
    assert "long" in dict(started)["after"]
    assert seconds == [3.0, 1.0, 4.0, 2.0]


def test_deck_waiting_on_a_failed_deck_fails(monkeypatch, tmp_path):
    def start(name, text, workdir):
        return name, subprocess.Popen(["true"]), None

    def finish(job):
        os.waitpid(job[1].pid, 0)
        if job[0] == "broken":
            raise MeasureError("ngspice failed on broken")
        return 1.0

    monkeypatch.setattr(loop, "start_deck", start)
    monkeypatch.setattr(loop, "finish_deck", finish)
    with pytest.raises(MeasureError):
        loop.run_decks([("broken", ""), loop.Later([0], lambda: ("after", ""))], str(tmp_path))


PRINTED_POINT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting source stepping
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
xpll.tp                                    1.2
xpll.xbias.vbn                        0.751264
xpll.refd                           2.8723e-07
l.xpll.xcoil.lcoil#branch                 0.15
vdd#branch                         -0.00752761


No. of Data Rows : 3502
"""


def write_log(path, text):
    path.write_text(text)
    return str(path)


def test_operating_point_reads_node_voltages_without_branch_currents(tmp_path):
    point = loop.operating_point(write_log(tmp_path / "probe.log", PRINTED_POINT))
    assert point == {"vdd": 1.8, "xpll.tp": 1.2, "xpll.xbias.vbn": 0.751264, "xpll.refd": 2.8723e-07}


def test_log_without_an_operating_point_fails(tmp_path):
    with pytest.raises(MeasureError):
        loop.operating_point(write_log(tmp_path / "probe.log", "Note: Starting source stepping\n"))


def test_log_cut_off_after_the_title_fails(tmp_path):
    with pytest.raises(MeasureError):
        loop.operating_point(write_log(tmp_path / "probe.log", "Initial Transient Solution\n-----\n"))


def test_garbled_operating_point_line_fails(tmp_path):
    text = PRINTED_POINT.replace("0.751264", "0.75x264")
    with pytest.raises(MeasureError):
        loop.operating_point(write_log(tmp_path / "probe.log", text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        loop.operating_point(str(tmp_path / "probe.log"))


def test_start_point_leaves_out_held_and_driven_nodes():
    card = loop.start_point({"vdd": 1.8, "xpll.tp": 1.2, "xpll.xbias.vbn": 0.751264, "xpll.refd": 2.8723e-07})
    assert ".nodeset v(xpll.xbias.vbn)=0.751264 v(xpll.refd)=2.8723e-07" in card
    assert "v(vdd)" not in card and "v(xpll.tp)" not in card


def test_start_point_without_free_nodes_fails():
    with pytest.raises(MeasureError):
        loop.start_point({"vdd": 1.8, "xpll.tp": 1.2})


def test_point_difference_is_the_largest_in_either_order():
    first = {"a": 1.0, "b": 0.5, "c": 0.0}
    second = {"a": 1.0 + 2e-6, "b": 0.5 - 7e-6, "c": 1e-6}
    assert loop.point_difference(first, second) == pytest.approx(7e-6)
    assert loop.point_difference(second, first) == pytest.approx(7e-6)


def test_points_with_other_nodes_fail():
    with pytest.raises(MeasureError):
        loop.point_difference({"a": 1.0, "b": 0.5}, {"a": 1.0, "c": 0.5})


class LoopCorner:
    def __init__(self, workdir):
        self.workdir = str(workdir)

    def common(self):
        return {"HEADER": "header.spice", "NETLIST": "cells.spice", "ROOT": "/project"}


def test_cycles_deck_starts_at_the_probe_point(tmp_path):
    write_log(tmp_path / "probe.log", PRINTED_POINT)
    name, text = loop.cycles_deck(LoopCorner(tmp_path), 16, 1.0202, 10.643e-9)
    assert name == "cycles"
    assert "v(xpll.xbias.vbn)=0.751264" in text


def test_probe_deck_has_no_start_point(tmp_path):
    _, text = loop.probe_deck(LoopCorner(tmp_path), 16, 1.0202)
    assert ".nodeset" not in text
    assert "@START@" not in text


def test_cycles_deck_without_a_probe_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        loop.cycles_deck(LoopCorner(tmp_path), 16, 1.0202, 10.643e-9)


def test_cycles_point_that_moved_fails(tmp_path):
    write_log(tmp_path / "probe.log", PRINTED_POINT)
    write_log(tmp_path / "cycles.log", PRINTED_POINT.replace("0.751264", "0.749264"))
    with pytest.raises(MeasureError):
        loop.check_same_point(LoopCorner(tmp_path), "cycles")


def test_cycles_point_within_a_few_microvolts_passes(tmp_path):
    write_log(tmp_path / "probe.log", PRINTED_POINT)
    write_log(tmp_path / "cycles.log", PRINTED_POINT.replace("0.751264", "0.751291"))
    loop.check_same_point(LoopCorner(tmp_path), "cycles")


def test_late_wave_steps_each_level_while_fb_is_low():
    print("levels of 0, +10 and -10 ps, two cycles each, step 2.5 ns before their first ref edge")
    levels = [(0.0, 0, 2), (10e-12, 2, 4), (-10e-12, 4, 6)]
    wave = loop.late_wave(levels, 2e-9, 10e-9)
    assert wave == "pwl(0 0.0 1.95000e-08 0.0 1.95010e-08 10.0 3.95000e-08 10.0 3.95010e-08 -10.0)"


def charge_wave(delays, pin_delay):
    """ref at 2.025 ns plus k periods, and fb late by its cycle's set delay plus pin_delay."""
    time = np.arange(0.0, 2e-9 + len(delays) * 10e-9, 1e-12)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    for cycle, delay in enumerate(delays):
        edge = 2.025e-9 + cycle * 10e-9
        ref[(time >= edge) & (time < edge + 5e-9)] = 1.0
        fb[(time >= edge + delay + pin_delay) & (time < edge + delay + pin_delay + 5e-9)] = 1.0
    return {"time": time, "v(ref)": ref, "v(fb)": fb}


def test_pin_offset_of_a_known_delay():
    print("fb's pin 2 ps later than its set delay reads +2 ps, and 2 ps earlier reads -2 ps")
    levels = [(0.0, 0, 2), (20e-12, 2, 4), (-20e-12, 4, 6)]
    delays = [0.0, 0.0, 20e-12, 20e-12, -20e-12, -20e-12]
    for pin in (2e-12, -2e-12):
        offset, spread = loop.pin_offset(charge_wave(delays, pin), 0.5, levels, 2e-9)
        assert offset == pytest.approx(pin, abs=0.4e-12)
        assert spread < 1.5e-12


def test_pin_offset_without_an_edge_fails():
    levels = [(0.0, 0, 2), (20e-12, 2, 4)]
    with pytest.raises(MeasureError):
        loop.pin_offset(charge_wave([0.0, 0.0, 20e-12], 0.0), 0.5, levels, 2e-9)


def pulse_train(charges_fc, ref_delay=2e-9):
    """A 1 ns current pulse a cycle, 1 ns after each ref edge, carrying the given charge."""
    time = np.arange(0.0, ref_delay + len(charges_fc) * 10e-9, 5e-12)
    current = np.zeros_like(time)
    for cycle, charge in enumerate(charges_fc):
        start = ref_delay + cycle * 10e-9 + 1e-9
        current[(time >= start) & (time < start + 1e-9)] = charge * 1e-15 / 1e-9
    return time, current


def test_paired_charges_of_known_levels():
    print("levels of +10 and -20 fC, the second alternating by 2 fC, read as +10 and -20 fC")
    time, current = pulse_train([0, 0, 10, 10, 10, 10, 5, 5, -19, -21, -19, -21])
    levels = [(100e-12, 0, 6), (-100e-12, 6, 12)]
    charges = loop.paired_charges(time, current, levels, 2e-9)
    assert charges[0][1] == pytest.approx(10e-15, rel=0.02)
    assert charges[1][1] == pytest.approx(-20e-15, rel=0.02)
    assert charges[1][0] == -100e-12


def test_paired_charges_of_an_unsettled_level_fail():
    print("a level still falling by 1 fC a cycle fails")
    time, current = pulse_train([10, 9, 8, 7, 6, 5])
    with pytest.raises(MeasureError):
        loop.paired_charges(time, current, [(0.0, 0, 6)], 2e-9)
    with pytest.raises(MeasureError):
        loop.paired_charges(time, current, [(0.0, 0, 3)], 2e-9)
