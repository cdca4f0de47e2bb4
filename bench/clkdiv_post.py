#!/usr/bin/env python3
# Core clock duty cycle

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasureError, duty_cycle, mean_frequency, read_wrdata  # noqa: E402

WINDOW = 40e-9
FB_SPAN = 80e-9
FB_HZ = 100e6
FB_TOLERANCE = 1e-3

# Same rule as the deck's check: vb sampled 20 ns apart over the last 60 ns, so that each
# sample sits at the same phase of every divider output.
SETTLE_TIMES = (60e-9, 40e-9, 20e-9, 0.0)
SETTLE_LIMIT = 0.5e-3


def corrector_spread(time, bias, end):
    """Spread of the corrector bias over the samples before end."""
    samples = np.interp([end - back for back in SETTLE_TIMES], time, bias)
    return float(np.max(samples) - np.min(samples))


def measure(path):
    """Duty of clk_core and of the first divider output, and the feedback frequency, over the last 40 ns."""
    wave = read_wrdata(path)
    for name in ("time", "v(clk_core)", "v(clk800)", "v(fb)", "v(vdd)", "v(xbuf.vb)"):
        if name not in wave:
            raise MeasureError(f"{path}: no column {name}")
    time = wave["time"]
    end = float(time[-1])
    if end - float(time[0]) < max(FB_SPAN, SETTLE_TIMES[0]):
        raise MeasureError(f"{path}: the run keeps less than {FB_SPAN * 1e9:.0f} ns")

    # check the corrector has settled before reading
    spread = corrector_spread(time, wave["v(xbuf.vb)"], end)
    if spread > SETTLE_LIMIT:
        raise MeasureError(f"the corrector bias still moves {spread * 1e3:.3f} mV over the last 60 ns")

    # read duty and feedback frequency
    level = float(wave["v(vdd)"][0]) / 2
    start = end - WINDOW
    core = duty_cycle(time, wave["v(clk_core)"], level, start=start)
    divider = duty_cycle(time, wave["v(clk800)"], level, start=start)
    feedback = mean_frequency(time, wave["v(fb)"], level, start=end - FB_SPAN, min_edges=3)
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
