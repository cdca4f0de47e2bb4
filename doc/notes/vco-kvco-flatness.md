# Kvco at the window ends

## Cause

A varactor slice's Kvco peaks where vctrl is about 0.65 V below its gate bias at tt, and the peak moves down at ss_hot, where the tank swing is also smaller. With gate biases limited to vdd, no slice peaked above 1.15 V, so Kvco at vc_hi fell to 0.66 of its mid-window value at ss_hot, and to 0.59 once the bank was resized.

## Fix

Two of six slices have their wells on a node held one lvt Vgs (about 0.65 V) below vctrl by a 20 uA source follower, which acts as a gate bias above vdd. The six slices spread their peaks from about 0.1 V to 1.8 V of vctrl, so Kvco is flat over a range wider than the window and a corner shift moves little of it. The low window end is still the weakest point: at ss_hot Kvco at vc_lo is 0.83 of the mid-window value.
