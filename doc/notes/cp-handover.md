# Pump handover and the detector's reset

## Cause

The nominal static phase error of the pump bench falls by 17 to 26 ps from vc_lo to vc_hi on the extraction, because the dn switch pair hands its current over differently across the window (see the note on the static phase error across the control window). The dn and dnb inverters cross near 1.3 V. At vc_lo tailn sits near 0.5 V, both switches conduct at the crossing and the pair makes before it breaks. Above vmid the on switch is saturated, tailn sits near 0.9 V, a switch needs about 1.6 V on its gate, and both are off at the crossing. The design review (Review of the logic, model and drawn blocks, H1) proposed a reset about 100 ps longer, so that dn settles within the pulse, with the dn pair and its replica on low-threshold devices. Both were tried here, and neither is kept.

| Nominal error (ps, `--samples 0`), vc_lo / vmid / vc_hi | tt | ss_hot | ff_cold |
|---|---|---|---|
| Schematic | +0.90 / -13.06 / -17.97 | -2.03 / -19.37 / -23.35 | +6.65 / -7.66 / -14.37 |
| Extraction | -0.48 / -16.92 / -21.48 | -7.25 / -24.19 / -24.36 | +4.30 / -13.56 / -22.08 |
| Spread across the window, schematic / extraction | 18.9 / 21.0 | 21.3 / 17.1 | 21.0 / 26.4 |

The spread is the figure `window_spread_ps` of the pump bench, the largest less the smallest of the three errors of one run. The row `pump_window_spread` holds it to 10 ps on the nominal run.

## Measurement

A copy of the pump bench under `build/` ran the pre-run alone, with a zero-volt source in series with each switch of the pump, and the charge of each switch was compared with the tail current times the width between its gate crossings (as in the note on the static phase error across the control window). The pre-run's balance point tracks the closed loop within 2.5 ps on the schematic and 4.4 ps on the extraction in every case below that was run both ways. The pre-run also gives the charge slope, the change of a cycle's net charge per picosecond of phase over a 20 ps step about lock, which is the pump's small-signal gain.

| Schematic, tt | vc_lo | vmid | vc_hi |
|---|---|---|---|
| Tail current (uA) | 442 | 453 | 454 |
| Charge slope, detector as drawn (uA) | 741 | 1088 | 1067 |
| Charge slope, reset 104 ps longer (uA) | 318 | 426 | 437 |
| dn pulse's charge less the current times its crossing width, as drawn (fC) | +4.75 | -6.91 | -13.50 |
| The same, reset 104 ps longer (fC) | +4.95 | -1.47 | -5.34 |
| Net charge of a cycle at zero phase, balance point times slope, as drawn (fC) | -1.4 | +12.4 | +16.6 |
| The same, reset 104 ps longer (fC) | -2.3 | +4.2 | +8.4 |

With the short reset, dn peaks at 1.66 V at vc_lo (tt) and the charge of each pulse depends on how far dn gets before the reset, so the small-signal gain is 1.6 to 2.4 times the tail current. This is the pulse overshoot of the design review's finding H2, and on the extraction at tt the slope is 544, 751 and 673 uA. The longer reset lets dn reach the rail, nearly halves the run of the dn pair's charge error across the window and brings the slope at vmid and vc_hi down to the tail current (411 and 420 uA on the extraction at tt, with the low-threshold dn pair of the next section). The static error in picoseconds is the net charge divided by this slope, so the lower gain makes the error across the window larger, not smaller. At vc_lo the slope falls to 212 uA on the extraction, about half the tail current, and the reason was not found.

## Attempts

### Reset delay and low-threshold dn pair

Two inverters were placed between rst and the reset inverter (first stage 0.84 um PMOS over 0.42 um NMOS, second 4 over 2 um). They lengthen the both-on pulse by 104 ps on the schematic at tt and by 194, 246 and 155 ps on the extraction (416, 510 and 347 ps at tt, ss_hot and ff_cold, against 222, 264 and 192 ps). The pulse skew row was met (0.70, 0.03 and 1.18 ps). DRC and LVS passed on both blocks with xdnon, xdnoff and xrdn as sky130_fd_pr__nfet_01v8_lvt.

| Nominal error (ps), vc_lo / vmid / vc_hi, tt | Schematic | Extraction |
|---|---|---|
| As drawn | +0.90 / -13.06 / -17.97 | -0.48 / -16.92 / -21.48 |
| Reset delay and low-threshold dn pair | +15.15 / -2.70 / -21.25 | +15.06 / -13.08 / -30.74 |
| Reset delay alone (pre-run balance) | +7.3 / -9.8 / -19.2 | not run |
| Low-threshold dn pair alone (pre-run balance) | +6.8 / -7.2 / -15.2 | not run |

The spread grows to 36 ps on the schematic and 46 ps on the extraction. Most of the growth is the lower charge slope of the previous section. The low-threshold pair also adds about 2 fC to the dn pulse at vc_lo (+6.90 against +4.95 fC of charge beyond the current times the crossing width), where it sits deeper in triode than the standard pair. The recentring with the up driver's pull-ups was not tried, because it moves the three lock points together and the spread alone is over the row.

### dn driver sizes with the longer reset

With the reset delay and the standard dn pair, single sizes of the dn driver were changed on the schematic at tt (pre-run balance).

| Change | vc_lo / vmid / vc_hi (ps) | Pulse skew, schematic (ps) |
|---|---|---|
| None | +7.3 / -9.8 / -19.2 | 0.9 |
| Transmission gate PMOS 3 to 2 um | +7.5 / -4.5 / -16.5 | not run |
| dni pull-down 1.5 to 2.5 um | -4.5 / -16.5 / -22.4 | not run |
| dni pull-down 1.5 to 3 um | -6.5 / -18.5 / -23.8 | 15.2 |
| dni pull-down 3 um, transmission gate PMOS 2 um | +2.6 / -15.0 / -20.9 | 10.5 |
| dni pull-up 3 to 4 um | +12.5 / -1.9 / -12.2 | not run |
| Output pull-ups 8 to 12 um | +34.3 / -6.4 / -16.6 | 3.4 |
| Output pull-downs 2 to 1 um (crossing 1.5 V) | no balance at vc_lo | 1.3 |

Raising the crossing flattens vmid to vc_hi, but at vc_lo the slow falling edge keeps the outgoing switch conducting long after the crossing, and the charge at vc_lo stops following the phase (a slope of 15 uA with 1 um pull-downs).

### Cross-coupled output stages

The output inverters were replaced by a cross-coupled NOR pair for up and upb and a cross-coupled NAND pair for dn and dnb, with the longer reset. Each output then leaves its switch's on level only after the other output has reached it, so both switches of each pair conduct through every handover. Sizes: NOR PMOS stacks of 13 um, NMOS 4 um with 1 um cross-coupled devices, NAND PMOS 8 um with 1 um cross-coupled devices, NMOS stacks of 10 um, dni pull-down 2 um. The halves were redrawn with their own stack nodes, and DRC and LVS passed.

| Nominal error (ps), vc_lo / vmid / vc_hi | tt | ss_hot | ff_cold |
|---|---|---|---|
| Schematic | +8.26 / +4.00 / +7.27 | -1.07 / -6.35 / -1.91 | +17.98 / +12.70 / +14.80 |
| Extraction | +2.40 / -9.10 / -10.19 | -10.80 / -23.88 / -23.55 | +18.42 / +4.87 / +1.40 |
| Pulse skew, schematic / extraction (ps) | 5.3 / 15.1 | 6.4 / 31.7 | 13.2 / 0.33 |

The spread across the window falls to 4.3 to 5.3 ps on the schematic, but only to 12.6 to 17.0 ps on the extraction, and the centre moves by up to 24 ps between corners on the schematic and 42 ps on the extraction. The detector's own wiring returns the slope: with the extracted detector and the pump's schematic, tt reads +4.23 / -10.15 / -11.12 ps, close to the whole extraction (the detector as drawn reads +0.54 / -16.34 / -21.42 ps the same way). The pulse row fails at tt and ss_hot. The outputs of each latch cross away from mid-supply, where the crossing is set by the slow end of the leading edge, so the up and dn crossing widths no longer track over corners, and the handover is no longer at the crossing.

## Status

No change to the detector or the pump is kept, and the extracted errors are those of the first table. A fix must hold the dn pair making before it breaks up to vc_hi without leaving the pulse row, and it must be judged with the extracted detector, whose wiring returned most of the slope that the cross-coupled stages removed on the schematic. The pulse row times each pair at the crossing of its two gates, which is no longer where a latch's pair hands over, so a latch needs its crossing widths matched over corners as well. The runs above used `signoff sim signoff/ocotillo.toml pump --corner C --samples 0` (276 to 339 s of CPU a run on the extraction, 125 to 189 s on the schematic, at a load of 6 to 11) and `signoff sim signoff/pfd.toml pfd --corner C`. No mismatch samples were run.
