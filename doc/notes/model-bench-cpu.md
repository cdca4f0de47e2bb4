# CPU of the model bench

## Cause

In the CI run of commit 96e78e1 the model bench took 2220 to 2637 s of CPU a corner, against about 10 minutes aimed at, and the planted R1 fault runs it again at every corner. The bench logged each deck's CPU but not the parts of the model that they serve.

## What was measured

The bench now prints the CPU of each part (`cpu_PART_s`). Both runs of each corner below used `MODEL_BENCH_PROCESSES=3` on the shared machine, so the load differed between them and moves every deck by up to a fifth.

| Part (s of CPU) | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| Oscillator decks | 469 | 427 | 552 | 461 |
| Oscillator points | 84 | 67 | 93 | 75 |
| Bank decks | 304 | 361 | 337 | 403 |
| Pump decks | 213 | 258 | 278 | 299 |
| Filter and monitor decks | 27 | 26 | 38 | 44 |
| Noise decks | 207 | 202 | 251 | 263 |
| Ramps and relock cases | 178 | 159 | 180 | 176 |
| Whole bench | 1410 | 1444 | 1655 | 1661 |
| Load average during the run | 10 to 12 | 10 to 13 | 6 to 8 | 8 to 9 |

## Fix

The window decks no longer run the vmid centre of each band, which no figure used, and read only the two window ends of the bands either side of those that hold 3.2 GHz. The two window decks became one at every corner run, with another only when a band without Kvco pairs turns out to hold the target. The noise decks take their band from the corner's oscillator table instead of two probe runs of their own. At equal load these cut about 90 s of oscillator decks and 25 to 35 s of noise decks a corner, under a tenth of the bench.

The rest was not cut. The pump decks are not settled at their reading (see the note on pump deck settling), so their levels cannot be shortened, and the bank step under hold (300 ns at a 10 ps step) and the impulse-sensitivity deck were left as they are because any shorter run changes their figures. The noise decks still take 200 to 260 s of CPU under this load, and 175 s at ss_hot with a load average of 3.5 to 5 (whole bench 1164 s with `MODEL_BENCH_PROCESSES=2`), over the 2 minutes planned.
