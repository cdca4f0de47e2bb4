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
| relock_far, relock_far_low | The band plan is made 3% faster or slower while the reference is away, so the nearest band moves at least three units and the two-bit search ends on the window's top or bottom code. The relock must fall back to the full search and end within one unit of the nearest band, without cal_fail |
| relock_low_edge | Held band 1, whose relock window is bands 0 to 3, and 3.2 GHz moved to band 0 while the reference is away. The relock must end in band 0 within 10 us, with at most three codes under hold and without cal_fail |
| relock_high_edge | As relock_low_edge, from held band 38 (window 36 to 39) with 3.2 GHz moved to band 39 |
| cal_fail | Two scales added at which the loop phase-locks at 0.81 and 0.199 of vdd, so only the rail check can refuse lock |
| edge_crossing | One clk_cnt cycle is left out in lock, then the pump offset is swept from +3 to -3 fC and back, so the feedback edge crosses ref both ways. Lock must hold |
| band_search | Each tie pair locks half of vc_mid's hysteresis above its rising trip and below its falling trip, and every run must lock within one unit of the band whose vc_mid frequency is nearest 3.2 GHz |

A count read on the rising ref edge can see the old or the new count as the feedback edge crosses ref, but the carried difference telescopes, so the read alone never moves it by more than one. It only drops lock on top of a real one-count offset, which is why edge_crossing leaves out one clk_cnt cycle first. With the count read on the falling edge, the dropped cycle moves the difference by one and lock holds.

### Relock window ends

A relock searches two bits over four codes, from band - 2 to band + 1 around the held band. Near the ends of the bank the window is held at bands 0 to 3 or 36 to 39. The result cannot tell a target on the window's end code from one beyond it. When the search ends on the lowest or the highest code of the window, it therefore falls back to the full six-bit search from band 0, with hold kept high in between, unless that end is also the bank's (band 0 or band 39). relock_far covers the fallback from the window's top code and relock_far_low from its bottom code, each with the target five bands away.

relock_low_edge and relock_high_edge cover the two ends where the fallback must not happen. Each scales the band plan so that 3.2 GHz lies a quarter of a band step below the code's vc_mid frequency, so the trial of that code and the trial of the code above it read opposite sides of vc_mid by a quarter and three quarters of a step. A full search on relock fails both, on time and on the codes under hold.

Note that inside the bank the window settles by itself only on band - 1 and band. A target on band - 2 or band + 1 costs the full search, which takes longer than the 10 us of the relock case. With the same case run from band 20 with the target moved to band 18 and to band 21 (added to `tb/test_pll_ctrl.py` for one run on commit c61e0ab with uncommitted changes, and not kept), the logic relocked in the right band after 21.98 and 18.70 us, with 9 and 8 codes under hold. The full-search slip took 16.95 and 14.67 us there.

### Comparator trips and tie pairs

The plant switches each comparator at the falling and rising trips that the model bench measures on the monitor (`monitor.trips_v`). A set without them gets each comparator's width centred on its threshold. The plan plant's trips are centred.

The monitor's trips are not centred on vc_mid at the corners (doc/notes/model-monitor-hysteresis.md), so a tie point placed at vc_mid plus and minus `hysteresis_v` can land inside the hysteresis or right at a trip. The band search therefore places its tie points half the width of vc_mid's hysteresis beyond each trip, at the rising trip plus half the width and at the falling trip less half the width. The bench prints both points against vc_mid as `tie_above_mv` and `tie_below_mv`.

The band search reads vc_mid 1 us after release, before the release transient has gone, so a tie pair can still end in one band. The search is only required to end within one unit of the nearest band, so the split is reported as `tie_pairs_split` and not judged.

## Measured

Sign-off's fault check keeps each slip as a patch in `tests/faults/` and names the row it must fail, `spec:logic_failures`. The check plants the patch in a copy of the project and runs `make -s logic-bench` there.

The figures below come from `make -s logic-bench` on commit c61e0ab with uncommitted changes, on the plan plant, once on the project and once in a copy with each patch applied, two copies at a time. Every bench ran all 14 cases and took 51 to 57 s of CPU.

| Patch | failures | Cases that fail |
|---|---|---|
| None | 0 | none |
| `relock_full_search.patch` | 3 | relock (14.67 us, 6 codes), relock_low_edge (16.95 us, 7 codes), relock_high_edge (11.95 us, 4 codes) |
| `track_no_release_blank.patch` | 8 | band_search, ramp_cold, ramp_hot, relock, relock_far, relock_far_low, relock_low_edge, relock_high_edge (band moved between release and lock) |
| `lock_after_one_window.patch` | 10 | cold_start, band_search, relock, relock_far, relock_far_low, relock_low_edge, lock_slip, edge_after_ref, edge_crossing, registers (lock 1.31 to 2.32 us after release) |
| `count_on_rising_edge.patch` | 1 | edge_crossing (lock dropped) |
| `lock_without_rail_check.patch` | 1 | cal_fail (lock claimed at 0.8857 and 1.1251) |

relock_far_low, like relock_far, passes under the full-search slip, because a full search on every relock ends in the same band and neither case bounds the relock time.

relock_high_edge passes with lock after one window, because its search ends on an accepted trial with no final settle, so the 1 us read lies between the last fall of hold and the claim. In that run it relocked 6.63 us after the return.

On the project relock_far_low relocked in 21.98 us (band 17 to 12, the nearest band), relock_far in 20.98 us (band 17 to 22, one unit from band 23), relock_low_edge in 8.91 us with 3 codes under hold (band 1 to 0) and relock_high_edge in 7.91 us with 2 codes (band 38 to 39). The tie points lay at +10.0 and -10.0 mV from vc_mid, and 1 of the 5 tie pairs ended in two bands.

The plan plant's centred trips hide the change of tie points. To see it, the cases that the model bench runs and the two new ones were also run with `python3 tb/run.py` on the measured tt parameter file that an earlier model bench run had left in `build/signoff/`, whose vc_mid trips are not centred. Every case passed. The tie points lay at +4.3 and -14.5 mV from vc_mid, 2 of the 5 tie pairs ended in two bands, and relock_low_edge and relock_high_edge relocked in 8.91 and 6.63 us.
