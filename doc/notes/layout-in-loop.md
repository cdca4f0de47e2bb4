# Drawn detector and pump in the loop

## Design

`signoff/ocotillo.toml` gives pfd and cp their layout, so every bench of the core that holds them (pump, replica, loop, model) simulates the two extracted netlists together, with capacitance only. The estimated wire loads inside both blocks are gone from their schematics. The wires between blocks in pll_core and in the benches keep their estimates.

## How the figures moved at tt

Each run is `signoff sim signoff/ocotillo.toml BENCH --corner tt`, with the detector still carrying its RC reset delay for the model, loop and replica rows. The schematic column is the CI run of commit aadf4e6.

| Figure | Schematic | Extracted |
|---|---|---|
| Jitter, estimate (ps) | 0.240 | 0.252 |
| Bandwidth (MHz) | 2.84 | 2.88 |
| Phase margin (deg) | 60.3 | 59.7 |
| Ramp peak error (ps) | 65.5 | 77.7 |
| Relock (us) | 6.61 | 6.61 |
| Loop locked, model agreement (%) | 1, 7.53 | 1, 7.72 |
| Power (mW) | 16.09 | 16.18 |
| Replica overshoot (%), pd recovery (us) | 0.13, 0.47 | 2.54, 0.51 |

## Static phase error

The pump bench moved most. Its nominal error (`--samples 0`), the worst of vc_lo, vmid and vc_hi:

| Corner | Schematic (ps) | Extracted, with the reset delay (ps) | Extracted, without it (ps) |
|---|---|---|---|
| tt | 18.6 | 25.3 | 21.6 |
| ss_hot | 22.1 | 27.8 | 24.6 |
| ff_cold | 19.0 | 29.1 | 22.5 |

The extracted detector's both-on pulse was 60 % longer than the schematic's, which scales every difference between the up and down charge of a cycle, so the reset delay was taken out (see the note on the drawn detector). With 8 mismatch samples at ss_hot the row still misses: 20.3 to 33.0 ps, 3 samples over 30 ps, against 18.7 to 26.7 ps on the schematic. This is listed in `signoff/pending`. The slope of the nominal error across the window, from a few ps at vc_lo to over 20 ps at vc_hi, was already present on the schematic and is not traced yet.
