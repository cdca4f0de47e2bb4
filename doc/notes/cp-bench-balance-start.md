# Pump bench start at the balance point

The pump bench feeds fb through a real tspc_div2 clocked by a 200 MHz edge whose phase follows the oscillator-gain integrator. Its fb pin is driven as in the core (fb_drv, with the clk_cnt stage, the wire and the detector buffer as loads), and ref comes through 50 ohm with 50 ps edges, as in the loop bench. The sampled loop takes 85 to 90 reference cycles to settle to 1%, so a bench that starts at zero phase error and runs a few tens of cycles reads a fraction of the true static error.

Each run therefore starts with a short pre-run in the same deck. The phase integrators are held, and the clock is placed about 10 ps ahead of ref for two cycles and 10 ps behind it for two more. An ammeter in series with each pump output gives the net charge of each pair of cycles, and the zero crossing of the straight line through the two points is the balance point. After `alterparam` and `reset` the closed loops start there, and the static phase error is read over the last 10 of 15 cycles.

Three things had to be right before the reading stopped drifting:

| Problem | Symptom | Fix |
|---|---|---|
| 200 ps maximum time step | fb edge moved by up to 10 ps from cycle to cycle with the phase held | 50 ps maximum step, which leaves 0.8 ps between alternate cycles (the clk_cnt stage's load changes with its state) |
| detector at its operating point at t = 0 | the first cycle moved vctrl by up to 0.13 V | hold asserted through the first reference edge |
| probe points 48 and 68 ps from ref | the balance point was 5 ps off because the charge is not linear that far out, and the error drifted by 0.5 ps a cycle | probe points at about -10 and +10 ps |

The charge of the first detector cycle beyond its phase error is also measured in the pre-run and taken off the filter's starting voltage (under 5 fC at tt). At tt the error now holds within 1.5 ps over the 15 cycles at every lock point. A sample takes about 3.3 minutes of CPU on this machine with other runs beside it, against the 1 minute that was planned, because the divider and drivers add several fast edges a cycle that the 50 ps step has to follow.
