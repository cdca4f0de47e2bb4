# Model parameters from block runs

import math

TARGET_HZ = 3.2e9


class FitError(ValueError):
    pass


def inverse_square_table(points, grid_v, tolerance_v=1e-3):
    """Bank unit and band 0 row of 1/f^2 from (band, vctrl, frequency) points at one temperature.

    1/f^2 is L times the tank capacitance, so every unit adds the same amount and the varactor adds a
    function of vctrl alone. The unit is the least-squares slope over points that share a vctrl, and
    the row is 1/f^2 - band * unit in the band with the most points."""
    if not points:
        raise FitError("no oscillator points")
    for band, vctrl, frequency in points:
        if not frequency > 0 or not math.isfinite(frequency):
            raise FitError(f"band {band} at {vctrl:.3f} V has frequency {frequency}")

    # unit from groups of one vctrl and several bands
    groups = {}
    for band, vctrl, frequency in points:
        groups.setdefault(round(vctrl / tolerance_v), []).append((band, frequency ** -2))
    numerator = denominator = 0.0
    for members in groups.values():
        if len({band for band, _ in members}) < 2:
            continue
        mean_band = sum(band for band, _ in members) / len(members)
        mean_value = sum(value for _, value in members) / len(members)
        numerator += sum((band - mean_band) * (value - mean_value) for band, value in members)
        denominator += sum((band - mean_band) ** 2 for band, _ in members)
    if denominator == 0:
        raise FitError("no control voltage was run in two bands, so the unit is unknown")
    unit = numerator / denominator
    if unit <= 0:
        raise FitError("frequency does not fall as bank units turn on")

    # band 0 row on the grid, from the band with the most points so that its slope is one band's
    counts = {}
    for band, _, _ in points:
        counts[band] = counts.get(band, 0) + 1
    reference = max(sorted(counts), key=lambda band: counts[band])
    row = []
    for vctrl in grid_v:
        values = [frequency ** -2 - band * unit for band, other, frequency in points
                  if band == reference and abs(other - vctrl) <= tolerance_v]
        if not values:
            raise FitError(f"no oscillator point in band {reference} at {vctrl:.3f} V")
        row.append(sum(values) / len(values))
    return row, unit


def kvco_referred(pairs, target_hz=TARGET_HZ):
    """Kvco from (vctrl, frequency) pairs either side of a point, referred to target_hz by f^3.

    With the same varactor slope in 1/f^2, df/dV scales as f^3."""
    if len(pairs) != 2:
        raise FitError(f"{len(pairs)} points for one Kvco, expected 2")
    (v_a, f_a), (v_b, f_b) = sorted(pairs)
    if v_b - v_a < 0.02:
        raise FitError(f"Kvco points {v_a:.3f} V and {v_b:.3f} V are too close")
    centre = 0.5 * (f_a + f_b)
    return (f_b - f_a) / (v_b - v_a) * (target_hz / centre) ** 3


def holding_bands(window_points, target_hz=TARGET_HZ):
    """Bands whose frequency at the window ends brackets target_hz, from {band: (f at vc_lo, f at vc_hi)}."""
    if not window_points:
        raise FitError("no window ends")
    bands = sorted(band for band, (low, high) in window_points.items() if low <= target_hz <= high)
    if not bands:
        raise FitError(f"no band holds {target_hz / 1e9:.3f} GHz inside the window")
    return bands


def pump_currents(charge_lead_c, charge_lag_c, charge_zero_c, offset_s):
    """Up and down current and offset charge from cycles with fb late, fb early and in phase by offset_s.

    Q(late) = Iup e + Q0 and Q(early) = -Idn e + Q0."""
    if not offset_s > 0:
        raise FitError("the phase offset must be positive")
    up = (charge_lead_c - charge_zero_c) / offset_s
    down = (charge_zero_c - charge_lag_c) / offset_s
    if up <= 0 or down <= 0:
        raise FitError(f"pump currents {up * 1e6:.1f} and {down * 1e6:.1f} uA are not both positive")
    return up, down, charge_zero_c


def filter_values(frequencies_hz, admittances):
    """R1, C1 and C2 from the admittance on vctrl at frequencies a decade or more apart.

    Y / (j w) = C2 + C1 / (1 + j w tau) with tau = R1 C1 is linear in C2 and C1 for a given tau, so
    tau is searched on a log scale for the least-squares fit of every point."""
    if len(frequencies_hz) != len(admittances) or len(frequencies_hz) < 2:
        raise FitError("need the admittance at two or more frequencies")
    if max(frequencies_hz) < 10 * min(frequencies_hz):
        raise FitError("the frequencies span less than a decade")
    targets = [admittance / (2j * math.pi * frequency) for frequency, admittance in zip(frequencies_hz, admittances)]
    if any(target.real <= 0 for target in targets):
        raise FitError("the admittance is not that of a capacitive filter")

    def solve(tau):
        # rows: real and imaginary parts of C2 * 1 + C1 * g = target
        rows = []
        for frequency, target in zip(frequencies_hz, targets):
            g = 1 / (1 + 2j * math.pi * frequency * tau)
            rows.append((1.0, g.real, target.real))
            rows.append((0.0, g.imag, target.imag))
        a11 = sum(r[0] * r[0] for r in rows)
        a12 = sum(r[0] * r[1] for r in rows)
        a22 = sum(r[1] * r[1] for r in rows)
        b1 = sum(r[0] * r[2] for r in rows)
        b2 = sum(r[1] * r[2] for r in rows)
        determinant = a11 * a22 - a12 * a12
        c2 = (b1 * a22 - b2 * a12) / determinant
        c1 = (a11 * b2 - a12 * b1) / determinant
        residual = sum((c2 * r[0] + c1 * r[1] - r[2]) ** 2 for r in rows)
        return residual, c2, c1

    # golden-section search of log tau
    low, high = math.log(1e-12), math.log(1e-3)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(200):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if solve(math.exp(first))[0] < solve(math.exp(second))[0]:
            high = second
        else:
            low = first
    tau = math.exp(0.5 * (low + high))
    _, c2, c1 = solve(tau)
    if min(c1, c2) <= 0:
        raise FitError(f"filter fit gave C1 {c1:.3g} and C2 {c2:.3g}")
    return tau / c1, c1, c2


def step_profile(times_s, frequencies_hz, start_s, before_hz, after_hz):
    """Unit fraction against time after start_s, from frequency samples and the settled frequencies."""
    if len(times_s) != len(frequencies_hz) or len(times_s) < 3:
        raise FitError("too few frequency samples for a step profile")
    swing = after_hz - before_hz
    if abs(swing) < 1e3:
        raise FitError("the unit step does not move the frequency")
    times, fractions = [0.0], [0.0]
    for when, frequency in zip(times_s, frequencies_hz):
        if when <= start_s:
            continue
        fraction = (frequency - before_hz) / swing
        if fraction >= 1.0:
            break
        if fraction > fractions[-1]:
            times.append(when - start_s)
            fractions.append(fraction)
    times.append(max(times[-1], 0.0) + (times[-1] - times[-2] if len(times) > 2 else 1e-9))
    fractions.append(1.0)
    return {"time_s": times, "fraction": fractions}


def _charge_at(errors_s, charges_c, error_s, tolerance_s=0.5e-12):
    for error, charge in zip(errors_s, charges_c):
        if abs(error - error_s) <= tolerance_s:
            return charge
    raise FitError(f"no pump charge at {error_s * 1e12:+.0f} ps")


def chord_gain(errors_s, charges_c, span_s):
    """Charge slope between fb early and fb late by span_s, in A."""
    if not span_s > 0:
        raise FitError("the span must be positive")
    return (_charge_at(errors_s, charges_c, span_s) - _charge_at(errors_s, charges_c, -span_s)) / (2 * span_s)


def small_signal_gain(errors_s, charges_c, span_s=20e-12):
    """Least-squares charge slope over the phase errors within span_s either side of zero, in A.

    Lock pulses are this short, so this is the pump gain that sets the loop's bandwidth."""
    inside = [(error, charge) for error, charge in zip(errors_s, charges_c) if abs(error) <= span_s + 0.5e-12]
    if not any(error > 0 for error, _ in inside) or not any(error < 0 for error, _ in inside) or len(inside) < 3:
        raise FitError(f"too few pump charges within {span_s * 1e12:.0f} ps either side of zero")
    mean_error = sum(error for error, _ in inside) / len(inside)
    mean_charge = sum(charge for _, charge in inside) / len(inside)
    numerator = sum((error - mean_error) * (charge - mean_charge) for error, charge in inside)
    denominator = sum((error - mean_error) ** 2 for error, _ in inside)
    return numerator / denominator


def charge_table_check(errors_s, rows_c):
    """Check a charge table: phase errors ascending through zero, and charge rising with the error in each row."""
    if len(errors_s) < 3 or any(second <= first for first, second in zip(errors_s, errors_s[1:])):
        raise FitError("the phase errors of the charge table are not ascending")
    if not errors_s[0] < 0 < errors_s[-1] or min(abs(error) for error in errors_s) > 0.5e-12:
        raise FitError("the charge table must run from fb early through zero to fb late")
    for row in rows_c:
        if len(row) != len(errors_s):
            raise FitError(f"a charge row has {len(row)} values for {len(errors_s)} phase errors")
        if any(not math.isfinite(charge) for charge in row):
            raise FitError("a charge row holds a non-finite value")
        if any(second <= first for first, second in zip(row, row[1:])):
            raise FitError("the pump charge does not rise with the phase error")


def gain_ratios(rows, small_s=20e-12, large_s=200e-12):
    """Ratio of the charge slope over +-small_s to that over +-large_s at each lock point.

    rows maps a lock point's label to its (phase errors, charges); returns {label: ratio}."""
    if not rows:
        raise FitError("no charge rows for the gain ratio")
    ratios = {}
    for label, (errors, charges) in rows.items():
        large = chord_gain(errors, charges, large_s)
        if not large > 0:
            raise FitError(f"the pump gain over +-{large_s * 1e12:.0f} ps at {label} is not positive")
        ratios[label] = chord_gain(errors, charges, small_s) / large
    return ratios


def gain_ratio_range(rows, small_s=20e-12, large_s=200e-12):
    """Lowest and highest gain ratio over the lock points, each as (ratio, label)."""
    ratios = gain_ratios(rows, small_s, large_s)
    low = min(ratios, key=lambda key: ratios[key])
    high = max(ratios, key=lambda key: ratios[key])
    return (ratios[low], low), (ratios[high], high)
