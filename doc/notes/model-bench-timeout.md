# Model bench past its time-out in CI

## Cause

In the CI run of commit 04b1560 the model bench started about 70 minutes in, beside the loop bench, the last divider samples and the flow, so the machine ran 14 to 20 processes on 8 cores and each deck took about twice its time alone. The bench ran its decks two at a time while the noise decks ran, from a queue in which the window decks, which wait for the corner's oscillator table, were put at the end. At tt they were still running 27.5 minutes in, with the cocotb ramps, about 3 minutes more under that load, still to come, so the bench could not end within its 30-minute limit. The CI run was stopped at that point.

| Deck at tt in that run | Time (s) | Alone at ff_cold (s) |
|---|---|---|
| Corner oscillator table | 150 | 64 to 77 |
| Bank step under hold | 560 | 296 |
| Each pump pair | 147 to 177 | 73 to 91 |
| Window decks (ss_hot, ff_cold) | 278, 321 | 156, 164 |

## Fix

The window decks now go to the front of the queue as soon as the oscillator table allows, the bank step under hold, the longest deck, starts right after that table, and the bench runs four decks at once (three while the noise decks run). The total CPU is unchanged. The bench's limit is now 45 minutes, the loop bench's, because on a fully loaded machine it runs at about half speed.

Both limits later rose to 60 minutes, which let a hung run hold CI for an hour. They are now about twice the longest run in CI: 25 minutes for the model bench, whose longest runs are the planted R1 fault's three corners side by side at about 12 minutes, and 20 minutes for the loop bench, whose runs took 6 to 7 minutes a corner before its second settling run and about 10 minutes with it beside other benches.
