# Oscillator bench run time

## Cause

The first bench used alterparam and reset for every point. Each reset costs about 1 s of CPU with the SKY130 models loaded, and each 10 ns point about 4 s, so 86 points took close to 9 minutes against a 5 minute budget.

## Fix

The bench resets once, after a first run has found the tank common mode, and then changes the bank and vctrl sources with alter. Each point is a 5 ns transient and the frequency is read over its last 3 ns. A corner takes about 4 minutes of CPU.
