# Dump follower offset across the window

## Cause

The static phase error of the pump bench runs from about +7 ps at vc_lo to about -18 ps at vc_hi. The dump follower's offset runs the same way, from +11.6 mV at vc_lo to -7.6 mV at vc_hi (tt, pump idle, operating point). At each switch edge the tail nodes share charge with whichever of dump and vctrl they move to, so a dump offset turns into charge. The follower's pairs were 4/0.5 and 8/0.5 um with 1 um loads, and the mirror loads saw drain voltages that moved with vctrl.

## Fix

The pairs go to 8/2 and 16/2 um and the mirror loads to 8/4 and 4/4 um. The tail currents are unchanged. The table gives dump minus vctrl with the pump idle.

| dump - vctrl (mV) | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V |
|---|---|---|---|---|---|
| tt, before | +11.6 | +4.8 | -1.0 | -6.1 | -7.6 |
| tt, after | +2.6 | +1.3 | -0.7 | -2.7 | -4.7 |
| ss_hot, after | +2.2 | +1.3 | -0.5 | -2.5 | -4.6 |
| ff_cold, after | +2.8 | +1.3 | -0.7 | -2.7 | -4.7 |

The phase error hardly moved. At tt without mismatch the pump bench read +3.6, -11.0 and -18.1 ps at vc_lo, vmid and vc_hi before and +2.6, -10.8 and -17.5 ps after (the earlier vc_lo figure was still drifting), so the dump offset is not what sets the slope. The slope and the -11 ps at vmid remain untraced.
