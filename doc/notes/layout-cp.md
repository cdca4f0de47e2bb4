# Pump layout

The pump is drawn by `layout/cp.py` on the shared device module and written to `build/gds/cp.gds` by `make gds`. The cell is 221.2 by 142.5 um (31,536 um2 as signoff reports it). It passes the kit's KLayout deck and Magic's full rules with no error, and netgen matches it to `ip/cp.spice` (52 devices and 10 ports after parallel units are merged). The note Pump layout redraw gives the reasons for this floorplan and its figures. The sections on net charge and the replica loop below were measured on the first drawing.

## Floorplan

The devices sit in six rows. Between the rows are routing channels, with one met2 track for each net, set by hand in the table `CHANNELS`, and met1 stubs that drop from the device straps onto the tracks. A net that appears in more than one channel is joined by a met3 trunk at the left edge of the cell, in the order of the table `TRUNKS`.

| Row | Devices | Arrangement |
|---|---|---|
| 1 | xupsrc, xrsrc | Four units of sixteen 10 um fingers, xrsrc, xupsrc, xupsrc, xrsrc, a dummy at each end; gates and sources face up |
| 2 | xupoff, xupon, xrup | One unit each, the up pair centred over the output tail |
| 3 | xdnoff, xdnon, xrdn | One low-threshold unit each, the down pair centred over the output tail |
| 4 | xdn3, xdn1, xdn0 and xr3, xr1, xr0 | Each device in two units mirrored about the centre, the output's in the middle and the replica's outside; gates and sources face down |
| 5 | Amplifier NMOS, code gates, xdio | Pairs and mirrors split in two and placed ABBA |
| 6 | Amplifier PMOS, code inverters, xclamp | As row 5, placed beside it |

The output tail's drain straps lie on one line in rows 1 and 4, and each is joined into one met1 strap, tailp and tailn. The switch sources drop onto those straps, and the replica tails keep a track of their own. The switch channel between rows 2 and 3 holds vss, dump, vctrl, rep and vdd. The switch gates up, upb, dn and dnb are ports on the switches' own gate pads. Every dummy has its gate, source and drain shorted to its rail by a met1 cover, so LVS drops it.

The capacitors xcbp and xcm stand above row 1, and xcdump and the Miller resistor xrz to the right of the NMOS rows. The plates are as the schematic orders them (xcbp top on vbpc, xcm top on repz, xcdump top on dump). Note that the schematic names repz first for xcm, so its top plate is on repz and its bottom plate on vbpc.

Taps form a ring round rows 1 and 2 (n-tap), round rows 3 and 4 (p-tap) and round each amplifier row, with no tap inside a row. The ring's met1 is left open where a stub crosses it, and its li runs all round. The script fails if any matched pair's centroids differ by more than 0.01 um, or if two nets' stubs come closer than the met1 rules allow.

## Net charge of the first drawing

The row `cp.net_charge_fc` (at most 4 fC) was run on the schematic with `signoff sim signoff/cp.toml cp --corner CORNER --schematic`, and on the extracted layout with `signoff run signoff/cp.toml -j 2`. Both schematic and layout are without the estimated wire loads, and every run uses the bench's 10 ps step (see the note on the charge bench time step).

| Corner | Schematic, vc_lo / vmid / vc_hi (fC) | Extracted, vc_lo / vmid / vc_hi (fC) | Row, schematic | Row, extracted |
|---|---|---|---|---|
| tt | -0.76 / +1.30 / +0.73 | -0.86 / +1.23 / +0.75 | 1.30 | 1.23 |
| ss_hot | -3.16 / -0.55 / -0.06 | -3.58 / -0.46 / +0.77 | 3.16 | 3.58 |
| ff_cold | +0.96 / +3.76 / +3.21 | +1.23 / +3.75 / +3.23 | 3.76 | 3.75 |

The margin is 0.42 fC at ss_hot and 0.25 fC at ff_cold, where the schematic itself has only 0.24 fC. Mismatch is not simulated in this row. One corner takes about 1.3 minutes of CPU on the schematic and 5 minutes on the layout, extraction included, and the whole configuration took 15 CPU minutes (10.7 minutes on 2 cores).

At the slow and cold crossing (ss, 1.71 V, -40 C), which the locked corners do not include, the row is missed on the layout. The crossings were run with `signoff sim signoff/cp.toml cp --corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=125` (add `--schematic` for the schematic).

| Crossing | Schematic (fC) | Extracted (fC) |
|---|---|---|
| ss, 1.71 V, -40 C | +0.37 / +3.28 / +3.75 | +0.61 / +5.57 / +6.73 |
| ff, 1.89 V, 125 C | not run | -1.98 / +2.33 / +1.58 |

At that crossing the charge at vmid and vc_hi follows the capacitance on tailn. 36 fF added to tailn on the schematic moved them by +2.4 and +2.9 fC, and the extraction puts 38 fF on tailn. About 12 fF of it is coupling inside the dn switches, whose source and drain met1 columns run 0.18 um apart. No change to the pump or the device drawing was tried for it.

The charge bench takes the bias cell in as a schematic stimulus. When bias was listed as an undrawn cell of the configuration, signoff judged the whole row as a schematic figure, so the row could not be met on the layout.

## Replica loop on the first drawing

The replica bench (`bench/replica.sp`) was run once on the extracted pump, with bias, pfd, lpf and vcmon as schematics, from a configuration kept outside `signoff/` (`signoff sim CONFIG replica --corner CORNER`). The extraction adds 354 fF of wiring to vbpc beside its 1.8 pF MIM.

| Corner | Overshoot (%) | Recovery after pd (us) | rep less vctrl (mV) |
|---|---|---|---|
| tt, schematic | 0.12 | 0.47 | -2.5 |
| tt, extracted | 2.5 | 0.51 | -2.7 |
| ss_hot, extracted | 0.83 | 0.62 | -3.0 |
| ff_cold, extracted | 6.2 | 0.45 | -2.5 |

## DRC and LVS failures met on the first drawing

| Check | Cause | Fix |
|---|---|---|
| m1.2 (KLayout), met1.2 (Magic) | The resistor's stubs were placed without looking at the stubs already in the channel | The resistor's column is chosen clear of every stub |
| via.1a_b, via.2 (KLayout), via1 spacing (Magic) | Two stubs of one net landed within 0.5 um, and their via1 cuts overlapped | A stub that lands next to another of its net joins that via by a met1 bridge |
| LU.2, LU.3 (Magic) | The rows were tapped only at their left ends, up to 200 um from some diffusion | Tap rooms inside every row |
| nwell.2a | The nwell of the last tap reached past the row's nwell | The row's nwell covers its end tap |
| Placement check of the script | Gate pads of the two amplifier rows fell on one x with their tracks in crossed order, and no offset of the lower row cleared them | The two amplifier rows are placed side by side |

LVS matched on the first run.
