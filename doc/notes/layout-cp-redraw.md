# Pump layout redraw

The pump is drawn by `layout/cp.py` as six rows, from the top: the PMOS tails, the up switches, the down switches, the NMOS tails, and the two amplifier rows. Each switch pair sits over the middle of its own tail. The output's tail units are placed in the middle of their row with the replica's units on either side (BAAB for every matched pair), so the output tail's drain straps lie on one line, and tailp and tailn are each a single met1 strap joining them. The switch sources drop onto that strap with short met1 stubs and no via. The down switches and their replica (xdnon, xdnoff, xrdn) are low-threshold devices, as in the schematic.

## Cause

The first drawing put 38 fF of wiring on tailn and 75 fF on tailp (Design review of the architecture plan, Review of the logic, model and drawn blocks, finding H10). At the slow and cold crossing (ss, 1.71 V, -40 C) its net charge reached +6.73 fC at vc_hi against the 4 fC of the cp_net_charge row. The tails ran on met2 tracks the length of their rows (77 um for tailn, 217 um for tailp), the tail gates faced the tailn channel, and the dn switches' source and drain met1 columns ran 0.18 um apart.

The redraw showed a larger lever than tailn. The net charge at the crossing follows the wiring on the down switch gates much more steeply than the wiring on tailn. Capacitors were removed one net at a time from an extraction of an intermediate drawing (tailn 23.3 fF, tailp 46.8 fF, dn 3.6 fF, dnb 3.9 fF, each switch drawn as two units) and the crossing was run on each. The dn and dnb wiring, which slows the driver's edges and widens the gap in which neither down switch conducts, was worth about 0.6 fC per fF. The tailn wiring was worth about 0.1 fC per fF, and the wiring on tailp lowers the charge.

| Removed from the extraction (fF) | vc_lo (fC) | vmid (fC) | vc_hi (fC) |
|---|---|---|---|
| Nothing | +1.30 | +2.84 | +5.26 |
| tailp (46.8) | +3.83 | +5.02 | +5.82 |
| dump (130.3) | +1.30 | +2.91 | +5.05 |
| up and upb (8.6) | +2.19 | +3.79 | +6.09 |
| dn and dnb (7.1) | +0.37 | +1.07 | +1.13 |
| up, upb, dn and dnb (15.7) | +1.27 | +2.03 | +1.99 |

On the drawing before it (tailn 28.5 fF), removing the tailn wiring moved the crossing from +5.59 to +2.81 fC at vc_hi, and removing the 76 fF on rep changed nothing (5.59 fC both ways). On the schematic with the low-threshold down switches the crossing reads -0.51, +0.58 and +1.49 fC.

## Fix

| Change | Effect |
|---|---|
| Each switch is one six-finger unit with one gate pad, and the switch gates are ports on those pads (no stub, track or via inside the cell) | dn and dnb 1.9 fF each (2.5 on the first drawing), up and upb 2.6 fF |
| Output tail units in the middle of their row, replica units outside them | tailn and tailp span only the output units (34 and 71 um) |
| tailn and tailp are the joined drain straps of the output tail | no tail track, stub or via beside them; rtailn and rtailp keep a track each, 1.7 um from anything |
| Tail gates on the far side of the tail rows | no gate net faces the tail nets |
| Met1 columns of the switches and tails cover only the half of each finger next to their own strap | source and drain columns never run side by side |
| Every track is set by hand in a table, with vss between dump and ib_cp and between dump and rep, and vdd between vctrl and vbpc | the script checks the table against the nets that each row brings |
| Taps in a ring round the PMOS rows, the NMOS rows and each amplifier row, with no tap inside a row | every matched pair keeps its order |
| The script asserts that every matched pair's centroids coincide within 0.01 um | 12 pairs checked on each build |

The switch pairs are not in the centroid check. Each switch is one unit, because the two-unit ABBA switches of the intermediate drawing added about 1.1 fF to each gate net. The top-level wiring of up, upb, dn and dnb must stay within the 4 fF that the charge bench gives each of them.

The split met1 columns leave up to half a finger on li alone. On the 0.15 um switches that is about 3 um of li, a few millivolts at the switch current. The extraction is capacitance only, so that resistance is not simulated.

## Results

The row was run with `signoff run signoff/cp.toml -j 2` and the crossing with `signoff sim signoff/cp.toml cp --corner ss_hot --at temp=-40`, both with the bench's 10 ps step. The first drawing's crossing is the figure of the pump layout note (Net charge), with regular-threshold down switches; it was not rerun. Its three corners were rerun here and agree with that note within 0.01 fC. Mismatch is not simulated in this row.

| Figure | First drawing | Redraw |
|---|---|---|
| Down switches | nfet_01v8 | nfet_01v8_lvt |
| tailn wiring (fF) | 38.0 | 21.5 |
| tailp wiring (fF) | 74.8 | 40.8 |
| rtailn, rtailp wiring (fF) | 29.9, 68.3 | 21.6, 49.6 |
| dn, dnb wiring (fF) | 2.5, 2.5 | 1.9, 1.9 |
| Wiring, cp.wiring_fF (fF) | 1942.8 | 1654.3 |
| Area, cp.area_um2 (um2) | 27,249 (256.5 by 106.2 um) | 31,536 (221.2 by 142.5 um) |
| tt, vc_lo / vmid / vc_hi (fC) | -0.86 / +1.23 / +0.75 | -0.12 / +1.07 / +0.67 |
| ss_hot (fC) | -3.58 / -0.46 / +0.77 | -1.80 / -0.55 / -0.58 |
| ff_cold (fC) | +1.23 / +3.75 / +3.23 | -0.44 / +2.74 / +3.04 |
| ss, 1.71 V, -40 C (fC) | +0.61 / +5.57 / +6.73 | +1.48 / +2.35 / +3.06 |
| Row cp_net_charge, worst of the three corners (fC) | 3.75 (ff_cold) | 3.04 (ff_cold) |

The redraw passes the kit's KLayout deck and Magic's rules with no error and matches the schematic (52 devices and 10 ports after parallel units are merged). The whole configuration took 684 s of CPU (446 s on 2 cores), and the crossing 218 s.

The area grew by 16%, because the two larger MIM capacitors now stand above the PMOS tails, where their plates reach the vbpc and vdd tracks without crossing the switch channel.

## Planted fault

`tests/faults/cp_replica_tail_unit.patch` draws the replica's last xr3 unit as a shorted dummy and takes that pair out of the centroid check. The build completes and LVS reports xr3 at 27 um against 54 um. Run `signoff run signoff/cp.toml --only faults` to check it.

## Replica loop and pump bench

The replica bench was run at tt on both drawings with `signoff sim signoff/ocotillo.toml replica --corner tt` (drawn detector and pump, bias, lpf and vcmon as schematics). The first drawing was run with its own schematic, with regular-threshold down switches. Each run took about 140 s of CPU.

| Figure at tt | First drawing | Redraw |
|---|---|---|
| replica.overshoot_pct (%) | 2.54 | 1.92 |
| replica.pd_recovery_us (us) | 0.504 | 0.503 |
| rep less vctrl (mV) | -2.65 | -2.63 |
| vbpc wiring (fF) | 350.0 | 334.2 |

The pump bench's nominal run (`signoff sim signoff/ocotillo.toml pump --corner tt --samples 0`, drawn detector and pump) took about 230 s of CPU on each drawing. Its figures move with the low-threshold down switches as well as with the drawing, and the two were not run apart.

| Figure at tt, nominal | First drawing | Redraw |
|---|---|---|
| Static phase error, vc_lo / vmid / vc_hi (ps) | -0.48 / -16.92 / -21.48 | +3.37 / -12.69 / -20.03 |
| pump.spe_ps, worst (ps) | 21.48 | 20.03 |
| pump.spur_dbc (dBc) | -70.04 | -68.60 |
| Pump power (mW) | 1.760 | 1.762 |

The charge slope over +-20 ps against +-200 ps, which would show the pulse overshoot of tailp directly, was not measured.
