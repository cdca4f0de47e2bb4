# Static phase error on the drawn blocks

## Where it stands

The pump bench judges the static phase error at the ref and fb pins, at lock points on vc_lo, vmid and vc_hi, with 8 fixed-seed mismatch samples at each corner. With the extracted detector and pump it misses at ss_hot. The CI runs of commits ed32204 and 04b1560 read the same figures, because neither touched the pump bench's circuits.

| Worst of 8 samples (ps) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Extracted detector and pump, CI run of 04b1560 | 26.16 | 34.81 (vmid, sample 3), 2 of 8 over 30 | 27.11 |
| Both blocks as schematics, after the divider's power-down pull-up | 22.4 | 26.7 | 21.9 |

The nominal error without mismatch runs from a few ps at vc_lo to -17 to -25 ps at vmid and vc_hi at every corner, and mismatch adds up to about 10 ps to that. The slope across the window is traced to the down switch pair (see the note on the static phase error across the control window). Above vmid tailn sits near 0.9 V, both down switches are off at the 1.3 V crossing of dn and dnb, and the two edges of the dn pulse lose unequal charge in that gap, 17 fC (38 ps) less at vc_hi than at vc_lo at tt. No fix has been made yet.

The loop bench's settling run, with the detector, pump, filter and bias on transistors, settles at -20.7, -24.9 and -17.2 ps at tt, ss_hot and ff_cold in the CI run of commit 96e78e1, close to the pump bench's nominal figures at its lock voltage.

## Attempts

Each of these was made to bring the nominal error towards zero, and each is described in its own note.

| Attempt | Note | Nominal error before (ps, tt, vc_lo / vmid / vc_hi) | After |
|---|---|---|---|
| Matched detector inputs: both pins through the same buffer, fb with its own driver | Detector input match | -30 to -36 at vc_hi, before any mismatch | +7.4 / -9.0 / -18.6 |
| Dump follower offset cut from 19 to 7 mV across the window | Dump follower offset across the window | +3.6 / -11.0 / -18.1 | +2.6 / -10.8 / -17.5 |
| Up and down switches widened by half, for source headroom at vc_hi | Pump source headroom at vc_hi | +2.6 / -10.8 / -17.5 | +7.4 / -9.0 / -18.6 |
| RC reset delay taken out of the drawn detector | Drawn phase-frequency detector | worst 25.3, 27.8 and 29.1 at tt, ss_hot and ff_cold | worst 21.6, 24.6 and 22.5 |
| Six single changes of the detector's output buffers and the switch widths, on the extraction | Static phase error across the control window | -0.18 / -16.05 / -20.12 (the pump bench's pre-run balance) | the run across the window moved by at most 6 ps, the whole window by up to 7 ps |
| A reset 100 ps longer with the dn pair and its replica on low-threshold devices, then cross-coupled output stages in the detector | Pump handover and the detector's reset | -0.48 / -16.92 / -21.48 on the extraction | +15.06 / -13.08 / -30.74 (longer reset and low-threshold pair), +2.40 / -9.10 / -10.19 (cross-coupled stages, pulse skew 15.1 and 31.7 ps at tt and ss_hot); neither kept |
| Pump redrawn with its switches over their tails, short tail straps and low-threshold dn switches | Pump layout redraw | -0.48 / -16.92 / -21.48 | +3.37 / -12.69 / -20.03 |
| Reduced-swing gate drive for both switch pairs from replica-referenced on-levels, and larger detector input buffers | Static phase error against the mismatch draw | +5.1 / -7.3 / -15.2 (schematic, pump bench's pre-run balance) | +1.6 / +1.7 / +2.8 (skewed drivers, schematic), but the mismatch margin still missed at ss_hot on the schematic and no block was redrawn; not kept |

The first attempt removed the part of the error that came from the detector's inputs. The second and third showed that neither the dump offset nor the source headroom sets the slope. The fourth shortened the both-on pulse, which scales every difference between the up and down charge of a cycle, and moved the error by 3 to 7 ps, not enough at ss_hot. The fifth, after the trace, showed that resizing one buffer device or one switch pair at a time does not flatten the slope. What is left to try is keeping the down switches making before they break up to vc_hi (a dn and dnb crossing above about 1.6 V at tt, or a lower tailn there), giving the two edges of the dn pulse equal gaps, or drawing less than the 38 fF that the extraction puts on tailn.

## What it is not

The pump's own block bench, with equal 200 ps up and dn pulses from its own drivers, leaves -0.86, +1.23 and +0.75 fC at vc_lo, vmid and vc_hi at tt (`signoff sim signoff/cp.toml cp --corner tt`). At about 330 uA that accounts for a few ps, not the 20 ps at vmid and vc_hi. The detector's pulse skew with its outputs loaded by the pump's switches is 1.65, 4.65 and 0.01 ps at tt, ss_hot and ff_cold. So the error comes from the detector and pump working together, from where the down switch pair hands its current over on the detector's real edges.
