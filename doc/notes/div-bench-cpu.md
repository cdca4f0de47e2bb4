# CPU of the divider bench

## Cause

The clkdiv bench sets the duty corrector's start state with three trials of 10 ns, then runs the main transient until four vb samples 20 ns apart spread by at most 0.5 mV, checked every 20 ns from 120 ns. In the CI run of commit fe1169b a sample took 59 to 171 s of CPU, and the main run stopped at 120 to 160 ns at ff_cold, 180 to 220 ns at tt and 360 to 400 ns at ss_hot. The corrector rang from the start with about 1 mV (tt) and 2.1 mV (ss_hot) of amplitude. At ss_hot its ring has a period of about 120 ns and falls by a factor e in about 125 ns, so most of the CPU went into waiting for that ring to die.

Most of the ring came from the trials' own readings. A trial averaged vb, lp, g and clk_core over two clk800 cycles with `meas avg`, and ngspice ends such a window on the first time point after its `to` time. At a 6.25 ps step in a 2.5 ns window this moves the average of a rail-to-rail clock by up to about 2 mV, by an amount that depends on where the time points fall. On a 50% pulse of 1 V, `meas avg` over two periods read 0.4984 to 0.5004 V. At ss_hot the last trial read clk_core 2.7 mV below the settled line at the same g in its first window, the slope between trials came out at -1.26 V/V against -1.56 V/V settled, and the main run started with vb about 2 mV below its settled value.

Two smaller effects came from the start itself. The clock takes about 1.3 ns to reach clk_core, and while lp is far from its balance the integrator swings hard and the kick reaches its reference (half, the VDD/2 divider of two 100 kohm resistors on a MIM capacitor). At ss_hot half stood 1.15 mV above its operating point (854.13 mV) over the second and third clk800 cycles, 0.3 mV above it 20 ns later, and within 0.05 mV only after 50 ns, and the integrator pulled vb down meanwhile. vb also fell by about 1 mV between the trials' two windows, so a start set against the first window left vb low by that much.

## What was measured

A copy of the generated ss_hot deck was run with the main transient written out from 0 s, and averages of vb, g, lp, half and clk_core were taken from running integrals over whole pairs of clk800 cycles. From the second pair of cycles on, clk_core's average follows g on one line (-1.56 V/V) within 0.1 mV, and g's average matches vb's once the ring's lag is allowed for. The pairs of cycles carry no pattern of the slower dividers larger than 0.01 mV. The same integrals gave exactly 0.5 V on the 1 V pulse above.

## Fix

Each trial now takes its averages from the running integral of each node (`integ`), read with `meas find` at the clk800 edges, which interpolates between time points. half starts from an initial condition like vb, lp and g, and each trial sets it so that half sits at its operating point by the first window: the next start removes the offset seen there, scaled by half's decay to that window (taken as 17 ns until two trials give their own, and 0.79 from the trials at ss_hot). vb's start is now set against the second window, after the start's kick. The deck also solves with KLU, which printed the same figures to every digit as Sparse 1.3 at tt and ss_hot.

The edges and power are read as before, over the 40 ns before the settled check. The power figures also come from `meas avg`, whose window end falls on a time point, but over 40 ns the effect is 16 times smaller, and they were left as they are so that their figures stay comparable. The settled check, its 0.5 mV bound and the 40 ns window are unchanged.

## Before and after

Each run is `signoff sim signoff/ocotillo.toml clkdiv` at one corner, nominal (`--samples 0`) or mismatch samples 1 and 2 (`--samples 2`, seeds 1 and 2, which signoff names ss_hot_sample_1 and _2). CPU is the user time of the whole command, with the machine's load average (8 cores) beside it. The two samples ran one after the other in one command, and each is given half of its CPU.

| Run | Deck | duty_pct | div_duty_pct | rise_ps | fall_ps | total_mw | settle_mv | Ends at (ns) | CPU (s) | Load |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 50.464 | 53.039 | 71.968 | 60.326 | 9.1711 | 0.33 | 220 | 119 | 4.7 to 6.8 |
| tt | after | 50.481 | 53.039 | 71.967 | 60.326 | 9.1711 | 0.22 | 160 | 65 | 28 |
| ss_hot | before | 50.399 | 54.256 | 86.795 | 77.648 | 7.6779 | 0.45 | 360 | 168 | 4.7 to 6.8 |
| ss_hot | after | 50.398 | 54.256 | 86.731 | 77.693 | 7.6780 | 0.33 | 120 | 48 | 28 |
| ff_cold | before | 50.492 | 52.268 | 59.877 | 45.412 | 10.9602 | 0.45 | 160 | 85 | 5.5 |
| ff_cold | after | 50.491 | 52.266 | 59.838 | 45.469 | 10.9603 | 0.24 | 140 | 67 | 27 to 29 |
| ss_hot, sample 1 | before | 50.526 | 54.079 | 86.823 | 77.988 | 7.6706 | 0.43 | 360 | 128 | 2.4 to 5.5 |
| ss_hot, sample 1 | after | 50.529 | 54.079 | 86.892 | 77.987 | 7.6707 | 0.27 | 120 | 47 | 27 to 29 |
| ss_hot, sample 2 | before | 50.294 | 54.230 | 86.988 | 77.231 | 7.5601 | 0.50 | 360 | 128 | 2.4 to 5.5 |
| ss_hot, sample 2 | after | 50.293 | 54.232 | 86.951 | 77.263 | 7.5602 | 0.38 | 120 | 47 | 27 to 29 |

Every figure is held to these tolerances: duty within 0.05 points, edges within 0.5 ps and power within 0.5%. The largest changes are 0.017 points of duty (tt), 0.002 points of div_duty_pct, 0.07 ps of edge (ss_hot sample 1 rise), 0.02% of a block's power (div1_mw at ff_cold) and 0.001% of total_mw. fb_mhz agrees within 0.0001 MHz. settle_mv is the spread at the stopping check and only has to stay within its 0.5 mV bound.

The loads differ between the runs before and after. Run by hand side by side at ss_hot (load 26 to 28), the generated nominal deck took 111.6 s of CPU before and 49.8 s after. Run side by side at tt (load 2.7 to 3.4), a deck with half's start took 57.1 s of CPU with KLU and 60.6 s with Sparse 1.3.

At tt the checks at 120 and 140 ns still see 0.53 mV, so tt passes at 160 ns. This was not traced further.
