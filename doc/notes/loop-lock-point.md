# Lock-point prediction missed the loop's control voltage

## Cause

The first lock-point deck held the oscillator, coil and first divider, but not the 10 fF wire estimates that
pll_core puts on each tank node. At tt it predicted 0.85 V in band 18, and the transistor loop settled at 1.00 V.
The 5 fF of differential capacitance it left out is about 0.2% of frequency, or 0.15 V of vctrl at 50 MHz/V.

## Fix

The lock-point deck carries the same tank wire estimates as pll_core. A start closer to the final voltage makes
the 300 ps step the main disturbance rather than a frequency error.
