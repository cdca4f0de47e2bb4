# Oscillator tail headroom

## Cause

With standard-threshold PMOS devices the 30 uA diode needed about 1.17 V of source-gate voltage, and the cross-coupled PMOS pair needed about 0.9 V at 1.5 mA a side. The 100x tail mirror was left with under 0.1 V across it, so it sat in triode and the core drew only 0.85 mA at tt instead of 3 mA.

## Fix

The diode, the tail and the PMOS pair are pfet_01v8_lvt (the pair at its minimum length of 0.35 um) and the NMOS pair is nfet_01v8_lvt. At tt the tank common mode is about 0.65 V and the core draws 2.9 mA while oscillating.
