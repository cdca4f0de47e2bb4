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

| Loop bench at each corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| Whole transistor run, CPU in two earlier CI runs | 40 and 51 minutes | 47 minutes (second run) | 47 minutes, then stopped at 60 |
| Two runs, CPU of the whole bench (CI run of commit 1ac87bc) | 823 s | 736 s | 859 s |
| Of which ten transistor cycles | 344 s | 317 s | 355 s |
| Of which settling run | 213 s | 197 s | 207 s |

The whole CI run then took 33 minutes on 8 cores.

The whole run is over 30 minutes even alone: `make loop-whole CORNER=tt` on commit 1ac87bc took 3045 s of CPU.

Over the first ten cycles the settling run stays within 27, 15 and 20 ps of the transistor cycles at tt, ss_hot
and ff_cold (cycles_fit_mismatch_ps). At tt and ff_cold the transistors correct about 2 to 3 ps a cycle more
slowly than the fit, as an oscillator that starts slightly slow would. The whole run at tt settled at vctrl
0.806 V, where the lock point predicts 0.768 V, so the transistor oscillator does start about 2 MHz slow. Its
settled phase error, -19.7 ps, lies 3.9 ps from the settling run's.

The limit is now 20 minutes a corner, about twice the loop bench's longest run with both settling runs (note "Model bench past its time-out in CI").
