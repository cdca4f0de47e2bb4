# Wide varactor fingers

## Cause

A single cap_var_lvt of w = 60 um and l = 0.5 um gave almost no tuning. The kit model puts a poly resistance proportional to w/l in series with the capacitance, about 600 ohm for that shape, which hides the capacitance at 3.2 GHz. The model's well resistance also peaks near the C-V transition, so the RF transition sits about 0.35 V higher in gate-well voltage than the quasi-static one.

## Fix

Varactor fingers are 12 to 20 um wide. Use the model's vm multiplier, not a wider finger, when a slice needs more capacitance.
