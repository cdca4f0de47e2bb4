# Sampled open loop, bandwidth and phase margin

import cmath
import math

SEARCH_POINTS = 4000


def filter_poles(r1_ohm, c1_f, c2_f):
    """Zero and ripple-pole time constants of R1 in series with C1, C2 across."""
    return r1_ohm * c1_f, r1_ohm * c1_f * c2_f / (c1_f + c2_f)


def open_loop_gain(frequency_hz, icp_a, r1_ohm, c1_f, c2_f, kvco_hz_per_v, division, fref_hz):
    """Sampled open-loop gain L(z) at frequency_hz, for a pump charge Icp e landing once a reference cycle.

    The fb edge time moves by -(1/f0) of the oscillator's excess cycles, which are Kvco times the
    integral of vctrl. A charge q on the filter gives that integral as q h(t) with
    h(t) = (t + (tau_z - tau_p) (1 - exp(-t / tau_p))) / (C1 + C2), sampled at each later ref edge.
    """
    period = 1.0 / fref_hz
    tau_zero, tau_pole = filter_poles(r1_ohm, c1_f, c2_f)
    decay = math.exp(-period / tau_pole)
    z_inverse = cmath.exp(-2j * math.pi * frequency_hz * period)
    ramp = period * z_inverse / (1 - z_inverse) ** 2
    level = z_inverse / (1 - z_inverse)
    relax = decay * z_inverse / (1 - decay * z_inverse)
    samples = (ramp + (tau_zero - tau_pole) * (level - relax)) / (c1_f + c2_f)
    f0 = division * fref_hz
    return icp_a * kvco_hz_per_v / f0 * samples


def continuous_crossover_hz(icp_a, r1_ohm, kvco_hz_per_v, division):
    """Crossover of the continuous loop with C2 neglected and far above the zero."""
    return icp_a * r1_ohm * kvco_hz_per_v / (2 * math.pi * division)


def _log_grid(low_hz, high_hz, points):
    ratio = (high_hz / low_hz) ** (1.0 / (points - 1))
    return [low_hz * ratio ** index for index in range(points)]


def _refine(function, low, high):
    """Root of function between low and high by bisection on a log scale."""
    f_low = function(low)
    for _ in range(60):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return math.sqrt(low * high)


def loop_figures(icp_a, r1_ohm, c1_f, c2_f, kvco_hz_per_v, division, fref_hz):
    """Crossover, phase margin and closed-loop -3 dB bandwidth of the sampled loop."""
    if min(icp_a, r1_ohm, c1_f, c2_f, kvco_hz_per_v, division, fref_hz) <= 0:
        raise ValueError("every loop value must be positive")

    def gain(frequency):
        return open_loop_gain(frequency, icp_a, r1_ohm, c1_f, c2_f, kvco_hz_per_v, division, fref_hz)

    def closed(frequency):
        value = gain(frequency)
        return abs(value / (1 + value))

    nyquist = fref_hz / 2
    grid = _log_grid(1e3, nyquist * 0.999, SEARCH_POINTS)

    # crossover: first frequency where |L| falls through 1
    crossover = None
    for low, high in zip(grid, grid[1:]):
        if abs(gain(low)) >= 1 > abs(gain(high)):
            crossover = _refine(lambda f: abs(gain(f)) - 1, low, high)
            break
    if crossover is None:
        raise ValueError("the open loop has no unity-gain crossover below half the reference")
    margin = 180.0 + math.degrees(cmath.phase(gain(crossover)))
    if margin > 180:
        margin -= 360

    # bandwidth: first frequency where |H| falls through 1/sqrt(2)
    level = 1 / math.sqrt(2)
    bandwidth = None
    for low, high in zip(grid, grid[1:]):
        if closed(low) >= level > closed(high):
            bandwidth = _refine(lambda f: closed(f) - level, low, high)
            break
    if bandwidth is None:
        raise ValueError("the closed loop does not fall 3 dB below half the reference")
    return {"crossover_hz": crossover, "phase_margin_deg": margin, "bandwidth_hz": bandwidth}


def worst_figures(points, low_hz=2e6, high_hz=5e6):
    """Worst bandwidth (furthest from the window's centre on a log scale) and smallest phase margin.

    points is a list of dicts with bandwidth_hz and phase_margin_deg, each tagged as the caller likes."""
    if not points:
        raise ValueError("no loop points to judge")
    centre = math.log(math.sqrt(low_hz * high_hz))
    widest = max(points, key=lambda point: abs(math.log(point["bandwidth_hz"]) - centre))
    weakest = min(points, key=lambda point: point["phase_margin_deg"])
    return widest, weakest
