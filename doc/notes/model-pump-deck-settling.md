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

The pump table no longer steps vctrl under a fixed phase. Each control voltage has its own deck with vctrl held by
a source, and fb runs 200 ps late, in phase and 200 ps early in turn, five cycles each, read over the last two
cycles of each level with the gain decks' check (the level fails if those two differ by more than 1.5 fC). The
three lock points of the table (vc_lo, vmid and vc_hi, now exactly 0.5, 0.9 and 1.3 of 1.8 V scaled with vdd) are
read at the corner's own temperature from the gain decks, which run the same three phase errors with vctrl held,
so only 0.15 and 0.85 of vdd get decks of their own there. At -40 and 125 C all five points get decks.

Charge a cycle in the new decks at tt (model bench, schematic of the bias cell, extracted detector and pump), cycles
1 to 5 of each level:

| vctrl, temperature | +200 ps | in phase | -200 ps |
|---|---|---|---|
| 0.27 V, 27 C | 43.1, 45.1, 45.3, 45.4, 44.7 | -14.3, -13.4, -12.9, -13.1, -12.7 | -80.8, -78.5, -78.3, -78.2, -77.9 |
| 1.53 V, 27 C | 104.1, 107.4, 107.3, 107.5, 107.5 | -1.7, -2.3, -2.4, -2.4, -2.4 | -102.8, -103.3, -103.0, -103.5, -103.4 |
| 0.90 V, 125 C | 27.4, 107.7, 106.1, 106.9, 107.4 | 5.5, 7.2, 6.8, 6.3, 6.0 | -97.1, -95.8, -95.7, -96.4, -96.7 |
| 0.50 V, -40 C | 83.3, 80.1, 77.9, 78.5, 78.6 | -6.0, -0.9, -0.4, -0.5, -0.6 | -97.2, -92.9, -92.0, -92.1, -92.2 |

Every level of the twelve decks came within about 1 fC of the mean of its last two cycles by its third cycle, and
the slowest, in phase at 0.90 V and 125 C, still fell by 0.26 fC over its last cycle. The old table's offset at
vmid and tt was +10.63 fC, against +5.89 fC now, and at 1.53 V -25.31 fC against -2.39 fC.

| Model bench at tt (`signoff sim signoff/ocotillo.toml model --corner tt`) | Before | After |
|---|---|---|
| icp_vmid_ua | 517.9 | 513.7 |
| ramp_error_ps | 95.2 | 74.1 |
| Every other figure (bandwidth, phase margin, jitter, gain ratio, relock) | | unchanged |
| Pump part of the decks, CPU (s) | 534 | about 315 |

Both runs were made on a machine loaded to about 4 processes. Before, the pump part was the old decks and the gain
decks together. After, the new decks took 171 s in a run that read the unchanged gain decks back from the deck
cache, and the three gain decks took 144 s when run again by hand side by side at about the same load. The KLU
solver was tried on these decks too and took 7% more CPU than Sparse 1.3, so it was not used then. Run again side by
side with Sparse 1.3 on an idle machine, once the deck cache was removed, the pump decks took 321 s with KLU against
347 s, with the charges within 0.3%, so the model bench's transient decks now use KLU (note "Model bench under the
planted R1 fault").

The CI runs of 2bc9e54 and 4c43a2a gave the same ramp errors and model agreement as above at every corner. Read
back from the 78 levels of the new decks in the run of 4c43a2a, the other corners settle more slowly than tt: the
third cycle of a level lay up to 2.6 fC from the mean of the last two (ff_cold, 125 C, vmid, +200 ps), the last two
differed by up to 1.2 fC against the 1.5 fC that fails a level, and at ss_hot, -40 C and 0.15 of vdd the -200 ps
level still fell by 1.0 fC a cycle (-61.1, -62.1, -63.1 fC), so that point's offset may read about 1 fC off. The first
cycle of a deck can take the wrong sign (-77.4 fC on the +200 ps level at ff_cold and 125 C) while the detector
leaves its starting state; it is never read.
