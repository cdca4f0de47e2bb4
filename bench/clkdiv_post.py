#!/usr/bin/env python3
# Core clock duty cycle

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasureError, duty_cycle, mean_frequency, read_wrdata  # noqa: E402

WINDOW_START = 520e-9
FB_HZ = 100e6
FB_TOLERANCE = 1e-3


def measure(path):
    """Duty of clk_core and of the first divider output, and the feedback frequency, after the corrector settles."""
    wave = read_wrdata(path)
    for name in ("time", "v(clk_core)", "v(clk800)", "v(fb)", "v(vdd)"):
        if name not in wave:
            raise MeasureError(f"{path}: no column {name}")
    level = float(wave["v(vdd)"][0]) / 2
    time = wave["time"]
    if time[-1] - WINDOW_START < 30e-9:
        raise MeasureError("run ends before 30 ns of the measuring window")
    core = duty_cycle(time, wave["v(clk_core)"], level, start=WINDOW_START)
    divider = duty_cycle(time, wave["v(clk800)"], level, start=WINDOW_START)
    feedback = mean_frequency(time, wave["v(fb)"], level, start=WINDOW_START - 40e-9, min_edges=3)
    if abs(feedback / FB_HZ - 1) > FB_TOLERANCE:
        raise MeasureError(f"fb runs at {feedback / 1e6:.3f} MHz, not 100 MHz")
    return core, divider, feedback


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    print("clkdiv_post: reading clkdiv_wave.txt", flush=True)
    core, divider, feedback = measure(os.path.join(folder, "clkdiv_wave.txt"))
    print(f"div_duty_pct = {divider:.3f}")
    print(f"fb_mhz = {feedback / 1e6:.4f}")
    print(f"duty_pct = {core:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        print(f"clkdiv_post: failed: {problem}", file=sys.stderr)
        sys.exit(1)
