# Slow corner at both ends of the temperature range

## Cause

The flow timed its slow corner with the kit's ss Liberty at 1.60 V and 100 C only. At 1.60 V the -40 C file is the slower for most cells, and on the routed logic of commit 45b2697 it gave -1.32 ns of setup slack, with 0.36 ns at 100 C (5% derate both). The failing endpoints were good_q and locked_q in lock_detect, because the window's count, its error from 64, the carried difference and the lock decision took about 12 ns in one ref cycle. The SDC also cut every path between ref and clk_cnt with a clock group, so nothing bounded the skew between the bits of either Gray count (design review of the logic, model and drawn blocks, findings H9 and H15).

## Fix

The flow now times three corners in one run: slow_hot (ss, 1.60 V, 100 C), slow_cold (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C), and repairs all three. The flow script prints each corner's worst setup and hold slack and reports the worse of slow_hot and slow_cold as the slow figures.

lock_detect registers the window's count at the window's end, the error from the expected count one cycle later, and decides lock from the error and the carried difference in the next cycle. The lock decision therefore comes two ref cycles (20 ns) later than before, which is small beside the 1.28 us window.

The clock group is replaced by the exceptions each crossing needs. Each Gray count has a `set_max_delay` of one source period (17.5 ns for clk_cnt, 10 ns for ref) into its first synchroniser stage, with clock latency ignored and hold cut, which is what `-datapath_only` does in tools that have it. OpenSTA has no `-datapath_only`. rst_ni and the watchdog's clear are cut only into the reset synchronisers that they feed. Any new path between the two clocks is timed as a synchronous one and shows up as a failure.

| Flow, 5% derate (ns) | Commit 45b2697 | After |
|---|---|---|
| Setup slack, slow_hot | 0.36 | 1.17 |
| Setup slack, slow_cold | -1.32 | 0.42 |
| Hold slack, slow_hot / slow_cold | not recorded | 0.28 / 0.18 |
| Setup / hold slack, fast | not recorded | 3.76 / 0.09 |
| Worst setup path at slow_cold | good_q and locked_q in lock_detect | a trial bit in band_search |
| Worst setup slack into lock_detect's window logic, slow_cold | -1.32 | 1.38 |

The logic grew from 175 to 240 flip-flops, mostly for the bank register (40) and the window pipeline.

## Routing time

At 35% core utilization the first run of the larger logic took 29.9 minutes of wall time and 38.7 minutes of CPU on 2 threads, with the machine loaded to 10 to 13. Detailed routing took 24 minutes of it, 11.7 of them in the router's stubborn-tile pass on 7 met1 shorts and spacing violations, which it cleared. At 30%, with the bank's next value written as one assignment instead of a process (the same function, 1247 synthesised cells against 1240), the logic routed without that pass, and the whole run took 12.6 minutes of wall time and 15.9 minutes of CPU at the same load. The die grew from 26,985 to 43,504 um2.

| Core utilization | 35% | 30% |
|---|---|---|
| Detailed routing, wall time (s) | 1445 | 379 |
| Whole run, wall / CPU (minutes) | 29.9 / 38.7 | 12.6 / 15.9 |
| Standard cells with well taps | 1812 | 1907 |
| Setup slack, slow / fast (ns) | 0.30 / 3.76 | 0.42 / 3.76 |
| Hold slack, slow / fast (ns) | 0.21 / 0.08 | 0.18 / 0.09 |
