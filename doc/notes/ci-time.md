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

### The account of the runs of 2bc9e54 and 4c43a2a

This account stood in the README until the deck cache was removed.

Sign-off starts benches in the order of the rows of the limits file, and the locked rows put the loop, model and
flow benches first, so the longest runs start at once. `.ci/run` prints its own wall and CPU time when it ends, its
children's CPU included. The CI run of commit 2bc9e54 in a fresh clone with an empty HOME on 8 cores took 48.8
minutes of wall time and 219.4 minutes of CPU, inside the 60 minutes and the 240 minutes of CPU that CI must keep to
(30 minutes and 200 minutes of CPU are aimed at), with the core's spec check 37.2 minutes (2234 s), its planted
faults 3.4 minutes (204 s) and the drawn blocks' configurations the 7 minutes after it. A repeat in a fresh clone
on commit 4c43a2a, which changed only documents, took 45.2 minutes and 215.3 minutes of CPU, with every figure of
the three configurations the same. That run and the one before
it (commit eb18b34, 36.8 minutes and 266.9 minutes of CPU) ran on a machine with 8 AMD EPYC cores. The loop bench,
whose decks the two commits changed only in the model's pump deck, took 1013 to 1092 s of CPU a corner in the run of
eb18b34 against 1734 to 1925 s in the run of a793bde at about the same load, so this machine runs the same decks
about 1.7 times as fast as the one that ran the earlier CI runs (69.6 minutes and 504.5 minutes of CPU on a793bde,
71.5 and 519.0 on 6df30f9). On that machine the same CI would most likely have taken over 240 minutes of CPU.

In the run of eb18b34 sign-off started every run at once and the drawn blocks' configurations ran beside the core's,
so the load stood at about 20 on the 8 cores for the first 20 minutes, and the loop, model and oscillator runs,
which ran in that time, took 1.3 to 1.9 times the CPU that they took in the next run. Since 2bc9e54 sign-off starts half as many of the core's runs as there are cores, and
the drawn blocks' configurations follow the core's. The load then stayed at 8 to 9 while the loop and model benches
ran and at 4 while the pump samples ran. Each bench's time a run, read from /proc by sampling every process of the
clone every 2 s (the wall time is from the first to the last process of a run, processes shorter than 2 s are
missed, and the command benches' own Python is left out):

| Bench | Runs | Wall time a run (s) | CPU a run (s) | CPU in all (min) | CI run of eb18b34 (CPU a run, s) | Alone (CPU a run, s) |
|---|---|---|---|---|---|---|
| pump | 27 | 88 to 213 | 90 to 214 | 72.1 | 122 to 177 | 128 to 248 |
| model | 3 | 263 to 315 | 698 to 853 | 38.7 | 1281 to 1489 | 869 to 1369 |
| loop | 3 | 369 to 402 | 605 to 639 | 31.3 | 1013 to 1092 | 878 to 961 |
| cp (its own configuration, two benches) | 6 | 166 to 277 | 167 to 276 | 21.1 | 117 to 227 | 106 to 194 |
| clkdiv | 24 | 26 to 40 | 26 to 41 | 13.2 | 23 to 39 | 28 to 44 |
| osc | 3 | 163 to 217 | 164 to 217 | 9.7 | 247 to 391 | 224 to 263 |
| planted faults of the core | 3 | 22 to 199 | 19 to 338 | 7.2 | 19 to 253 | not run |
| flow | 1 | 288 | 384 | 6.4 | 572 | 386 |
| bank | 3 | 87 to 101 | 88 to 101 | 4.7 | 81 to 94 | 99 to 106 |
| replica | 3 | 62 to 64 | 62 to 65 | 3.2 | 48 to 49 | 49 to 53 |
| pfd (its own configuration, two benches) | 6 | 8 to 57 | 9 to 57 | 2.6 | 9 to 46 | 8 to 33 |
| logic | 1 | 58 | 59 | 1.0 | 63 | 52 |
| powerdown | 3 | 2 to 8 | 4 to 9 | 0.3 | 3 to 10 | 3 to 7 |

The pump samples ran four at a time in the run of 2bc9e54 and eight at a time in the run before it, beside the
drawn blocks' pump runs, and their CPU a run spread from 90 to 214 s in the later run, so this table does not show
what sets a pump sample's time.

Each bench was then timed alone once, on commit 2bc9e54 in a fresh clone, by `signoff sim signoff/ocotillo.toml
BENCH` (and the same on `signoff/cp.toml` and `signoff/pfd.toml`) one bench after the other with nothing else
running: the model bench one corner at a time, the loop bench its three corners at once, and every other bench eight
runs at once. That took 246 minutes of CPU in all (by `time`, sign-off's own included), more than the whole CI run
of 2bc9e54, because the machine ran slower in those hours: a shortened pump deck of the model bench, kept as a
reference, took 18.4 s of CPU on the idle machine before the CI runs, 20.1 s after the timing and 21.0 to 23.0 s
beside its runs, and the loop bench took 878 to 961 s a corner alone against 605 to 639 s in the CI run and 641 s
at tt run by hand before it. The figures of one machine thus moved by up to half
from hour to hour, which the 48.8 minutes and 219.4 minutes of CPU of the run of record do not show. Those two runs
kept the model bench's deck results in the build folder, which sign-off copies into each planted fault's copy, so
under the R1 fault only the filter deck was simulated again. That cache is gone, and every bench simulates every
deck in its own run, faults included (note "Model bench under the planted R1 fault"). Each cut was checked
against the bench's own figures before and after, run side by side on a machine shared with other runs, and held
to these tolerances: static phase error within 1 ps a lock point and spur within 1 dB (pump, KLU solver, and the
idle pump taken out, which moved them by at most 0.42 ps and 0.71 dB), duty within 0.05 points, edges within
0.5 ps and power within 0.5% (clkdiv, exact trial averages), and before those duty within 0.01 points where the old
reading had settled (clkdiv, whose old reading at ss_hot had not, so its duty rose by 0.14 to 0.18 points), model
agreement within 1 point, power exact and settled error within 2 ps (loop, settling run stopped once decided), every
figure identical (loop, the lock point's shorter search), bandwidth, phase margin and ramp error identical and jitter
within 5% (model, fewer oscillator points and the noise band from the oscillator table), every figure identical
(the loop model's faster step), every bank figure within 0.05 MHz or 5 fs (bank, shorter
tank run), and every replica figure identical (KLU solver), and every loop figure identical at tt and ss_hot, with
two figures that set no row moving by 0.2 ps at ff_cold (loop, ten cycles started from the probe's operating point),
and net charge within 0.04 fC and edge times identical (the drawn blocks' pump decks, KLU solver), the model's pump charges within 0.3% and its other rows identical (the model bench's pump, monitor and detector-edge decks, KLU solver), and feedback edges within 0.4 ps over 0.6 us (the loop's settling run, KLU solver). One cut also
mended a reading, so its figures moved by more: the model's pump table now comes from decks that hold vctrl, with
the lock points from the gain decks, because the old decks stepped vctrl and were read before they settled (note
"Pump charge decks not settled at their reading"). The ramp phase error moved from 95.2, 93.7 and 95.1 ps to 74.1,
82.8 and 67.2 ps at tt, ss_hot and ff_cold, the loop bench's model agreement, whose model takes the same pump deck,
from 6.01, 5.14 and 5.68% to 6.00, 5.34 and 5.40%, and every other row of the model bench is unchanged. The design
notes on each bench's run time give the before and after figures and the cuts that were tried and dropped because
they moved a figure.

## Fifth attempt

The model bench's deck cache is removed (design review K1 and K2, note "Model bench under the planted R1 fault"),
so the planted R1 fault's rerun simulates every deck of the model bench at each corner again, about 36 minutes of
CPU, where the three planted faults of the core took 7.2 minutes together in the run of 2bc9e54. The model bench also runs the logic's cold start, band search and
calibration failure cases on each corner's own parameters (design review K3), about 6 s of CPU a corner. To win
back CPU, the decks that hold no oscillator use KLU: the model bench's pump charge, monitor and detector-edge
noise decks and the loop bench's settling run. KLU was also put on every deck that holds the oscillator, and the
first CI run stopped on the varactor model's cosh overflow in two of them, so those decks stay on Sparse 1.3.

| Attempt | Commit | Cuts | Wall (min) | CPU (min) |
|---|---|---|---|---|
| 5, first run | 3c11442 | no cache; KLU in every transient deck of the model bench and in the oscillator and bank benches | 48.3, failed | 210.2 |
| 5 | e295f64 | no cache; KLU only where no oscillator is simulated, and in the loop's settling run | 48.5 | 214.7 |
| 5, repeated | 410cfa4 | as e295f64, with documents, the results script and its tests changed; every judged value the same | 51.7 | 224.3 |

The first run failed because the model bench at ss_hot (its oscillator table at 125 C) and the bank bench at
ff_cold stopped on the cosh overflow under KLU, so its CPU is short of a whole run by the rest of those runs. The
run of e295f64 passed in a fresh clone with an empty HOME, with SIGNOFF OPEN on every configuration and every
planted fault caught. It meets the 60 minutes and the 240 minutes of CPU without the cache, but not the 30
minutes and 200 minutes of CPU aimed at. Its core's spec check took 31.8 minutes, the faults 12.4 (the R1 fault's
three model runs side by side) and the drawn blocks' configurations 3.4. Its pump samples took 89 to 137 s of CPU
each against 90 to 214 s in the run of 2bc9e54, with the same decks, which shows how far this machine's speed
moves between runs. The repeat on 410cfa4 used 9.6 minutes more CPU for the same figures.

| Bench, CPU in all (min) | 2bc9e54 | e295f64 |
|---|---|---|
| pump | 72.1 | 51.6 |
| model | 38.7 | 37.0 |
| planted faults of the core | 7.2, the model's decks read from the cache | 37.8 |
| loop | 31.3 | 28.2 |
| cp configuration | 21.1 | 10.0 |
| clkdiv | 13.2 | 14.3 |
| osc | 9.7 | 10.5 |
| flow | 6.4 | 6.9 |
| bank | 4.7 | 4.4 |

## CI run of e295f64 and its repeat

Sign-off starts benches in the order of the rows of the limits file, and the locked rows put the loop, model and
flow benches first, so the longest runs start at once. `.ci/run` starts half as many of the core's runs as there
are cores, runs the drawn blocks' configurations after the core's, and prints its own wall and CPU time when it
ends, its children's CPU included. No bench keeps or reads another run's results, so the planted R1 fault's rerun
simulates every deck of the model bench at each corner.

The CI run of commit e295f64 in a fresh clone with an empty HOME on 8 AMD EPYC cores took 48.5 minutes of wall time
and 214.7 minutes of CPU, inside the 60 minutes and 240 minutes of CPU that CI must keep to (30 minutes and 200
minutes of CPU are aimed at). The core's spec check took 31.8 minutes, its planted faults 12.4 minutes and the drawn
blocks' configurations the 3.4 minutes after them. A repeat in a fresh clone on commit 410cfa4, which changed only
the documents, the results script and its tests, took 51.7 minutes and 224.3 minutes of CPU, with every value in
the three configurations' `values.csv` the same.

Each bench's CPU in the run of e295f64 was read from /proc by sampling every process of the clone every 2 s.
Processes shorter than 2 s are missed, and the command benches' own Python is left out.

| Bench | Runs | CPU a run (s) | CPU in all (min) |
|---|---|---|---|
| pump | 27 | 89 to 137 | 51.6 |
| model | 3 | 687 to 768 | 37.0 |
| model under the planted R1 fault | 3 | up to 764 | 36.3 |
| loop | 3 | 524 to 593 | 28.2 |
| clkdiv | 24 | 25 to 47 | 14.3 |
| osc | 3 | 186 to 240 | 10.5 |
| cp (its own configuration, two benches) | 6 | 66 to 153 | 10.0 |
| flow | 1 | | 6.9 |
| bank | 3 | 84 to 91 | 4.4 |
| replica | 3 | 54 to 65 | 2.9 |
| pfd (its own configuration, two benches) | 6 | 6 to 22 | 1.4 |
| logic, and under its planted fault | 2 | 65 and 70 | 2.3 |
| powerdown, and under its planted fault | 8 | 1 to 15 | 0.7 |

The same machine's speed has moved by up to half from hour to hour in earlier timings (section "The account of the
runs of 2bc9e54 and 4c43a2a"), so the 25 minutes of CPU to spare in the run of e295f64, and the 16 in its repeat,
are not a wide margin. Each cut of a bench's CPU was checked against the bench's own figures before and after, and
held to the tolerances listed in that section. The design notes on each bench's run time give the cuts that were
dropped because they moved a figure.

## Sixth attempt: the small-step comparison and the logic's slips

The logic's five slips joined the core's planted faults (about 50 s of CPU each), the loop bench gained a second
settling run on a 30 ps step and a charge deck at the lock voltage, and the flow now extracts each corner. To pay
for part of it, both settling runs take a 40 ps step limit in place of 20 ps, which cut their time points by about
a third (note "Model comparison on a small step").

The CI run of commit 849d1bc in a fresh clone with an empty HOME on 8 AMD EPYC cores took 41.5 minutes of wall time
and 185.1 minutes of CPU, with SIGNOFF OPEN on every configuration and all ten planted faults caught. The core's
spec check took 1564 s and its faults 655 s. The machine ran faster in this run than in that of e295f64: a pump
sample, whose deck changed only in two typed-in values, took 68 to 105 s of CPU against 89 to 137 s. Each bench's
CPU, read from /proc as before:

| Bench | Runs | CPU a run (s) | CPU in all (min) |
|---|---|---|---|
| pump | 27 | 68 to 105 | 39.1 |
| model under the planted R1 fault | 3 | 1907 for the three | 31.8 |
| model | 3 | 541 to 655 | 30.2 |
| loop | 3 | 510 to 567 | 26.9 |
| clkdiv | 24 | 22 to 32 | 10.7 |
| osc | 3 | 162 to 198 | 8.9 |
| cp (its own configuration, two benches) | 6 | 64 to 138 | 9.3 |
| flow | 1 | 353 | 5.9 |
| bank | 3 | 71 to 76 | 3.7 |
| replica | 3 | 43 to 46 | 2.2 |
| pfd (its own configuration, two benches) | 6 | 7 to 25 | 1.6 |
| logic, and under its six planted faults | 7 | 50 to 54 | 5.7 |
| powerdown, and under its planted fault | 4 | 2 to 7 | 0.3 |

The loop bench took 510 to 567 s a corner against 524 to 593 s in the run of e295f64, with its two settling runs
and charge deck, so on the same machine hour it would most likely have taken about 60 to 90 s more a corner. Against
the machine's drift, the 55 minutes of CPU to spare in this run are not a guarantee that a slower hour keeps within
240. The repeat on 3fe2b0e took 17 minutes more CPU for the same figures. The model bench's 10 ms logic ramps took 25.7 to 28.9 s of CPU in the run of 849d1bc and 27.1 to 29.7 s in its repeat, inside the 30 s aimed at, where they took up to 31.5 s in the run of e295f64, so the ramp aim is no longer listed in pending, and the divider and bank benches met theirs in both runs.

| Attempt | Commit | Cuts | Wall (min) | CPU (min) |
|---|---|---|---|---|
| 6 | 849d1bc | as e295f64, with 40 ps steps in the settling runs; the 30 ps settling run, its charge deck and five more planted faults added | 41.5 | 185.1 |
| 6, repeated | 3fe2b0e | as 849d1bc, with the relock cases' shared outage step in the logic bench; every value in the three `values.csv` the same | 44.8 | 202.2 |
| 6, repeated | ef2d008 | as 3fe2b0e, with the row static_phase_error_3sigma judged on the pump bench's existing samples and no bench changed | 47.0 | 214.4 |
