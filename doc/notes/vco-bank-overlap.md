# Band overlap in the top bands at ss_hot

## Cause

The first bank unit was 39 fF a side (about 22 MHz a step at 3.2 GHz, tt). At ss_hot the tank swing is large in the top bands, which flattens the varactor, so the tuning span there was only 30 MHz against a 31 MHz step. Adjacent top bands did not overlap (-4%).

## Fix

The unit is 27 fF a side with a 6 um switch, and the fixed capacitor was raised to keep 3.12 to 3.28 GHz inside the bank at every corner. The worst overlap at ss_hot rose to about 42%.
