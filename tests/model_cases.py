# Parameter sets with known answers for the model tests

import copy


def simple_params(kvco_hz_per_v=57e6, icp_a=440e-6, offset_c=0.0):
    """Bank of 40 equal units and a varactor whose 1/f^2 falls linearly, so Kvco is known at 3.2 GHz."""
    target = 3.2e9
    band = 20
    unit = 1.2e-21
    slope = -2 * kvco_hz_per_v / target ** 3
    grid = [0.1, 0.5, 0.9, 1.3, 1.7]

    # 3.2 GHz in band 20 at vmid
    base = target ** -2 - band * unit
    row = [base + slope * (v - 0.9) for v in grid]
    return copy.deepcopy({
        "source": "test set with a linear varactor",
        "corner": "tt",
        "vdd_v": 1.8,
        "temp_c": 27.0,
        "fref_hz": 100e6,
        "division": 32,
        "oscillator": {
            "temps_c": [-40.0, 27.0, 125.0],
            "vctrl_v": grid,
            "band0_s2": [row, row, row],
            "unit_s2": [unit, unit, unit],
            "kvco_hz_per_v": {"20": [kvco_hz_per_v] * 3},
        },
        "pump": {
            "vctrl_v": [0.2, 0.9, 1.6],
            "up_a": [icp_a] * 3,
            "dn_a": [icp_a] * 3,
            "offset_c": [offset_c] * 3,
        },
        "filter": {"r1_ohm": 17.6e3, "c1_f": 16e-12, "c2_f": 0.8e-12, "preset_ohm": 1.5e3},
        "monitor": {"vmid_v": 0.9, "vc_lo_v": 0.5, "vc_mid_v": 0.9, "vc_hi_v": 1.3, "hysteresis_v": 0.01},
        "bank": {
            "track": {"time_s": [0.0, 0.5e-6, 1.5e-6, 2e-6], "fraction": [0.0, 0.1, 0.9, 1.0]},
            "hold": {"time_s": [0.0, 0.1e-6, 0.2e-6], "fraction": [0.0, 0.8, 1.0]},
            "hold_shift_ratio": 0.0,
            "hold_settle_s": 50e-9,
            "hold_release_s": 1e-6,
        },
    })
