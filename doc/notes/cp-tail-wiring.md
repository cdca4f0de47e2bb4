# Pump tail wiring

## Cause

On the first drawing of the pump, the net charge at vc_lo read -4.06 fC at ss_hot on the extracted layout, over the 4 fC that the specification allows. That run used the bench's first 20 ps step, which was later found too coarse (see the note on the charge bench time step). With the 10 ps step the same drawing reads -3.81 fC, against -3.16 fC on the schematic. The extraction put 79 fF on tailp, which joins the 16 drain units of xupsrc along the 212 um source row, and 14 fF of it was coupling to the rtailp track beside it.

Capacitors added to the schematic (10 ps step) showed where the charge comes from.

| Added on the schematic | Corner | vc_lo (fC) | vmid (fC) | vc_hi (fC) |
|---|---|---|---|---|
| 75 fF on tailp | ss_hot | -3.23 | -2.25 | -0.89 |
| 75 fF on tailp | ff_cold | -2.04 | -0.89 | +0.01 |
| 36 fF on tailn | ss_hot | -0.02 | +0.95 | +1.77 |

Every femtofarad on tailp moves the charge at vc_lo (ss_hot) by about -0.04 fC and costs little at vmid (ff_cold), where the other limit lies.

## Fix

The tail tracks (tailp, rtailp, tailn, rtailn) are drawn 0.2 um wide and kept 1.2 um further from their neighbours. This takes tailp to 75 fF. Most of the rest lies inside the device units (drain columns beside the source columns and across the gate bar). Both rows below were run with the 10 ps step.

| Extracted (fC) | vc_lo | vmid | vc_hi |
|---|---|---|---|
| ss_hot, before | -3.81 | -0.55 | +0.85 |
| ss_hot, after | -3.58 | -0.46 | +0.77 |
| ff_cold, before | +1.04 | +3.71 | +3.25 |
| ff_cold, after | +1.23 | +3.75 | +3.23 |
