# Pump reference amplifier offset

## Cause

The pump reference in bias forces vth_lo across rref with a five-transistor amplifier (PMOS pair, NMOS diode loads) driving the gate of xpass. At ss_hot the loop settled with vrs 18.3 mV below vth_lo, so the pump current was 3.7% under its ratiometric value on top of the intended change with supply and resistor. The operating point showed why. The NMOS loads were 2/2 um and sat at 0.85 V, which left the input pair's left side about 0.2 V of drain voltage, close to the edge of saturation. The output (vbr) sat at 0.43 V because xpass was narrow, so the two sides of the load saw drain voltages 0.42 V apart. With a gain of only about 25 that difference became the offset.

## Fix

The input pair goes from 4/1 to 8/2 um and the loads from 2/2 to 8/4 um, which lowers the load voltage to about 0.72 V and raises the gain. xpass and its copy xocp go from 4/2 to 8/2 um, so vbr sits within 35 mV of the load diodes at every corner and the systematic offset nearly cancels. The copy ratio is unchanged. The table gives vrs minus vth_lo at the operating point with vctrl at vc_hi.

| vrs - vth_lo (mV) | tt | ss_hot | ff_cold |
|---|---|---|---|
| before | -10.4 | -18.3 | -6.9 |
| after | -0.3 | -0.6 | +0.4 |

Random offset of the pair is not in these figures. The pair's area grew four times, so its mismatch fell by about half.
