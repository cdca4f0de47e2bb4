# Bank frequency under hold

## Cause

The band search reads each bit 1 us after hold falls, so the bank must run at the same frequency with hold high as with hold low. The first cut of the bank was listed as running about 20 MHz (1.5 bands) faster under hold. The suspected cause was that the tank swing, rectified by the off switches, pulls each off unit's switch bias down to about 1.6 V while only the 20 nA slew source holds it up, and that the boosted slew current under hold masks this. That figure was not backed by a bench that ran the tank: the bank bench of that time left the coil out, so it could not show the effect either way.

## What was measured

The bank bench now runs the oscillator with its coil and the first divider as load. Unit 0 is on, hold is high for 40 ns, low for 40 ns and high again, and then unit 1 steps on under hold. The frequency in each state is a line fit of 25 ns of zero crossings, and the band is that unit step.

The off unit's switch bias stays within 15 mV of vdd in both states, and mostly slightly above it. During the unit step the period changes by 1.54 ps at tt, and the largest change from one cycle to the next is 0.063 ps (0.046 ps in a quiet stretch under hold), so the step does not glitch the clock. Exploratory runs at band 15 with vctrl at 0.9 V, 200 to 400 ns long at each corner, gave the same result, with the hold shift under 0.1 MHz. In one more run at tt, 38 off units were started with their switch bias at 1.6 V and hold low, to see where the bias settles with the tank running.

| Hold shift (bank bench, band 0 to 1, vmid) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Off unit's switch bias, hold high / low (V) | 1.7995 / 1.8102 | 1.7244 / 1.7217 | 1.8884 / 1.9030 |
| Hold high minus hold low (MHz) | -0.116 | -0.061 | -0.173 |
| One-unit step at that point (MHz) | 17.97 | 19.04 | 16.32 |
| Hold shift (bands, at most 0.25) | 0.0065 | 0.0032 | 0.011 |

With the off units started at 1.6 V, their switch bias rose at 0.23 V/us, the slew source's own rate, so it settles at vdd and not at a sagged level. The frequency at 1.6 V was only 0.6 MHz (0.03 band) below its value with the bias at vdd, because the off switch still barely conducts at the bottom of the swing. A sag to 1.6 V would not explain a 20 MHz shift either.

## Fix

No change to the oscillator was needed. The bench keeps the hold shift as a row at every corner, so a change that lets the off units sag will show there.
