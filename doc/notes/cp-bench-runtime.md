# Pump bench run time

## Cause

A pump bench sample took 3.1 to 3.8 minutes of CPU in CI, against the 90 s aimed at. The deck holds three lock points with the extracted detector and pump, and the idle pump of the vctrl load figure, 7,843 equations in all. At tt the pre-run takes 2,449 time points and the closed run 5,547, with about 3.5 Newton iterations a point. About one point in six is rejected by the truncation error test. None is rejected for want of convergence, because raising itl4 from 10 to 25 left the pre-run's count of points and iterations exactly as it was.

With KLU the device evaluation takes three quarters of the transient time, and the factor, solve and truncation steps take the rest. The deck did not name a solver before, and ngspice used Sparse 1.3. Run side by side at tt (load 6 to 9), the deck took 451 s of CPU with Sparse 1.3 and 343 s with KLU.

## Measured

Each change was run at tt beside other simulations (load 10 to 13 on 8 cores). CPU is user time for the whole deck. The moves are the worst over the three lock points against the first row.

| Change | CPU (s) | Pre-run balance (start) | Static phase error | Spur |
|---|---|---|---|---|
| none (Sparse 1.3, 50 ps maximum step) | 414 | | | |
| KLU | 322 | 0.33 ps | 0.14 ps | 0.04 dB |
| KLU, 100 ps maximum step | 291 | 1.9 ps | 0.18 ps | 0.65 dB |
| KLU, 200 ps maximum step, a breakpoint 150 ps ahead of each clock edge | 323 | 6.2 ps | 0.45 ps | 0.99 dB |
| KLU, device bypass | not run to the end | 3.0 ps | | |
| KLU, 100 ps maximum step in the closed run only, closed run cut to 142 ns, vctrl load source moved 5 ns earlier | 285 | 0.35 ps | 0.90 ps | 0.63 dB |

The pre-run reads the net charge of two cycles, a small difference of two pulses of about 90 fC, and any change of the step sequence moves it. A 100 ps maximum step moved the pre-run charges by up to 3.3 fC and device bypass by up to 4.4 fC. Breakpoints ahead of the clock edges did not cut the rejected points (420 of 1,776) and so saved no CPU. The closed run's static phase error is less sensitive, but its vctrl ripple is not. A 100 ps step in the closed run raised the ripple at vmid by 7.5%.

Two shorter schedules were checked with extra measures and the waveforms of the runs above, and were not taken. The pre-run could end at 58 ns if it read the cycle right after the probe step, but the charge of that pair of cycles (41 and 51 ns) differs from the pair it reads now (51 and 61 ns) by 1.7 to 3.6 fC, or 2 to 4 ps of balance. The closed run's error still drifts by up to 7 ps over its 15 cycles (ff_cold, vc_hi), so reading the 10 cycles two cycles earlier would move the figure by up to 1 ps. The closed run already ends 9 ns after the last reference edge that pump_post.py reads, and the vctrl load and pump power figures read up to 145 and 150 ns.

## Fix

The bench now solves with KLU and keeps its step control (trtol 1, 50 ps maximum step) and its schedule. The runs below were made with `signoff sim signoff/ocotillo.toml pump --corner CORNER --samples 0`, Sample 3 at ss_hot, the worst in CI, was run by hand with the header that signoff writes for it (MC_MM_SWITCH=1, seed 3), and the run before the change read the 34.81 ps at vmid that CI read.

| Run | CPU before (s) | CPU after (s) | start, worst move (ps) | spe, worst move (ps) | spur, worst move (dB) |
|---|---|---|---|---|---|
| tt | 414 | 347 | 0.33 | 0.14 | 0.04 |
| ss_hot | 386 | 288 | 0.01 | 0.12 | 0.08 |
| ff_cold | 468 | 329 | 0.98 | 0.23 | 0.46 |
| ss_hot, sample 3 | 404 | 299 | 0.00 | 0.19 | 0.66 |

The row figures spe_ps and spur_dbc moved by at most 0.23 ps and 0.03 dB. cvctrl_pf and cp_mw moved by under 0.1%. The ripple at vmid of sample 3 moved by 7% (0.66 dB of spur) with the solver alone, which is the scatter that this figure carries from the step sequence. The CPU figures were taken at loads of 6 to 13 and carry about 15% of scatter from that. The tt deck read 414 and 451 s before the change and 322, 343 and 347 s after it, and sample 3 read 404 and 454 s before and 299 s after. A sample still takes well over 90 s of CPU, because the device evaluation of about 1,500 transistors at every Newton iteration sets the time, and no change of the step control that was tried kept the pre-run's balance within 1 ps.
