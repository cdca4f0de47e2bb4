# Benches with their neighbouring blocks

## Cause

Three benches stood in for a neighbouring block with a copy or with nothing. The pump bench left vctrl without the oscillator's varactors, about 0.55 pF against the 0.8 pF that the loop puts there, and left the bias cell's ib_vco, ib_cml, ib_c2c and ib_clk outputs open. The charge bench (bench/cp.sp) drove the pump from a copy of the detector's output buffers, fed with equal 200 ps pulses through 1 kohm, so up and dn settled at the rails before each pulse ended. The detector bench (bench/pfd.sp) loaded the detector with a copy of the pump's switches and tails on an ideal 44 uA. Each copy had to follow the other block by hand, and the settled 200 ps pulses could not show how the dn switch pair hands its current over on the detector's own, shorter edges (Design review, case H1).

## Benches with the blocks themselves

Each of the three benches was built again with the neighbouring block itself.

| Bench | Before | After |
|---|---|---|
| Pump | filter, pump and vcmon on vctrl, four bias outputs open | the oscillator (vco) on vctrl and ib_vco, cml_div2 on ib_cml, cml2cmos on ib_c2c and clk_buf on ib_clk, at each lock point, with the core's wire loads |
| Charge | copy of the detector's output buffers, equal 200 ps pulses | the drawn detector, ref and fb in phase through 50 ohm with 50 ps edges |
| Detector | copy of the pump's switches and tails, ideal 44 uA | the drawn pump with its own bias cell, vctrl held at mid-supply |

In the pump bench the oscillator's two tank sides are joined, as the coil joins them well below the carrier, so the tank stays stopped. A running tank would need a time step of about 6 ps for the whole 218 ns of the bench. The varactors therefore load vctrl as with the tank stopped, which is 1.4 to 1.6 times their load with it running (Design review, case H11). The core clock buffer is held in power-down, because on a static input its duty corrector runs as a relaxation oscillator (out swung rail to rail in a 200 ns trial). Its bias diode takes ib_clk in either state. The kit's varactor model holds a cosh that overflows when a Newton iteration moves a node far off, and ngspice then prints an error, which voids the run. Two changes to the deck avoid it:

- Every operating point starts with gmin stepping (`noopiter`), because a first Newton iteration from the closed run's initial conditions overflowed the cosh at tt. The operating point and every figure were the same to four digits.
- Both transient runs have a print step of 50 ps in place of 5 ps, which sets ngspice's first time step to 5 ps in place of 0.5 ps. With the 5 ps print step the first steps at ff_cold fell below 0.03 ps, the cosh overflowed and the run stopped. At tt the figures moved as in the table below, within the 1 ps of balance point, 0.5 ps of static phase error and 0.7 dB of spur that earlier changes of the step sequence were held to.

A copy of the varactor slices, ladder and well follower alone, with the tank sides on ground, was tried first to save CPU time. With the 5 ps print step it ran through a first 3 ns on the schematic blocks, but on the drawn detector and pump it stopped at its first time steps, where the cosh of slice 5 overflowed. Tank sides on vdd did the same. It was tried before the print step was found to matter and has not been tried again.

`signoff/cp.toml` lists the detector in its library and `signoff/pfd.toml` lists the pump, so each bench runs both drawn blocks, and DRC and LVS now run on both cells in both configurations. The bias cell stays a schematic stimulus. The bias outputs that the pump does not use carry no part of its reference current. With their blocks on them, ib_cp at the operating point moved by under 0.001% at tt and ss_hot against the same outputs open or on the charge bench's diode loads. The detector bench therefore leaves them open, and the charge bench keeps its diode loads.

## Reading the charge on the detector's pulses

The detector-driven deck reads the net charge into vctrl in one reference cycle, with ref and fb in phase and the pump driven by the detector's own both-on pulse. The pulses are not 200 ps wide. Timed where each switch pair hands over, they are:

| Both-on pulse, mean of the three lock points (ps) | tt | ss_hot | ff_cold |
|---|---|---|---|
| up | 222.3 | 262.6 | 191.9 |
| dn | 220.3 | 257.5 | 191.7 |
| Largest difference of up and dn at one lock point | 4.87 | 11.45 | 1.35 |
| Lowest peak of dn (V) | 1.737 | 1.641 | 1.832 |

It reads the pump's imbalance under nearly equal pulses, but the pulses are equal only to within the detector's skew, which adds about 0.44 fC for each ps. The skew changes with vctrl through the pump's gate load, and at ss_hot it reaches 11.45 ps at one lock point against the 5 ps that the detector bench allows at mid-supply. The charge bench prints these figures (up_width_ps, dn_width_ps, pulse_skew_ps, dn_peak_v) beside the charges. At ss_hot the dn pulse peaks at 1.64 of 1.71 V and does not settle, as case H1 describes.

## Measured

Runs were made with `signoff run signoff/cp.toml -j 1` and `signoff run signoff/pfd.toml -j 1`, before the change on commit 4648954 and after it, and with `signoff sim signoff/ocotillo.toml pump --corner tt --samples 0`. CPU is user time for the whole command, read with `/usr/bin/time`, beside other simulations. The load averages are the one-minute figures at the start and end of each run.

| Net charge a cycle (fC) | vc_lo | vmid | vc_hi | cp_net_charge, at most 4 |
|---|---|---|---|---|
| tt, before | -0.86 | +1.23 | +0.75 | 1.23 |
| tt, after | +1.07 | +8.43 | +8.72 | 8.72 |
| ss_hot, before | -3.58 | -0.46 | +0.77 | 3.58 |
| ss_hot, after | +1.97 | +8.09 | +6.51 | 8.09 |
| ff_cold, before | +1.23 | +3.75 | +3.23 | 3.75 |
| ff_cold, after | +0.02 | +10.63 | +12.61 | 12.61 |

On the detector's own pulses the pump leaves 7 to 12 fC more at vmid and vc_hi than at vc_lo, at every corner. That is the slope that the pump bench finds across the window. At tt its balance points are -2.0, -16.1 and -19.5 ps, about 0.5 fC for each ps of the charges above, while the old charges would have put them at about +2, -3 and -2 ps. Read against the 4 fC of the charge row, it misses at every corner.

| Detector bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| pulse_skew_ps, before (at most 5) | 1.65 | 4.65 | 0.01 |
| pulse_skew_ps, after | 2.01 | 5.18 | 0.13 |
| up and dn widths, before (ps) | 222.9, 221.2 | 264.2, 259.6 | 192.0, 192.0 |
| up and dn widths, after (ps) | 222.7, 220.7 | 263.5, 258.4 | 192.1, 191.9 |

With the drawn pump as their load both pulses narrowed slightly, dn more than up, and the skew rose by 0.12 to 0.53 ps. At ss_hot it is over the 5 ps of the skew row.

| Pump bench at tt, no mismatch | vc_lo | vmid | vc_hi | Row figure |
|---|---|---|---|---|
| Balance point (ps), before | -0.01 | -15.77 | -20.03 | |
| Balance point (ps), after, 5 ps print step | -1.98 | -16.11 | -19.50 | |
| Balance point (ps), after | -2.29 | -15.57 | -19.12 | |
| Static phase error (ps), before | -0.48 | -16.92 | -21.48 | spe_ps 21.48 |
| Static phase error (ps), after, 5 ps print step | -2.47 | -16.96 | -20.67 | spe_ps 20.67 |
| Static phase error (ps), after | -2.48 | -16.65 | -20.50 | spe_ps 20.50 |
| Ripple (uV), before | 1109 | 422.6 | 326.7 | |
| Ripple (uV), after, 5 ps print step | 747.2 | 316.3 | 268.7 | |
| Ripple (uV), after | 749.2 | 324.5 | 273.4 | |
| Spur (dBc), before | -70.04 | -78.41 | -80.65 | spur_dbc -70.04 |
| Spur (dBc), after, 5 ps print step | -73.46 | -80.93 | -82.35 | spur_dbc -73.46 |
| Spur (dBc), after | -73.44 | -80.71 | -82.20 | spur_dbc -73.44 |

The print step moved the balance points by up to 0.54 ps, the static phase error by up to 0.31 ps and the spur by up to 0.22 dB. Against the bench before the change, the static phase error moved by up to 2.0 ps and the worst by 1.0 ps. The larger capacitance cuts the ripple by 16 to 32% and the spur by 1.6 to 3.4 dB. The stopped tank loads vctrl more than the running one, so the spur reads somewhat low against the loop's, most at vc_lo (472 against 293 fF at tt, case H11). cp_mw stayed at 1.7596 mW. The mismatch samples have not been run with the new load.

The other corners were run once on the final deck and once on commit 4648954:

| Pump bench, no mismatch | Static phase error, vc_lo, vmid, vc_hi (ps) | spe_ps | spur_dbc | CPU (s) |
|---|---|---|---|---|
| ss_hot, before | | 24.36 | -71.46 | 265 |
| ss_hot, after | -8.92, -23.73, -23.05 | 23.73 | -74.16 | 490 |
| ff_cold, before | +4.30, -13.56, -22.08 | 22.08 | -69.25 | 254 |
| ff_cold, after | +1.80, -14.00, -21.23 | 21.23 | -73.22 | 753 |

The ss_hot run before the change kept only its balance points (-7.21, -22.73 and -22.60 ps), which equal those of the note Pump bench idle pump, so its row figures are taken from there. The CPU figures at these corners were taken at loads from 2.5 to 15 and scatter accordingly.

| CPU (s) | Before | After | Load average |
|---|---|---|---|
| Pump bench, tt | 285 | 513 (516 and 621 with the 5 ps print step) | 5.4 to 9.6 before, 2.9 to 7.4 after |
| Charge configuration, three corners | 893 | 1205 | 6.4 to 9.7 before, 7.2 to 7.4 after |
| Detector configuration, three corners | 72 | 217 | 5.4 before, 7.2 to 8.2 after |

The oscillator and its neighbours double the pump bench's CPU time, most of it in the 40 bank units of each oscillator, which do not load vctrl with the tank stopped. One charge run at tt took 501 s of CPU at a load of 8.2 to 8.6.

## What is kept

The charge row is defined on equal 200 ps pulses and the detector's skew row on the pump's switches, so the
locked rows keep their own benches (`bench/cp.sp` and `bench/pfd.sp`, with the copies). The detector-driven charge
deck and the pump-loaded skew deck are kept beside them as `bench/cp_detector.sp` and `bench/pfd_pump.sp`, each
with a row of the project's own at the same limit (`cp_net_charge_detector`, `pfd_pulse_skew_pump`), and both are
listed in `signoff/pending` until the handover is mended. The figures above were taken on the first drawing of
the pump, and the CI run gives them on the present one.

The pump bench with the oscillator and its neighbours is not kept. It doubles the CPU of the bench's 24 mismatch
samples and its nominal runs, about 100 more minutes of CPU a CI run, which would take CI past its 60 minutes. Its
figures stay here, and the pump bench keeps the filter, the pump and vcmon on vctrl.
