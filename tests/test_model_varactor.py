# Varactor load with the tank running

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


def write_ramp(path, load_f, vctrl=0.9, leak_a=3e-6, ripple_a=200e-6):
    """A running tank at 3.2 GHz on a triangle of vctrl, with a steady leak and the tank's own ripple on i(vctrl)."""
    start, top, stop = model_bench.VARACTOR_RAMP_S
    span = model_bench.VARACTOR_SPAN_V
    time = np.arange(0.0, stop, 0.5e-12)
    level = np.interp(time, [0.0, start, top, stop], [vctrl - span, vctrl - span, vctrl + span, vctrl - span])
    slope = np.gradient(level, time)
    phase = 2 * math.pi * 3.2e9 * time
    current = -load_f * slope - leak_a + ripple_a * np.sin(phase)
    with open(path, "w") as handle:
        handle.write("time vdiff v(vctrl) i(vctrl)\n")
        for row in zip(time, 0.8 * np.sin(phase), level, current):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_varactor_load_of_a_known_capacitor(tmp_path):
    print("300 fF on a ramping vctrl reads 300 fF, with a leak and the tank's ripple taken out")
    write_ramp(tmp_path / "filter_varactor_vmid.txt", 300e-15)
    assert model_bench.varactor_load(FakeCorner(tmp_path), "vmid") == pytest.approx(300e-15, rel=0.02)
    write_ramp(tmp_path / "filter_varactor_vc_hi.txt", 140e-15)
    assert model_bench.varactor_load(FakeCorner(tmp_path), "vc_hi") == pytest.approx(140e-15, rel=0.02)


def test_varactor_load_fails_on_bad_runs(tmp_path):
    print("a missing run, a missing column or a negative load fails")
    corner = FakeCorner(tmp_path)
    with pytest.raises(MeasureError):
        model_bench.varactor_load(corner, "vmid")
    write_ramp(tmp_path / "filter_varactor_vmid.txt", -300e-15)
    with pytest.raises(MeasureError):
        model_bench.varactor_load(corner, "vmid")
    (tmp_path / "filter_varactor_vmid.txt").write_text("time vdiff v(vctrl)\n0 0 0.9\n1e-9 0.1 0.9\n")
    with pytest.raises(MeasureError):
        model_bench.varactor_load(corner, "vmid")


def test_varactor_deck_ramps_about_the_lock_point(tmp_path):
    print("the deck ramps 20 mV either side of the lock point in the band asked for")
    name, text = model_bench.varactor_deck(FakeCorner(tmp_path), "vc_lo", 14, 0.5)
    assert name == "filter_varactor_vc_lo"
    assert "pwl(0 0.4800 8.0000e-09 0.4800 1.6000e-08 0.5200 2.4000e-08 0.4800)" in text
    assert "vbank14 drive14 0 dc 1.8000" in text and "vbank15 drive15 0 dc 0.0000" in text


def test_filter_deck_takes_the_oscillator_off_the_ac_node(tmp_path):
    print("the filter deck moves the oscillator's vctrl with every point, off the ac source")
    _, text = model_bench.filter_deck(FakeCorner(tmp_path), 20)
    assert "xvco vdd 0 vctrl_vco " in text and "vctrl_vco vctrl_vco 0 dc" in text
    for level in model_bench.window_voltages(1.8):
        assert f"alter vctrl dc = {level:.4f}" in text and f"alter vctrl_vco dc = {level:.4f}" in text
