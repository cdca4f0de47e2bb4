# Loop-shaped phase noise and integrated jitter

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

from waves import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 40e6)
PLOT_HZ = (10e3, 100e6)
POINTS_PER_DECADE = 200
LOOP_KEYS = ("icp_a", "r1_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "n", "fref_hz")
MERGED = {"bias_oscillator": "bias", "bias_pump": "bias"}

# The loop is taken as continuous. The detector samples at 100 MHz, which acts near the crossover like a
# delay of about half a reference period (3 to 4 degrees of phase margin), and folds pump and input noise
# from above 50 MHz, outside the band. That delay, added to the open loop, raised the tt estimate by 3%.
SAMPLING_NOTE = ("continuous type-II third-order loop; the 100 MHz sampling acts like about half a reference period "
                 "of delay near the crossover (3% more jitter at tt) and folds noise from above 50 MHz")


def check_loop(loop):
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise MeasureError(f"loop values missing: {missing}")
    for key in LOOP_KEYS:
        if not loop[key] > 0:
            raise MeasureError(f"loop value {key} must be positive")


def filter_impedance(frequency, loop):
    """Impedance (ohm) of R1 in series with C1, with C2 across, seen by the pump."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    r1, c1, c2 = loop["r1_ohm"], loop["c1_f"], loop["c2_f"]
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def open_loop_gain(frequency, loop):
    """Open-loop gain Icp/(2 pi) Z(s) 2 pi Kvco / (N s)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return loop["icp_a"] * filter_impedance(frequency, loop) * loop["kvco_hz_per_v"] / (loop["n"] * s)


def crossover(loop):
    """Frequency (Hz) where the open-loop gain falls through one."""
    grid = np.logspace(0, 9, 9001)
    magnitude = np.abs(open_loop_gain(grid, loop))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("open-loop gain does not cross one between 1 Hz and 1 GHz")
    first = below[0]
    return float(np.exp(np.interp(0.0, [-np.log(magnitude[first - 1]), -np.log(magnitude[first])],
                                  [np.log(grid[first - 1]), np.log(grid[first])])))


def transfer(enters, frequency, loop):
    """Squared magnitude from a source to the oscillator's phase (rad^2/Hz per unit^2/Hz)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gain = open_loop_gain(frequency, loop)
    kvco = 2 * np.pi * loop["kvco_hz_per_v"]
    if enters == "oscillator":
        shaped = 1 / (1 + gain)
    elif enters == "pump":
        shaped = kvco * filter_impedance(frequency, loop) / (s * (1 + gain))
    elif enters == "r1":
        c1, c2, r1 = loop["c1_f"], loop["c2_f"], loop["r1_ohm"]
        shaped = kvco * c1 / ((c1 + c2 + s * r1 * c1 * c2) * s * (1 + gain))
    elif enters == "input":
        shaped = 2 * np.pi * loop["n"] * loop["fref_hz"] * gain / (1 + gain)
    else:
        raise MeasureError(f"unknown source entry point {enters}")
    return np.abs(shaped) ** 2


def density_key(source):
    keys = [key for key in source if key.startswith("density_")]
    if len(keys) != 1:
        raise MeasureError(f"a source needs exactly one density, not {keys}")
    return keys[0]


def resample(frequency, source, cover):
    """A source's density on the frequency grid, log-log between its points; cover is the band it must span."""
    known = np.asarray(source.get("frequency_hz", []), dtype=float)
    value = np.asarray(source.get(density_key(source), []), dtype=float)
    if len(known) < 2 or len(known) != len(value) or np.any(np.diff(known) <= 0):
        raise MeasureError("a source's frequencies and densities do not match")
    if not np.all(np.isfinite(value)) or np.any(value < 0):
        raise MeasureError("a source's density is negative or not finite")
    if known[0] > cover[0] * 1.0001 or known[-1] < cover[1] * 0.9999:
        raise MeasureError(f"a source spans {known[0]:g} to {known[-1]:g} Hz, short of {cover[0]:g} to {cover[1]:g}")
    return np.exp(np.interp(np.log(frequency), np.log(known), np.log(np.maximum(value, 1e-300))))


def integrate(frequency, density, low, high):
    """Integral of a density over low to high, trapezoids on the given grid."""
    chosen = (frequency >= low * 0.9999) & (frequency <= high * 1.0001)
    if np.count_nonzero(chosen) < 2:
        raise MeasureError("too few points in the integration band")
    return float(np.trapezoid(density[chosen], frequency[chosen]))


def rms_jitter(phase_variance, carrier_hz):
    """Rms time jitter (s) from a phase variance (rad^2) at the carrier."""
    return math.sqrt(phase_variance) / (2 * math.pi * carrier_hz)


def shaped_noise(spectra, temperature_k, loop, frequency, cover):
    """Phase noise (rad^2/Hz) at the oscillator from every source, through the loop."""
    shaped = {}
    for name, source in spectra.items():
        merged = MERGED.get(name, name)
        value = resample(frequency, source, cover) * transfer(source.get("enters"), frequency, loop)
        shaped[merged] = shaped.get(merged, 0) + value
    resistor = 4 * BOLTZMANN * temperature_k * loop["r1_ohm"]
    shaped["r1"] = resistor * transfer("r1", frequency, loop)
    return shaped


def unpack(sources):
    """Spectra and temperature from measure_noise's result."""
    if not isinstance(sources, dict) or "sources" not in sources or "temperature_k" not in sources:
        raise MeasureError("integrated_jitter needs measure_noise's result, with sources and temperature_k")
    spectra = sources["sources"]
    if not spectra:
        raise MeasureError("no noise sources")
    return spectra, float(sources["temperature_k"])


def integrated_jitter(sources, loop):
    """Rms jitter from 10 kHz to 40 MHz at each loop sample, the worst of them, and the curves for the plot.
    The jitter is referred to the 3.2 GHz oscillator and is the same time jitter at the 800 MHz core clock.
    The reference is taken as noiseless."""
    spectra, temperature = unpack(sources)
    samples = loop.get("samples") or [loop]
    low, high = BAND_HZ
    decades = math.log10(high / low)
    grid = np.logspace(math.log10(low), math.log10(high), int(decades * POINTS_PER_DECADE) + 1)

    results = []
    for sample in samples:
        check_loop(sample)
        carrier = sample["n"] * sample["fref_hz"]
        shaped = shaped_noise(spectra, temperature, sample, grid, BAND_HZ)
        per_source = {name: rms_jitter(integrate(grid, value, low, high), carrier) for name, value in shaped.items()}
        total = rms_jitter(sum(integrate(grid, value, low, high) for value in shaped.values()), carrier)
        results.append({"jitter_s": total, "source_jitter_s": per_source, "crossover_hz": crossover(sample)})
    worst = max(range(len(results)), key=lambda number: results[number]["jitter_s"])
    chosen = results[worst]

    # curves for the plot at the worst sample
    plot_grid = np.logspace(math.log10(PLOT_HZ[0]), math.log10(PLOT_HZ[1]), 301)
    plot_cover = (PLOT_HZ[0], min(PLOT_HZ[1], min(max(s["frequency_hz"]) for s in spectra.values())))
    clipped = plot_grid[plot_grid <= plot_cover[1] * 1.0001]
    shaped = shaped_noise(spectra, temperature, samples[worst], clipped, plot_cover)
    total = sum(shaped.values())
    free = sum(resample(clipped, source, plot_cover) for source in spectra.values()
               if source.get("enters") == "oscillator")
    curves = {"frequency_hz": clipped.tolist(),
              "l_dbc_hz": {name: (10 * np.log10(value / 2)).tolist() for name, value in shaped.items()},
              "total_dbc_hz": (10 * np.log10(total / 2)).tolist(),
              "free_running_dbc_hz": (10 * np.log10(free / 2)).tolist()}

    return {
        "jitter_s": chosen["jitter_s"],
        "source_jitter_s": chosen["source_jitter_s"],
        "dominant": max(chosen["source_jitter_s"], key=chosen["source_jitter_s"].get),
        "worst_sample": worst,
        "samples_jitter_s": [result["jitter_s"] for result in results],
        "crossover_hz": chosen["crossover_hz"],
        "band_hz": list(BAND_HZ),
        "referred_to": "3.2 GHz oscillator; the same time jitter at the 800 MHz core clock",
        "reference": "noiseless, not included",
        "loop_model": SAMPLING_NOTE,
        "curves": curves,
    }


def plot_phase_noise(result, path):
    """Phase noise at the oscillator output by source, shaped by the loop, with the total and the free-running
    oscillator, as a small PNG."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = result["curves"]
    frequency = np.array(curves["frequency_hz"])
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for name, value in sorted(curves["l_dbc_hz"].items()):
        axes.semilogx(frequency, value, linewidth=1.0, label=name.replace("_", " "))
    axes.semilogx(frequency, curves["total_dbc_hz"], color="black", linewidth=1.8, label="total")
    axes.semilogx(frequency, curves["free_running_dbc_hz"], color="grey", linestyle="--", linewidth=1.0,
                  label="free-running oscillator")
    axes.axvspan(result["band_hz"][0], result["band_hz"][1], color="0.93", zorder=0)
    axes.set_xlabel("Offset from 3.2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Estimated phase noise, {result['jitter_s'] * 1e12:.3f} ps rms from 10 kHz to 40 MHz",
                   fontsize=9)
    axes.set_ylim(-170, -60)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
