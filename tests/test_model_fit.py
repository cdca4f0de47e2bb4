# Fits of the model parameters

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

from fit import (FitError, filter_values, holding_bands, inverse_square_table, kvco_referred,  # noqa: E402
                 pump_currents, step_profile)


def tank_points(unit, varactor_slope, bands, voltages):
    base = 8.5e-20
    return [(band, vctrl, (base + band * unit + varactor_slope * vctrl) ** -0.5) for band in bands for vctrl in voltages]


def test_inverse_square_table_recovers_unit_and_row():
    print("1/f^2 table from a tank with known unit and varactor slope")
    points = tank_points(9e-22, -2e-21, [0, 13, 26, 39], [0.9]) + tank_points(9e-22, -2e-21, [20], [0.5, 0.9, 1.3])
    row, unit = inverse_square_table(points, [0.5, 0.9, 1.3])
    assert unit == pytest.approx(9e-22, rel=1e-9)
    assert row == pytest.approx([8.5e-20 - 2e-21 * v for v in (0.5, 0.9, 1.3)], rel=1e-9)


def test_inverse_square_table_needs_two_bands_and_its_grid():
    print("one band only, a rising bank, or a missing grid point all fail")
    with pytest.raises(FitError):
        inverse_square_table(tank_points(9e-22, -2e-21, [20], [0.5, 0.9]), [0.5, 0.9])
    with pytest.raises(FitError):
        inverse_square_table(tank_points(-9e-22, -2e-21, [0, 20], [0.9]), [0.9])
    with pytest.raises(FitError):
        inverse_square_table(tank_points(9e-22, -2e-21, [0, 20], [0.9]), [0.9, 1.3])
    with pytest.raises(FitError):
        inverse_square_table([], [0.9])


def test_kvco_referred_to_target():
    print("Kvco of a pair at 3.2 GHz is its slope; pair order does not matter")
    pairs = [(0.85, 3.2e9 - 2.85e6), (0.95, 3.2e9 + 2.85e6)]
    assert kvco_referred(pairs) == pytest.approx(57e6, rel=1e-4)
    assert kvco_referred(list(reversed(pairs))) == pytest.approx(57e6, rel=1e-4)
    scaled = kvco_referred([(0.85, 1.6e9 - 2.85e6), (0.95, 1.6e9 + 2.85e6)])
    assert scaled == pytest.approx(57e6 * 8, rel=1e-3)
    with pytest.raises(FitError):
        kvco_referred([(0.9, 3.2e9)])


def test_holding_bands():
    print("bands whose window brackets 3.2 GHz")
    ends = {10: (3.22e9, 3.26e9), 11: (3.19e9, 3.23e9), 12: (3.17e9, 3.21e9), 13: (3.15e9, 3.19e9)}
    assert holding_bands(ends) == [11, 12]
    with pytest.raises(FitError):
        holding_bands({10: (3.22e9, 3.26e9)})


def test_pump_currents_from_three_charges():
    print("up 440 uA, down 420 uA and 5 fC offset from three cycles 1 ns apart")
    lead = 440e-6 * 1e-9 + 5e-15
    lag = -420e-6 * 1e-9 + 5e-15
    up, down, offset = pump_currents(lead, lag, 5e-15, 1e-9)
    assert up == pytest.approx(440e-6)
    assert down == pytest.approx(420e-6)
    assert offset == pytest.approx(5e-15)
    with pytest.raises(FitError):
        pump_currents(lag, lead, 5e-15, 1e-9)


def admittance(frequency, r1, c1, c2):
    w = 2 * math.pi * frequency
    return 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r1 * c1)


def test_filter_values_from_admittance():
    print("R1, C1 and C2 back from the admittance at 100 kHz and 100 MHz")
    frequencies = [1e5, 1e6, 1e8]
    values = [admittance(f, 17.6e3, 16e-12, 0.8e-12) for f in frequencies]
    r1, c1, c2 = filter_values(frequencies, values)
    assert r1 == pytest.approx(17.6e3, rel=1e-3)
    assert c1 == pytest.approx(16e-12, rel=1e-3)
    assert c2 == pytest.approx(0.8e-12, rel=1e-3)
    r1, c1, c2 = filter_values(list(reversed(frequencies)), list(reversed(values)))
    assert c2 == pytest.approx(0.8e-12, rel=1e-3)
    with pytest.raises(FitError):
        filter_values([1e5], values[:1])
    with pytest.raises(FitError):
        filter_values(frequencies, [-value for value in values])


def test_step_profile_from_frequency_samples():
    print("a unit turning on lowers the frequency from 3.2 GHz by 19 MHz over 1 us")
    times = [index * 0.1e-6 for index in range(20)]
    before, after = 3.2e9, 3.181e9
    frequencies = [before + (after - before) * min(max((t - 0.2e-6) / 1e-6, 0.0), 1.0) for t in times]
    profile = step_profile(times, frequencies, 0.2e-6, before, after)
    assert profile["fraction"][0] == 0.0 and profile["fraction"][-1] == 1.0
    halfway = [t for t, f in zip(profile["time_s"], profile["fraction"]) if abs(f - 0.5) < 1e-6]
    assert halfway and halfway[0] == pytest.approx(0.5e-6, rel=1e-6)
    with pytest.raises(FitError):
        step_profile(times, [before] * len(times), 0.2e-6, before, before)
