# Model bench under the planted R1 fault

## Cause

The planted fault that puts R1 on the wrong resistor body must take the phase margin row below its limit, so sign-off runs the model bench again at every corner on a patched copy of the project and its build. That rerun cost as much as the bench itself, 1400 to 2000 s of CPU a corner, about 70 CPU minutes of every CI run, although the patch changes only the filter. The oscillator, bank, pump, monitor and noise decks do not reach the filter, so they simulated the same circuits again.

## Fix

The model bench and its noise decks keep each deck's results in `build/deck-cache` (bench/deckcache.py), under a key taken from what sets them:

- the deck text, with the project and work folder names taken out,
- the subcircuits that the deck reaches through its instances, and the rest of every project file that it includes, so a change to a cell that the deck does not use leaves the key alone,
- the size and time of every kit file that it includes,
- the simulator binary and the init files that it reads.

A deck whose key is stored is not simulated. Its output files (named in wrdata, write, and echo or print redirections) and its log are copied back, and the bench logs the hit. A deck that writes a file that cannot be named ahead, or runs a shell command, is never cached. A failed run is never stored. Sign-off copies the build folder with the project for each fault, so the patched copy reads the results of the first run. The loop bench keeps no cache, because none of its decks repeats.

The first version named a deck's outputs only from wrdata and write lines. The filter deck echoes its points into a file, so its entry held the log alone, and the second run on a copy stopped with "filter deck wrote no results". Redirections of echo and print now count as outputs, and a deck whose outputs are missing after its run is not stored.

On a copy of the project, the patched filter changes the key of the filter deck only, so the rerun simulates that deck and runs the model, the noise sums and the logic cases again.

## Measured

Each run is `signoff sim signoff/ocotillo.toml model --corner ff_cold` with `MODEL_BENCH_PROCESSES=2` for the first, on a machine loaded to about 6 processes.

| Run | Decks simulated | CPU (s) | Wall (s) | pm_deg | bw_mhz | jitter_ps |
|---|---|---|---|---|---|---|
| First run, empty cache | 15 | 2083 | 1680 | 57.46 | 4.182 | 0.2665 |
| Copy of the project and its build | 1 (filter, whose earlier entry was removed) | 269 | 166 | 57.46 | 4.182 | 0.2665 |
| Copy with the R1 fault patched in | 1 (filter) | 210 | 136 | 38.86 | 2.272 | 0.3359 |

The second run printed every figure of the first exactly, the CPU figures aside. The faulted run read 38.86 degrees of phase margin at ff_cold, the figure that the CI run of commit fe1169b read under the same fault without the cache.
