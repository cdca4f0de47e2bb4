#!/usr/bin/env python3
# Oscillator band coverage, overlap and Kvco

import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasureError, finite, mean_frequency, read_wrdata  # noqa: E402

BANDS = 40
TARGET_HZ = 3.2e9
SETTLE_S = 2e-9


def run_point(path):
    """Band, control voltage and frequency of one wrdata run."""
    data = read_wrdata(path)
    for name in ("time", "v(tp)", "v(tn)", "v(vctrl)", "v(bandid)"):
        if name not in data:
            raise MeasureError(f"{path}: no column {name}")
    band = float(np.median(data["v(bandid)"]))
    if abs(band - round(band)) > 1e-3:
        raise MeasureError(f"{path}: band id {band} is not a whole number")
    vctrl = float(np.median(data["v(vctrl)"]))
    frequency = mean_frequency(data["time"], data["v(tp)"] - data["v(tn)"], 0.0, start=SETTLE_S)
    return int(round(band)), vctrl, finite("frequency", frequency)


def band_table(points):
    """Map band to (f at the low window end, f at the high end) from (band, vctrl, f) points."""
    ends = {}
    for band, vctrl, frequency in points:
        ends.setdefault(band, []).append((vctrl, frequency))
    missing = [band for band in range(BANDS) if len(ends.get(band, [])) != 2]
    if missing:
        raise MeasureError(f"bands without exactly two window ends: {missing}")
    extra = sorted(set(ends) - set(range(BANDS)))
    if extra:
        raise MeasureError(f"unexpected bands {extra}")
    table = {}
    for band, pair in ends.items():
        (v_low, f_low), (v_high, f_high) = sorted(pair)
        if v_high - v_low < 0.1:
            raise MeasureError(f"band {band}: window ends {v_low:.3f} V and {v_high:.3f} V")
        table[band] = (f_low, f_high)
    return table


def coverage(table):
    """Lowest and highest frequency reached inside the window by any band."""
    low = min(min(pair) for pair in table.values())
    high = max(max(pair) for pair in table.values())
    return low, high


def overlaps(table):
    """Overlap of bands b and b+1 in percent of the narrower band's span, for each b."""
    result = []
    for band in range(BANDS - 1):
        fast_low, fast_high = table[band]
        slow_low, slow_high = table[band + 1]
        fast_span = fast_high - fast_low
        slow_span = slow_high - slow_low
        if fast_span <= 0 or slow_span <= 0:
            raise MeasureError(f"band {band} or {band + 1} does not rise with vctrl")
        shared = min(fast_high, slow_high) - max(fast_low, slow_low)
        result.append(100.0 * shared / min(fast_span, slow_span))
    return result


def kvco_at_target(points, target=TARGET_HZ):
    """Kvco in Hz/V at three window points, from pairs either side of each, scaled to target.

    The pairs come from one band. With the same varactor slope, df/dV scales as f cubed, which
    refers each slope to the frequency at which the loop would sit there."""
    if len(points) != 6:
        raise MeasureError(f"{len(points)} Kvco points, expected 6")
    bands = {band for band, _, _ in points}
    if len(bands) != 1:
        raise MeasureError(f"Kvco points from several bands {sorted(bands)}")
    ordered = sorted((vctrl, frequency) for _, vctrl, frequency in points)
    result = []
    for (v_a, f_a), (v_b, f_b) in zip(ordered[0::2], ordered[1::2]):
        if v_b - v_a < 0.02:
            raise MeasureError(f"Kvco pair {v_a:.3f} V and {v_b:.3f} V too close")
        slope = (f_b - f_a) / (v_b - v_a)
        centre = 0.5 * (f_a + f_b)
        result.append(slope * (target / centre) ** 3)
    return result, bands.pop()


def write_table(path, table):
    with open(path, "w") as handle:
        handle.write("band f_low_ghz f_high_ghz\n")
        for band in range(BANDS):
            f_low, f_high = table[band]
            handle.write(f"{band} {f_low / 1e9:.6f} {f_high / 1e9:.6f}\n")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not set to a folder")

    print("osc_post: reading window-end runs", flush=True)
    ends = [run_point(path) for path in sorted(glob.glob(os.path.join(folder, "osc_end_*.txt")))]
    table = band_table(ends)
    write_table(os.path.join(folder, "osc_bands.txt"), table)

    print("osc_post: reading Kvco runs", flush=True)
    gain = [run_point(path) for path in sorted(glob.glob(os.path.join(folder, "osc_kvco_*.txt")))]
    (k_low, k_mid, k_high), band = kvco_at_target(gain)
    if k_mid <= 0:
        raise MeasureError(f"Kvco at mid-window is {k_mid / 1e6:.1f} MHz/V")

    f_low, f_high = coverage(table)
    worst = min(overlaps(table))
    ratios = (k_low / k_mid, k_high / k_mid)
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_pct = {worst:.1f}")
    print(f"kvco_band = {band}")
    print(f"kvco_lo_mhz_v = {k_low / 1e6:.2f}")
    print(f"kvco_mid_mhz_v = {k_mid / 1e6:.2f}")
    print(f"kvco_hi_mhz_v = {k_high / 1e6:.2f}")
    print(f"kvco_ratio_min = {min(ratios):.3f}")
    print(f"kvco_ratio_max = {max(ratios):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"osc_post: {error}", file=sys.stderr)
        sys.exit(1)
