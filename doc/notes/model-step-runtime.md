# Loop model step run time

## Cause

The two temperature ramps of the logic bench step the loop model once a reference cycle for 1,000,000 cycles, and the model bench runs them again at every corner and under its planted fault. A locked step of the model made about 80 Python calls. Every filter move went through three functions, every table lookup worked out its segment's slope again with its own bisection, and the oscillator took three calls. The search for each fb edge moved the filter over the rest of the period twice when the edge came after it, once to decide and once to move. The plant's attributes had also grown past the number that Python shares between instances, so each access searched a dictionary. Counted with callgrind over a locked ramp of the model alone, a step took 131,000 machine instructions.

## Fix

The model keeps its equations and the order of every operation in them, so each result is the same double as before. The changes only remove repeated work:

- Each table's segment slopes are worked out once, with the expression that `interpolate` uses, when the plant is made. The two temperature rows of the oscillator share one bisection, and the row weights are kept while the temperature stays the same.
- The terms of `filter_step` that do not depend on time are worked out once for each constant current. One loop tries the end of the move first and then the Newton steps towards the edge, and a move that ends with no edge keeps the state of that first trial instead of working it out again.
- The decays of the hold shift and of the preset over one period, the comparator trip levels and the pump scale of the present icp code are worked out once.
- The plant has fixed slots, and the bench copies it before each batch with the plant's own copy (unit positions and moving units) instead of a generic copy that inspects every attribute.
- The harness counts the ones of a bank change only after a step in which bank or hold changed, because `$countones` is a costly system call in Icarus.

The oscillator, pump current, filter and bank values are read when the plant is made. The pump's offset table is still read at every detector reset, because the edge crossing case changes that list in place.

## Measured

The model alone, stepping a locked ramp from -40 C on the nominal set. CPU is the least of five interleaved runs of 20,000 steps, with a load average of about 7 on 8 cores.

| Model | Instructions a step | CPU a step (us) |
|---|---|---|
| Before | 131,200 | 26.7 |
| Tables, filter terms and one edge loop | 76,600 | 16.5 |
| Calls in line and fixed slots | 61,300 | 11.8 |

The bench with the old and the new code started together, so that both saw the same load:

| Run | CPU before (s) | CPU after (s) | Load average |
|---|---|---|---|
| ramp_cold alone | 79.0 | 56.9 | 2.5 to 4.5 |
| Whole logic bench | 232.7 | 162.4 | 2 to 7 |
| ramp_cold in the whole bench | 101.9 | 69.2 | 2 to 7 |
| ramp_hot in the whole bench | 108.5 | 75.8 | 2 to 7 |

The model bench's ramp and relock cases (`tb/run.py` with `ramp_cold,relock,relock_far` and with `ramp_hot`) on the parameter sets of tt, ss_hot and ff_cold, and on the same three under the planted R1 fault, took 1146 s of CPU in all before and 788 s after, run one at a time with a load average of 4 to 8.

Every printed figure of the whole logic bench is the same as before, and so is every figure of those twelve runs of the ramp and relock cases. The short cases of the logic bench under the planted watchdog fault also give the same figures and verdicts. The whole logic bench was run once more with the old and the new model stepped side by side, comparing every report and the state after every step as text, and every case passed with no difference.

## What is left

A ramp still takes 49 to 82 s of CPU against the 30 s aimed at, on a machine loaded to 2 to 7 processes. Counted with callgrind, 20,000 more cycles of ramp_cold cost 198,000 instructions a cycle: about 120,000 in Icarus running the logic and the harness, 61,000 in the model and the rest in the bench's other Python. Nearly half of the simulator's share goes to the C++ type checks (`dynamic_cast`) that this build of vvp makes on every vector load. A ramp of 30 s needs a cheaper simulation of the logic, because the simulator alone is past it.
