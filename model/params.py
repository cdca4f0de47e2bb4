# Loop model parameters

import json
import math

REQUIRED = {
    "source": str,
    "corner": str,
    "vdd_v": float,
    "temp_c": float,
    "fref_hz": float,
    "division": int,
    "oscillator": dict,
    "pump": dict,
    "filter": dict,
    "monitor": dict,
    "bank": dict,
}

SECTIONS = {
    "oscillator": ("temps_c", "vctrl_v", "band0_s2", "unit_s2", "kvco_hz_per_v"),
    "pump": ("vctrl_v", "up_a", "dn_a", "offset_c"),
    "filter": ("r1_ohm", "c1_f", "c2_f", "preset_ohm"),
    "monitor": ("vmid_v", "vc_lo_v", "vc_mid_v", "vc_hi_v", "hysteresis_v"),
    "bank": ("track", "hold", "hold_shift_ratio", "hold_settle_s", "hold_release_s"),
}


COMPARATORS = ("vc_lo", "vc_mid", "vc_hi")


class ParamsError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{name} is not a finite number: {value!r}")
    return float(value)


def _numbers(name, values, length=None):
    if not isinstance(values, list) or not values:
        raise ParamsError(f"{name} is not a list of numbers")
    result = [_number(f"{name}[{index}]", value) for index, value in enumerate(values)]
    if length is not None and len(result) != length:
        raise ParamsError(f"{name} has {len(result)} values, expected {length}")
    return result


def _ascending(name, values):
    if any(second <= first for first, second in zip(values, values[1:])):
        raise ParamsError(f"{name} is not strictly ascending")


def _profile(name, profile):
    if not isinstance(profile, dict):
        raise ParamsError(f"{name} is not an object")
    times = _numbers(f"{name}.time_s", profile.get("time_s"))
    fractions = _numbers(f"{name}.fraction", profile.get("fraction"), len(times))
    _ascending(f"{name}.time_s", times)
    if times[0] != 0.0 or fractions[0] != 0.0 or fractions[-1] != 1.0:
        raise ParamsError(f"{name} must start at (0, 0) and end at fraction 1")
    _ascending(f"{name}.fraction", fractions)


def _charge_table(table):
    if not isinstance(table, dict):
        raise ParamsError("pump.charge_table is not an object")
    grid = _numbers("pump.charge_table.vctrl_v", table.get("vctrl_v"))
    _ascending("pump.charge_table.vctrl_v", grid)
    errors = _numbers("pump.charge_table.phase_error_s", table.get("phase_error_s"))
    _ascending("pump.charge_table.phase_error_s", errors)
    if len(errors) < 3 or not errors[0] < 0 < errors[-1] or min(abs(error) for error in errors) > 0.5e-12:
        raise ParamsError("pump.charge_table.phase_error_s must run from fb early through zero to fb late")
    rows = table.get("charge_c")
    if not isinstance(rows, list) or len(rows) != len(grid):
        raise ParamsError("pump.charge_table.charge_c needs one row a control voltage")
    for index, row in enumerate(rows):
        values = _numbers(f"pump.charge_table.charge_c[{index}]", row, len(errors))
        if any(second <= first for first, second in zip(values, values[1:])):
            raise ParamsError(f"pump.charge_table.charge_c[{index}] does not rise with the phase error")


def validate(params):
    """Check a parameter dict against the schema and raise ParamsError on the first fault."""
    if not isinstance(params, dict):
        raise ParamsError("parameters are not a JSON object")
    for key, kind in REQUIRED.items():
        if key not in params:
            raise ParamsError(f"missing {key}")
        if kind is float:
            _number(key, params[key])
        elif kind is int:
            if isinstance(params[key], bool) or not isinstance(params[key], int) or params[key] < 1:
                raise ParamsError(f"{key} is not a positive whole number")
        elif not isinstance(params[key], kind):
            raise ParamsError(f"{key} is not a {kind.__name__}")
    for section, keys in SECTIONS.items():
        for key in keys:
            if key not in params[section]:
                raise ParamsError(f"missing {section}.{key}")

    # oscillator table
    oscillator = params["oscillator"]
    temps = _numbers("oscillator.temps_c", oscillator["temps_c"])
    grid = _numbers("oscillator.vctrl_v", oscillator["vctrl_v"])
    _ascending("oscillator.temps_c", temps)
    _ascending("oscillator.vctrl_v", grid)
    rows = oscillator["band0_s2"]
    if not isinstance(rows, list) or len(rows) != len(temps):
        raise ParamsError("oscillator.band0_s2 needs one row a temperature")
    for index, row in enumerate(rows):
        values = _numbers(f"oscillator.band0_s2[{index}]", row, len(grid))
        if min(values) <= 0:
            raise ParamsError("oscillator.band0_s2 must be positive")
    units = _numbers("oscillator.unit_s2", oscillator["unit_s2"], len(temps))
    if min(units) <= 0:
        raise ParamsError("oscillator.unit_s2 must be positive, a unit lowers the frequency")
    gains = oscillator["kvco_hz_per_v"]
    if not isinstance(gains, dict) or not gains:
        raise ParamsError("oscillator.kvco_hz_per_v needs at least one band")
    for band, values in gains.items():
        if not band.isdigit():
            raise ParamsError(f"oscillator.kvco_hz_per_v key {band!r} is not a band number")
        if min(_numbers(f"oscillator.kvco_hz_per_v[{band}]", values, 3)) <= 0:
            raise ParamsError(f"oscillator.kvco_hz_per_v[{band}] must be positive")

    # pump table
    pump = params["pump"]
    grid = _numbers("pump.vctrl_v", pump["vctrl_v"])
    _ascending("pump.vctrl_v", grid)
    for key in ("up_a", "dn_a"):
        if min(_numbers(f"pump.{key}", pump[key], len(grid))) < 0:
            raise ParamsError(f"pump.{key} must not be negative")
    _numbers("pump.offset_c", pump["offset_c"], len(grid))
    if "charge_table" in pump:
        _charge_table(pump["charge_table"])

    # filter, monitor and bank
    for key in SECTIONS["filter"]:
        if _number(f"filter.{key}", params["filter"][key]) <= 0:
            raise ParamsError(f"filter.{key} must be positive")
    for key in SECTIONS["monitor"]:
        _number(f"monitor.{key}", params["monitor"][key])
    monitor = params["monitor"]
    if not monitor["vc_lo_v"] < monitor["vc_mid_v"] < monitor["vc_hi_v"]:
        raise ParamsError("monitor thresholds are not in the order vc_lo, vc_mid, vc_hi")
    if _number("monitor.hysteresis_v", monitor["hysteresis_v"]) < 0:
        raise ParamsError("monitor.hysteresis_v must not be negative")
    for comparator in COMPARATORS:
        key = f"{comparator}_hysteresis_v"
        if key in monitor and _number(f"monitor.{key}", monitor[key]) <= 0:
            raise ParamsError(f"monitor.{key} must be positive")
    if "trips_v" in monitor:
        trips = monitor["trips_v"]
        if not isinstance(trips, dict) or sorted(trips) != sorted(COMPARATORS):
            raise ParamsError("monitor.trips_v needs vc_lo, vc_mid and vc_hi")
        for comparator, pair in trips.items():
            lower, upper = _numbers(f"monitor.trips_v.{comparator}", pair, 2)
            if lower >= upper:
                raise ParamsError(f"monitor.trips_v.{comparator} must be [falling trip, rising trip]")
    bank = params["bank"]
    _profile("bank.track", bank["track"])
    _profile("bank.hold", bank["hold"])
    _number("bank.hold_shift_ratio", bank["hold_shift_ratio"])
    for key in ("hold_settle_s", "hold_release_s"):
        if _number(f"bank.{key}", bank[key]) <= 0:
            raise ParamsError(f"bank.{key} must be positive")
    if "temperature" in params:
        _temperature(params["temperature"], len(grid))
    return params


def _temperature(section, pump_points):
    if not isinstance(section, dict):
        raise ParamsError("temperature is not an object")
    temps = _numbers("temperature.temps_c", section.get("temps_c"))
    _ascending("temperature.temps_c", temps)
    for key in ("pump", "filter", "track"):
        if not isinstance(section.get(key), list) or len(section[key]) != len(temps):
            raise ParamsError(f"temperature.{key} needs one entry a temperature")
    for index, (pump, values, track) in enumerate(zip(section["pump"], section["filter"], section["track"])):
        if not isinstance(pump, dict) or not isinstance(values, dict):
            raise ParamsError(f"temperature entry {index} is not an object")
        for key in ("up_a", "dn_a"):
            if min(_numbers(f"temperature.pump[{index}].{key}", pump.get(key), pump_points)) < 0:
                raise ParamsError(f"temperature.pump[{index}].{key} must not be negative")
        _numbers(f"temperature.pump[{index}].offset_c", pump.get("offset_c"), pump_points)
        for key in ("r1_ohm", "c1_f", "c2_f"):
            if _number(f"temperature.filter[{index}].{key}", values.get(key)) <= 0:
                raise ParamsError(f"temperature.filter[{index}].{key} must be positive")
        _profile(f"temperature.track[{index}]", track)


def load_params(path):
    """Read and check a parameter file.

    A parameter file is one JSON object. Times are in s, voltages in V, currents in A, charges in C,
    capacitances in F, resistances in ohm and frequencies in Hz.

      source          text: the runs and commit that gave the figures
      corner          corner name (tt, ss_hot, ff_cold)
      vdd_v           supply
      temp_c          the corner's temperature
      fref_hz         reference frequency (100e6)
      division        feedback division (32)

      oscillator      f(band, vctrl, T) = 1 / sqrt(band0_s2(vctrl, T) + units(band) * unit_s2(T)),
                      where units(band) is the number of bank units on beyond unit 0
        temps_c       temperatures of the table rows, ascending
        vctrl_v       control voltages of the table columns, ascending
        band0_s2      one row a temperature: 1/f^2 of band 0 at each control voltage
        unit_s2       one value a temperature: what one bank unit adds to 1/f^2
        kvco_hz_per_v per band that holds 3.2 GHz in the window at the corner's temperature:
                      {"BAND": [Kvco at vc_lo, vmid, vc_hi, each referred to 3.2 GHz]}

      pump            charge a cycle Q(e) = up_a * e + offset_c for fb late by e > 0, -dn_a * |e| + offset_c
                      for fb early, at icp code 1; the other codes scale the currents by (3 + code) / 4
        vctrl_v       control voltages of the table, ascending
        up_a, dn_a    up and down currents at each control voltage
        offset_c      net charge a cycle with ref and fb in phase, at each control voltage
        charge_table  optional: {"vctrl_v": [...], "phase_error_s": [...], "charge_c": [[...], ...]}, the
                      measured charge a cycle against phase error (ascending through zero) at each control
                      voltage; the plant adds each pulse's departure from the chords to the table's ends

      filter
        r1_ohm        series resistor
        c1_f          series capacitor
        c2_f          all capacitance on vctrl (MIM, pump, varactors, monitor)
        preset_ohm    resistance of the hold switch from vctrl to vmid

      monitor
        vmid_v, vc_lo_v, vc_mid_v, vc_hi_v   preset level and comparator thresholds
        hysteresis_v  full width of the hysteresis, the widest of the three where they were measured
        vc_lo_hysteresis_v, vc_mid_hysteresis_v, vc_hi_hysteresis_v
                      optional: each comparator's own full width, which the model then takes
        trips_v       optional: {"vc_lo": [falling trip, rising trip], ...}, vctrl at which each
                      comparator changes state in the monitor's DC sweeps down and up

      temperature     optional: the pump, filter and hold-low unit profile at several temperatures, which
                      the model interpolates at each step's temperature in place of those above
        temps_c       temperatures, ascending
        pump          one {"up_a", "dn_a", "offset_c"} a temperature, on pump.vctrl_v
        filter        one {"r1_ohm", "c1_f", "c2_f"} a temperature
        track         one {"time_s", "fraction"} a temperature

      bank            a unit's capacitance against time after its code changes (0 to 1 of its swing)
        track         {"time_s": [...], "fraction": [...]}, hold low
        hold          {"time_s": [...], "fraction": [...]}, hold high
        hold_shift_ratio    relative frequency shift with hold high against hold low
        hold_settle_s       time constant with which that shift appears when hold rises
        hold_release_s      time constant with which it decays after hold falls
    """
    try:
        with open(path) as handle:
            params = json.load(handle)
    except FileNotFoundError:
        raise ParamsError(f"no parameter file {path}") from None
    except json.JSONDecodeError as problem:
        raise ParamsError(f"{path}: not JSON: {problem}") from None
    return validate(params)


def write_params(path, params):
    """Check a parameter dict and write it as JSON."""
    validate(params)
    with open(path, "w") as handle:
        json.dump(params, handle, indent=1)
        handle.write("\n")

