# Sampled loop with the oscillator bank

import bisect
import math

BANK_UNITS = 40
NEWTON_STEPS = 6
EDGE_TOLERANCE = 1e-9
IDLE, UP, DOWN = 0, 1, -1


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


def charge_impulse(vctrl_v, zero_v, charge_c, c2_f):
    """Filter state just after a charge lands on vctrl."""
    return vctrl_v + charge_c / c2_f, zero_v


def oscillator_inverse_square(oscillator, units_on, vctrl_v, temp_c):
    """1/f^2 of the bank and varactor, and its slope against vctrl."""
    temps = oscillator["temps_c"]
    grid = oscillator["vctrl_v"]
    rows = oscillator["band0_s2"]
    if temp_c <= temps[0]:
        low, high, weight = 0, 0, 0.0
    elif temp_c >= temps[-1]:
        low, high, weight = len(temps) - 1, len(temps) - 1, 0.0
    else:
        low = bisect.bisect_right(temps, temp_c) - 1
        high = low + 1
        weight = (temp_c - temps[low]) / (temps[high] - temps[low])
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


def comparator(state, level, threshold, hysteresis):
    """Comparator output with its hysteresis centred on the threshold."""
    if state:
        return level > threshold - hysteresis / 2
    return level > threshold + hysteresis / 2


class Plant:
    """Sampled loop with the oscillator bank, one step a reference cycle."""

    def __init__(self, params, band, vctrl_v, temp_c, freq_scale=1.0, freq_offset_hz=0.0, vctrl_pin_v=None,
                 phase_error_s=0.0):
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

        # profiles of a moving unit
        self.track_time = self.bank["track"]["time_s"]
        self.track_fraction = self.bank["track"]["fraction"]
        self.hold_time = self.bank["hold"]["time_s"]
        self.hold_fraction = self.bank["hold"]["fraction"]

        # loop state
        self.time_s = 0.0
        self.vctrl_v = vctrl_pin_v if vctrl_pin_v is not None else vctrl_v
        self.zero_v = self.vctrl_v
        self.state = IDLE
        self.hold_shift = 0.0
        self.units = [1.0 if unit <= band else 0.0 for unit in range(BANK_UNITS)]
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

        # each comparator's own hysteresis where the set measured it
        self.hysteresis = {name: self.monitor.get(f"{name}_hysteresis_v", self.monitor["hysteresis_v"])
                           for name in ("vc_lo", "vc_mid", "vc_hi")}
        self.vc_hi = self.vctrl_v > self.monitor["vc_hi_v"]
        self.vc_mid = self.vctrl_v > self.monitor["vc_mid_v"]
        self.vc_lo = self.vctrl_v < self.monitor["vc_lo_v"]

    # oscillator with the bank's present state
    def frequency_hz(self, vctrl_v, temp_c):
        """Frequency and gain with the bank, the hold shift, the scale and the offset."""
        frequency, gain = oscillator_frequency(self.oscillator, sum(self.units), vctrl_v, temp_c)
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

    def move_hold_shift(self, hold, duration_s):
        """Let the frequency shift under hold follow hold with its measured time constants."""
        if hold:
            target, tau = self.bank["hold_shift_ratio"], self.bank["hold_settle_s"]
        else:
            target, tau = 0.0, self.bank["hold_release_s"]
        self.hold_shift = target + (self.hold_shift - target) * math.exp(-duration_s / tau)

    def advance(self, current_a, duration_s):
        """Move the filter by a constant current and return the oscillator cycles made meanwhile."""
        if self.vctrl_pin_v is not None or self.frozen:
            integral = self.vctrl_v * duration_s
        else:
            self.vctrl_v, self.zero_v, integral = filter_step(self.vctrl_v, self.zero_v, current_a, duration_s,
                                                              self.r1_ohm, self.c1_f, self.c2_f)
            self.clamp()
        return self.base_hz * duration_s + self.gain_hz_per_v * (integral - self.base_v * duration_s) \
            + self.ramp_hz_per_s * (self.elapsed_s * duration_s + 0.5 * duration_s * duration_s)

    def clamp(self):
        """Hold vctrl inside the rails, as the pump's output devices do."""
        if self.vctrl_v < 0.0 or self.vctrl_v > self.vdd_v:
            self.vctrl_v = min(max(self.vctrl_v, 0.0), self.vdd_v)

    def time_to_edge(self, current_a, limit_s):
        """Time until the next fb edge with a constant current, or None if it comes after limit_s."""
        saved = (self.vctrl_v, self.zero_v)
        cycles = self.advance(current_a, limit_s)
        self.vctrl_v, self.zero_v = saved
        if cycles < self.cycles_left - EDGE_TOLERANCE:
            return None
        duration = self.cycles_left / max(self.base_hz, 1.0)
        for _ in range(NEWTON_STEPS):
            duration = min(max(duration, 0.0), limit_s)
            cycles = self.advance(current_a, duration)
            rate = self.base_hz + self.gain_hz_per_v * (self.vctrl_v - self.base_v) \
                + self.ramp_hz_per_s * (self.elapsed_s + duration)
            self.vctrl_v, self.zero_v = saved
            change = (cycles - self.cycles_left) / max(rate, 1.0)
            duration -= change
            if abs(change) < 1e-16:
                break
        return min(max(duration, 0.0), limit_s)

    def pump_current(self, icp_code):
        up, down = pump_currents_a(self.pump, self.vctrl_v, self.vdd_v, icp_code)
        if self.state == UP:
            return up
        if self.state == DOWN:
            return -down
        return 0.0

    def reset_detector(self):
        """End an up or down pulse: the both-on reset lands the pump's offset charge."""
        if self.vctrl_pin_v is None:
            self.vctrl_v, self.zero_v = charge_impulse(self.vctrl_v, self.zero_v,
                                                       pump_offset_c(self.pump, self.vctrl_v), self.c2_f)
            self.clamp()
        self.state = IDLE

    def preset(self, duration_s):
        """Hold: vctrl tied to vmid through the preset switch, C1 charging through R1."""
        if self.vctrl_pin_v is not None:
            return
        vmid = self.monitor["vmid_v"]
        decay = math.exp(-duration_s / ((self.r1_ohm + self.preset_ohm) * self.c1_f))
        self.zero_v = vmid + (self.zero_v - vmid) * decay
        self.vctrl_v = vmid + (self.zero_v - vmid) * self.preset_ohm / (self.r1_ohm + self.preset_ohm)

    def step(self, band, hold, ref_present, temp_c, icp_code=1):
        """Advance one reference period (or, with no reference, to the next fb edge) and report."""
        start = self.time_s
        previous_fb = self.last_fb_s
        edges = []

        # oscillator at the start, and the drift of bank and hold shift over one period
        self.base_v = self.vctrl_v
        self.base_hz, self.gain_hz_per_v = self.frequency_hz(self.vctrl_v, temp_c)
        shift = self.hold_shift
        self.move_bank(band, hold, self.period_s)
        self.move_hold_shift(hold, self.period_s)
        self.ramp_hz_per_s = 0.0
        if self.moving or band != self.band_at_start or abs(self.hold_shift - shift) > 1e-12:
            self.ramp_hz_per_s = (self.frequency_hz(self.vctrl_v, temp_c)[0] - self.base_hz) / self.period_s
        self.band_at_start = band
        self.elapsed_s = 0.0

        if hold:
            # detector held in reset, fb edges still run
            self.state = IDLE
            self.preset(self.period_s)
            self.frozen = True
            end = start + self.period_s
            while True:
                duration = self.time_to_edge(0.0, end - self.time_s)
                if duration is None:
                    self.cycles_left -= self.advance(0.0, end - self.time_s)
                    self.time_s = end
                    break
                self.advance(0.0, duration)
                self.time_s += duration
                self.elapsed_s += duration
                edges.append(self.time_s)
                self.cycles_left = float(self.division)
            self.frozen = False
        elif ref_present:
            # ref edge at the start of the step
            if self.state == DOWN:
                self.reset_detector()
            else:
                self.state = UP
            end = start + self.period_s
            while True:
                current = self.pump_current(icp_code)
                duration = self.time_to_edge(current, end - self.time_s)
                if duration is None:
                    self.cycles_left -= self.advance(current, end - self.time_s)
                    self.time_s = end
                    break
                self.advance(current, duration)
                self.time_s += duration
                self.elapsed_s += duration
                edges.append(self.time_s)
                self.cycles_left = float(self.division)
                if self.state == UP:
                    self.reset_detector()
                else:
                    self.state = DOWN
        else:
            # no reference: dn held on up to the next fb edge
            self.state = DOWN
            limit = 100 * self.period_s
            current = self.pump_current(icp_code)
            duration = self.time_to_edge(current, limit)
            if duration is None:
                raise RuntimeError("no feedback edge within 100 reference periods")
            self.advance(current, duration)
            self.time_s += duration
            edges.append(self.time_s)
            self.cycles_left = float(self.division)

        # pair the ref edge with the nearest fb edge
        error = None
        if ref_present and not hold:
            candidates = ([previous_fb] if previous_fb is not None else []) + edges
            if candidates:
                error = min((edge - start for edge in candidates), key=abs)
        if edges:
            self.last_fb_s = edges[-1]

        monitor = self.monitor
        self.vc_hi = comparator(self.vc_hi, self.vctrl_v, monitor["vc_hi_v"], self.hysteresis["vc_hi"])
        self.vc_mid = comparator(self.vc_mid, self.vctrl_v, monitor["vc_mid_v"], self.hysteresis["vc_mid"])
        self.vc_lo = not comparator(not self.vc_lo, self.vctrl_v, monitor["vc_lo_v"], self.hysteresis["vc_lo"])
        frequency = self.base_hz + self.gain_hz_per_v * (self.vctrl_v - self.base_v) \
            + self.ramp_hz_per_s * self.period_s
        return {
            "time_s": start,
            "fb_edges_s": edges,
            "phase_error_s": error,
            "vctrl_v": self.vctrl_v,
            "freq_hz": frequency,
            "vc_hi": self.vc_hi,
            "vc_mid": self.vc_mid,
            "vc_lo": self.vc_lo,
            "band_settled": not self.moving,
        }
