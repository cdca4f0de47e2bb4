# Loop bench stopped by its time-out

## Cause

The loop bench ran the whole transistor loop from the lock point until the 300 ps step had settled (1.2 us after
the step). In a whole sign-off run with the other benches on the machine, that run took 39 to 51 minutes of CPU a
corner. It first stopped at a 40-minute limit, and later, in a repeat of CI in a fresh clone, ff_cold passed the
60-minute limit, so lock_corners gave no value and the run failed. One transistor run a corner may take at most
30 minutes.

## Fix

The bench now makes two runs in place of the whole one, each from the lock point that its own oscillator runs
predict:

- The settling run (`bench/loop_behav.sp`) has the detector, pump, filter, bias and monitor on transistors, and
  the oscillator and dividers as a phase integrator. The integrator takes the oscillator gain and lock voltage
  from the oscillator runs at the corner, its feedback edge takes the 20 to 80% rise time of the last divider's
  edge from the transistor probe run, and a capacitor stands for the varactor load on vctrl, measured with a slow
  triangle on vctrl while the tank runs. It runs the 300 ps step for 1.2 us and gives the settled phase error and
  the settling time.
- Ten reference cycles on every transistor (`bench/loop_tran.sp`) start from the same lock point with the same
  step. They must give ten feedback edges for ten reference edges, and an error that shrinks while the filter's
  integral moves the way that corrects it. They also give the power.

`locked` is 1 only when the settling run holds lock over its last 30 cycles and the ten cycles give both the right
count and a correction of the right sign. Independent runs go side by side in pairs, because the loop bench is the
last to start in a sign-off run and most cores are free by then. The whole transistor run is kept as
`make loop-whole`.

| Loop bench, one corner alone (`make loop`) | CPU | Wall |
|---|---|---|
| Whole transistor run, tt, before | 2407 s for the run alone | 40 minutes |
| Split, ss_hot | 720 s in all (ten cycles 308 s, settling 194 s) | about 8 minutes |

Over the first ten cycles the settling run stays within 15 ps of the transistor cycles at ss_hot (the bench prints
this as cycles_fit_mismatch_ps).
