# Noise source measurement tests

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

from noise import (PAIR_DEVICES, both_on_time, device_name, device_noise, edge_jitter, flicker_corner,  # noqa: E402
                   fourier_fit, fourier_value, group_noise, kick_steps, oscillator_sources, printed_trips,
                   pump_sources, read_raw)
from waves import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQUENCY = 3.2e9


def stepped_sine(steps, stop=30e-9, drift=0.0):
    """A 3.2 GHz sine whose phase jumps by each (time, radians) step, with a slow frequency drift."""
    time = np.arange(0.0, stop, 1e-12)
    phase = 2 * np.pi * FREQUENCY * time + drift * (time / stop) ** 2
    for when, jump in steps:
        phase = phase + jump * (time >= when)
    return time, np.sin(phase)


def test_kick_step_sign_and_size():
    print("a phase advance of 0.02 rad must read as crossings 0.995 ps earlier")
    kicks = [10e-9 + 0.1 / FREQUENCY, 14.0625e-9 + 0.6 / FREQUENCY]
    time, wave = stepped_sine([(kicks[0], 0.02), (kicks[1], -0.01)], drift=0.5)
    phases, steps, period, _ = kick_steps(time, wave, kicks, 1.4e-9, 2e-9)
    drift = [0.5 * (kick / 30e-9) ** 2 / (2 * np.pi) for kick in kicks]
    assert period == pytest.approx(1 / FREQUENCY, rel=1e-3)
    assert steps[0] == pytest.approx(-0.02 / (2 * np.pi * FREQUENCY), rel=0.02)
    assert steps[1] == pytest.approx(0.01 / (2 * np.pi * FREQUENCY), rel=0.03)
    assert phases[0] == pytest.approx(0.1 + drift[0], abs=0.003)
    assert phases[1] == pytest.approx(0.6 + 0.02 / (2 * np.pi) + drift[1], abs=0.003)


def test_period_change_after_a_current_step():
    print("the frequency rises by 0.1% at 20 ns; the period must read 0.1% shorter")
    time = np.arange(0.0, 30e-9, 1e-12)
    step = 20e-9
    phase = 2 * np.pi * FREQUENCY * (time + 1e-3 * np.maximum(time - step, 0.0))
    wave = np.sin(phase + 0.01 * (time >= 10e-9))
    _, _, period, change = kick_steps(time, wave, [10e-9], 1.4e-9, 2e-9, step, 1e-9)
    assert change / period == pytest.approx(-1e-3 / (1 + 1e-3), rel=0.02)


def test_kicks_too_close_fail():
    time, wave = stepped_sine([])
    with pytest.raises(MeasureError):
        kick_steps(time, wave, [10e-9, 10.5e-9], 1.4e-9, 2e-9)


def test_fourier_fit_recovers_a_known_sensitivity():
    phases = (np.arange(14) * (math.sqrt(5) - 1) / 2) % 1.0
    values = 1.0 - 3.0 * np.sin(2 * np.pi * phases) + 0.5 * np.cos(4 * np.pi * phases)
    fit = fourier_fit(phases, values, 3)
    assert fit["coefficients"][0] == pytest.approx(1.0, abs=1e-9)
    assert fourier_value(fit, [0.25])[0] == pytest.approx(1.0 - 3.0 - 0.5, abs=1e-9)
    with pytest.raises(MeasureError):
        fourier_fit(phases[:4], values[:4], 3)


def test_raw_file_reads_device_densities():
    raw = read_raw(os.path.join(CASES, "noise_spectrum.txt"))
    assert raw["frequency"] == pytest.approx([1e3, 1e6])
    devices = device_noise(raw)
    assert set(devices) == {"xvco.xnp", "xcoil.rsp"}
    total, flicker = devices["xvco.xnp"]
    assert total == pytest.approx([25e-24, 9e-24])
    assert flicker == pytest.approx([16e-24, 0.0])


def test_device_names():
    assert device_name("onoise.m.xvco.xnp.msky130_fd_pr__nfet_01v8_lvt") == "xvco.xnp"
    assert device_name("onoise_r.xvco.xrv1p.x0.rbody") == "xvco.xrv1p.x0.rbody"
    groups = group_noise({"xcoil.rsp": 1, "xvco.xnp": 2}, [("coil", ("xcoil.",)), ("tank", ("",))])
    assert groups == {"coil": {"xcoil.rsp": 1}, "tank": {"xvco.xnp": 2}}
    names = [device_name("onoise.m.xvco.xpp.msky130_fd_pr__pfet_01v8_lvt"), "xvco.xtail"]
    groups = group_noise(dict.fromkeys(names, 1), [("pair", PAIR_DEVICES), ("tail", ("",))])
    assert groups == {"pair": {"xvco.xpp": 1}, "tail": {"xvco.xtail": 1}}


@pytest.mark.parametrize("name", ["noise_spectrum_cut.txt", "noise_spectrum_garbled.txt", "missing.txt"])
def test_broken_raw_file_fails(name):
    with pytest.raises(MeasureError):
        read_raw(os.path.join(CASES, name))


def test_integrated_plot_is_not_a_spectrum(tmp_path):
    path = tmp_path / "integrated.raw"
    path.write_text("Title: x\nPlotname: Integrated Noise\nFlags: real\nNo. Variables: 1\nNo. Points: 1\n"
                    "Variables:\n\t0\tv(onoise_total)\tvoltage\nValues:\n 0\t1.0e-3\n")
    with pytest.raises(MeasureError):
        device_noise(read_raw(str(path)))


def pulse(time, start, stop):
    return np.where((time >= start) & (time < stop), 1.8, 0.0)


@pytest.mark.parametrize("swap", [False, True])
def test_both_on_time(swap):
    print("up leads dn by 1 ns; they overlap for 250 ps whichever is up")
    time = np.arange(0.0, 8e-9, 1e-12)
    first = pulse(time, 4.0e-9, 5.25e-9)
    second = pulse(time, 5.0e-9, 5.3e-9)
    up, dn = (second, first) if swap else (first, second)
    assert both_on_time(time, up, dn, 0.9) == pytest.approx(250e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        both_on_time(time, up, np.zeros_like(time), 0.9)


def test_edge_jitter_of_flat_noise():
    print("1e-16 V^2/Hz from 10 kHz to 5 GHz over 10 GV/s")
    frequency = np.logspace(3, 11, 33)
    density = np.full(len(frequency), 1e-16)
    expected = math.sqrt(1e-16 * (5e9 - 1e4)) / 1e10
    assert edge_jitter(1e10, 100e-12, frequency, density) == pytest.approx(expected, rel=0.01)
    with pytest.raises(MeasureError):
        edge_jitter(0.0, 100e-12, frequency, density)


def test_trips_must_be_printed(tmp_path):
    good = tmp_path / "good.log"
    good.write_text("divider_trip = 0.8597\ndetector_trip = 0.8612\n")
    assert printed_trips(str(good)) == {"divider": 0.8597, "detector": 0.8612}
    bad = tmp_path / "bad.log"
    bad.write_text("divider_trip = \ndetector_trip = 0.8612\n")
    with pytest.raises(MeasureError):
        printed_trips(str(bad))


def write_raw(path, total, flicker):
    rows = [("frequency", [1e3, 1e6]), ("onoise.m.xcp.xupsrc.msky130_fd_pr__pfet_01v8_lvt", total),
            ("onoise.m.xcp.xupsrc.msky130_fd_pr__pfet_01v8_lvt.1overf", flicker)]
    lines = ["Title: x", "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(rows)}",
             "No. Points: 2", "Variables:"]
    lines += [f"\t{number}\t{name}\tvoltage-density" for number, (name, _) in enumerate(rows)]
    lines.append("Values:")
    for point in range(2):
        lines.append(f" {point}\t{rows[0][1][point]:.6e}")
        lines += [f"\t{values[point]:.6e}" for _, values in rows[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_pump_noise_weights_white_by_duty_and_flicker_by_its_square(tmp_path):
    print("on: 5 pA white and 4 pA flicker at 1 kHz; off: silent; duty 0.02")
    write_raw(tmp_path / "noise_pump_on.raw", [5e-12, 3e-12], [4e-12, 0.0])
    write_raw(tmp_path / "noise_pump_off.raw", [0.0, 0.0], [0.0, 0.0])
    sources = pump_sources(str(tmp_path), 0.02)
    density = sources["pump"]["density_a2_per_hz"]
    assert density[0] == pytest.approx(0.02 * 9e-24 + 0.02 ** 2 * 16e-24, rel=1e-3)
    assert density[1] == pytest.approx(0.02 * 9e-24, rel=1e-3)


def test_flicker_corner_of_a_known_spectrum():
    print("white 100 rad^2/s with a flicker part equal to it at 1 MHz")
    offsets = np.logspace(4, 8, 401)
    density = (100.0 + 100.0 * 1e6 / offsets) / (2 * np.pi * offsets) ** 2
    assert flicker_corner(offsets, density, 100.0) == pytest.approx(1e6, rel=0.03)


def write_spectrum(path, frequency, devices):
    """An ASCII noise spectrum with per-device totals and flicker parts, in A/sqrt(Hz) through 1 ohm."""
    rows = [("frequency", frequency)]
    for name, (total, flicker) in devices.items():
        rows += [(f"onoise.m.{name}.msky130_fd_pr__nfet_01v8", total),
                 (f"onoise.m.{name}.msky130_fd_pr__nfet_01v8.1overf", flicker)]
    lines = ["Title: x", "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(rows)}",
             f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{number}\t{name}\tvoltage-density" for number, (name, _) in enumerate(rows)]
    lines.append("Values:")
    for point in range(len(frequency)):
        lines.append(f" {point}\t{rows[0][1][point]:.9e}")
        lines += [f"\t{values[point]:.9e}" for _, values in rows[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_oscillator_sources_weight_noise_by_the_sensitivity(tmp_path):
    print("a tank device of 1e-22 A^2/Hz white and 1e-20 at 1 MHz flicker, under a flat ISF of 1e11 rad/C")
    isf = {"tank": {"orders": [], "coefficients": [1e11]}, "tail": {"orders": [], "coefficients": [-4e11]}}
    points = [{"phase": number / 8} for number in range(8)]
    low = np.logspace(4, 8, 9)
    flicker = np.sqrt(1e-20 * 1e6 / low)
    for number in range(8):
        base = tmp_path / f"noise_osc_tp_{number}"
        write_spectrum(tmp_path / f"{base.name}_lf.raw", low, {"xvco.xnp": (flicker, flicker)})
        write_spectrum(tmp_path / f"{base.name}_hf.raw", np.array([3.2e9, 3.232e9]),
                       {"xvco.xnp": (np.full(2, 1e-11), np.zeros(2))})
        base = tmp_path / f"noise_osc_tail_{number}"
        write_spectrum(tmp_path / f"{base.name}_lf.raw", low, {"xbias.xcore1": (flicker, flicker)})
        write_spectrum(tmp_path / f"{base.name}_hf.raw", np.array([6.4e9, 6.464e9]),
                       {"xbias.xcore1": (np.zeros(2), np.zeros(2))})
    sources = oscillator_sources(isf, points, str(tmp_path), 3.2e9)

    # the tank counts twice, once for each side
    assert sources["oscillator_tank"]["white_rad2_per_s"] == pytest.approx(2 * 1e22 * 1e-22, rel=1e-6)
    assert sources["oscillator_tank"]["flicker_rad2_per_s_at_1mhz"] == pytest.approx(2 * 1e22 * 1e-20, rel=1e-3)
    assert sources["bias_oscillator"]["flicker_rad2_per_s_at_1mhz"] == pytest.approx(16e22 * 1e-20, rel=1e-3)
    frequency = np.array(sources["oscillator_tank"]["frequency_hz"])
    density = np.array(sources["oscillator_tank"]["density_rad2_per_hz"])
    at_1mhz = float(np.interp(6.0, np.log10(frequency), density))
    assert at_1mhz == pytest.approx((2.0 + 200.0) / (2 * np.pi * 1e6) ** 2, rel=0.01)
