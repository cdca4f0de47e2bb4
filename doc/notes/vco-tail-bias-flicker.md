# Bias flicker on the oscillator tail

## Cause

The jitter estimate of the noise bench misses 1.5 ps at tt and ff_cold, and nearly all of it comes from flicker noise of the bias generator. The beta-multiplier core sets ib_vco through xovco (1.5 times the core current), and the oscillator mirrors ib_vco 100 times into its 3 mA tail, so the core's flicker current reaches the tail multiplied by 150. The tail current moves the oscillator frequency by -35 to -48 MHz/mA over the corners, through the tank's common mode and amplitude, on which the capacitance of the bank switches and varactors depends. The mechanism was not split further. That slope was taken from a sustained 150 uA step of the tail current at the end of the kick run, and two separate runs with the tail current 100 uA apart gave -50.1 MHz/mA at ff_cold.

The flicker density of the bias devices, read at the held tail node, is about 7e-19 A^2/Hz at 1 MHz at tt, most of it from xcore1. With -40 MHz/mA this alone gives -91 dBc/Hz at 1 MHz in the free-running oscillator, against -120 dBc/Hz from the tank's own devices and the -110 dBc/Hz budgeted for the whole oscillator (ocotillo-clock architecture, Budgets). The loop's crossover (1.8 to 2.5 MHz) leaves the part of it near 1 to 5 MHz nearly unsuppressed.

## Measured

The figures come from `make noise CORNER=...` on the schematic, with the plan's loop values (Icp 440 uA, R1 17.6 kohm, C1 16 pF, C2 0.8 pF) and Kvco 57 MHz/V at 0.85, 1.0 and 1.15 of its middle value, the worst of the three reported. They are estimates from .noise and sensitivities with the reference taken as noiseless, not the jitter of a simulated run.

| Corner | Free-running L(1 MHz) (dBc/Hz) | Tail slope (MHz/mA) | Bias share (ps) | Total (ps) |
|---|---|---|---|---|
| tt | -91.3 | -40.3 | 1.50 | 1.52 |
| ss_hot | -94.5 | -34.8 | 1.03 | 1.06 |
| ff_cold | -88.3 | -48.0 | 2.13 | 2.16 |

## Fix

A low-pass between the mirror's diode and the tail gate removes the bias flicker above its corner, while the loop removes what lies below the crossover. The oscillator now has a res_high_po_0p35 of l=200 (about 190 kohm) in series with the tail gate and a 70 by 70 um MIM (about 10 pF) from the gate to vdd, which puts the corner near 85 kHz. It was first tried in a scratch copy of the oscillator netlist through the same bench, and then run on the committed netlist (`make noise CORNER=tt`).

| Corner | Tail gate | Free-running L(1 MHz) (dBc/Hz) | Bias share (ps) | Total (ps) |
|---|---|---|---|---|
| tt | as first drawn | -91.3 | 1.50 | 1.52 |
| tt | low-pass, scratch copy | -112.5 | 0.18 | 0.24 |
| tt | low-pass, committed | -112.5 | 0.18 | 0.24 |
| ff_cold | as first drawn | -88.3 | 2.13 | 2.16 |
| ff_cold | low-pass, scratch copy | -108.2 | 0.33 | 0.36 |

The filter alone would slow the tail bias to a time constant of about 1.9 us, so the tail current would still be settling when the band search starts 5 us after power-up and would pull the search's first bits. A PMOS switch across the resistor, on while hold is high, keeps the tail as fast as before at power-up and during the search, and the filter acts only once the loop is released. Its charge injection at release is a small step on a 10 pF node, which the loop takes as it takes the release itself. The filter costs about 4,900 um2 of MIM.
