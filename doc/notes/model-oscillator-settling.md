# Settling of the model's oscillator points

## Cause

The "Design review of the architecture plan" (section "Review of the logic, model and drawn blocks", finding H14) reported that the model's oscillator decks read frequency 2 to 4 ns after each point starts, and that band 15 at tt drifted 6.4 MHz over the next 45 ns. Each point is a fresh transient that starts from the tank's running common mode with a 20 mA, 40 ps differential kick, so the amplitude is up within the first nanosecond.

## What was measured

Band 15 at vmid was run for 40 to 60 ns from the same deck as the bench (`osc_points.sp`, started through the sign-off start-up file), and its frequency was read over 2 to 4 ns, as the bench does, and over 36 to 40 ns. The tank amplitude moved by under 1% after the first nanosecond at each of these points.

| Point (band 15, vmid) | 2 to 4 ns (GHz) | 10 to 12 ns (GHz) | 36 to 40 ns (GHz) | Drift (MHz) |
|---|---|---|---|---|
| tt, 27 C | 3.20611 | 3.20595 | 3.20588 | -0.22 |
| tt, 125 C | 3.14359 | 3.14319 | 3.14301 | -0.58 |
| tt, -40 C | 3.26229 | 3.26204 | 3.26189 | -0.40 |
| ss, 1.71 V, 125 C | 3.06811 | 3.06792 | 3.06779 | -0.32 |

The 2 to 4 ns reading at tt and 27 C is the one that the bench's own window deck gave for that point (3.206107 GHz), so the points of a deck do not depend on the points before them. The 6.4 MHz drift was not seen. Note that ngspice run by hand, without the start-up file that sign-off writes (`set ngbehavior=hsa`), read every point 1.3 to 1.6 MHz higher, so runs made to check the bench must use that file.

Over the 84 points of the tt run of the model bench, the frequency over the last three periods of the reading differed from that over the first three by -0.31 to +0.03 MHz.

## Fix

The wait stays at 2 ns, since the largest drift after it, 0.6 MHz at 125 C, is a thirtieth of the 18 MHz step between bands and 10 mV of vctrl. A wait of 10 ns would have cut that drift to 0.2 MHz at three times the oscillator decks' CPU. The bench now fails any point whose last three periods differ from its first three by more than 1 MHz, so an oscillator that has not settled is caught at every point and corner.

| Model bench at tt | Before | After |
|---|---|---|
| Wait before the reading | 2 ns | 2 ns |
| Check of each point | none | first and last three periods within 1 MHz |
