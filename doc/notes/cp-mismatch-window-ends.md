# Pump mismatch at the window ends

## Cause

At ss_hot the 8 mismatch samples spread widely at vc_lo (sigma 11.9 ps, one sample at -32.9 ps). Rerunning the vc_lo lock point over 12 seeds with mismatch switched off block by block, and then device group by device group inside the pump, showed that the pump carries almost all of it (sigma 11.0 ps with every block, 3.6 ps with the pump matched). Inside the pump the PMOS source pair (xupsrc against xrsrc) and the NMOS tail units (xdn0, xdn1, xdn3 against their replica copies) gave about 6 ps each. The switches, the replica switches and the replica amplifier added nothing measurable, and the dump follower about 3 ps.

The operating point at ss_hot also showed that the replica amplifier had no gain at vc_lo. The NMOS pair is cut off at 0.475 V, and the PMOS pair's source sits at vctrl plus one gate voltage (about 1.03 V), above the 1.02 V that vbpc needs, so the pair's output device had no drain voltage left. The replica midpoint stood 71 mV above vctrl instead of within a few millivolts, and the static phase error at vc_lo carried about 10 ps of systematic offset from it.

## Fix

The PMOS pair of the replica amplifier no longer drains into vbpc. Its second output goes to a new NMOS diode (xrapl3), and a matching NMOS (xrapf) adds that current to the NMOS pair's PMOS mirror, which drives vbpc. The output can then swing to within a saturation voltage of either rail at every vctrl, and the replica midpoint holds within 4 mV of vctrl at vc_lo, vmid and vc_hi (ss_hot).

The current sources were enlarged for matching. The NMOS tail units, their replica copies and every device mirrored from ib_cp (xdio, xabn, xrantail, xdantail) go from l=1 to l=2 at the same width, so the ratios hold and Vdsat rises to 0.31 V at ss_hot, still under the 0.45 V that tailn has at vc_lo. The PMOS sources go from 160/1 to 320/2, which keeps Vdsat where it was, because the PMOS has no headroom to spare at vc_hi. At ss_hot and vc_hi it has 0.31 V across it against a Vdsat of 0.32 V, as before. The pump grows from 48 to 50 transistors.

Note that the PMOS sources now put 6.3 pF of gate capacitance on vbpc (about 1.6 pF before) beside the 1.8 pF MIM, so the replica loop and the recovery of vbpc after power-down will be about 2.4 times slower. Neither has been simulated since the change.

## Both-on pulse

The larger PMOS sources shortened the both-on pulse at ff_cold and vc_hi by about 1 ps, which used up the last of its margin. The reset resistor of the detector (xrd) goes from l=2.2 to l=2.5 to win it back. The table gives the pulse at mid-supply with ref and fb in phase, vctrl held and 44 uA into ib_cp.

| Both-on pulse (ps) | vc_lo | vmid | vc_hi |
|---|---|---|---|
| tt | 196.3 | 190.5 | 181.4 |
| ss_hot | 234.0 | 228.9 | 223.0 |
| ff_cold | 166.5 | 160.9 | 151.1 |

In the same test the earlier pump and detector gave 149.9 ps at ff_cold and vc_hi. Note that ss at 1.71 V and -40 C, which is not a locked corner, gives 262.1 ps at vc_lo in this test (259.1 ps before the change), above the 250 ps limit.

## Results

Static phase error of the pump bench, 8 mismatch samples (ps):

| Corner | vc_lo | vmid | vc_hi | spe_ps | spur_dbc |
|---|---|---|---|---|---|
| ss_hot, before | -32.9 to 1.3 | -23.4 to -6.8 | -27.8 to -7.0 | 7.9 to 32.9 | -72.9 to -70.9 |
| ss_hot, after | -5.7 to 20.3 | -19.9 to -4.5 | -22.1 to -9.7 | 14.4 to 22.1 | -72.9 to -71.0 |
| tt, before | | | | 10.9 to 25.1 | -70.7 to -68.4 |
| tt, after | -4.5 to 18.3 | -15.6 to -3.9 | -22.5 to -11.5 | 12.5 to 22.5 | -71.2 to -68.7 |
| ff_cold, before | | | | 12.6 to 28.0 | -65.7 to -62.5 |
| ff_cold, after | 1.7 to 17.1 | -18.1 to -5.0 | -29.0 to -17.6 | 17.8 to 29.0 | -69.6 to -63.3 |

The earlier tt and ff_cold rows give only the recorded totals, because those sets were not rerun point by point.

Without mismatch the errors at vc_lo, vmid and vc_hi moved from -2.8, -12.2 and -15.8 ps to +6.2, -8.2 and -16.8 ps at tt, from -12.4, -15.2 and -16.6 ps to +7.8, -9.5 and -15.8 ps at ss_hot, and from +1.8, -11.7 and -19.3 ps to +7.6, -8.9 and -21.6 ps at ff_cold (detector reset resistor at l=2.2). With ref and fb in phase and vctrl held, the net charge a cycle at tt is now +0.3, +3.0 and +3.2 fC (it was +3.8, +5.0 and +4.0 fC).

The sample sigma at ss_hot fell from 11.9, 6.7 and 6.8 ps to 8.6, 5.1 and 5.1 ps at vc_lo, vmid and vc_hi. What remains is mostly systematic. The error runs from about +11 ps at vc_lo to about -16 ps (tt, ss_hot) and -22 ps (ff_cold) at vc_hi, so ff_cold at vc_hi now sets the worst sample (29.0 ps against the 30 ps limit). This slope has not been traced. The dump follower's offset also changes sign across the window (dump is 17 mV above vctrl at vc_lo and 11 mV below it at vc_hi at ss_hot), which makes it a candidate.


The reset resistor of the detector was lengthened from 2.2 to 2.5 um with this change, because the larger PMOS sources had shortened the both-on pulse at ff_cold and vc_hi by about 1 ps. The both-on pulse is now 151 to 234 ps over the three corners and lock points, with 1 ps of margin at ff_cold and vc_hi.
