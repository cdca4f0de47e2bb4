# Logic bench run time

## Cause

The two temperature ramps step the loop model and the logic through 1,000,000 reference cycles each, and they take most of the logic bench's CPU. The model bench runs them again at every corner and under its planted fault. Counters of process time around each part of the bench's loop split one ramp as follows (ramp_cold on the logic of commit 741f383, load average about 10 on 8 cores):

| Part | CPU (s) | Per cycle (us) |
|---|---|---|
| Loop model (`model/plant.py`) and packing the steps | 34.9 | 35 |
| Icarus, harness and logic | 27.4 | 27 |
| Writing the batches into the harness | 2.3 | 2.3 |
| Stepping the model again after an output change | 0.3 | 0.3 |
| Whole case | 67.4 | 67 |

Stepped alone outside the simulator, the model took 30.8 s for 1,000,000 cycles. Icarus alone, driven by a Verilog driver through the harness for 100,000 cycles, took 2.3 s, of which the harness without the logic took about 1.0 s. The cocotb wake-ups are a small part, because the harness already plays many cycles between them.

## Fix

The harness entry is 64 bits a step, with the step's length in the batch header, and a batch holds up to 64 steps. A batch after an output change is one step long and each full batch doubles the next, so the model is not stepped 32 cycles ahead in vain at every unit of a bank walk. The copy of the model taken before each batch copies plain lists and dicts directly instead of deep-copying them against the shared parameters. A Verilator build of the harness was also tried, and it gave about the same CPU for a 100,000-cycle ramp after a 34 s build, so Icarus is kept.

These changes leave every figure of the bench unchanged, but they do not bring a ramp near 30 s of CPU, because the model's step alone costs about 30 us a cycle. A ramp of 30 s needs the model's step under about 10 us as well as a cheaper simulation of the logic.

## Measured

The bench before and after these changes on the logic of commit 741f383, run side by side with a load average of 12 to 13. The new bench has 11 cases against 10.

| Case | Old bench CPU (s) | New bench CPU (s) |
|---|---|---|
| ramp_cold | 79.6 | 77.9 |
| ramp_hot | 106.7 | 105.5 |
| Whole bench | 205 | 202 |
