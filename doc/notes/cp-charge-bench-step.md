# Pump charge bench time step

## Cause

The charge bench first ran with a 20 ps maximum step and trtol 1. Its figures moved by more than 1 fC when the step was halved, so the first figures of the pump on schematic and layout carried an error of that size against a 4 fC limit. The charge of a cycle is the small difference of two pulses of about 88 fC, so an error of 1% in either pulse is 0.9 fC.

## Measured

The schematic at tt was run with each setting (`signoff sim signoff/cp.toml cp --corner tt --schematic` on a copy of the deck). CPU is for one corner.

| Maximum step | vc_lo (fC) | vmid (fC) | vc_hi (fC) | CPU (s) |
|---|---|---|---|---|
| 20 ps | -0.56 | +0.05 | +1.34 | 38 |
| 10 ps | -0.79 | +1.49 | +0.70 | 78 |
| 10 ps, reltol 1e-4 | -0.76 | +1.30 | +0.73 | 90 |
| 5 ps | -0.80 | +1.35 | +0.87 | 145 |
| 5 ps, reltol 1e-4 | -0.75 | +1.32 | +0.76 | 141 |
| 2.5 ps | -0.75 | +1.33 | +0.81 | 261 |

## Fix

The bench now runs with a 10 ps maximum step and reltol 1e-4, which agrees with the 2.5 ps run within 0.08 fC at a third of its CPU time. Every figure in the pump layout note comes from this setting.
