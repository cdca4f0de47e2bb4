# Pump charge decks not settled at their reading

## Cause

The pump decks of the model bench step vctrl through five levels, 80 ns each, and take the charge a cycle from the last two reference cycles of each level. The charge of every cycle of the tt run of the model bench (commit ea14ae3) was read back from the decks' waveforms, which shows that at vmid, and at 0.28 and 0.85 of vdd, the charge is still moving when it is read. At vmid all three decks fall together, so the offset charge, and with it the model's static phase error, is the least settled figure.

| Charge a cycle at tt (fC), cycles 5 to 8 of the level | late | early | in phase |
|---|---|---|---|
| 0.50 V | 73.7, 87.6, 94.0, 96.1 | -111.0, -102.4, -97.6, -96.5 | -13.4, -3.6, 1.4, 3.2 |
| 0.90 V | 126.6, 126.4, 122.7, 117.2 | -87.1, -86.5, -88.5, -92.6 | 16.8, 17.5, 14.4, 10.2 |
| 1.53 V | 64.3, 67.8, 71.2, 74.6 | -133.1, -129.8, -128.0, -125.7 | -32.9, -29.8, -27.1, -24.9 |

At 0.27 and 1.30 V the charge moves by under 1.5 fC a cycle.

## Fix

None yet. Shorter levels, which would have cut the decks' CPU, were not tried for this reason. Longer levels, or a level order that starts each step nearer its settled state, would cost up to twice the pump decks' 200 s of CPU a corner. The figures of the model bench are unchanged by this note.
