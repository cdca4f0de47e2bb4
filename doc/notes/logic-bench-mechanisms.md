# Logic bench mechanisms

## Cause

The logic bench judged outcomes only: whether the loop locked, held lock or set cal_fail. Five slips in the logic passed every case in the design review (finding H8): a full search on every relock, no release blank in band tracking, lock after one window, the clk_cnt count sampled on the rising ref edge, and the rail check dropped from lock. The cal_fail scales 0.85 and 1.20 leave the loop unable to phase-lock, so the count alone refused lock there, and the tie pairs sat 0.5 mV apart, inside the comparator's hysteresis.

## Fix

The bench now checks the mechanisms from the logic's outputs. The harness counts the changes of bank and hold in every step, and the bench logs every step at which the outputs change. These rules apply to every loop of every case:

| Rule | Limit |
|---|---|
| Bank change in one step | At most one unit, and bank and hold change at most once a step |
| Hold rising | Only under power-down, after lock has dropped, or at the end of a search read (1 us) |
| Code under hold | At least one bank settle (1 us) |
| Lock claim | At least two windows (2.56 us) after the last fall of hold, with the band unchanged since |

The cases check the rest:

| Case | Check |
|---|---|
| relock | Lock within 10 us of the reference's return, with at most three codes under hold (two search bits and the final code) |
| cal_fail | Scales 0.915 and 1.1125 added, where the loop phase-locks at 1.458 and 0.358 V, so only the rail check can refuse lock |
| edge_crossing | One clk_cnt cycle is left out in lock, then the pump offset is swept from +3 to -3 fC and back, so the feedback edge crosses ref both ways. Lock must hold |
| band_search | Each tie pair is placed at vc_mid plus and minus the parameters' hysteresis_v, and every run must lock within one unit of the band whose vc_mid frequency is nearest 3.2 GHz |

A count read on the rising ref edge can see the old or the new count as the feedback edge crosses ref, but the carried difference telescopes, so the read alone never moves it by more than one. It only drops lock on top of a real one-count offset, which is why edge_crossing leaves out one clk_cnt cycle first. With the count read on the falling edge, the dropped cycle moves the difference by one and lock holds.

The band search reads vc_mid 1 us after release, before the release transient has gone. Stepping the model alone for 1 us from vmid at the nominal parameters and ten start phases, the read at band 7 lies from -22 to +4 mV about the lock point. With hysteresis_v at 10 mV in the earlier nominal parameters, 3 of the 5 tie pairs ended in two bands. With the measured 10.17 mV of the regenerated set, none of the 5 pairs ends in two bands (`make logic-bench` on commit 4983a99). The search is only required to end within one unit of the nearest band, so the split is reported and not judged.

## Measured

`make mutations` applies each slip to a copy of the project and runs the whole bench. The run on commit f467b3f with the nominal parameters took 1147 s of CPU for the six benches, two at a time.

| Slip | Before (design review) | After |
|---|---|---|
| Full search on every relock | passed every case | relock fails (16.95 us, 7 codes under hold) |
| No release blank in tracking | passed every case | band_search, relock and registers fail (band moved between release and lock, and a search run ended two units from the nearest band) |
| Lock after one window | passed every case | 9 of 11 cases fail (lock 2.32 us after release) |
| Count sampled on the rising ref edge | passed every case | edge_crossing fails (lock dropped) |
| Rail check dropped from lock | passed every case | cal_fail fails (lock claimed at 0.915 and 1.1125) |
