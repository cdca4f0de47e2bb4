# Jitter integral and loop shaping tests

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

from jitter import crossover, integrate, integrated_jitter, plot_phase_noise, rms_jitter, transfer  # noqa: E402
from waves import MeasureError  # noqa: E402

NOMINAL = {"icp_a": 440e-6, "r1_ohm": 17.6e3, "c1_f": 16e-12, "c2_f": 0.8e-12, "kvco_hz_per_v": 57e6,
           "n": 32, "fref_hz": 100e6}
FLAT_PS = math.sqrt(2 * 1e-11 * (40e6 - 10e3)) / (2 * math.pi * 3.2e9) * 1e12


def flat_oscillator(level_dbc=-110.0, slope=0.0):
    frequency = np.logspace(3, 9, 61)
    density = 2 * 10 ** (level_dbc / 10) * (frequency / 1e6) ** slope
    return {"temperature_k": 300.0, "sources": {
        "oscillator_tank": {"enters": "oscillator", "frequency_hz": frequency.tolist(),
                            "density_rad2_per_hz": density.tolist()}}}


def test_flat_phase_noise_integral():
    print(f"-110 dBc/Hz from 10 kHz to 40 MHz at 3.2 GHz is {FLAT_PS:.4f} ps")
    frequency = np.logspace(4, math.log10(40e6), 2001)
    variance = integrate(frequency, np.full(len(frequency), 2e-11), 10e3, 40e6)
    assert rms_jitter(variance, 3.2e9) * 1e12 == pytest.approx(FLAT_PS, rel=1e-4)
    assert FLAT_PS == pytest.approx(1.4067, abs=1e-3)


def test_flat_oscillator_through_a_negligible_loop():
    print("with almost no loop gain the oscillator's noise passes unshaped")
    loop = dict(NOMINAL, icp_a=1e-12, r1_ohm=1e-3)
    result = integrated_jitter(flat_oscillator(), loop)
    assert result["jitter_s"] * 1e12 == pytest.approx(FLAT_PS, rel=0.01)
    assert result["dominant"] == "oscillator_tank"
    assert result["reference"].startswith("noiseless")


def test_oscillator_high_passed_and_pump_low_passed():
    fc = crossover(NOMINAL)
    print(f"crossover {fc / 1e6:.2f} MHz")
    assert 1.5e6 < fc < 2.6e6
    frequency = np.logspace(3, 9, 6001)
    oscillator = transfer("oscillator", frequency, NOMINAL)
    pump = transfer("pump", frequency, NOMINAL)
    in_band = (2 * math.pi * NOMINAL["n"] / NOMINAL["icp_a"]) ** 2
    assert oscillator[frequency < fc / 30].max() < 0.01
    assert oscillator[frequency > fc * 30].min() > 0.9
    assert pump[0] == pytest.approx(in_band, rel=0.05)
    assert pump[frequency > fc * 30].max() < 0.01 * in_band

    # both corners sit near the crossover
    oscillator_corner = frequency[np.nonzero(oscillator > 0.5)[0][0]]
    pump_corner = frequency[np.nonzero(pump < 0.5 * in_band)[0][0]]
    assert fc / 2 < oscillator_corner < fc * 2
    assert fc / 3 < pump_corner < fc * 3


def test_input_noise_passes_in_band_with_gain_n():
    frequency = np.array([1e3, 1e9])
    shaped = transfer("input", frequency, NOMINAL)
    assert shaped[0] == pytest.approx((2 * math.pi * 3.2e9) ** 2, rel=0.01)
    assert shaped[1] < 1e-3 * shaped[0]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_sample_in_either_order(reverse):
    print("the low-gain sample leaves more oscillator noise, in either order")
    low = dict(NOMINAL, kvco_hz_per_v=30e6)
    high = dict(NOMINAL, kvco_hz_per_v=90e6)
    samples = [high, low] if reverse else [low, high]
    result = integrated_jitter(flat_oscillator(-110.0, -2.0), dict(NOMINAL, samples=samples))
    jitters = result["samples_jitter_s"]
    assert abs(jitters[0] - jitters[1]) > 0.2 * max(jitters)
    assert result["jitter_s"] == max(jitters)
    assert result["worst_sample"] == (1 if reverse else 0)


def test_missing_or_garbled_input_fails():
    with pytest.raises(MeasureError):
        integrated_jitter(flat_oscillator(), {key: value for key, value in NOMINAL.items() if key != "c2_f"})
    short = flat_oscillator()
    short["sources"]["oscillator_tank"]["frequency_hz"] = np.logspace(5, 9, 41).tolist()
    short["sources"]["oscillator_tank"]["density_rad2_per_hz"] = [1e-12] * 41
    with pytest.raises(MeasureError):
        integrated_jitter(short, NOMINAL)
    negative = flat_oscillator()
    negative["sources"]["oscillator_tank"]["density_rad2_per_hz"][3] = -1.0
    with pytest.raises(MeasureError):
        integrated_jitter(negative, NOMINAL)
    with pytest.raises(MeasureError):
        integrated_jitter({"sources": {}}, NOMINAL)


def test_plot_is_written(tmp_path):
    result = integrated_jitter(flat_oscillator(), NOMINAL)
    path = tmp_path / "phase_noise.png"
    plot_phase_noise(result, str(path))
    assert path.stat().st_size > 1000
