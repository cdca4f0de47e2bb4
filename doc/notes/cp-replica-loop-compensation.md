# Pump replica loop compensation

## Cause

The replica loop drives vbpc so that the replica midpoint (rep) follows vctrl. After the PMOS sources grew to 320/2 um, vbpc carried 6.3 pF of gate beside the 1.8 pF MIM, and rep is itself a high-impedance node between two current sources. The loop therefore had two integrating nodes and nothing to separate them. The replica bench steps vctrl by 50 mV (1 ns edges through 50 ohm) at vmid, vc_lo and vc_hi with the detector held in reset. rep overshot by 81 to 104% and rang at about 45 MHz. After the step at vmid at tt the ringing was still 20 mV peak to peak 1.2 us later. Lowering the amplifier current or adding MIM on vbpc changed the overshoot by only a few percent, and a series RC from rep to ground brought it no lower than 25% for 3 pF of MIM.

## Fix

A 1 pF MIM capacitor from rep to vbpc, with about 1 kohm (res_high_po) in series, makes the replica source a Miller-compensated second stage. Its pole moves up to about gm/C on vbpc and the right-half-plane zero is cancelled. rep now settles in about 50 ns without overshoot. The recovery of vbpc after pd falls is within 2 mV of its final value in under 0.6 us at every corner, and the 2 mV band is about 1.5% of the pump current.

| Replica bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| overshoot before (%) | 99 | 81 | 104 |
| overshoot after (%) | 0.13 | 0.28 | 1.5 |
| pd recovery before (us) | 0.54 | 0.68 | 0.43 |
| pd recovery after (us) | 0.47 | 0.58 | 0.48 |

Both sets were run with the revised bias amplifier (see the note on the pump reference amplifier offset). The after row also has the wider switches (see the note on pump source headroom) and the longer dump follower. The bench's maximum time step is 0.5 ns so that ringing near 45 MHz is resolved. Its rows (replica_overshoot, at most 25%, and replica_pd_recovery, at most 2 us) hold at every corner.
