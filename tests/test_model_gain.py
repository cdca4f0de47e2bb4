# Pump gain table of the model bench

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
sys.path.insert(0, os.path.dirname(__file__))

import bench as model_bench  # noqa: E402
from fit import FitError, charge_table_check, chord_gain, gain_ratio_range, gain_ratios, small_signal_gain  # noqa: E402
from model_cases import simple_params  # noqa: E402
from params import ParamsError, validate  # noqa: E402
from plant import Plant, charge_departure, charge_departures  # noqa: E402
from waves import MeasureError  # noqa: E402

ERRORS = [-200e-12, -100e-12, -50e-12, -20e-12, -10e-12, 0.0, 10e-12, 20e-12, 50e-12, 100e-12, 200e-12]


def overshoot_charge(error, small=730e-6, large=520e-6, knee=20e-12, offset=2e-15):
    """Charge with a slope of small up to the knee and large beyond it, as a pump that overshoots gives."""
    inner = small * max(min(error, knee), -knee)
    outer = large * (error - max(min(error, knee), -knee))
    return offset + inner + outer


def test_slopes_of_a_known_table():
    print("a pump at 730 uA within 20 ps and 520 uA beyond gives those slopes and their chord")
    charges = [overshoot_charge(error) for error in ERRORS]
    assert small_signal_gain(ERRORS, charges) == pytest.approx(730e-6, rel=1e-9)
    assert chord_gain(ERRORS, charges, 20e-12) == pytest.approx(730e-6, rel=1e-9)
    large = (730e-6 * 20e-12 + 520e-6 * 180e-12) / 200e-12
    assert chord_gain(ERRORS, charges, 200e-12) == pytest.approx(large, rel=1e-9)
    (low, low_at), (high, high_at) = gain_ratio_range({"vmid": (ERRORS, charges)})
    assert high == pytest.approx(730e-6 / large, rel=1e-9) and high_at == "vmid"
    assert low == high and low_at == "vmid"

    # a falling table gives a negative slope, not a positive one
    assert small_signal_gain(ERRORS, [-charge for charge in charges]) == pytest.approx(-730e-6, rel=1e-9)


def test_gain_ratio_range_takes_both_ends_in_either_order():
    print("the range runs from the lock point with the smallest ratio to the one with the largest, in either order")
    flat = [overshoot_charge(error, 520e-6, 520e-6) for error in ERRORS]
    steep = [overshoot_charge(error, 1040e-6, 520e-6) for error in ERRORS]
    # half the tail current within +-20 ps, as a pump in deep triode gives
    weak = [overshoot_charge(error, 260e-6, 520e-6) for error in ERRORS]
    tables = [("vc_lo", weak), ("vmid", flat), ("vc_hi", steep)]
    for order in (tables, tables[::-1], [tables[1], tables[2], tables[0]]):
        (low, low_at), (high, high_at) = gain_ratio_range({label: (ERRORS, row) for label, row in order})
        assert high_at == "vc_hi" and low_at == "vc_lo"
        assert high == pytest.approx(1040 / ((1040 * 20 + 520 * 180) / 200), rel=1e-9)
        assert low == pytest.approx(260 / ((260 * 20 + 520 * 180) / 200), rel=1e-9)
        assert low < 0.9 < 1.1 < high
    ratios = gain_ratios({"vmid": (ERRORS, flat)})
    assert ratios == {"vmid": pytest.approx(1.0, rel=1e-9)}


def test_slopes_need_their_points():
    print("a table without the +-20 ps points, or with one side only, fails")
    charges = [overshoot_charge(error) for error in ERRORS]
    short = [(error, charge) for error, charge in zip(ERRORS, charges) if abs(error) != 20e-12]
    with pytest.raises(FitError):
        chord_gain([error for error, _ in short], [charge for _, charge in short], 20e-12)
    with pytest.raises(FitError):
        small_signal_gain(ERRORS[5:], charges[5:])
    with pytest.raises(FitError):
        gain_ratio_range({})
    with pytest.raises(FitError):
        gain_ratio_range({"vmid": (ERRORS, [0.0] * len(ERRORS))})


def test_garbled_charge_tables_fail():
    print("a table out of order, without zero, of the wrong length or falling fails")
    charges = [overshoot_charge(error) for error in ERRORS]
    charge_table_check(ERRORS, [charges])
    with pytest.raises(FitError):
        charge_table_check(ERRORS[::-1], [charges])
    with pytest.raises(FitError):
        charge_table_check(ERRORS[:5] + ERRORS[6:], [charges[:5] + charges[6:]])
    with pytest.raises(FitError):
        charge_table_check(ERRORS, [charges[:-1]])
    with pytest.raises(FitError):
        charge_table_check(ERRORS, [charges[::-1]])
    with pytest.raises(FitError):
        charge_table_check(ERRORS, [charges[:-1] + [float("nan")]])


def pulse_current(levels, amplitude=600e-6, step=2e-12, settle_shift=None):
    """Pump current of a gain deck: a pulse of the level's width each cycle, up when fb is late."""
    stop = model_bench.GAIN_REF_DELAY_S + levels[-1][2] * 10e-9
    time = np.arange(0.0, stop + step / 2, step)
    current = np.zeros_like(time)
    for error, first, end in levels:
        for cycle in range(first, end):
            edge = model_bench.GAIN_REF_DELAY_S + cycle * 10e-9
            start, stop_pulse = (edge, edge + error) if error > 0 else (edge + error, edge)
            level = amplitude if error > 0 else -amplitude
            if settle_shift is not None and cycle == end - 1:
                level *= settle_shift
            current[(time >= start) & (time < stop_pulse)] = level
    return time, current


def test_level_charges_of_known_pulses():
    print("pulses of 600 uA give 600 uA times the error at each level, with the sign of the error")
    levels = model_bench.gain_schedule()
    time, current = pulse_current(levels, step=0.25e-12)
    charges = model_bench.level_charges(time, current, levels)
    assert [error for error, _ in charges] == [error for error, _, _ in levels]
    for error, charge in charges:
        assert charge == pytest.approx(600e-6 * error, abs=0.2e-15)


def test_level_charges_fail_unsettled_or_short():
    print("a level whose last cycle moves, or a run cut short, fails")
    levels = model_bench.gain_schedule()
    time, current = pulse_current(levels, settle_shift=1.1)
    with pytest.raises(MeasureError):
        model_bench.level_charges(time, current, levels)
    time, current = pulse_current(levels)
    keep = time < time[-1] - 20e-9
    with pytest.raises(MeasureError):
        model_bench.level_charges(time[keep], current[keep], levels)


def test_fb_wave_moves_each_edge_by_its_level():
    print("fb's rising edges lead or trail ref's by each level's error, 50 ps edges, 5 ns high")
    levels = model_bench.gain_schedule()
    wave = model_bench.gain_fb_wave(1.8, levels)
    assert wave.startswith("pwl(") and wave.endswith(")")
    values = [float(value) for value in wave[4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    rises = [first for first, second in zip(points, points[1:]) if first[1] == 0 and second[1] == 1.8]
    assert len(rises) == levels[-1][2]
    for error, first, end in levels:
        for cycle in range(first, end):
            assert rises[cycle][0] == pytest.approx(model_bench.GAIN_REF_DELAY_S + cycle * 10e-9 + error, abs=1e-15)
    late = next(cycle for error, cycle, _ in levels if error == 200e-12)
    assert rises[late][0] - (model_bench.GAIN_REF_DELAY_S + late * 10e-9) > 0


def write_gain_runs(workdir, rows):
    levels = model_bench.gain_schedule()
    for label, (small, large) in rows.items():
        time = np.arange(0.0, model_bench.GAIN_REF_DELAY_S + levels[-1][2] * 10e-9 + 1e-12, 2e-12)
        current = np.zeros_like(time)
        for error, first, end in levels:
            charge = overshoot_charge(error, small, large, offset=0.0)
            for cycle in range(first, end):
                edge = model_bench.GAIN_REF_DELAY_S + cycle * 10e-9
                # the cycle's charge spread over 1 ns after ref's edge
                current[(time >= edge) & (time < edge + 1e-9)] = charge / 1e-9
        with open(os.path.join(workdir, f"pump_gain_{label}.txt"), "w") as handle:
            handle.write("time i(vvc1) v(vc1)\n")
            for when, value in zip(time, current):
                handle.write(f"{when:.6e} {value:.6e} 0.9\n")


class FakeCorner:
    def __init__(self, workdir, vdd=1.8):
        self.workdir = str(workdir)
        self.vdd = vdd


def test_gain_table_from_runs(tmp_path):
    print("the gain table reads each lock point's run, and gives the lowest and highest ratio with their points")
    write_gain_runs(tmp_path, {"vc_lo": (600e-6, 500e-6), "vmid": (730e-6, 520e-6), "vc_hi": (260e-6, 520e-6)})
    table, gains, ((low, low_at), (ratio, worst)) = model_bench.gain_table(FakeCorner(tmp_path))
    assert table["phase_error_s"] == sorted(table["phase_error_s"]) and len(table["charge_c"]) == 3
    assert gains["vmid"]["small_a"] == pytest.approx(730e-6, rel=2e-3)
    assert gains["vc_lo"]["small_a"] == pytest.approx(600e-6, rel=2e-3)
    assert gains["vmid"]["chord_large_a"] == pytest.approx((730 * 20 + 520 * 180) / 200 * 1e-6, rel=2e-3)
    assert worst == "vmid" and ratio == pytest.approx(730 / ((730 * 20 + 520 * 180) / 200), rel=3e-3)
    assert low_at == "vc_hi" and low == pytest.approx(260 / ((260 * 20 + 520 * 180) / 200), rel=3e-3)
    validate(dict(simple_params(), pump=dict(simple_params()["pump"], charge_table=table)))

    os.remove(tmp_path / "pump_gain_vc_hi.txt")
    with pytest.raises(MeasureError):
        model_bench.gain_table(FakeCorner(tmp_path))


def table_params(small=1040e-6, large=520e-6):
    params = simple_params(icp_a=large)
    params["pump"]["charge_table"] = {
        "vctrl_v": [0.5, 1.3],
        "phase_error_s": ERRORS,
        "charge_c": [[overshoot_charge(error, small, large, offset=0.0) for error in ERRORS]] * 2,
    }
    return params


def test_departure_is_the_table_less_its_chords():
    print("the departure is zero at zero and at the ends, and the table less its chords between them")
    departures = charge_departures(table_params()["pump"])
    assert charge_departures(simple_params()["pump"]) is None
    chord = (1040e-6 * 20e-12 + 520e-6 * 180e-12) / 200e-12
    for error in (-200e-12, 0.0, 200e-12, 300e-12, -1e-9):
        assert charge_departure(departures, error, 0.9) == pytest.approx(0.0, abs=1e-22)
    assert charge_departure(departures, 20e-12, 0.9) == pytest.approx((1040e-6 - chord) * 20e-12, rel=1e-9)
    assert charge_departure(departures, -20e-12, 0.9) == pytest.approx(-(1040e-6 - chord) * 20e-12, rel=1e-9)
    assert charge_departure(departures, 10e-12, 0.1) == pytest.approx((1040e-6 - chord) * 10e-12, rel=1e-9)


def total_charge(plant):
    return plant.c1_f * plant.zero_v + plant.c2_f * plant.vctrl_v


@pytest.mark.parametrize("error", [20e-12, -20e-12])
def test_plant_adds_the_departure_of_each_pulse(error):
    print(f"a {error * 1e12:+.0f} ps pulse lands the table's extra charge, with the pulse's sign")
    chord = (1040e-6 * 20e-12 + 520e-6 * 180e-12) / 200e-12
    plain = simple_params(icp_a=chord)
    tabled = table_params()
    tabled["pump"]["up_a"] = tabled["pump"]["dn_a"] = [chord] * 3
    charges = []
    for params in (plain, tabled):
        plant = Plant(params, 20, 0.9, 27.0, phase_error_s=error)
        before = total_charge(plant)
        plant.step(20, False, True, 27.0)
        charges.append(total_charge(plant) - before)
    assert charges[0] == pytest.approx(chord * error, rel=0.02)
    assert charges[1] - charges[0] == pytest.approx((1040e-6 - chord) * error, rel=0.02)


def test_garbled_charge_table_in_a_parameter_set_fails():
    print("a parameter set whose charge table is short, out of order or falling fails")
    validate(table_params())
    for change in (lambda table: table.update(phase_error_s=ERRORS[::-1]),
                   lambda table: table.update(charge_c=[row[:-1] for row in table["charge_c"]]),
                   lambda table: table.update(charge_c=[row[::-1] for row in table["charge_c"]]),
                   lambda table: table.update(vctrl_v=[0.5]),
                   lambda table: table.update(phase_error_s=[error for error in ERRORS if error]),
                   lambda table: table.pop("charge_c")):
        params = table_params()
        change(params["pump"]["charge_table"])
        with pytest.raises(ParamsError):
            validate(params)
