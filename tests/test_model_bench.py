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


def test_cycle_charges_of_a_known_current():
    print("a 440 uA pulse of 200 ps each cycle gives 88 fC a cycle")
    time = np.arange(0, 160e-9, 5e-12)
    current = np.where(((time - 2e-9) % 10e-9) < 200e-12, 440e-6, 0.0)
    vctrl = np.where(time < 80e-9, 0.5, 1.3)
    charges = model_bench.cycle_charges(time, current, vctrl, 80e-9, 2)
    assert [round(v, 3) for v, _ in charges] == [0.5, 1.3]
    for _, charge in charges:
        assert charge == pytest.approx(88e-15, rel=0.03)
    with pytest.raises(MeasureError):
        model_bench.cycle_charges(time[:10], current[:10], vctrl[:10], 80e-9, 2)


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


def test_window_points_pairs():
    print("each band gets vc_lo, vmid and vc_hi with a pair 50 mV either side")
    points = model_bench.window_points(1.8, [14, 15])
    assert len(points) == 18
    assert (14, 0.5) in points and (14, 0.45) in points and (15, 1.35) in points


def test_combine_logic_takes_the_worst_ramp_in_either_order():
    print("worst ramp error and lock from two runs, in either order; a missing ramp fails")
    cold = {"ramp_error_ps": 120.0, "ramp_lock_held": 1, "relock_us": 6.6}
    hot = {"ramp_error_ps": 180.0, "ramp_lock_held": 0}
    for parts in ([cold, hot], [hot, cold]):
        figures = model_bench.combine_logic(parts)
        assert figures == {"ramp_error_ps": 180.0, "ramp_lock_held": 0, "relock_us": 6.6}
    with pytest.raises(MeasureError):
        model_bench.combine_logic([cold])
    with pytest.raises(MeasureError):
        model_bench.combine_logic([cold, dict(hot, ramp_error_ps="lots")])
    with pytest.raises(MeasureError):
        model_bench.combine_logic([cold, dict(hot, ramp_error_ps=float("nan"))])


def test_noise_run_passes_every_window_point(tmp_path):
    print("the jitter estimate gets each window point as a loop sample, and a failed noise run fails")
    run = model_bench.NoiseRun(FakeCorner(tmp_path))
    seen = {}

    def integrate(sources, loop):
        seen["loop"] = loop
        return {"jitter_s": 0.9e-12, "source_jitter_s": {}}

    run.measure = lambda corner, workdir: {"sources": {}}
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
    failing.measure = lambda corner, workdir: (_ for _ in ()).throw(RuntimeError("deck failed"))
    failing.start()
    with pytest.raises(MeasureError):
        failing.jitter(points)
