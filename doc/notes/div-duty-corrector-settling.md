# Duty corrector settling in the divider bench

## Cause

The duty corrector in clk_buf integrates clk_core against VDD/2 on a 1 pF node (vb), through a low-pass of clk_core (lp, about 10 ns) and an AC coupling into the driver chain (g, about 10 ns). The two RC poles in front of the integrator make the loop ring. Its period is about 100 ns at tt and 120 ns at ss_hot, and the envelope falls by a factor e in about 60 ns at tt and 130 ns at ss_hot.

The clkdiv bench used to start from the operating point and read the duty over 520 to 560 ns. The operating point holds the clock still, so a1 sits at ground and lp sits near VDD/2 while the corrector's coupling capacitor and low-pass want their cycle averages. When the clock starts, g jumps by about 0.5 V and clk_core stops switching for several ns, and vb is thrown 170 mV (tt) off before it starts to ring. At ss_hot vb still moved 8.8 mV between 500 and 560 ns, so the bench read 50.26% there against 50.42% once the loop had settled.

## What was measured

Copies of the generated deck were run from 0 s with vb, lp, g and a1 written out, to 560 ns at tt, 800 ns at ff_cold and 1000 ns at ss_hot (nominal, no mismatch). The spread of four vb samples 20 ns apart over the last 60 ns was set against the duty over the last 40 ns. The samples sit a whole number of cycles of every divider output apart, so the ripple cancels. At ss_hot, where the duty moves most with vb (about 0.06 percentage points a mV), a spread under 0.5 mV kept the duty within 0.03 percentage points of its value at 1 us, and a spread of 1.4 mV allowed 0.08.

| From the operating point | tt | ss_hot | ff_cold |
|---|---|---|---|
| vb at the operating point (V) | 0.878 | 0.886 | 0.889 |
| vb settled (V) | 0.875 | 0.860 | 0.911 |
| First end time with a spread under 0.5 mV (ns) | 560 | 900 | 360 |

The tt trajectory was taken without the simulator's compatibility settings that the testbench runs use, so its times are close but not exact.

## Fix

Each transient now starts vb, lp and g from initial conditions, which three trials of 10 ns set before the main run. A trial reads two windows of two clk800 cycles. In the first window lp is compared with the average of clk_core and g with the average of vb, and the next start removes both offsets, scaled by each node's RC decay (the decay factor comes from the last two trials once they differ). The second window gives the average of clk_core against the average of g, and a line through the trials finds the g at which clk_core averages what lp held at the operating point, which is where the integrator rests. The next vb start is that value less the step that vb took over the first window.

The main run is then checked every 20 ns from 120 ns on, and stops at the first check where the four vb samples over the last 60 ns spread by at most 0.5 mV. Edges and power are read over the 40 ns before that check, and the post script reads the duty over the last 40 ns of the written wave after checking the same spread itself. A run that has not settled by 1 us, or whose samples can't be read, prints no figures and fails.

The start still leaves about 0.3 mV of ringing at tt and 1.2 mV at ss_hot. At ss_hot the line through the trials puts vb about 2 mV low (0.858 V against 0.860 V), because clk_core averages about 2.5 mV less in the first cycles than it does settled at the same g. This was not traced further.

## Before and after

Each run is `signoff sim` of the bench at one corner, nominal (`--samples 0`), or the generated deck of mismatch sample 1 (seed 1) run the same way by hand. CPU seconds are for the whole bench run, with the machine's load average (8 cores) beside them. The edges agree within 0.1 ps and every power figure within 0.1%.

| Run | Bench | duty_pct | div_duty_pct | rise_ps | fall_ps | total_mw | Ends at (ns) | CPU (s) | Load |
|---|---|---|---|---|---|---|---|---|---|
| tt | before | 50.464 | 53.04 | 71.96 | 60.29 | 9.171 | 560 | 176 | 1 to 10 |
| tt | after | 50.464 | 53.04 | 71.97 | 60.33 | 9.171 | 220 | 83 | 11 |
| ss_hot | before | 50.261 | 54.26 | 86.86 | 77.68 | 7.678 | 560 | 179 | 9 |
| ss_hot | after | 50.399 | 54.26 | 86.80 | 77.65 | 7.678 | 360 | 132 | 10 to 11 |
| ff_cold | before | 50.487 | 52.26 | 59.84 | 45.47 | 10.961 | 560 | 193 | 10 to 11 |
| ff_cold | after | 50.492 | 52.27 | 59.88 | 45.41 | 10.960 | 160 | 85 | 10 to 11 |
| tt, sample 1 | before | 50.584 | 52.92 | 72.00 | 60.52 | 9.153 | 560 | 168 | 12 to 13 |
| tt, sample 1 | after | 50.584 | 52.92 | 71.95 | 60.45 | 9.152 | 220 | 104 | 12 to 13 |
| ss_hot, sample 1 | before | 50.348 | 54.08 | 86.89 | 77.98 | 7.671 | 560 | 187 | 11 to 12 |
| ss_hot, sample 1 | after | 50.526 | 54.08 | 86.82 | 77.99 | 7.671 | 360 | 122 | 11 |

Where the old reading had settled (tt and ff_cold) the duty agrees within 0.01 percentage points. The ss_hot readings move by 0.14 and 0.18 percentage points because the old ones were taken before the corrector had settled (vb moved 8.8 and 8.0 mV over their last 60 ns). Runs of the old deck to 1 us give 50.40 to 50.44% (nominal) and 50.53 to 50.56% (sample 1) for windows ending between 880 ns and 1 us.

The settled check spans 60 ns, about half of the ring period at ss_hot, so a check that falls near a crest of the
ring can pass with about 1 mV of ringing left. In the CI run of commit fe1169b, ss_hot sample 1 stopped at 360 ns
with vb still ringing about 1.5 mV peak to peak about 0.8625 V. The same sample read within 0.03 percentage points
of its 1 us reference above, and the worst duty of that run was 50.84%, against the 52.5% limit. A check window of
a whole ring period would close this gap, and has not been tried.

