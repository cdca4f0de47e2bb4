# Pump tail wiring

## Cause

On the first drawing of the pump, the net charge at vc_lo read -4.06 fC at ss_hot on the extracted layout, against -3.54 fC on the schematic and the 4 fC that the specification allows. The extraction put 79 fF on tailp, which joins the 16 drain units of xupsrc along the 212 um source row, and 14 fF of it was coupling to the rtailp track beside it.

Capacitors added to the schematic showed where the charge comes from. At ss_hot, 75 fF more on tailp moved the charge at vc_lo by -2.9 fC (about -0.04 fC a femtofarad), while 36 fF more on tailn moved it by only +0.2 fC. At ff_cold the same 75 fF on tailp moved vmid by -0.6 fC and vc_hi by +0.5 fC, so less capacitance on tailp helps ss_hot and costs little at ff_cold.

## Fix

The tail tracks (tailp, rtailp, tailn, rtailn) are drawn 0.2 um wide and kept 1.2 um further from their neighbours. This takes tailp to 75 fF. The rest of it lies inside the device units (drain columns beside the source columns and across the gate bar).

| Extracted, ss_hot (fC) | vc_lo | vmid | vc_hi |
|---|---|---|---|
| Before | -4.06 | -0.87 | +0.49 |
| After | -3.83 | -0.78 | +0.42 |

| Extracted, ff_cold (fC) | vc_lo | vmid | vc_hi |
|---|---|---|---|
| Before | +0.71 | +3.48 | +3.00 |
| After | +0.92 | +3.60 | +3.04 |
