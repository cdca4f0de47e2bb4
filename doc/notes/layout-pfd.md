# Drawn phase-frequency detector

## Layout

The detector is drawn by `layout/pfd.py` on the device functions of `layout/devices.py`, and `make gds` writes `build/gds/pfd.gds`. The cell is 78.9 by 19.7 um (1557.1 um2 as signoff reports it). Each column holds a PMOS over an NMOS that share a gate net, with the gates and one strap of each device facing a routing channel between them. Every terminal rises on a met2 column, running over the devices, to a rail or to a horizontal track in the channel. The tracks alternate between met3 and met1 from row to row, so that no two neighbouring tracks share a layer. The up half is drawn once and the dn half is its mirror image about the centre line, with the dn buffer widths and the same finger counts. The reset gate, the delay and the hold gate sit in the centre, where a, b, c and f each step one row up or down so that the two halves can share rows. The delay resistor lies across the channel between the tracks of its two nets.

You can check it with `signoff run signoff/pfd.toml`, which runs DRC (KLayout's deck and Magic's full rules), LVS, extraction and the pulse bench at the three corners. The run takes about 85 s of CPU, and it also plants a latch drain on the wrong node to show that LVS catches it. `python3 doc/layout_plot.py pfd` draws the cell's picture into `doc/layout_pfd.png`.

## Pulse row

The bench drives ref and fb in phase through 50 ohm with 50 ps edges and loads up, upb, dn and dnb with the pump's four switches (biased from 44 uA as in the pump) and the 4 fF wires of the PLL core. It measures cycles 3 to 6. Each pump switch pair steers its tail current, which hands over where the two gates are equal, so the row times each pulse between the crossings of the output with its complement (up_width_ps, dn_width_ps). The widths at mid-supply are printed beside them (up_mid_width_ps, dn_mid_width_ps, mid_skew_ps).

| Corner | Run | up width (ps) | dn width (ps) | pulse_skew_ps | up at mid-supply (ps) | dn at mid-supply (ps) | mid_skew_ps |
|---|---|---|---|---|---|---|---|
| tt | schematic | 183.6 | 181.7 | 1.9 | 172.8 | 216.6 | 43.8 |
| ss_hot | schematic | 223.2 | 219.9 | 3.3 | 204.8 | 268.2 | 63.4 |
| ff_cold | schematic | 153.2 | 152.1 | 1.0 | 146.4 | 180.4 | 34.0 |
| tt | extracted | 293.8 | 294.0 | 0.28 | 287.4 | 346.0 | 58.6 |
| ss_hot | extracted | 350.3 | 348.8 | 1.54 | 336.0 | 420.6 | 84.6 |
| ff_cold | extracted | 249.4 | 250.4 | 1.00 | 243.4 | 289.5 | 46.1 |

These figures are of the detector with its RC reset delay, which was later removed (see the last section). The schematic rows come from `signoff sim signoff/pfd.toml pfd --corner CORNER --schematic` and the extracted rows from the same command without `--schematic`. Each run takes 15 to 23 s of CPU. The schematic no longer carries estimated wire loads, so its widths are those of the bare transistors.

The row (at most 5 ps) is met at every corner. Timed at mid-supply instead, it would miss by 34 to 85 ps. The dn and dnb buffers have strong pull-ups so that the NMOS switch pair makes before it breaks (see the notes "Pump switching charge" and "PFD outputs against the pump switch gates"), so dn rises 7 to 24 ps early and falls 27 to 61 ps late against up at mid-supply, while its handover stays in step with up's. The first version of the bench timed the row at mid-supply and read 58.6, 84.6 and 46.1 ps extracted.

Note that the extracted both-on pulse is 249 to 350 ps against the 150 to 250 ps planned. Lumping the extracted capacitance of groups of nets onto the schematic at tt shows where it comes from. The edge gate and latch nets (110 fF in all) move the pulse by under 2 ps, and the output nets (98 fF) shorten it. The reset path holds nearly all of the growth: about 6.6 ps per fF on rdel, 4.6 on rreq, 2.7 on rst and 1 on rstd.

## Wiring load

Each step below was checked for DRC and LVS and extracted, and the tt row was run on the extraction.

| Layout | Size (um) | rst (fF) | rstd (fF) | up width at mid-supply, tt (ps) | mid_skew_ps, tt | pulse_skew_ps, tt |
|---|---|---|---|---|---|---|
| One device per column, all tracks on met3 | 230.2 x 21.8 | 16.4 | 30.4 | 378.6 | 66.0 | 6.2 |
| PMOS over NMOS in shared columns | 132.9 x 21.8 | 17.4 | 26.4 | 372.5 | 62.7 | 4.7 |
| Tracks alternating met1 and met3, gates facing the channel | 132.3 x 23.4 | 16.5 | 23.9 | 358.3 | 59.1 | 0.5 |
| Stack nets nearest the NMOS, shared rows (13 instead of 16) | 132.3 x 21.25 | 15.0 | 23.5 | 331.2 | 57.1 | 0.8 |
| Risers over the devices | 82.1 x 21.25 | 13.1 | 22.1 | 318.0 | 58.7 | 0.6 |
| Delay chain beside its resistor, resistor in the channel, rst drivers innermost | 82.1 x 19.7 | 11.8 | 22.0 | 287.4 | 58.6 | 0.3 |

Side by side on met3 at 0.3 um, the long reset tracks coupled about 0.1 fF per um to each other (4.3 fF from a to rst alone), and that was the largest single term at first. Most of what remains is the met2 risers, which cross the channel side by side at 0.45 to 0.6 um. Halving the row pitch, with the layers still alternating, was also tried on the 132 um cell. It narrowed the tt pulse by under 2% and left 4.9 ps of handover skew, because same-layer tracks then sat 0.3 um apart again, so it was dropped. To come near the planned pulse, the reset path (rst, rdel, rreq and rstd) would need gates wired locally on li and met1 rather than through the shared channel, or a shorter delay in the schematic.

## DRC and LVS failures

| Check | Seen | Cause | Fix |
|---|---|---|---|
| Magic licon.9 + psdm.5a | 3 errors on a PMOS test cell | The gate contact sat 0.19 um from the p diffusion, which needs 0.235 um | The gate bar starts 0.155 um from the diffusion |
| KLayout via2.5, Magic via2.4a | 12 and 100 errors on a via stack | A 0.32 um met2 pad does not enclose via2 by 0.085 um | Met2 pads are 0.4 um |
| LVS | 58 nets against 44 | The dn buffer NMOS (2 um) was drawn with one finger and the up one (2.75 um) with two, so the mirrored risers missed their tracks | Both halves take the finger counts of the up half |
| KLayout m3.4_a, Magic met3.2 | 14 and 2 errors | The same misplaced risers | As above |
| KLayout m3.6, Magic met3.6 | 7 and 21 errors | A net with one riser column got a 0.4 by 0.4 um track, under the 0.24 um2 minimum | Every track is at least 0.6 um long |
| KLayout licon.2 and ct.2, Magic mcon.2 | 8, 8 and 16 errors after the PMOS row moved | Each contact centre was rounded to the grid on its own, so two rounded apart by 5 nm | The first contact is rounded and the rest step by whole pitches |
| KLayout m1.2, Magic met1.2 | 2 and 22 errors in the half-pitch trial | The top met1 row came within 0.015 um of the PMOS straps | The trial was dropped |

## Reset delay removed

### Cause

The extracted both-on pulse came out at 294, 350 and 250 ps (tt, ss_hot, ff_cold), against 183, 223 and 153 ps on the bare schematic, because the wiring of the reset loop adds about 6.6 ps per fF on rdel alone. With both drawn blocks in the pump bench, the nominal static phase error grew from +7.4 / -9.0 / -18.6 ps (schematic, vc_lo / vmid / vc_hi, tt) to +0.8 / -19.5 / -25.3 ps, and to -27.8 ps at ss_hot and -29.1 ps at ff_cold, so 8 mismatch samples would have crossed the 30 ps row. A wider both-on pulse scales every difference between the up and down charge of a cycle.

### Fix

The RC delay (xrd, 2.5 um of res_high_po_0p35, into the gate capacitor xcd) was taken out of the schematic and the drawing. The reset inverter now takes rst directly. It had been added to centre a schematic pulse that had no wiring, and the wiring now gives more than the delay did.

| Extracted, `signoff sim ... --corner X` | tt | ss_hot | ff_cold |
|---|---|---|---|
| Both-on pulse with the delay (ps, pfd bench) | 294 | 350 | 250 |
| Both-on pulse without it (ps) | 222 | 264 | 192 |
| pulse_skew_ps without it | 1.65 | 4.65 | 0.01 |
| Nominal static phase error with the delay, worst of three points (ps, pump bench, `--samples 0`) | 25.3 | 27.8 | 29.1 |
| The same without it (ps) | 21.6 | 24.6 | 22.5 |

The pulse is now inside the planned 150 to 250 ps at tt and ff_cold and 14 ps over it at ss_hot. The skew row keeps only 0.35 ps of margin at ss_hot. Its cause was not traced.
