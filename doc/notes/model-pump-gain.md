# Pump gain at the lock pulse in the loop model

## Cause

The loop model took the pump's gain from 200 ps pulses, fb 200 ps late and early against in phase, which gave 521 uA at vmid and tt. The extracted pump overshoots to about 690 uA in the first 0.4 ns of each pulse (the charge of its tail nodes at each edge), and in lock the pulses are only tens of ps long, so the charge that a lock pulse delivers for each ps of phase error is well above what a 200 ps pulse suggests. The bandwidth and phase margin rows, and the jitter estimate, were worked out from the large-signal figure, so they read low.

The model-against-transistor row of the loop bench could not show this, because its model was given the same 200 ps pump figures and a 300 ps step.

## What was measured

Each lock point now has its own pump deck (`model/decks/pump_charge.sp`, the extracted detector and pump with vctrl held by a source), in which fb's edge steps through 0, +10, -10, +20, -20, +50, -50, +100, -100, +200 and -200 ps from ref's, six cycles a level. The charge a cycle is read over the last two cycles of each level, and the bench fails a level whose last two cycles differ by more than 1.5 fC. In a trial run at tt with eight cycles a level, every level had settled within 0.4 fC by its fifth cycle (the in-phase level alternates by 0.2 to 0.4 fC from cycle to cycle).

Charge a cycle at tt (fC):

| Phase error (ps) | -200 | -100 | -50 | -20 | -10 | 0 | +10 | +20 | +50 | +100 | +200 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| vc_lo (0.50 V) | -97.0 | -54.2 | -28.9 | -11.8 | -5.6 | +0.9 | +7.1 | +13.7 | +30.0 | +54.4 | +91.6 |
| vmid (0.90 V) | -94.7 | -51.5 | -25.0 | -5.8 | +1.2 | +8.5 | +15.5 | +23.0 | +42.8 | +70.3 | +113.8 |
| vc_hi (1.30 V) | -91.8 | -49.5 | -25.0 | -6.4 | +1.3 | +8.9 | +16.1 | +23.8 | +44.9 | +74.0 | +120.0 |

| Slope at tt (uA) | vc_lo | vmid | vc_hi |
|---|---|---|---|
| Least squares over ±20 ps (the model's gain) | 638 | 717 | 752 |
| Over ±20 ps | 637 | 719 | 754 |
| Over ±50 ps | 589 | 678 | 699 |
| Over ±200 ps (the gain before) | 471 | 521 | 529 |
| Ratio of ±20 ps to ±200 ps (pump_gain_ratio is the largest) | 1.352 | 1.379 | 1.425 |

## Fix

The model bench takes the least-squares slope over ±20 ps at each lock point as the pump gain for bandwidth, phase margin and jitter, and writes the whole table into the parameter file (`pump.charge_table`). At the end of each pulse the sampled plant adds the table's departure from the straight lines through its zero and its ±200 ps ends, interpolated at the pulse's width and vctrl, so short pulses deliver the measured charge and pulses of 200 ps or more are unchanged. The bench prints `pump_gain_ratio`, the largest ratio of the three, and the row pump_gain_ratio holds it to at most 1.1. The overshoot itself is in the pump, and this note changes nothing there, so that row and the bandwidth row fail until the pump is mended or the loop gain is recentred.

The same change took the varactor load on vctrl from a run with the tank running (a 20 mV ramp either side of each lock point in the band nearest 3.2 GHz there), in place of the stopped tank's AC admittance, and ran the pump, filter and hold-low slew decks at -40 and 125 C too, which the plant weighs at each step's temperature.

| Model bench at tt | Before | Gain table only | After |
|---|---|---|---|
| bw_mhz (worst point) | 3.865 | 5.405 | 5.408 |
| Lowest bandwidth (MHz) | 3.263 | 4.310 | 4.330 |
| pm_deg | 59.84 | 58.99 | 59.41 |
| jitter_ps | 0.2124 | | 0.1692 |
| ramp_error_ps | 70.5 | | 67.1 |
| relock_us | 19.7 | | 19.7 |
| pump_gain_ratio | | 1.425 | 1.425 |

The middle column was worked out from the runs' files with the stopped tank's filter values, and was not run as a bench. The running tank put 406, 289 and 185 fF on vctrl at vc_lo, vmid and vc_hi, against 444, 288 and 197 fF for the stopped tank, so it moved the phase margin by only 0.4 deg.

At the other corners the gain table gave the following. The before figures are those of the CI run in "ocotillo-clock", section "Results", and each after figure is one `signoff sim` run of the model bench.

| Model bench | ff_cold before | ff_cold after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| Small-signal gain at vc_lo, vmid, vc_hi (uA) | | 742, 832, 828 | | 553, 613, 677 |
| Slope over ±200 ps at vc_lo, vmid, vc_hi (uA) | | 553, 613, 612 | | 406, 453, 478 |
| pump_gain_ratio | | 1.359 | | 1.413 |
| Varactor load, tank running, at vc_lo, vmid, vc_hi (fF) | | 450, 349, 228 | | 371, 250, 159 |
| bw_mhz (lowest to highest) | 4.18 | 5.678 (4.467 to 5.678) | 2.47 | 4.612 (3.381 to 4.612) |
| pm_deg | 57.46 | 58.68 | 61.5 | 60.44 |
| jitter_ps | 0.267 | 0.2033 | 0.210 | 0.1705 |
| ramp_error_ps | 53.4 | 63.5 | 96.1 | 72.5 |
| relock_us | 16.98 | 16.98 | 20.98 | 20.98 |

The gain decks cost 447, 390 and 267 s of CPU at tt, ff_cold and ss_hot, the varactor ramps 159, 117 and 87 s, and the pump, filter and slew decks at the other temperatures 626, 251 and 228 s, so the bench went from 1508 s to about 2770 s at tt (see "Loop model", section "Running it", for the parts).

## Recentring the loop

With the small-signal gain the bandwidth leaves the 2 to 5 MHz window at tt (5.41 MHz) and ff_cold (5.68 MHz), and ss_hot has 7.8% to spare below 5 MHz. The figures below were worked out with the model's own loop equations from the three runs' tables, Kvco and filter values, and were not run as benches. Jitter was not worked out for them.

| Change | tt (MHz, deg) | ff_cold (MHz, deg) | ss_hot (MHz, deg) | Least spare |
|---|---|---|---|---|
| None (icp code 1) | 4.33 to 5.41, 59.4 | 4.47 to 5.68, 58.7 | 3.38 to 4.61, 60.4 | -14% |
| R1 x 0.9 | 3.92 to 4.86, 60.1 | 4.06 to 5.13, 58.4 | 3.05 to 4.15, 61.3 | -3% |
| icp code 0 | 3.26 to 4.03, 60.2 | 3.39 to 4.26, 58.2 | 2.54 to 3.44, 61.4 | 14.8% |
| icp code 0, R1 x 0.95 | 3.11 to 3.82, 60.1 | 3.25 to 4.06, 57.6 | 2.42 to 3.26, 61.2 | 18.8% |
| icp code 0, R1 x 0.95, C1 x 1.1 | 3.08 to 3.80, 61.4 | 3.21 to 4.03, 59.2 | 2.40 to 3.24, 62.5 | 19.4% |
| icp code 0, R1 x 0.9 | 2.96 to 3.63, 59.7 | 3.11 to 3.87, 56.8 | 2.30 to 3.09, 60.9 | 15.0% |

The change that keeps the phase margin near 60 deg at every corner is icp code 0 with R1 at 0.95 of its value (about 16.8 kohm at tt) and C1 at 1.1 of its value (about 17.6 pF), which leaves 19% to spare at ff_cold's top and ss_hot's bottom. Code 0 alone leaves just under 15%. `ip/lpf.spice` and the pump were not changed.

## The comparison on a 30 ps step

The loop bench still compares the model with the settling run on the 300 ps step only, and its model is still built from its own pump and filter decks at the lock voltage, not from the corner's parameter file. To size a second settling run, the loop bench was run once at tt with its step set to 30 ps in a working copy (the change was not kept). That settling run stopped on its own check at 0.505 us and took 274 s of CPU (the whole bench 1080 s, load average 2.3 to 4), against 521 to 712 s for the 300 ps run in "Loop bench CPU".

On that step the comparison as built gave 38.7% of the step, over the row's 20%. With the tt gain table put into the comparison model by hand it gave 47.2%. Both differences come from the first cycles: the transistor run's error grows from 34.6 to 39.0 ps in the first cycle after the step and only then falls, while the model's falls at once, so the model leads by one to two cycles. The settled errors were -23.4 ps (transistor), -29.0 ps (model as built) and -19.3 ps (model with the table). That lag must be traced before the 30 ps step can join the row. The lag was the comparison's own: the transistor run starts with vctrl off the lock voltage after vcmon's preset, and the model now starts from that state on a charge table taken with the settling run's detector inputs, so the 30 ps step has joined the row (note "Model comparison on a small step").

| 30 ps step at tt | Phase error at cycles 0 to 7 (ps) | Settled (ps) | Largest difference (% of step) |
|---|---|---|---|
| Settling run (transistor pump, detector and filter) | 34.6, 39.0, 36.4, 29.4, 20.8, 11.7, 3.5, -3.7 | -23.4 | |
| Model as built by the loop bench | 34.6, 30.6, 24.8, 18.2, 11.5, 5.2, -0.5, -5.6 | -29.0 | 38.7 |
| Model with the tt gain table | 34.6, 29.9, 22.9, 15.2, 7.8, 1.1, -4.7, -9.4 | -19.3 | 47.2 |
