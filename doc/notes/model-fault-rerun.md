# Model bench under the planted R1 fault

## Cause

The planted fault that puts R1 on the wrong resistor body must take the phase margin row below its limit, so sign-off runs the model bench again at every corner on a patched copy of the project and its build. To save that rerun's CPU, the model bench and its noise decks kept each deck's results in `build/deck-cache`, under a key taken from the deck text, the subcircuits and project files that it reached, the kit files' size and time, and the simulator. Sign-off copies the build folder into each fault's copy, so under the R1 fault 14 of the bench's 15 decks were read back from the clean run and only the filter deck was simulated. The fault's rerun therefore judged the patched filter against an oscillator, pump and bank that it never simulated, and CI met its 240 minutes of CPU only through the cache (design review K1 and K2).

## Fix

The cache and its tests are removed. Every deck of every bench is simulated in its own run, and the R1 fault's rerun simulates every deck of the model bench at each corner. No bench writes anything that a later run reads.

To win back part of the CPU, the decks that hold no oscillator use the KLU solver: the model bench's pump charge, monitor and detector-edge noise decks, and the loop bench's settling run, whose oscillator is a phase integrator. KLU was tried on every transient deck with the oscillator too, and ngspice then stopped on the kit varactor's cosh overflow after the operating point was found: the model bench's oscillator table at 125 C at ss_hot and the bank bench at ff_cold in the CI run of commit 3c11442, and the loop bench's probe deck at tt run by hand. Those decks stay on Sparse 1.3.

## Measured

The model bench at tt, `signoff sim signoff/ocotillo.toml model --corner tt`, run twice side by side on an otherwise idle machine with 8 cores, without the cache, with Sparse 1.3 throughout and with KLU in every transient deck. The oscillator and bank columns of the KLU run are not kept, for the reason above.

| Figure | Sparse 1.3 | KLU |
|---|---|---|
| Pump decks (s of CPU) | 347 | 321 |
| Pump gain ratio | 1.371 | 1.369 |
| Pump current at vmid (uA) | 513.7 | 514.2 |
| Chord gains over +-200 ps at vc_lo, vmid and vc_hi (uA) | 432.2, 516.2, 526.3 | 433.8, 516.0, 527.0 |
| Ramp phase error (ps) | 74.1 | 73.9 |

The bandwidth, phase margin, jitter and relock figures were identical. The loop bench's settling deck from the CI run of 3c11442 at tt, cut to its first 0.6 us and run twice side by side, took 109.7 s of CPU with Sparse 1.3 and 100.5 s with KLU, and every feedback edge of the two runs lay within 0.4 ps.
