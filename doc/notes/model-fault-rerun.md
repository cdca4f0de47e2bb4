# Model bench under the planted R1 fault

## Cause

The planted fault that puts R1 on the wrong resistor body must take the phase margin row below its limit, so sign-off runs the model bench again at every corner on a patched copy of the project and its build. To save that rerun's CPU, the model bench and its noise decks kept each deck's results in `build/deck-cache`, under a key taken from the deck text, the subcircuits and project files that it reached, the kit files' size and time, and the simulator. Sign-off copies the build folder into each fault's copy, so under the R1 fault 14 of the bench's 15 decks were read back from the clean run and only the filter deck was simulated. The fault's rerun therefore judged the patched filter against an oscillator, pump and bank that it never simulated, and CI met its 240 minutes of CPU only through the cache (design review K1 and K2).

## Fix

The cache and its tests are removed. Every deck of every bench is simulated in its own run, and the R1 fault's rerun simulates every deck of the model bench at each corner. No bench writes anything that a later run reads.

To win back part of the CPU, the model bench's transient decks (pump charge, oscillator points, bank step and slew, varactor ramps, monitor ramp, and the detector edge and impulse-sensitivity noise decks) use the KLU solver. The loop bench's decks stay on the default solver: with KLU its probe deck stopped on the varactor model's cosh overflow after the operating point was found.

## Measured

Each column is one `signoff sim signoff/ocotillo.toml model --corner tt`, the two run side by side on an otherwise idle machine with 8 cores, before and after KLU, each without a cache.

| Figure | Default solver | KLU |
|---|---|---|
| Bench CPU (s) | 927 | 854 |
| Oscillator decks (s) | 195 | 174 |
| Pump decks (s) | 347 | 321 |
| Bank decks (s) | 134 | 128 |
| Bandwidth (MHz) / phase margin (deg) | 3.787 / 62.94 | 3.787 / 62.94 |
| Jitter (ps) | 0.2116 | 0.2116 |
| Pump gain ratio | 1.371 | 1.369 |
| Pump current at vmid (uA) | 513.7 | 514.2 |
| Ramp phase error (ps) | 74.1 | 73.9 |
| Relock (us) | 19.7 | 19.7 |

Every other figure of the bench was identical, except the vc_hi comparator's hysteresis (9.5 against 9.6 mV). The pump's charges a cycle moved by up to 0.3% (the chord gains over +-200 ps by 0.1 to 0.4%).
