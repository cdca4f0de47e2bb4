# Static phase error across the control window

## Cause

With the extracted detector and pump, the pump bench's nominal static phase error runs from about 0 ps at vc_lo to about -22 ps at vc_hi at tt, and from -7 to -24 ps at ss_hot. A negative error means that fb leads ref, so the loop lengthens the dn pulse to cancel up charge that the pump delivers in excess at zero phase.

| Nominal error, extracted (ps, `--samples 0`) | vc_lo | vmid | vc_hi |
|---|---|---|---|
| tt | -0.23 | -16.91 | -21.55 |
| ss_hot | -7.24 | -24.33 | -23.97 |

The pump alone does not explain it. Equal 200 ps pulses from the cp bench's own drivers leave under 1.3 fC at tt (about 3 ps). In periodic lock the tail capacitances return all their charge within the cycle, so the error has to come from when each switch pair hands its current over, measured against its own gate crossing.

## Measurement

A scratch copy of the pump bench was run on the extraction with a zero-volt source in series with each switch's outer terminal (the drain on vctrl or dump) and with each tail source, so that the current of xupon, xupoff, xdnon, xdnoff, xupsrc and the dn tail could be integrated. Five locked cycles at the end of the closed-loop run were averaged. The handover of each pair is timed where the output crosses its complement (up against upb, dn against dnb), as the pulse row of the detector does.

The up and dn currents (I) are equal within 0.3 uA at every point, and the net charge of tailp and tailn over a cycle is under 0.02 fC. The charge of each on switch is written as I times the width between the gate crossings plus an excess (E), which is all the charge that the switch passes before or after the crossings.

| tt, locked cycle | vc_lo | vmid | vc_hi |
|---|---|---|---|
| I (uA) | 442.5 | 452.6 | 454.1 |
| tailp, tailn (V, mean) | 0.95, 0.49 | 1.11, 0.83 | 1.41, 0.90 |
| Charge of xupon into vctrl (fC) | 102.67 | 99.87 | 98.48 |
| Charge of xdnon out of vctrl (fC) | 102.68 | 99.99 | 98.81 |
| up width at the crossings (ps) | 228.0 | 216.0 | 209.9 |
| dn width at the crossings (ps) | 214.9 | 232.6 | 238.9 |
| Excess of the up pair, E_up (fC) | +1.81 | +2.09 | +3.15 |
| Excess of the dn pair, E_dn (fC) | +7.49 | -5.31 | -9.66 |
| Static phase error (ps) | -0.44 | -17.10 | -22.24 |

The up pair's excess hardly moves. The dn pair's excess falls by 17 fC (38 ps) from vc_lo to vc_hi. The next table splits it by edge. Each entry is the charge-weighted instant at which the pair starts or stops delivering, less the gate crossing at that edge. Gate coupling moves the on and off instants of a pair by the same amount, so only a difference between the two edges changes the charge.

| tt, instant less crossing (ps) | vc_lo | vmid | vc_hi |
|---|---|---|---|
| up starts | +11.7 | +18.0 | +42.9 |
| up stops | +16.7 | +23.5 | +51.4 |
| dn starts | +22.6 | +9.8 | +9.8 |
| dn stops | +39.8 | -1.9 | -11.4 |
| up crossing after the ref pin edge | 434.5 | 440.1 | 451.9 |
| dn crossing after the fb pin edge | 461.1 | 454.1 | 452.3 |

The dn switches' gate coupling (about 11 fF from dn into vctrl) makes 25 to 30 ps of each dn instant, in opposite directions at the two edges, so it cancels. What changes is the handover. At vc_lo tailn sits at 0.49 V and both dn switches conduct from about 1.1 V on the gate, so the pair makes before it breaks and hands over at the 1.3 V crossing. At vc_hi tailn sits at 0.90 V and a dn switch conducts only above about 1.6 V. Both switches are then off at the crossing and tailn dips by 0.17 V on each edge. On the falling edge of dn, which starts about 80 ps ahead of the crossing because dn falls through its weak 2 um pull-down, xdnon stops 40 ps before the crossing. On the rising edge the gap is shorter, and the charge that tailn lost in it is drawn back from vctrl (a peak of 860 uA), so the start moves only 13 ps. The dn pulse therefore delivers 17 fC (38 ps) less at vc_hi than at vc_lo for the same crossings.

The detector's own delays partly offset this. The up crossing arrives 17 ps later after the ref pin at vc_hi, because xupon and xupoff load upb and up harder when tailp at 1.41 V puts them in triode, and the dn crossing arrives 9 ps earlier after the fb pin. Written as steering plus crossing timing, the error moves from vc_lo to vc_hi by -41 ps of steering (almost all of it the dn pair), +26 ps of turn-on delay and -6 ps of turn-off delay, -21 ps in all. The up pair's two instants shift late together by 31 to 35 ps at vc_hi, which changes its charge by only 1.3 fC.

## Attempts

Each attempt edited the extracted netlists of the detector and pump and ran only the pump bench's first run, which finds each lock point's balance from the charge of two cycles (pre-run balance, `start_*_ps`). Without changes it gives -0.18, -16.05 and -20.12 ps at tt against -0.23, -16.91 and -21.55 ps from the whole bench, so it tracks the locked figure within 1.5 ps.

| Attempt, tt, pre-run balance (ps) | vc_lo | vmid | vc_hi | vc_hi less vc_lo |
|---|---|---|---|---|
| Extraction as drawn | -0.18 | -16.05 | -20.12 | -19.9 |
| dn buffer pull-downs 2 to 3 um | -7.15 | -21.44 | -25.42 | -18.3 |
| dn buffer pull-ups 8 to 11 um | +4.50 | -16.61 | -21.05 | -25.6 |
| dn switches 36 to 24 um (with the replica) | -3.98 | -18.29 | -22.78 | -18.8 |
| up buffer pull-downs 2.75 to 4.1 um | +0.26 | -15.06 | -17.19 | -17.5 |
| up buffer pull-ups 6.5 to 9.1 um | +5.99 | -10.07 | -14.29 | -20.3 |
| up switches 24 to 16 um (with the replica) | +2.43 | -13.70 | -16.41 | -18.8 |

None of these changes the run across the window by more than 6 ps, while each moves the whole window by up to 7 ps. Making the dn pair's crossing higher made the run worse, although it should shorten the gap at vc_hi. Two combinations of the above were also started at tt and ss_hot (both up buffer devices about 1.45 times wider, with and without dn pull-ups of 6 um) but did not finish, so they have no figures.

## Status

No change to the detector or the pump is kept. The slope is traced to the dn pair's gap at vc_hi, and the fix is still open. It must keep the dn switches making before they break up to vc_hi at every corner (a crossing above about 1.6 V at tt, or a lower tailn there), or else give the two edges of the dn pulse equal gaps. Less capacitance on tailn would shrink the charge of each gap in proportion. The extraction puts 38 fF there (see the note on the pump layout), and reducing it was not tried. Any such change moves the crossing widths that the detector's pulse row judges (at most 5 ps, 4.65 ps now at ss_hot), so it must be checked with `signoff run signoff/pfd.toml`. The cp bench (`bench/cp.sp`) drives the pump from a copy of the detector's output buffers, and that copy must follow any change to them.

The comment beside the dn buffers in `ip/pfd.spice` said that the tail node barely dips. It dips by 0.2 to 0.25 V at vmid and vc_hi, and the comment now says so.

The ss_hot figures in the first table come from the whole bench. The switch currents were traced at tt only.

A longer reset, a low-threshold dn pair and cross-coupled output stages were tried next, and none is kept (see the note on the pump handover and the detector's reset).
