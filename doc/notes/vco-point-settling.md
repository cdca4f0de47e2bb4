# Oscillator point settling

## Design

Every point of the oscillator bench is its own transient. It starts from an operating point with the tank at its running common mode, which a first run finds, is kicked by a 40 ps current pulse, and the frequency is read from the rising crossings between 2 and 4 ns. The design review (Review of the logic, model and drawn blocks, H14) reported that band 15 at tt drifts by 6.4 MHz over the 45 ns after such a reading.

## What was measured

Scratch copies of the bench deck ran single points for 50 to 60 ns, with the same seeded start and kick, at bands 0, 15 and 39 and both window ends. The frequency over 2 ns windows was compared with its value over the last 10 ns.

By 2 ns the amplitude is within 0.3% of its final value. The frequency still moves by up to 0.75 MHz with a time constant of about 10 ns, while the varactor ladder taps settle (vb1 moved from 0.767 V to 0.755 V at band 15, vmid, tt). After 30 ns it is within 0.03 MHz of its final value.

| Corner | Band | vctrl | Reading at 2 to 4 ns minus value after 50 ns (MHz) |
|---|---|---|---|
| tt | 0 | vc_lo | +0.26 |
| tt | 0 | vc_hi | +0.11 |
| tt | 15 | vc_lo | -0.45 |
| tt | 15 | vc_hi | -0.26 |
| tt | 39 | vc_lo | +0.60 |
| tt | 39 | vc_hi | +0.56 |
| ss_hot | 15 | vc_lo | +0.09 |
| ss_hot | 15 | vc_hi | +0.32 |
| ff_cold | 0 | vc_lo | +0.72 |
| ff_cold | 0 | vc_hi | +0.29 |
| ff_cold | 39 | vc_lo | +0.57 |
| ff_cold | 39 | vc_hi | +0.37 |

A 6.4 MHz drift was not seen on the present oscillator and bench. The error of the early reading is at most 0.75 MHz, about 4% of a band, against coverage margins of at least 68 MHz and an overlap of at least 46% at the three corners. The figure of 0.15 MHz in the note on varactor bias settling no longer holds for the present oscillator.

## Outcome

The reading stays at 2 to 4 ns, and the bench deck states the residual error. Reading after 30 ns would cost about eight times the bench's CPU time.
