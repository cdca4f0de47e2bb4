# Loop bench setup cost and lock-point search

## Cause

The lock-point, loop and settling decks end their control blocks with `rusage all`, so each of their logs in the
bench's run folder gives the deck's subcircuit and parameter expansion, its operating point (total analysis time
less transient analysis time) and its transient. The SKY130 models give each transistor instance its own copy of the
model bins, and that expansion grows faster than linearly with the transistors in a deck. In the loop bench it stays
small, because no loop deck holds more than one extracted pump. A run at tt on commit 7ed754e with `rusage all`
added, the machine loaded to 1.6 to 7.6 processes, gave:

| Deck | Lines after expansion | Equations | Expansion (s) | Operating point (s) | Transient (s) | CPU (s) |
|---|---|---|---|---|---|---|
| Lock-point oscillator, each of 7 runs | 63059 | 1877 | 1.0 to 1.3 | 1.0 to 1.9 | 29 to 48 | 33 to 51 |
| Varactor load | 63059 | 1877 | 1.3 | 1.5 | 55 | 58 |
| Start-up probe | 127934 | 4245 | 2.9 | 37 | 123 | 164 |
| Ten transistor cycles | 127934 | 4245 | 2.7 | 65 | 731 | 794 |
| Settling run | 63694 | 2096 | 1.4 | 2.7 | 901 | 909 |

Expansion costs about 17 s of the bench's 2276 s. The operating point of the whole transistor loop costs more. The
varactor model's cosh overflows in the first Newton iterations, dynamic gmin stepping fails, and true gmin stepping
finishes after 3481 iterations, once in the probe and once in the ten cycles. Nearly all the rest is transient time
points at the step limits that the notes "Loop bench CPU" and "Loop deck stopped at a reference edge" already
examined.

The lock point ran seven oscillator runs in four rounds at tt. Bands 12 and 28 only served to find a slope, band 17
was measured because the walk always measures the pair above its estimate, and band 15 then ran alone. Each run
costs 30 to 50 s of CPU, and the round with band 15 alone left one of the bench's two places idle.

## Fix

The search starts at each corner from the pair of bands that bracketed the target there (15 and 16 at tt, 7 and 8 at
ss_hot, 24 and 25 at ff_cold, and the tt pair at any other corner). A pair that does not bracket the target gives
the next pair by taking 1/f^2 as linear in band code, which the bank's equal units make nearly exact. An estimate
that comes back to a pair already measured is replaced by a step of one band, and the search fails after eight
pairs. The rule that ends it is unchanged (the lower band reaches the target and the upper band does not, or the
search has reached the end of the bank), so the same band, Kvco and lock voltage come out from fewer runs: four at
every corner where the stored pair still brackets the target, against seven before at tt, ss_hot and ff_cold.

At tt every deck after the lock point (varactor, probe, pump, filter, cycles and settling) and every waveform and
track that the bench wrote were byte-identical before and after, with 17698 and 61049 time points in the cycles and
settling runs. At ss_hot and ff_cold the old search was run on its own, from the same copy of commit 7ed754e. Its
oscillator outputs for the bands that both searches measure were byte-identical to the new search's, so the band,
Kvco and lock voltage and every later deck are the same there too. The ss_hot figures below also equal those that
the note "Loop bench CPU" gives for commit 17c35ae, with the same 66516 time points in the settling run.

| Loop bench | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| Oscillator runs in the lock point | 7 | 4 | 7 | 4 | 7 | 4 |
| Lock point CPU (s) | 285 | 190 | 188 | 125 | 185 | 79 |
| Lock point wall time (s) | 172 | 99 | 115 | 67 | 115 | 40 |
| Varactor load CPU (s) | 58 | 85 | | 55 |  | 32 |
| Start-up probe CPU (s) | 164 | 223 | | 151 |  | 131 |
| Pump and filter decks CPU (s) | 65 | 103 | | 59 |  | 46 |
| Probe stage wall time (s) | 164 | 225 | | 158 |  | 131 |
| Ten cycles CPU (s) | 794 | 612 | | 568 |  | 573 |
| Settling run CPU (s) | 909 | 643 | | 653 |  | 503 |
| Cycles and settling wall time (s) | 914 | 646 | | 660 |  | 573 |
| Whole bench CPU (s) | 2287 | 1867 | | 1621 |  | 1371 |
| Whole bench wall time (s) | 1259 | 978 | | 894 |  | 750 |
| Load average during the run | 1.6 to 7.6 | 5.4 to 7.1 | 4.7 to 6.7 | 3.6 to 6.6 | 4.7 to 5.3 | 2.8 to 5.6 |

Each tt column and each after column is one `signoff sim signoff/ocotillo.toml loop --corner CORNER` run, timed with
`/usr/bin/time` (whole bench) and the bench's own CPU lines. The ss_hot and ff_cold before columns are the lock
point alone. The CPU of the unchanged decks moved by up to 1.4 times with the load, while their time points did not
move, so only the lock point's run count and rounds are a fair comparison. The cut is 3 of 7 oscillator runs and 2
of 4 rounds a corner, which saved 95 s of CPU and 73 s of wall time at tt, 63 s and 48 s at ss_hot and 106 s and 75
s at ff_cold.

| Figure | tt before | tt after | ss_hot after | ff_cold after | Held to |
|---|---|---|---|---|---|
| band | 16 | 16 | 7 | 25 | exact |
| kvco_mhz_v | 53.17 | 53.17 | 45.67 | 59.7 | 0.5% |
| vctrl_predicted | 1.0202 | 1.0202 | 0.8351 | 1.0323 | 2 mV |
| varactor_ff | 197.2 | 197.2 | 197.5 | 221.8 | 0.5% |
| fb_rise_ps | 35.1 | 35.1 | 44.7 | 28.4 | 0.5 ps |
| cycles_ref_edges | 10 | 10 | 10 | 10 | exact |
| cycles_fb_edges | 10 | 10 | 10 | 10 | exact |
| cycles_first_error_ps | 299.3 | 299.3 | 299.6 | 299.3 | 0.5 ps |
| cycles_last_error_ps | 69.6 | 69.6 | 87.5 | 39.8 | 0.5 ps |
| cycles_integral_mv | 58.17 | 58.17 | 48.15 | 72.58 | 0.5% |
| cycles_count_ok | 1 | 1 | 1 | 1 | exact |
| cycles_correction_ok | 1 | 1 | 1 | 1 | exact |
| core_clock_mhz | 801.07 | 801.07 | 801.54 | 801.88 | 0.5% |
| power_mw | 16.18 | 16.18 | 13.94 | 19.43 | 0.5% |
| cycles_fit_mismatch_ps | 41.3 | 41.3 | 40.4 | 40.1 | 0.5 ps |
| settling_fb_rise_ps | 37.5 | 37.5 | 46.2 | 30.4 | 0.5 ps |
| settling_initial_error_ps | 304.7 | 304.7 | 300.3 | 304.2 | 0.5 ps |
| settling_phase_error_ps | -21.69 | -21.69 | -24.88 | -18.03 | 0.5 ps |
| settling_peak_final_error_ps | 23.33 | 23.33 | 26.57 | 19.25 | 0.5 ps |
| settling_settle_us | 0.461 | 0.461 | 0.511 | 0.401 | one reference cycle (0.010) |
| settling_locked | 1 | 1 | 1 | 1 | exact |
| settling_stop_us | 1.055 | 1.055 | 1.2 | 0.955 | one check (0.050) |
| step_mismatch_pct | 9.18 | 9.18 | 7.13 | 7.71 | 0.2 points |
| locked | 1 | 1 | 1 | 1 | exact |

## Not kept

| Considered | Result |
|---|---|
| The lock point's oscillator runs as one ngspice process that steps band and vctrl with alter | Not tried. It would save the 2 to 3 s of expansion and operating point of each run, but it puts the runs in one queue, so the lock point's wall time would grow by about 100 s |
| The probe and the ten cycles as two transients in one process | Not tried. It would save 3 s of expansion. The second operating point would start from the end of the probe's transient and could leave the dividers in another state than the probe had |
| The ten cycles started from the probe's operating point as a nodeset | Kept since, with its measurements in the note "Loop bench operating points" |
| The probe stopped after its first feedback edge | Read from the probe output at tt, not run. The probe takes the median rise time of the edges between 10 and 21 ns, 36.0 and 34.3 ps at tt, so fb_rise_ps would move from 35.1 to 36.0 ps |
