# Loop bench CPU

## Cause

The loop bench was the longest bench in CI, at 2514 to 3049 s of CPU a corner. Run on its own with `signoff sim
signoff/ocotillo.toml loop` on commit ea14ae3, with the machine loaded to 10 to 13 processes, its stages took:

| Stage (CPU s) | tt | ss_hot |
|---|---|---|
| Lock point, 8 oscillator runs | 126 | 174 |
| Varactor load | 36 | 54 |
| Start-up probe | 122 | 158 |
| Ten transistor cycles | 558 | 612 |
| Settling run, 1.2 us | 647 | 712 |
| Pump and filter decks for the model | 79 | 73 |
| Whole bench | 1568 | 1783 |

The settling run and the ten cycles hold three quarters of the CPU. The settling run's 20 ps step limit sets
almost every one of its 69353 time points (575 a reference cycle).

The settling run cannot stop as soon as lock is reached. At tt every phase error has stayed within 50 ps over 30
cycles by 0.66 us, but the error still creeps towards its settled value with a time constant of about 210 ns,
and the mean over the last 30 cycles is -33 ps there against -20.7 ps at 1.2 us. Even at 1.2 us that mean still
moves by 0.6 ps (tt) and 1.35 ps (ss_hot) every 10 cycles.

## Fix

The settling run stops once its own check has decided it, and otherwise runs the whole 1.2 us as before. The
control block runs the transient in stretches of five reference cycles from 0.4 us, writes ref and fb at each
pause, and calls `bench/loop.py --check`, which answers with a short script that the run sources. The run stops
when all of these hold:

- Every phase error of the last 30 reference cycles lies within 50 ps, with equal edge counts (the lock criterion).
- The mean of those 30 errors has moved by at most 1.25 ps over the last 10 cycles, which holds the settled error
  to about 1 ps of its value at 1.2 us.
- The model comparison is decided: the largest difference from the model so far is at least the model's largest
  distance, over the cycles still to come up to 1.2 us, from the mean of the last five errors, plus four times
  the last drift.

A check that fails, or writes no answer, fails the run. The bench repeats the check on the whole output and fails
a run that ended early without a decision. The model's pump and filter decks now run beside the start-up probe,
because the check needs the model track, and every stage runs at most two decks at once (the four model decks
used to start together).

A stop set on a vector adds no time point, but the first stop is set with a number, which does, so it is placed
on the start of ref's fall, a breakpoint that the pulse source already has. On a small RC deck with the same
pulse, the paused run matched an uninterrupted one in every time point. In the settling deck the time points
match the uninterrupted run up to the first pause and then differ in their last digits, which moves the phase
errors by at most 0.27 ps at tt.

Three other cuts were tried and left out:

| Tried | Result |
|---|---|
| KLU on the transistor decks | The start-up probe at tt stopped at 9.3 ns with "Timestep too small" after the kit varactor's cosh overflowed in a Newton step |
| KLU on the settling run | 540 s to 1.065 us at tt against 549 s with the default solver, and the track moved by up to 0.6 ps |
| Settling run with a 100 ps step limit | 290 s at tt, but once fb led ref the fitted fb edge fell inside long steps, the errors jumped by up to 13 ps from cycle to cycle, and the fb rise read 47.2 ps against 37.6 ps |
| 200 ps step limit with breakpoints every 20 ps near each edge of ref | Over 600 s at tt, no faster than before |

The transistor decks keep their 6.25 ps step. The trapezoidal rule runs an LC tank slow by about
(2 pi f h)^2 / 12, which is 0.13% at 3.2 GHz and 6.25 ps, so a longer step would move the ten cycles' phase
errors by tens of ps.

| Loop bench | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| step_mismatch_pct | 9.18 | 9.18 | 7.13 | 7.13 |
| power_mw | 16.18 | 16.18 | 13.94 | 13.94 |
| settling_phase_error_ps | -20.73 | -21.69 | -24.87 | -24.88 |
| settling_peak_final_error_ps | 21.51 | 23.33 | 26.55 | 26.57 |
| settling_settle_us | 0.471 | 0.461 | 0.511 | 0.511 |
| settling_fb_rise_ps | 37.6 | 37.5 | 46.1 | 46.2 |
| Settling run ends (us after the step) | 1.2 | 1.055 | 1.2 | 1.2 |
| Settling run time points | 69353 | 61049 | 66517 | 66516 |
| Settling run CPU (s) | 647 | 549 | 712 | 521 |
| Lock point CPU, same decks (s) | 126 | 230 | 174 | 137 |
| Whole bench CPU (s) | 1568 | 1596 | 1783 | 1365 |
| Load average during the run | 10 to 13 | 4 to 6 | 10 to 13 | 3 to 4 |

Each column is one `signoff sim signoff/ocotillo.toml loop --corner CORNER` run, before on commit ea14ae3 and
after on commit 17c35ae. Every cycles_ figure, the band, Kvco and lock voltage came out the same. The CPU of the
unchanged decks moved by up to 1.8 times with the load on the machine, so only the time points are a fair
comparison. At tt the settling run ran 12% fewer of them, and at ss_hot, where the mean still moved 1.35 ps in
the last 10 cycles, it ran the whole 1.2 us. ff_cold was not run.
