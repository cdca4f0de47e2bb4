# Monitor hysteresis in the loop model

## Cause

The model gave every comparator of the monitor a hysteresis of 10 mV, the value that the comments in `ip/vcmon.spice` aim for, while the "Design review of the architecture plan" (section "Review of the logic, model and drawn blocks", finding H14) reported 30 to 35 mV measured on vcmon. The model bench did not measure it.

## What was measured

The first measurement swept vctrl in DC, up and then down, through 75 mV either side of each threshold in 0.25 mV steps. Run through the sign-off start-up file (`set ngbehavior=hsa`), ngspice fell back to gmin stepping at many sweep points, the comparators lost their state there, and the vc_lo comparator showed no hysteresis while vc_mid switched three times in one sweep. The sweeps took 137 s of CPU that way. Without that file they gave 9.0 to 9.5 mV, but the bench's decks must run as sign-off runs them.

The bench now ramps vctrl at 5 mV/us through 60 mV either side of each threshold, up through all three and then down, in a deck of bias and monitor alone (`model/decks/monitor_ramp.sp`, 153 us, about 6 s of CPU). Halving the rate moved no trip by more than 0.3 mV at tt, so the delay of the comparators adds little.

| tt, 1.8 V, 27 C | Falling trip (V) | Rising trip (V) | Hysteresis (mV) |
|---|---|---|---|
| vc_lo (0.5 V) | 0.4959 | 0.5061 | 10.2 |
| vc_mid (0.9 V) | 0.8902 | 0.8996 | 9.4 |
| vc_hi (1.3 V) | 1.2843 | 1.2938 | 9.5 |

At ff_cold (1.89 V, -40 C) the trips are 0.5189 and 0.5291 V, 0.9340 and 0.9434 V, and 1.3487 and 1.3581 V, and at ss_hot (1.71 V, 125 C) 0.4725 and 0.4831 V, 0.8461 and 0.8553 V, and 1.2195 and 1.2290 V. The 30 to 35 mV of the review was seen at none of the three corners. Note that the vc_hi comparator trips 10 to 12 mV below its ratiometric threshold at every corner. The model keeps the ratiometric thresholds and records the trips in `trips_v`.

## Fix

The model bench measures the trips at every corner, the model takes each comparator's own width, and `hysteresis_v` holds the widest of the three, which the logic bench's tie cases use. `model/nominal.py` refuses a set without the measured widths.

| Model bench | Before | After |
|---|---|---|
| Hysteresis at tt (vc_lo, vc_mid, vc_hi) | 10, 10, 10 mV typed | 10.2, 9.4, 9.5 mV measured |
| Hysteresis at ff_cold (vc_lo, vc_mid, vc_hi) | 10, 10, 10 mV typed | 10.2, 9.4, 9.4 mV measured |
| Hysteresis at ss_hot (vc_lo, vc_mid, vc_hi) | 10, 10, 10 mV typed | 10.6, 9.2, 9.5 mV measured |
| Ramp phase error at tt, ff_cold and ss_hot | 70.5, 53.4 and 96.1 ps | 70.5, 53.4 and 96.1 ps |
