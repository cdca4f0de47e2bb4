# CI time

## Cause

CI must finish within 60 minutes of wall time on 8 cores and take at most 240 minutes of CPU, faults included, so that a machine with 2 cores still finishes inside the 120 minutes that a run is allowed. Nearly all of its time is the sign-off's transistor benches. The pump bench runs 24 samples of three closed lock points with the extracted detector and pump, the loop bench runs the whole transistor loop at three corners, and the model bench measures every block of the loop at three corners and, before the deck cache, again under the planted R1 fault. With every bench at its aim (pump 90 s a sample, divider 60 s a sample, model 10 minutes and loop 15 minutes a corner, bank 2 minutes a corner) and the others as they are, the runs that the rows need add up to about 220 minutes of CPU. The benches are two to three times over those aims, and every change of step control that was tried on the pump and loop decks moved their figures by more than their tolerance.

The CPU that `.ci/run` reports also depends on the load. A run takes more CPU beside others than alone, and CI keeps all 8 cores busy for most of its length. Two 4 ns transients of the oscillator bench's tt deck (the deck from the CI run of fe1169b, cut short and run by hand) took 7.9 s of CPU alone on the idle machine, 8.7 to 9.4 s with four copies side by side and 9.1 to 11.6 s with eight, and 12.8 s beside other benches at a load of about 6, 1.6 times its CPU alone.

## Attempts

| Attempt | Commit | Cuts | Wall (min) | CPU (min) |
|---|---|---|---|---|
| Before | 45b2697 | none, rows in the old order | 103 | 663 |
| Before | 45b2697 | locked rows reordered, loop, model and flow first | 90 | 642 |
| 1 | fe1169b | KLU in the pump and replica decks, the divider corrector's start state and settled stop, the loop settling run's decided stop, fewer model oscillator points, a shorter bank tank run | 74.0 | 518.4 |
| 1, repeated | 7ed754e | as attempt 1, documents only | 97.4, failed | 590.5 |

The repeat of attempt 1 failed because `make plots` found no settling run of the loop bench at tt. That run's log was not kept, but the loop bench took 36 minutes of wall time a corner in the run of fe1169b beside a 45-minute time-out, so the slower machine most likely took it past the time-out.
| 2 | cd62976 | the model bench's deck cache, so the planted R1 fault reruns only the filter deck; the idle pump out of the pump bench; four lock-point runs in two rounds in the loop bench; the loop model's step 2.2 times faster; the divider's exact trial averages; the drawn blocks' configurations at nice 10 | 53.5, failed | 392.6 |
| 2, without the nice | 23d9f92 | as above, with the drawn blocks' configurations at normal priority | 48.2 | 357.6 |
| 3 | a793bde | the loop bench's ten cycles started from the probe's operating point; in the same commit the model bench gained its charge table and decks at -40 and 125 C, the pump bench its nominal runs, and the drawn blocks two more benches | 69.6 | 504.5 |

At nice 10 the pump's own configuration got about 120 s of CPU a corner in 30 minutes beside the core's benches, and its net charge runs reached their time-out, so that run failed. Without it, the whole CI passed with SIGNOFF OPEN on the core (the static phase error at ss_hot its only failing row), SIGNOFF PASS on the detector and the pump, and all four planted faults caught.

| Bench, CPU in all (min) | fe1169b | 23d9f92 |
|---|---|---|
| pump | 122 | 99 |
| loop | 103 | 81 |
| model | 90, and 70 under the R1 fault | 68, and 6 under the R1 fault (112 to 140 s a corner) |
| clkdiv | 40 | 25 |
| osc | 29 | 24 |
| flow | 19 | 14 |
| cp configuration | 15 | 12 |
| bank | 9 | 10 |
| replica | 6 | 7 |
| logic, and under its fault | 5 | 4 |

The figures are read from /proc every 2 s during each run. The wall time now meets its 60 minutes. The CPU does not meet its 240 minutes, because the pump, loop and model benches, 248 of the 358 minutes, are still 1.5 to 2.5 times over their aims. Every change of their step control that was tried moved their figures by more than their tolerances, and the rest of their time is device evaluation of the transistors that their rows need.

## Third attempt

The ten transistor cycles of the loop bench now start from the start-up probe's operating point, which ngspice
reaches in 7 iterations in place of about 3500 of gmin stepping (note "Loop bench operating point"). It saves 30 to
49 s of CPU a corner with every row's figure unchanged. Beside it, the measurements that the pump's handover and gain
need came in: the model bench's charge table from +-10 to +-200 ps at each lock point and its pump, filter and slew
decks at -40 and 125 C, the pump bench's three nominal runs for the window spread, and the detector-driven charge and
pump-loaded skew benches of the drawn blocks. The CI run of commit a793bde in a fresh clone with an empty HOME took
69.6 minutes of wall time and 504.5 minutes of CPU, so the wall time no longer meets its 60 minutes either.

| Bench, CPU in all (min) | 23d9f92 | a793bde |
|---|---|---|
| model | 68 | 139 |
| pump | 99 | 117 |
| loop | 81 | 92 |
| cp configuration | 12 | 36 |
| clkdiv | 25 | 29 |
| osc | 24 | 28 |
| flow | 14 | 17 |
| bank | 10 | 12 |
| replica | 7 | 9 |
| pfd configuration | 1 | 6 |

The drawn blocks' configurations ran six pump runs at once beside the core's benches at the start, and the load
average stood at 15 to 28 for the first 40 minutes. The loop and model runs then took about 40 minutes of wall time
a corner against a 45-minute time-out. The configurations now run two at a time and the loop and model runs have a
60-minute time-out. That change came after the run and has not been timed in a whole CI run.

The analysis stands as before. The pump, loop and model benches hold 348 of the 504 CPU minutes, their time is
device evaluation at step limits that every tried change moved their figures past, and the model bench's new decks
are what the pump's small-signal gain and the ramps' temperature need. The 240 minutes of CPU stay out of reach with
these benches. The wall time can come back under 60 minutes only by cutting CPU, and the model bench's charge table
(six cycles a level, of which four settle within 0.4 fC) and its decks at the ramps' ends are the first place to cut.

The CI run of commit 6df30f9, with the configurations two at a time and the 60-minute time-out, took 71.5 minutes
of wall time and 519.0 minutes of CPU in a fresh clone with an empty HOME (spec check 3962 s; every configuration
SIGNOFF OPEN; the cp configuration's spec check took 2707 s beside it), so running them two at a time did not help.
At tt in the CI run of 746d3a7 the model bench's pump decks at three temperatures took about 790 s of CPU
(80 ns segments, five a phase) and its gain decks 423 s (six cycles a level); both are the next cut to try.

## Fourth attempt

Three changes, on a machine with 8 AMD EPYC cores that runs the same decks about 1.7 times as fast as the earlier
one (the loop bench, unchanged but for the model's pump deck, took 1013 to 1092 s of CPU a corner in the run of
eb18b34 against 1734 to 1925 s in the run of a793bde, both with every run started at once):

- The drawn blocks' pump decks solve with KLU, which took a fifth to a quarter off their CPU at tt with the net
  charge within 0.04 fC and the detector's edge times identical (run by hand side by side at tt: cp 135 to 107 s,
  cp_detector 254 to 191 s, pfd_pump 32 to 30 s). KLU on the model's pump decks took 7% more CPU and is not used.
- The model's pump table comes from decks that hold vctrl and step fb's phase, with the lock points read from the
  gain decks (note "Pump charge decks not settled at their reading"). The pump part of the model bench fell from
  534 s to about 315 s of CPU at tt, and the ramp phase error moved because the old decks were read unsettled.
- Sign-off starts half as many of the core's runs as there are cores, and the drawn blocks' configurations follow
  the core's. The loop and model benches run two to four decks each, so with every run started at once the load
  stood at about 20 on the 8 cores for the first 20 minutes, and the loop, model and oscillator runs took 1.3 to 1.9
  times the CPU that they took at a load of 4 to 9. Run side by side on the idle machine, copies of one pump deck
  took 18.4 s of CPU alone, 19.7 s eight at a time and 27.2 s 24 at a time, when the 24 took 85 s of wall time
  against 23 s for the eight.

| Attempt | Commit | Cuts | Wall (min) | CPU (min) |
|---|---|---|---|---|
| 4, first two changes | eb18b34 | KLU in the drawn blocks' pump decks, the model's pump table from held decks | 36.8 | 266.9 |
| 4 | 2bc9e54 | and half as many of the core's runs as cores at once, the drawn blocks after the core | 48.8 | 219.4 |
| 4, repeated | 4c43a2a | as 2bc9e54, documents only, every figure the same | 45.2 | 215.3 |

Both runs were in a fresh clone with an empty HOME, with SIGNOFF OPEN on every configuration and every planted
fault caught. The run of 2bc9e54 meets the 60 minutes and the 240 minutes of CPU, but not the 30 minutes and 200
minutes of CPU aimed at: its core's spec check took 37.2 minutes, the faults 3.4 and the drawn blocks 7. The loop
runs ended 7.7 minutes into the run and the model runs 11.7, and the pump samples then ran four at a time until 38.2
minutes, from 15 to 29 minutes with nothing beside them, so the drawn blocks' configurations could run in that gap.
On the earlier machine the same CI would most likely have taken over 240 minutes of CPU.

Each bench was then timed alone once on commit 2bc9e54 (README, bench table), one bench after the other with
nothing else running. The benches took 246 minutes of CPU in all, against 219.4 for the whole CI run of 2bc9e54,
because the machine ran slower in those hours: the loop bench took 878 to 961 s of CPU a corner alone against 605
to 639 s in that CI run, and a shortened pump deck kept as a reference took 18.4 s of CPU on the idle machine before
the CI runs and 20.1 s after the timing. The margins of the run of record, 11 minutes of wall time and 21 minutes of
CPU, are smaller than that drift. The repeat on 4c43a2a, run after the timing, took 45.2 minutes and 215.3
minutes of CPU.
