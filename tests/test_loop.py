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


def settling_wave(stop, error):
    """ref at 10 ns and every 10 ns after, fb late by error(k) on the k-th edge, on a 1 ps grid."""
    time = np.arange(0.0, stop, 1e-12)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    for k in range(int((stop - 10e-9) / 10e-9) + 1):
        edge = 10e-9 + k * 10e-9
        ref[(time >= edge) & (time < edge + 5e-9)] = 1.0
        fb[(time >= edge + error(k)) & (time < edge + error(k) + 5e-9)] = 1.0
    return {"time": time, "v(ref)": ref, "v(fb)": fb}


def settled_error(k):
    return -20e-12 + 320e-12 * np.exp(-k / 4.0)


@pytest.fixture
def model_follows(monkeypatch):
    monkeypatch.setattr(loop, "comparison_track",
                        lambda setup, first, count: [settled_error(k) + 5e-12 for k in range(count)])


def test_settled_run_is_decided(model_follows):
    decision = loop.settling_decision(settling_wave(615e-9, settled_error), 0.5, {})
    assert decision["decided"] == 1


def test_drifting_run_is_not_decided(model_follows):
    decision = loop.settling_decision(settling_wave(615e-9, lambda k: -40e-12 + 0.3e-12 * k), 0.5, {})
    assert decision["decided"] == 0
    assert "moving" in decision["reason"]


def test_run_outside_the_lock_bound_is_not_decided(model_follows):
    decision = loop.settling_decision(settling_wave(615e-9, lambda k: 60e-12 if k == 50 else -20e-12), 0.5, {})
    assert decision["decided"] == 0
    assert "not locked" in decision["reason"]


def test_model_moving_away_keeps_the_run_going(monkeypatch):
    monkeypatch.setattr(loop, "comparison_track",
                        lambda setup, first, count: [settled_error(k) - (80e-12 if k > 70 else 0.0)
                                                     for k in range(count)])
    decision = loop.settling_decision(settling_wave(615e-9, settled_error), 0.5, {})
    assert decision["decided"] == 0
    assert "model" in decision["reason"]


def test_first_check_falls_on_the_start_of_ref_fall():
    ref_delay = loop.SETTLING_REF_EDGE - 25e-12
    cycles = (loop.first_check() - ref_delay - 50e-12 - 4.95e-9) / loop.REF_PERIOD
    assert cycles == pytest.approx(loop.LOCK_WINDOW + loop.DRIFT_CYCLES, abs=1e-9)


def write_partial(path, wave, step=20):
    with open(path, "w") as handle:
        handle.write("time v(ref) v(fb)\n")
        for when, ref, fb in zip(wave["time"][::step], wave["v(ref)"][::step], wave["v(fb)"][::step]):
            handle.write(f"{when:.9e} {ref:.3f} {fb:.3f}\n")


def test_check_writes_a_verdict_to_source(tmp_path, model_follows):
    wave = settling_wave(615e-9, settled_error)
    write_partial(tmp_path / "settling_part.txt", wave, step=1)
    (tmp_path / "settling_model.json").write_text(json.dumps({"vdd_v": 1.0}))
    loop.check_main(str(tmp_path))
    lines = (tmp_path / "settling_check.cmd").read_text().splitlines()
    assert lines[:3] == ["*ng_script", ".control", "let decided = 1"]
    checkpoint = float(lines[3].split("=")[1])
    assert checkpoint == pytest.approx(wave["time"][-1] + 50e-9, abs=1e-12)


def test_check_without_a_partial_run_fails(tmp_path):
    (tmp_path / "settling_model.json").write_text(json.dumps({"vdd_v": 1.0}))
    with pytest.raises(MeasureError):
        loop.check_main(str(tmp_path))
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
