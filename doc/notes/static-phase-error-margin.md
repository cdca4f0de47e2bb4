# Static phase error against the mismatch draw

## Cause

The pump bench judges the static phase error on 8 fixed mismatch samples at each corner. With the drawn detector and pump the nominal error at vc_hi is about -21 ps at every corner, from the dn switch pair's handover above vmid (see the note on the static phase error across the control window). The pump's mismatch spreads the vc_hi balance point by about 9.5 ps (one sigma of `start_hi_ps` over the second draw at ss_hot), so the 30 ps limit sits less than one sigma beyond the nominal, and a row of 8 samples passes or fails by the draw.

| Pump bench, drawn blocks, 8 samples | tt | ss_hot | ff_cold |
|---|---|---|---|
| Worst sample, default draw (ps) | 22.21 | 24.31 | 24.51 |
| Worst sample, second draw, `--seed 1` (ps) | 32.63 (sample 10004, vc_hi) | 36.67 (sample 10004, vc_hi) | 29.82 (sample 10004, vc_hi) |
| Mean plus three sigma, default draw (ps) | 32.04 | 34.96 | 30.55 |

The row `static_phase_error_3sigma` in `signoff/ocotillo.toml` holds the mean plus three sigma of the same 8 samples to 30 ps, so the margin is judged without more runs. It fails at every corner on the present blocks and is listed in `signoff/pending`. The figures above come from `signoff sim signoff/ocotillo.toml pump` by hand on commit 419785b, and the CI run of commit ef2d008, with the same circuits and benches, gives the same three default-draw figures.

## Where the spread comes from

The mismatch was switched off group by group (a device's `mult`, which only the kit's mismatch term reads, set to 10^6 in a scratch copy) and the pump bench's pre-run balance was read over the same 8 samples at ss_hot. On the skewed-driver pump of the first attempt below (schematic), one sigma of the balance point at vc_lo, vmid and vc_hi came from:

| Group mismatched alone, ss_hot (ps) | vc_lo | vmid | vc_hi |
|---|---|---|---|
| pfd_tap and fb_drv (the detector's input buffers) | 3.1 | 5.1 | 5.7 |
| Detector | 3.9 | 3.2 | 5.1 |
| Pump PMOS sources against the replica's | 3.3 | 2.6 | 3.5 |
| Pump NMOS tails against the replica's | 4.3 | 2.4 | 2.7 |
| Pump gate drivers | 2.6 | 1.1 | 2.5 |
| Pump switches, on-level rails and dump buffer | 2.0 | 2.9 | 1.6 |
| Bias | 0.2 | 0.2 | 0.2 |
| Last divider stage | 0.3 | 0.3 | 0.3 |

The source and tail mismatch acts mainly through the dump node. Their current difference (1 to 3 uA) flows into the dump buffer and sets dump up to 27 mV off vctrl, which moves the handover charge where a switch pair sits near the edge of saturation. On the drivers with a delayed hold, dump forced onto vctrl by an ideal source cut the sources' part from 5.0, 3.3 and 3.0 ps to 2.2, 2.7 and 1.7 ps. On the first skewed drivers, four times the dump buffer's current cut it from 8.9, 3.5 and 3.1 ps to 4.7, 3.0 and 2.2 ps. The pump's direct share, the current difference times the both-on pulse, is about 1 ps.

## Attempts

None of these is kept. Each was run by hand with `signoff sim` on scratch copies of commit 419785b. "Pre-run" is the pump bench's first run alone, whose balance point tracks the locked figure within about 2 ps, and its three-sigma figure is taken over the worst magnitude of the three balance points.

### Reduced-swing gate drive

This is the pump change of the design review (Review of the sign-off's figures, K6 and K7). Each switch pair gets its own gate drivers whose on-level comes from a scaled copy of the switch over a resistor of the pump reference's body, so that the on switch stays saturated from vc_lo to vc_hi and its common-source node holds one voltage across the window. The replica's switches take the same on-levels. The NMOS tails and PMOS sources went to l=1 at 1.5 times the width for headroom at ss_hot, the up switches to 56 um of pfet_01v8, the dump buffer to four times its current, and the detector's reset got two slow inverters.

| Pre-run balance, schematic (ps), vc_lo / vmid / vc_hi | tt | ss_hot | ff_cold |
|---|---|---|---|
| Present blocks, schematic | +5.1 / -7.3 / -15.2 | +1.2 / -13.1 / -20.8 | +14.7 / -2.0 / -11.8 |
| Drivers with a delayed hold for the outgoing switch | -4.2 / -4.2 / -3.1 | -8.9 / -9.8 / -7.7 | -5.4 / -3.3 / -1.3 |
| Skewed drivers with input buffers | +1.6 / +1.7 / +2.8 | -2.5 / -1.2 / +1.0 | +2.2 / +2.4 / +3.7 |

The window is flat within 1 to 4 ps at every corner, and the skewed drivers put it within 4 ps of zero. Their mismatch still fails the margin on the schematic alone (mean plus three sigma of the pre-run balance 26.4, 31.1 and 21.8 ps at tt, ss_hot and ff_cold). The delayed hold made the overlap of the two switches depend on two small delay chains, whose mismatch alone gave 9.8 ps at vc_lo until the chains were widened.

The drivers are slow from a 1 V rail. On the charge bench's equal 200 ps pulses the first skewed drivers with input buffers left 18.9 fC at ss_hot, against the 4 fC of the locked row cp_net_charge. Buffer and driver sizes brought it to -3.4 to +3.9 fC over the three corners, with no margin for the drawing. An NMOS pass device from the dn on-level with pfet_01v8_hvt up switches balanced the 200 ps pulses within 3 fC, but put the pre-run balance at -18 to -20 ps at ss_hot and -3 to -5 ps at ff_cold.

Two more problems showed. The model bench stopped at tt because the pump's charge at +200 ps still moved 3.43 fC between its last two cycles, which was not traced further. The detector with the reset inverters, drawn and extracted, gives a both-on pulse of 547 ps at tt (669 ps at ss_hot) against 320 ps on its schematic, because rdl1 and rdl2 carry 4 to 5 fF of wiring each against the small inverters' gate load.

### Larger detector input buffers

pfd_tap and fb_drv are schematic cells, so their widths could be scaled without a redraw. With the present drawn blocks:

| Pump bench, drawn blocks | tt | ss_hot | ff_cold |
|---|---|---|---|
| Widths times 3, mean plus three sigma (ps) | 26.82 | 24.75 | 33.76 |
| Widths times 3, worst sample (ps) | 20.03 | 16.11 | 29.85 |
| Widths times 3, worst sample, second draw (ps) | 24.79 | 27.55 | not run |
| Widths times 2, mean plus three sigma (ps) | not run | 27.11 | 32.14 |
| Nominal, widths times 3, vc_lo / vmid / vc_hi (ps) | +9.2 / -6.8 / -14.4 | +1.7 / -13.3 / -15.6 | +17.7 / -3.9 / -16.5 |

The stronger fb driver moves the whole window up by 4 to 8 ps and the input buffers' mismatch falls to about a third. tt and ss_hot then hold the margin, but ff_cold's vc_lo point rises and its worst sample comes within 0.15 ps of the locked static_phase_error row, so the change is not kept.

### Both together

The skewed-driver pump with the larger input buffers read +7.3 / +7.5 / +8.6 ps at tt and +4.2 / +5.9 / +8.4 ps at ss_hot on the schematic, and its mean plus three sigma at ss_hot was 35.7 ps (one sigma 7.1, 8.2 and 7.0 ps at the three lock points), because the window moved up with the input buffers and the detector and pump mismatch remained.

## Status

The row stays listed with the figures of the present blocks. A fix needs all three of the flat window of the reduced-swing drive, a detector and input path whose mismatch is well under 3 ps a point, and a dump buffer that keeps the source and tail current difference off the handover, and then both blocks redrawn with the reset delay sized for its drawn load.
