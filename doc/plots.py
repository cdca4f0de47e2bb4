#!/usr/bin/env python3
# Datasheet plots from sign-off runs

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

from waves import read_wrdata  # noqa: E402

OUT = os.path.join(ROOT, "doc", "plots")


def newest(pattern):
    paths = glob.glob(os.path.join(ROOT, "build", "signoff", "*", "spec", pattern))
    if not paths:
        raise SystemExit(f"plots: no run matches {pattern}; run the sign-off or the bench first")
    return max(paths, key=os.path.getmtime)


def lock_transient(corner="tt"):
    folder = os.path.dirname(newest(f"loop/{corner}/settling.txt"))
    settling = read_wrdata(os.path.join(folder, "settling.txt"))
    cycles = read_wrdata(os.path.join(folder, "cycles.txt"))
    settling_errors = read_wrdata(os.path.join(folder, "settling_error.txt"))
    model_errors = read_wrdata(os.path.join(folder, "settling_model.txt"))
    cycles_errors = read_wrdata(os.path.join(folder, "cycles_error.txt"))

    # align both runs on their first reference edge after the step
    settling_start = settling_errors["time"][0]
    cycles_start = cycles_errors["time"][0]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot((settling["time"] - settling_start) * 1e6, settling["v(vctrl)"], linewidth=0.6,
             label="settling run, fitted oscillator and dividers")
    shown = cycles["time"] >= cycles_start - 10e-9
    top.plot((cycles["time"][shown] - cycles_start) * 1e6, cycles["v(xpll.vctrl)"][shown], linewidth=0.6,
             label="ten cycles, every block on transistors")
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Loop at {corner} after a 300 ps phase step (schematic, loop bench)", fontsize=10)
    top.legend(fontsize=7, loc="upper right")
    bottom.plot((settling_errors["time"] - settling_start) * 1e6, settling_errors["error"] * 1e12, ".-",
                markersize=2, linewidth=0.6, label="settling run")
    bottom.plot(model_errors["time"] * 1e6, model_errors["error"] * 1e12, linewidth=0.8,
                label="loop model from the same start")
    bottom.plot((cycles_errors["time"] - cycles_start) * 1e6, cycles_errors["error"] * 1e12, "o",
                markersize=3, fillstyle="none", label="ten cycles")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.legend(fontsize=7, loc="upper right")
    bottom.set_xlabel("time after the step (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    path = os.path.join(OUT, f"lock_transient_{corner}.png")
    figure.savefig(path, dpi=90)
    print(f"plots: wrote {path} from {folder}")


def tuning_curves(corner="tt", vdd=1.8):
    path = newest(f"osc/{corner}/osc_bands.txt")
    table = read_wrdata(path)
    window = (0.5 * vdd / 1.8, 1.3 * vdd / 1.8)
    figure, axis = plt.subplots(figsize=(6.4, 4.8))
    for band, low, high in zip(table["band"], table["f_low_ghz"], table["f_high_ghz"]):
        axis.plot(window, (low, high), linewidth=0.7, color="tab:blue" if int(band) % 2 else "tab:orange")
    axis.axhspan(3.12, 3.28, color="grey", alpha=0.2)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Oscillator bands 0 to 39 at {corner}, window ends joined (schematic, osc bench)")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    out = os.path.join(OUT, f"tuning_curves_{corner}.png")
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out} from {path}")


def main():
    os.makedirs(OUT, exist_ok=True)
    lock_transient()
    tuning_curves()
    return 0


if __name__ == "__main__":
    sys.exit(main())
