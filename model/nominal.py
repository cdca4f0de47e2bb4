#!/usr/bin/env python3
# Nominal parameter set from oscillator bench runs at tt

import argparse
import glob
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench"))

from fit import inverse_square_table, kvco_referred  # noqa: E402
from osc_post import run_point  # noqa: E402
from params import write_params  # noqa: E402

VDD = 1.8
TRACK_WINDOW_S = 1.94e-6
HOLD_SETTLE_S = 0.12e-6
HOLD_SHIFT_HZ = 20e6


def oscillator_points(folder):
    """(band, vctrl, frequency) of every window-end and Kvco run in one osc bench folder."""
    paths = sorted(glob.glob(os.path.join(folder, "osc_end_*.txt")) + glob.glob(os.path.join(folder, "osc_kvco_*.txt")))
    if not paths:
        raise SystemExit(f"nominal: no osc bench runs in {folder}")
    return [run_point(path) for path in paths]


def kvco_window(points):
    """Kvco at vc_lo, vmid and vc_hi from the Kvco band's pairs, referred to 3.2 GHz."""
    band = max(set(band for band, _, _ in points), key=lambda b: sum(1 for other, _, _ in points if other == b))
    own = sorted((vctrl, frequency) for other, vctrl, frequency in points if other == band)
    pairs = [[point for point in own if abs(point[0] - centre) < 0.06 and abs(point[0] - centre) > 0.01]
             for centre in (0.5, 0.9, 1.3)]
    return band, [kvco_referred(pair) for pair in pairs]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", action="append", required=True, metavar="TEMP=FOLDER",
                        help="osc bench folder at a temperature, for example 27=build/.../osc/tt")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    # oscillator table at each temperature
    runs = sorted((float(item.split("=", 1)[0]), item.split("=", 1)[1]) for item in arguments.run)
    temps, rows, units, gains = [], [], [], {}
    grid = None
    for temp, folder in runs:
        print(f"nominal: reading osc bench runs at {temp:g} C", flush=True)
        points = oscillator_points(folder)
        voltages = sorted({round(vctrl, 3) for _, vctrl, _ in points})
        grid = grid or voltages
        if voltages != grid:
            raise SystemExit(f"nominal: runs at {temp:g} C have other control voltages")
        row, unit = inverse_square_table(points, grid)
        temps.append(temp)
        rows.append(row)
        units.append(unit)
        if temp == 27.0:
            band, gains_here = kvco_window(points)
            gains[str(band)] = gains_here
    if not gains:
        raise SystemExit("nominal: no run at 27 C")

    params = {
        "source": ("Nominal set at tt (schematic) for the logic bench, made by model/nominal.py. Oscillator: osc bench "
                   f"(signoff sim, corner tt at {', '.join(f'{t:g}' for t in temps)} C) on commit {arguments.commit}; "
                   "1/f^2 is held flat outside 0.45 to 1.35 V. Pump: 440 uA up and down at code 1 and the both-on "
                   "offset charge of +3.7, +5.1 and +4.1 fC at vc_lo, vmid and vc_hi from the pump's switching-charge "
                   "note. Filter: R1 17.6 kohm, C1 16 pF, C2 0.8 pF in all, preset switch 1.5 kohm (plan values). "
                   "Bank: a linear ramp over the bank bench's 1.94 us turn-on window (hold low) and 0.12 us settling "
                   "(hold high), tt; hold shift of 20 MHz from the oscillator's hold finding, decaying after "
                   "release with the 1.94 us track window."),
        "corner": "tt",
        "vdd_v": VDD,
        "temp_c": 27.0,
        "fref_hz": 100e6,
        "division": 32,
        "oscillator": {"temps_c": temps, "vctrl_v": grid, "band0_s2": rows, "unit_s2": units,
                       "kvco_hz_per_v": gains},
        "pump": {"vctrl_v": [0.5, 0.9, 1.3], "up_a": [440e-6] * 3, "dn_a": [440e-6] * 3,
                 "offset_c": [3.7e-15, 5.1e-15, 4.1e-15]},
        "filter": {"r1_ohm": 17.6e3, "c1_f": 16e-12, "c2_f": 0.8e-12, "preset_ohm": 1.5e3},
        "monitor": {"vmid_v": 0.9, "vc_lo_v": 0.5, "vc_mid_v": 0.9, "vc_hi_v": 1.3, "hysteresis_v": 0.01},
        "bank": {
            "track": {"time_s": [0.0, TRACK_WINDOW_S], "fraction": [0.0, 1.0]},
            "hold": {"time_s": [0.0, HOLD_SETTLE_S], "fraction": [0.0, 1.0]},
            "hold_shift_ratio": HOLD_SHIFT_HZ / 3.2e9,
            "hold_settle_s": HOLD_SETTLE_S,
            "hold_release_s": TRACK_WINDOW_S,
        },
    }
    write_params(arguments.out, params)
    print(f"nominal: wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    main()
