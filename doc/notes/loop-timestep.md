# Loop deck stopped at a reference edge

## Cause

The closed-loop deck with the detector, pump and filter on transistors stopped at 145 ns with "timestep too small",
exactly on a breakpoint of the reference pulse. With ngspice's default charge tolerance, the trapezoidal step control
could not pass the edge while the detector's reset pulse and the pump's steering pairs switched in the same step.

## Fix

The loop decks and the lock-point deck set `chgtol=1e-16`. The behavioural-oscillator deck then ran 1.5 us without
a stop, and the transistor loop ran through at tt. Gear integration also passed, but it damps the LC tank, so it is
not used.
