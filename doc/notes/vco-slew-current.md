# Bank unit slew current

## Cause

With a 0.15 uA slew reference each unit's current-starved driver had about 10 nA, and its s node would have taken over 20 us to swing, longer than the 10 us that band tracking waits between steps. Raising the reference to 0.6 uA overshot: in a transient of a one-unit step at tt with hold low, the frequency moved from 10% to 90% of its 13.5 MHz change in 0.81 us, under the 1 us that the loop needs. The tank swing speeds the s node up compared with a run without oscillation, because the switch rectifies the swing.

## Fix

The slew reference is about 0.3 uA (about 20 nA a unit). With hold high the boost branch adds 30 uA, and the unit settles in about 0.15 us.
