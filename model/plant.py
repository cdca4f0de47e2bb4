# Sampled loop with the oscillator bank

import bisect
import copy
import math

BANK_UNITS = 40
NEWTON_STEPS = 6
EDGE_TOLERANCE = 1e-9
IDLE, UP, DOWN = 0, 1, -1
# The pump and filter are weighed again only once the temperature has moved this far, because weighing
# them at every step of a ramp more than doubled the step's CPU
BLOCKS_STEP_C = 0.01


def interpolate(grid, values, x):
    """Piecewise-linear value and slope of a table at x, held flat beyond its ends."""
    if x <= grid[0]:
        return values[0], 0.0
    if x >= grid[-1]:
        return values[-1], 0.0
    index = bisect.bisect_right(grid, x) - 1
    x0, x1 = grid[index], grid[index + 1]
    slope = (values[index + 1] - values[index]) / (x1 - x0)
    return values[index] + slope * (x - x0), slope


def segment_slopes(grid, values):
    """Slope of each segment of a table, worked out as interpolate does."""
    return [(values[index + 1] - values[index]) / (grid[index + 1] - grid[index]) for index in range(len(grid) - 1)]


def table_value(grid, values, slopes, x):
    """Value of interpolate at x from the table's own segment slopes."""
    if x <= grid[0]:
        return values[0]
    if x >= grid[-1]:
        return values[-1]
    index = bisect.bisect_right(grid, x) - 1
    return values[index] + slopes[index] * (x - grid[index])


def icp_scale(icp_code):
    """Pump current of register code icp[1:0] over the code 1 current: three fixed units plus the code."""
    if icp_code not in (0, 1, 2, 3):
        raise ValueError(f"icp code {icp_code} is not 0 to 3")
    return (3 + icp_code) / 4


def pump_currents_a(pump, vctrl_v, vdd_v, icp_code=1):
    """Up and down current at vctrl, falling to zero at the rail that each one drives towards."""
    grid = pump["vctrl_v"]
    up, _ = interpolate(grid, pump["up_a"], vctrl_v)
    down, _ = interpolate(grid, pump["dn_a"], vctrl_v)
    if vctrl_v > grid[-1]:
        up *= max(0.0, (vdd_v - vctrl_v) / (vdd_v - grid[-1]))
    if vctrl_v < grid[0]:
        down *= max(0.0, vctrl_v / grid[0])
    scale = icp_scale(icp_code)
    return up * scale, down * scale


def pump_offset_c(pump, vctrl_v):
    """Net charge a cycle with ref and fb in phase."""
    return interpolate(pump["vctrl_v"], pump["offset_c"], vctrl_v)[0]


def charge_departures(pump):
    """Each row of the pump's charge table less its chords from zero to the table's ends, or None.

    The plant's currents give a charge that is linear in the pulse, so the table's departure from that
    line is added at the end of each pulse. It is zero at zero and at either end, and held at zero beyond."""
    table = pump.get("charge_table")
    if table is None:
        return None
    errors = table["phase_error_s"]
    zero = min(range(len(errors)), key=lambda index: abs(errors[index]))
    rows = []
    for row in table["charge_c"]:
        late = (row[-1] - row[zero]) / errors[-1]
        early = (row[zero] - row[0]) / -errors[0]
        rows.append([charge - row[zero] - (late if error > 0 else early) * error for error, charge in zip(errors, row)])
    return table["vctrl_v"], errors, rows


def charge_departure(departures, phase_error_s, vctrl_v):
    """Departure of the pump's charge from its linear currents for one pulse, interpolated in error and vctrl."""
    grid, errors, rows = departures
    if not errors[0] < phase_error_s < errors[-1]:
        return 0.0
    values = [interpolate(errors, row, phase_error_s)[0] for row in rows]
    return interpolate(grid, values, vctrl_v)[0] if len(grid) > 1 else values[0]


def pump_charge(phase_error_s, up_a, dn_a, offset_c):
    """Charge a cycle into vctrl for fb late by phase_error_s (positive) or early (negative)."""
    if phase_error_s >= 0:
        return up_a * phase_error_s + offset_c
    return dn_a * phase_error_s + offset_c


def filter_step(vctrl_v, zero_v, current_a, duration_s, r1_ohm, c1_f, c2_f):
    """Exact filter state after a constant current into vctrl: (vctrl, zero node, integral of vctrl)."""
    total = c1_f + c2_f
    tau = r1_ohm * c1_f * c2_f / total
    charge = c1_f * zero_v + c2_f * vctrl_v
    across = vctrl_v - zero_v
    across_end = current_a * r1_ohm * c1_f / total
    decay = math.exp(-duration_s / tau)
    across_after = across_end + (across - across_end) * decay
    charge_after = charge + current_a * duration_s
    integral = (charge * duration_s + 0.5 * current_a * duration_s * duration_s
                + c1_f * (across_end * duration_s + (across - across_end) * tau * (1 - decay))) / total
    return (charge_after + c1_f * across_after) / total, (charge_after - c2_f * across_after) / total, integral


def temperature_rows(temps, temp_c):
    """Rows of the oscillator table either side of temp_c and the weight of the upper one, held at the ends."""
    if temp_c <= temps[0]:
        return 0, 0, 0.0
    if temp_c >= temps[-1]:
        return len(temps) - 1, len(temps) - 1, 0.0
    low = bisect.bisect_right(temps, temp_c) - 1
    return low, low + 1, (temp_c - temps[low]) / (temps[low + 1] - temps[low])


def blend(first, second, weight):
    """Values of two rows weighed (1 - weight) and weight."""
    return [a * (1 - weight) + b * weight for a, b in zip(first, second)]


def blend_profiles(first, second, weight):
    """Unit profile between two measured ones: the time to reach each fraction, weighed."""
    fractions = sorted(set(first["fraction"]) | set(second["fraction"]))
    times = blend([interpolate(first["fraction"], first["time_s"], value)[0] for value in fractions],
                  [interpolate(second["fraction"], second["time_s"], value)[0] for value in fractions], weight)
    return times, fractions


def oscillator_inverse_square(oscillator, units_on, vctrl_v, temp_c):
    """1/f^2 of the bank and varactor, and its slope against vctrl."""
    temps = oscillator["temps_c"]
    grid = oscillator["vctrl_v"]
    rows = oscillator["band0_s2"]
    low, high, weight = temperature_rows(temps, temp_c)
    base_low, slope_low = interpolate(grid, rows[low], vctrl_v)
    base_high, slope_high = interpolate(grid, rows[high], vctrl_v)
    unit = oscillator["unit_s2"][low] * (1 - weight) + oscillator["unit_s2"][high] * weight
    value = base_low * (1 - weight) + base_high * weight + (units_on - 1) * unit
    slope = slope_low * (1 - weight) + slope_high * weight
    return value, slope


def oscillator_frequency(oscillator, units_on, vctrl_v, temp_c):
    """Oscillator frequency in Hz and its gain in Hz/V for a bank with units_on units on."""
    value, slope = oscillator_inverse_square(oscillator, units_on, vctrl_v, temp_c)
    frequency = value ** -0.5
    return frequency, -0.5 * slope * frequency ** 3


def comparator_trips(monitor):
    """Falling and rising trip of each comparator in vctrl.

    The measured trips are taken where the set has them. Otherwise the comparator's own hysteresis, or the
    common one, is centred on its threshold."""
    measured = monitor.get("trips_v", {})
    trips = {}
    for name in ("vc_lo", "vc_mid", "vc_hi"):
        if name in measured:
            trips[name] = tuple(measured[name])
        else:
            width = monitor.get(f"{name}_hysteresis_v", monitor["hysteresis_v"])
            trips[name] = (monitor[f"{name}_v"] - width / 2, monitor[f"{name}_v"] + width / 2)
    return trips


def comparator(state, level, trips):
    """Whether level is above a comparator with falling and rising trips, holding state between them."""
    return level > trips[0 if state else 1]


class Plant:
    """Sampled loop with the oscillator bank, one step a reference cycle.

    The oscillator, pump current, filter and bank values are read when the plant is made. The pump's
    offset table is read at every detector reset, so a bench can change that list in place.
    """

    # Fixed slots, because the step reads and writes many attributes every cycle, and an instance
    # dict of this size is searched on each access
    __slots__ = (
        # parameters, tables and constants
        "params", "oscillator", "pump", "monitor", "bank", "vdd_v", "period_s", "division", "r1_ohm", "c1_f",
        "c2_f", "preset_ohm", "freq_scale", "freq_offset_hz", "vctrl_pin_v", "temps_c", "grid_v", "rows_s2",
        "row_slopes", "unit_s2", "temp_weights", "pump_grid_v", "up_a", "dn_a", "up_slopes", "dn_slopes",
        "departures", "pulse_start_s", "icp_code", "icp_scale", "total_f", "tau_s", "preset_decay", "settle_decay", "release_decay",
        "track_time", "track_fraction", "hold_time", "hold_fraction", "trips_v", "blocks",
        "blocks_temp_c", "track_temp_c",
        # loop state
        "time_s", "vctrl_v", "zero_v", "state", "hold_shift", "units", "units_on", "band", "band_at_start",
        "moving", "frozen", "cycles_left", "last_fb_s", "vc_hi", "vc_mid", "vc_lo",
        # oscillator over the present step
        "base_v", "base_hz", "gain_hz_per_v", "ramp_hz_per_s", "elapsed_s",
    )

    def __init__(self, params, band, vctrl_v, temp_c, freq_scale=1.0, freq_offset_hz=0.0, vctrl_pin_v=None,
                 phase_error_s=0.0, zero_v=None):
        self.params = params
        self.oscillator = params["oscillator"]
        self.pump = params["pump"]
        self.monitor = params["monitor"]
        self.bank = params["bank"]
        self.vdd_v = params["vdd_v"]
        self.period_s = 1.0 / params["fref_hz"]
        self.division = params["division"]
        filter_values = params["filter"]
        self.r1_ohm = filter_values["r1_ohm"]
        self.c1_f = filter_values["c1_f"]
        self.c2_f = filter_values["c2_f"]
        self.preset_ohm = filter_values["preset_ohm"]
        self.freq_scale = freq_scale
        self.freq_offset_hz = freq_offset_hz
        self.vctrl_pin_v = vctrl_pin_v

        # oscillator and pump tables with their segment slopes
        oscillator = self.oscillator
        self.temps_c = oscillator["temps_c"]
        self.grid_v = oscillator["vctrl_v"]
        self.rows_s2 = oscillator["band0_s2"]
        self.row_slopes = [segment_slopes(self.grid_v, row) for row in self.rows_s2]
        self.unit_s2 = oscillator["unit_s2"]
        self.weigh_temperature(temp_c)
        pump = self.pump
        self.pump_grid_v = pump["vctrl_v"]
        self.up_a = pump["up_a"]
        self.dn_a = pump["dn_a"]
        self.up_slopes = segment_slopes(self.pump_grid_v, self.up_a)
        self.dn_slopes = segment_slopes(self.pump_grid_v, self.dn_a)
        self.departures = charge_departures(pump)
        self.icp_code = None
        self.icp_scale = icp_scale(1)

        # filter constants, and the decays over one period under hold
        self.total_f = self.c1_f + self.c2_f
        self.tau_s = self.r1_ohm * self.c1_f * self.c2_f / self.total_f
        self.preset_decay = math.exp(-self.period_s / ((self.r1_ohm + self.preset_ohm) * self.c1_f))
        self.settle_decay = math.exp(-self.period_s / self.bank["hold_settle_s"])
        self.release_decay = math.exp(-self.period_s / self.bank["hold_release_s"])

        # profiles of a moving unit
        self.track_time = self.bank["track"]["time_s"]
        self.track_fraction = self.bank["track"]["fraction"]
        self.hold_time = self.bank["hold"]["time_s"]
        self.hold_fraction = self.bank["hold"]["fraction"]

        # pump, filter and track profile at the step's temperature where the set has them at several
        self.blocks = params.get("temperature")
        self.blocks_temp_c = None
        self.track_temp_c = None
        if self.blocks is not None:
            self.weigh_blocks(temp_c)

        # loop state
        self.time_s = 0.0
        self.vctrl_v = vctrl_pin_v if vctrl_pin_v is not None else vctrl_v
        self.zero_v = self.vctrl_v if zero_v is None else zero_v
        self.state = IDLE
        self.pulse_start_s = 0.0
        self.hold_shift = 0.0
        self.units = [1.0 if unit <= band else 0.0 for unit in range(BANK_UNITS)]
        self.units_on = sum(self.units)
        self.band = band
        self.band_at_start = band
        self.moving = {}

        # first fb edge placed phase_error_s from the first ref edge, at t = 0
        self.frozen = False
        frequency = self.frequency_hz(self.vctrl_v, temp_c)[0]
        if phase_error_s > 0:
            self.cycles_left = phase_error_s * frequency
            self.last_fb_s = phase_error_s - self.division / frequency
        else:
            self.cycles_left = self.division + phase_error_s * frequency
            self.last_fb_s = phase_error_s
            self.state = DOWN
            self.pulse_start_s = phase_error_s

        # comparators at their falling and rising trips
        self.trips_v = comparator_trips(self.monitor)
        self.vc_hi = self.vctrl_v > self.monitor["vc_hi_v"]
        self.vc_mid = self.vctrl_v > self.monitor["vc_mid_v"]
        self.vc_lo = self.vctrl_v < self.monitor["vc_lo_v"]

    def copy(self):
        """Copy of the loop state that shares the parameters and tables."""
        clone = copy.copy(self)
        clone.units = list(self.units)
        clone.moving = dict(self.moving)
        return clone

    # oscillator with the bank's present state
    def weigh_temperature(self, temp_c):
        """Keep the rows either side of temp_c, their weights and the unit's 1/f^2 there."""
        low, high, weight = temperature_rows(self.temps_c, temp_c)
        unit = self.unit_s2[low] * (1 - weight) + self.unit_s2[high] * weight
        self.temp_weights = (temp_c, low, high, 1 - weight, weight, unit)

    def weigh_blocks(self, temp_c):
        """Pump tables and filter values between the measured temperatures either side of temp_c."""
        blocks = self.blocks
        low, high, weight = temperature_rows(blocks["temps_c"], temp_c)
        pumps, filters = blocks["pump"], blocks["filter"]
        self.pump = {"vctrl_v": self.pump_grid_v}
        for key in ("up_a", "dn_a", "offset_c"):
            self.pump[key] = blend(pumps[low][key], pumps[high][key], weight)
        self.up_a, self.dn_a = self.pump["up_a"], self.pump["dn_a"]
        self.up_slopes = segment_slopes(self.pump_grid_v, self.up_a)
        self.dn_slopes = segment_slopes(self.pump_grid_v, self.dn_a)
        self.r1_ohm, self.c1_f, self.c2_f = blend([filters[low][key] for key in ("r1_ohm", "c1_f", "c2_f")],
                                                  [filters[high][key] for key in ("r1_ohm", "c1_f", "c2_f")], weight)
        self.total_f = self.c1_f + self.c2_f
        self.tau_s = self.r1_ohm * self.c1_f * self.c2_f / self.total_f
        self.preset_decay = math.exp(-self.period_s / ((self.r1_ohm + self.preset_ohm) * self.c1_f))
        self.blocks_temp_c = temp_c

    def weigh_track(self):
        """Track profile at the temperature of the pump and filter, worked out only while a unit moves."""
        blocks = self.blocks
        low, high, weight = temperature_rows(blocks["temps_c"], self.blocks_temp_c)
        self.track_time, self.track_fraction = blend_profiles(blocks["track"][low], blocks["track"][high], weight)
        self.track_temp_c = self.blocks_temp_c

    def frequency_hz(self, vctrl_v, temp_c):
        """Frequency and gain with the bank, the hold shift, the scale and the offset."""
        if self.temp_weights[0] != temp_c:
            self.weigh_temperature(temp_c)
        _, low, high, low_weight, high_weight, unit = self.temp_weights

        # 1/f^2 of band 0 and its slope in the two rows, as oscillator_inverse_square gives them
        grid = self.grid_v
        if vctrl_v <= grid[0]:
            base_low, slope_low = self.rows_s2[low][0], 0.0
            base_high, slope_high = self.rows_s2[high][0], 0.0
        elif vctrl_v >= grid[-1]:
            base_low, slope_low = self.rows_s2[low][-1], 0.0
            base_high, slope_high = self.rows_s2[high][-1], 0.0
        else:
            index = bisect.bisect_right(grid, vctrl_v) - 1
            above = vctrl_v - grid[index]
            slope_low = self.row_slopes[low][index]
            slope_high = self.row_slopes[high][index]
            base_low = self.rows_s2[low][index] + slope_low * above
            base_high = self.rows_s2[high][index] + slope_high * above

        # add the bank and turn 1/f^2 into frequency and gain
        value = base_low * low_weight + base_high * high_weight + (self.units_on - 1) * unit
        slope = slope_low * low_weight + slope_high * high_weight
        frequency = value ** -0.5
        gain = -0.5 * slope * frequency ** 3
        factor = (1 + self.hold_shift) * self.freq_scale
        return frequency * factor + self.freq_offset_hz, gain * factor

    def move_bank(self, band, hold, duration_s):
        """Set the bank's targets from band and move each unit along its measured profile."""
        if band != self.band:
            if not 0 <= band < BANK_UNITS:
                raise ValueError(f"band {band} is outside 0 to {BANK_UNITS - 1}")
            for unit in range(BANK_UNITS):
                target = 1.0 if unit <= band else 0.0
                if self.units[unit] != target:
                    self.moving[unit] = target
            self.band = band
        if not self.moving:
            return
        if not hold and self.blocks is not None and self.track_temp_c != self.blocks_temp_c:
            self.weigh_track()
        times, fractions = (self.hold_time, self.hold_fraction) if hold else (self.track_time, self.track_fraction)
        for unit in list(self.moving):
            target = self.moving[unit]
            progress = self.units[unit] if target == 1.0 else 1.0 - self.units[unit]
            elapsed = interpolate(fractions, times, progress)[0] + duration_s
            progress = interpolate(times, fractions, elapsed)[0]
            if progress >= 1.0:
                self.units[unit] = target
                del self.moving[unit]
            else:
                self.units[unit] = progress if target == 1.0 else 1.0 - progress
        self.units_on = sum(self.units)

    def move_hold_shift(self, hold):
        """Let the frequency shift under hold follow hold over one period with its measured time constants."""
        if hold:
            target, decay = self.bank["hold_shift_ratio"], self.settle_decay
        else:
            target, decay = 0.0, self.release_decay
        self.hold_shift = target + (self.hold_shift - target) * decay

    def advance_to_edge(self, current_a, limit_s):
        """Move the filter by a constant current up to the next fb edge or limit_s, whichever comes first.

        Returns the time moved and whether it ends on an fb edge. A move to limit_s takes the oscillator
        cycles made from cycles_left.
        """
        moves = self.vctrl_pin_v is None and not self.frozen
        vctrl, zero, vdd = self.vctrl_v, self.zero_v, self.vdd_v
        base_hz, gain, base_v = self.base_hz, self.gain_hz_per_v, self.base_v
        ramp, elapsed = self.ramp_hz_per_s, self.elapsed_s
        cycles_left = self.cycles_left

        # terms of filter_step that stay fixed for this current
        c1, c2, total, tau = self.c1_f, self.c2_f, self.total_f, self.tau_s
        charge = c1 * zero + c2 * vctrl
        across_end = current_a * self.r1_ohm * c1 / total
        swing = vctrl - zero - across_end
        swing_tau = swing * tau
        half_current = 0.5 * current_a
        exp = math.exp

        # try the limit first, then Newton steps on the cycle count towards the edge
        duration = limit_s
        trial = 0
        settled = False
        while True:
            # filter state as filter_step gives it, clamped to the rails, and the cycles made
            if moves:
                decay = exp(-duration / tau)
                across_after = across_end + swing * decay
                charge_after = charge + current_a * duration
                integral = (charge * duration + half_current * duration * duration
                            + c1 * (across_end * duration + swing_tau * (1 - decay))) / total
                vctrl_after = (charge_after + c1 * across_after) / total
                if vctrl_after < 0.0:
                    vctrl_after = 0.0
                elif vctrl_after > vdd:
                    vctrl_after = vdd
            else:
                integral = vctrl * duration
                vctrl_after = vctrl
            cycles = base_hz * duration + gain * (integral - base_v * duration) \
                + ramp * (elapsed * duration + 0.5 * duration * duration)

            if trial == 0:
                # stop at the limit if the edge comes after it
                if cycles < cycles_left - EDGE_TOLERANCE:
                    if moves:
                        self.vctrl_v, self.zero_v = vctrl_after, (charge_after - c2 * across_after) / total
                    self.cycles_left = cycles_left - cycles
                    return limit_s, False
                duration = cycles_left / max(base_hz, 1.0)
            elif settled or trial > NEWTON_STEPS:
                # stop at the edge
                if moves:
                    self.vctrl_v, self.zero_v = vctrl_after, (charge_after - c2 * across_after) / total
                return duration, True
            else:
                rate = base_hz + gain * (vctrl_after - base_v) + ramp * (elapsed + duration)
                change = (cycles - cycles_left) / (1.0 if rate < 1.0 else rate)
                duration -= change
                settled = -1e-16 < change < 1e-16
            trial += 1
            if duration < 0.0:
                duration = 0.0
            if duration > limit_s:
                duration = limit_s

    def pump_current(self, icp_code):
        """Current into vctrl from the detector's state, falling to zero at the rail that it drives towards."""
        if icp_code != self.icp_code:
            self.icp_scale = icp_scale(icp_code)
            self.icp_code = icp_code
        if self.state == IDLE:
            return 0.0
        grid = self.pump_grid_v
        vctrl = self.vctrl_v
        if self.state == UP:
            up = table_value(grid, self.up_a, self.up_slopes, vctrl)
            if vctrl > grid[-1]:
                up *= max(0.0, (self.vdd_v - vctrl) / (self.vdd_v - grid[-1]))
            return up * self.icp_scale
        down = table_value(grid, self.dn_a, self.dn_slopes, vctrl)
        if vctrl < grid[0]:
            down *= max(0.0, vctrl / grid[0])
        return -(down * self.icp_scale)

    def reset_detector(self):
        """End an up or down pulse: the both-on reset lands the pump's offset charge, and the charge table's
        departure from the linear currents for this pulse where the set has a table."""
        if self.vctrl_pin_v is None:
            charge = pump_offset_c(self.pump, self.vctrl_v)
            if self.departures is not None:
                width = self.time_s - self.pulse_start_s
                error = width if self.state == UP else -width
                charge += charge_departure(self.departures, error, self.vctrl_v) * self.icp_scale
            vctrl = self.vctrl_v + charge / self.c2_f
            self.vctrl_v = 0.0 if vctrl < 0.0 else self.vdd_v if vctrl > self.vdd_v else vctrl
        self.state = IDLE

    def preset(self):
        """Hold for one period: vctrl tied to vmid through the preset switch, C1 charging through R1."""
        if self.vctrl_pin_v is not None:
            return
        vmid = self.monitor["vmid_v"]
        self.zero_v = vmid + (self.zero_v - vmid) * self.preset_decay
        self.vctrl_v = vmid + (self.zero_v - vmid) * self.preset_ohm / (self.r1_ohm + self.preset_ohm)

    def step(self, band, hold, ref_present, temp_c, icp_code=1):
        """Advance one reference period (or, with no reference, to the next fb edge) and report."""
        start = self.time_s
        previous_fb = self.last_fb_s
        edges = []

        # oscillator at the start, and the drift of bank and hold shift over one period
        if self.blocks is not None and not -BLOCKS_STEP_C < temp_c - self.blocks_temp_c < BLOCKS_STEP_C:
            self.weigh_blocks(temp_c)
        self.base_v = self.vctrl_v
        self.base_hz, self.gain_hz_per_v = self.frequency_hz(self.vctrl_v, temp_c)
        shift = self.hold_shift
        if band != self.band or self.moving:
            self.move_bank(band, hold, self.period_s)
        self.move_hold_shift(hold)
        self.ramp_hz_per_s = 0.0
        if self.moving or band != self.band_at_start or abs(self.hold_shift - shift) > 1e-12:
            self.ramp_hz_per_s = (self.frequency_hz(self.vctrl_v, temp_c)[0] - self.base_hz) / self.period_s
        self.band_at_start = band
        self.elapsed_s = 0.0

        if hold:
            # detector held in reset, fb edges still run
            self.state = IDLE
            self.preset()
            self.frozen = True
            end = start + self.period_s
            while True:
                duration, edge = self.advance_to_edge(0.0, end - self.time_s)
                if not edge:
                    self.time_s = end
                    break
                self.time_s += duration
                self.elapsed_s += duration
                edges.append(self.time_s)
                self.cycles_left = float(self.division)
            self.frozen = False
        elif ref_present:
            # ref edge at the start of the step
            if self.state == DOWN:
                self.reset_detector()
            elif self.state == IDLE:
                self.state = UP
                self.pulse_start_s = self.time_s
            end = start + self.period_s
            while True:
                duration, edge = self.advance_to_edge(self.pump_current(icp_code), end - self.time_s)
                if not edge:
                    self.time_s = end
                    break
                self.time_s += duration
                self.elapsed_s += duration
                edges.append(self.time_s)
                self.cycles_left = float(self.division)
                if self.state == UP:
                    self.reset_detector()
                elif self.state == IDLE:
                    self.state = DOWN
                    self.pulse_start_s = self.time_s
        else:
            # no reference: dn held on up to the next fb edge
            if self.state != DOWN:
                self.state = DOWN
                self.pulse_start_s = self.time_s
            duration, edge = self.advance_to_edge(self.pump_current(icp_code), 100 * self.period_s)
            if not edge:
                raise RuntimeError("no feedback edge within 100 reference periods")
            self.time_s += duration
            edges.append(self.time_s)
            self.cycles_left = float(self.division)

        # pair the ref edge with the nearest fb edge
        error = None
        if ref_present and not hold:
            if previous_fb is not None:
                error = previous_fb - start
            for edge in edges:
                if error is None or abs(edge - start) < abs(error):
                    error = edge - start
        if edges:
            self.last_fb_s = edges[-1]

        # comparators, each trip set by its present state
        vctrl = self.vctrl_v
        trips = self.trips_v
        self.vc_hi = vctrl > trips["vc_hi"][0 if self.vc_hi else 1]
        self.vc_mid = vctrl > trips["vc_mid"][0 if self.vc_mid else 1]
        self.vc_lo = not vctrl > trips["vc_lo"][1 if self.vc_lo else 0]
        frequency = self.base_hz + self.gain_hz_per_v * (vctrl - self.base_v) + self.ramp_hz_per_s * self.period_s
        return {
            "time_s": start,
            "fb_edges_s": edges,
            "phase_error_s": error,
            "vctrl_v": vctrl,
            "freq_hz": frequency,
            "vc_hi": self.vc_hi,
            "vc_mid": self.vc_mid,
            "vc_lo": self.vc_lo,
            "band_settled": not self.moving,
        }
