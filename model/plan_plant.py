#!/usr/bin/env python3
# Plan plant for the logic bench

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from params import write_params  # noqa: E402

TARGET_HZ = 3.2e9
BANDS = 40
TEMPS_C = (-40.0, 27.0, 125.0)
GRID_V = (0.1, 0.5, 0.9, 1.3, 1.7)
WINDOW_V = (0.5, 0.9, 1.3)

# band plan and varactor
TOP_HZ = 3.60e9
BOTTOM_HZ = 2.85e9
KVCO_HZ_PER_V = 57e6

# Frequency of band 20 at 0.9 V relative to 27 C, from the model bench's oscillator table at tt on
# commit 79f051a (3.186, 3.134 and 3.076 GHz at -40, 27 and 125 C, schematic). The plan gives no drift.
DRIFT = {-40.0: 3.186 / 3.134, 27.0: 1.0, 125.0: 3.076 / 3.134}

# pump, filter and monitor
ICP_A = 440e-6
R1_OHM = 13.2e3
C1_F = 20.8e-12
C2_F = 0.8e-12
PRESET_OHM = 1.5e3
HYSTERESIS_V = 0.010

SOURCE = (
    "Plant typed in from the design plan by model/plan_plant.py, not measured: band plan 2.85 to 3.60 GHz at "
    "typical over vc_lo to vc_hi in 40 units with Kvco 57 MHz/V at 3.2 GHz, pump 440 uA up and down with no "
    "offset, R1 13.2 kohm, C1 20.8 pF and C2 0.8 pF in all as in ip/lpf.spice, comparators at 0.5, 0.9 and "
    "1.3 V with 10 mV of hysteresis (9.2 to 10.6 mV measured), a bank unit that starts to move 1.4 us after "
    "its code and is on at 3.8 us with hold low and within 0.11 us with hold high. The drift with temperature "
    "is typed in from the model bench's oscillator table at tt on commit 79f051a (band 20 at 0.9 V: 3.186, "
    "3.134 and 3.076 GHz at -40, 27 and 125 C)."
)


def inverse_square_slope(kvco_hz_per_v=KVCO_HZ_PER_V, frequency_hz=TARGET_HZ):
    """Slope of 1/f^2 against vctrl that gives kvco_hz_per_v at frequency_hz."""
    return -2 * kvco_hz_per_v / frequency_hz ** 3


def band_plan():
    """1/f^2 of band 0 at 0.9 V and of one unit, with band 0 at TOP_HZ at vc_hi and band 39 at BOTTOM_HZ at vc_lo."""
    slope = inverse_square_slope()
    low, middle, high = WINDOW_V
    band0 = TOP_HZ ** -2 - slope * (high - middle)
    last = BOTTOM_HZ ** -2 - slope * (low - middle)
    return band0, (last - band0) / (BANDS - 1), slope


def holding_bands(band0, unit, slope):
    """Bands whose window holds 3.2 GHz at 27 C."""
    low, middle, high = WINDOW_V
    bands = []
    for band in range(BANDS):
        fast = (band0 + band * unit + slope * (high - middle)) ** -0.5
        slow = (band0 + band * unit + slope * (low - middle)) ** -0.5
        if slow <= TARGET_HZ <= fast:
            bands.append(band)
    return bands


def plan_params():
    band0, unit, slope = band_plan()
    rows = [[(band0 + slope * (vctrl - WINDOW_V[1])) / DRIFT[temp] ** 2 for vctrl in GRID_V] for temp in TEMPS_C]
    units = [unit / DRIFT[temp] ** 2 for temp in TEMPS_C]
    trips = {name: [level - HYSTERESIS_V / 2, level + HYSTERESIS_V / 2]
             for name, level in zip(("vc_lo", "vc_mid", "vc_hi"), WINDOW_V)}
    return {
        "source": SOURCE,
        "corner": "tt",
        "vdd_v": 1.8,
        "temp_c": 27.0,
        "fref_hz": 100e6,
        "division": 32,
        "oscillator": {
            "temps_c": list(TEMPS_C),
            "vctrl_v": list(GRID_V),
            "band0_s2": rows,
            "unit_s2": units,
            "kvco_hz_per_v": {str(band): [KVCO_HZ_PER_V] * 3 for band in holding_bands(band0, unit, slope)},
        },
        "pump": {"vctrl_v": [0.2, 0.9, 1.6], "up_a": [ICP_A] * 3, "dn_a": [ICP_A] * 3, "offset_c": [0.0] * 3},
        "filter": {"r1_ohm": R1_OHM, "c1_f": C1_F, "c2_f": C2_F, "preset_ohm": PRESET_OHM},
        "monitor": {"vmid_v": 0.9, "vc_lo_v": 0.5, "vc_mid_v": 0.9, "vc_hi_v": 1.3, "hysteresis_v": HYSTERESIS_V,
                    "trips_v": trips},
        "bank": {
            "track": {"time_s": [0.0, 1.4e-6, 3.8e-6], "fraction": [0.0, 0.01, 1.0]},
            "hold": {"time_s": [0.0, 28e-9, 48e-9, 60e-9, 110e-9], "fraction": [0.0, 0.01, 0.67, 0.93, 1.0]},
            "hold_shift_ratio": 0.0,
            "hold_settle_s": 6e-9,
            "hold_release_s": 3.8e-6,
        },
    }


def main():
    parser = argparse.ArgumentParser(description="Write the logic bench's plant, typed in from the design plan.")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    params = plan_params()
    write_params(arguments.out, params)
    bands = sorted(int(band) for band in params["oscillator"]["kvco_hz_per_v"])
    print(f"plan plant: bands {bands[0]} to {bands[-1]} hold 3.2 GHz at 27 C; wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    main()
