# CI time

## Cause

CI must finish within 60 minutes of wall time on 8 cores and take at most 240 minutes of CPU, faults included, so that a machine with 2 cores still finishes inside the 120 minutes that a run is allowed. Nearly all of its time is the sign-off's transistor benches. The pump bench runs 24 samples of three closed lock points with the extracted detector and pump, the loop bench runs the whole transistor loop at three corners, and the model bench measures every block of the loop at three corners and, before the deck cache, again under the planted R1 fault. With every bench at its aim (pump 90 s a sample, divider 60 s a sample, model 10 minutes and loop 15 minutes a corner, bank 2 minutes a corner), the runs that the rows need add up to about 200 minutes of CPU. The benches are two to three times over those aims, and every change of step control that was tried on the pump and loop decks moved their figures by more than their tolerance.

The CPU that `.ci/run` reports also depends on the load. With all 8 cores busy, a run takes up to twice the CPU that it takes alone, and CI keeps them busy for most of its length.

## Attempts

| Attempt | Commit | Cuts | Wall (min) | CPU (min) |
|---|---|---|---|---|
| Before | 45b2697 | none, rows in the old order | 103 | 663 |
| Before | 45b2697 | locked rows reordered, loop, model and flow first | 90 | 642 |
| 1 | fe1169b | KLU in the pump and replica decks, the divider corrector's start state and settled stop, the loop settling run's decided stop, fewer model oscillator points, a shorter bank tank run | 74.0 | 518.4 |
| 1, repeated | 7ed754e | as attempt 1, documents only | 97.4, failed | 590.5 |

The repeat of attempt 1 failed because `make plots` found no settling run of the loop bench at tt. That run's log was not kept, but the loop bench took 36 minutes of wall time a corner in the run of fe1169b beside a 45-minute time-out, so the slower machine most likely took it past the time-out.
