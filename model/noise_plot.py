#!/usr/bin/env python3
# Phase noise plot
#
# Makes doc/plots/phase_noise_tt.png from the noise bench's last run at tt:
#   make noise CORNER=tt && python3 model/noise_plot.py

import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from jitter import plot_phase_noise  # noqa: E402


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    source = os.path.join(ROOT, "build", "signoff", "noise_dev.sim.noise", "spec", "noise", corner, "noise.json")
    if not os.path.isfile(source):
        raise SystemExit(f"noise_plot: no {source}; run make noise CORNER={corner} first")
    with open(source) as handle:
        result = json.load(handle)
    target = os.path.join(ROOT, "doc", "plots", f"phase_noise_{corner}.png")
    plot_phase_noise(result["jitter"], target)
    print(f"noise_plot: wrote {target}")


if __name__ == "__main__":
    main()
