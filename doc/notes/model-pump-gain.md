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
