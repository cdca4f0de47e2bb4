# Model against the transistor loop on a phase step

import math

from plant import Plant

TARGET_HZ = 3.2e9
GRID_STEP_V = 0.01
GRID_HALF_SPAN_V = 0.6


def linear_oscillator(kvco_hz_per_v, lock_v, temp_c, target_hz=TARGET_HZ):
    """Oscillator table of one band whose frequency is target_hz + Kvco (vctrl - lock_v) near the lock point."""
    count = int(round(2 * GRID_HALF_SPAN_V / GRID_STEP_V)) + 1
    grid = [lock_v - GRID_HALF_SPAN_V + index * GRID_STEP_V for index in range(count)]
    row = []
    for vctrl in grid:
        frequency = target_hz + kvco_hz_per_v * (vctrl - lock_v)
        if frequency <= 0:
            raise ValueError("the linear oscillator reaches zero frequency inside its table")
        row.append(frequency ** -2)
    return {"temps_c": [temp_c], "vctrl_v": grid, "band0_s2": [row], "unit_s2": [1e-21],
            "kvco_hz_per_v": {"0": [kvco_hz_per_v] * 3}}


def charge_row(fit):
    """The pump's charge table at the lock point as a one-row table, or None where the fit has none."""
    if "charge_c" not in fit and "phase_error_s" not in fit:
        return None
    errors, charges = fit.get("phase_error_s"), fit.get("charge_c")
    if not errors or not charges or len(errors) != len(charges):
        raise ValueError("the charge table needs one charge for each phase error")
    if any(not math.isfinite(value) for value in list(errors) + list(charges)):
        raise ValueError("the charge table holds a non-finite value")
    if list(errors) != sorted(errors) or not errors[0] < 0 < errors[-1]:
        raise ValueError("the charge table's phase errors must rise through zero")
    return {"vctrl_v": [fit["lock_v"]], "phase_error_s": list(errors), "charge_c": [list(charges)]}


def step_params(fit, vdd_v, temp_c):
    """Parameters of the settling run's loop: the fitted oscillator, the pump and filter at the lock point.

    With phase_error_s and charge_c in the fit, the pump follows that charge table between its ends."""
    for key in ("kvco_hz_per_v", "lock_v", "up_a", "dn_a", "offset_c", "r1_ohm", "c1_f", "c2_f"):
        if key not in fit or not math.isfinite(fit[key]):
            raise ValueError(f"no {key} for the model comparison")
    lock = fit["lock_v"]
    pump = {"vctrl_v": [lock - 0.5, lock + 0.5], "up_a": [fit["up_a"]] * 2, "dn_a": [fit["dn_a"]] * 2,
            "offset_c": [fit["offset_c"]] * 2}
    table = charge_row(fit)
    if table is not None:
        pump["charge_table"] = table
    flat = {"bank": {"track": {"time_s": [0.0, 1e-6], "fraction": [0.0, 1.0]},
                     "hold": {"time_s": [0.0, 1e-7], "fraction": [0.0, 1.0]},
                     "hold_shift_ratio": 0.0, "hold_settle_s": 1e-7, "hold_release_s": 1e-6}}
    return dict(flat, **{
        "source": "loop bench fit at the lock point",
        "corner": "",
        "vdd_v": vdd_v,
        "temp_c": temp_c,
        "fref_hz": 100e6,
        "division": 32,
        "oscillator": linear_oscillator(fit["kvco_hz_per_v"], lock, temp_c),
        "pump": pump,
        "filter": {"r1_ohm": fit["r1_ohm"], "c1_f": fit["c1_f"], "c2_f": fit["c2_f"], "preset_ohm": 1.5e3},
        "monitor": {"vmid_v": vdd_v / 2, "vc_lo_v": vdd_v * 0.5 / 1.8, "vc_mid_v": vdd_v / 2,
                    "vc_hi_v": vdd_v * 1.3 / 1.8, "hysteresis_v": 0.01},
    })


def model_track(params, lock_v, initial_error_s, cycles, vctrl_v=None, zero_v=None):
    """Phase error of the model at each reference edge after a step.

    The filter starts at vctrl_v and zero_v where given, and in lock otherwise."""
    start = lock_v if vctrl_v is None else vctrl_v
    plant = Plant(params, 0, start, params["temp_c"], phase_error_s=initial_error_s,
                  zero_v=start if zero_v is None else zero_v)
    errors = []
    for _ in range(cycles):
        report = plant.step(0, False, True, params["temp_c"])
        errors.append(report["phase_error_s"])
    return errors


def step_mismatch(model_errors, measured_errors, step_s):
    """Largest difference between two phase-error tracks over their common cycles, as a share of the step."""
    if step_s <= 0:
        raise ValueError("the step must be positive")
    count = min(len(model_errors), len(measured_errors))
    if count < 10:
        raise ValueError(f"only {count} common cycles to compare")
    worst = 0.0
    for model, measured in zip(model_errors[:count], measured_errors[:count]):
        if model is None or not math.isfinite(model) or not math.isfinite(measured):
            raise ValueError("a track holds a missing or non-finite error")
        worst = max(worst, abs(model - measured))
    return worst / step_s
