# Pump bench idle pump

## Cause

Beside its three lock points, the pump bench carried a fourth pump with its own vcmon (xcp4 and xmon4), idle, on ideal bias sources, with a source driving its output. It was there only for the vctrl load figure cvctrl_pf, which no row reads. That source was a sawtooth, not the triangle that its comment described (note Pump bench vctrl load figure), so the figure read about 30% low. The idle pump and vcmon held 244 of the deck's 1,471 transistors and 1,273 of its 7,843 equations, and they were evaluated at every Newton iteration of the pre-run and the closed run.

The deck is loaded twice in every run, because `reset` after `alterparam` loads it again for the closed run. The first load expands the kit's models for every transistor, to about 217,500 lines, and the reload is about 10,000 lines. `rusage all` gives these expansion times:

| Deck | First load, lines | First load, expansion (s) | Reload, lines | Reload, expansion (s) |
|---|---|---|---|---|
| tt, with the idle pump | 217,463 | 4.4 to 4.6 | 10,035 | 2.3 |
| tt, without | 185,499 | 3.7 to 3.8 | 8,762 | 1.1 |
| ss_hot sample 3, with the idle pump | 217,558 | 4.5 to 4.6 | 10,129 | 2.2 |
| ss_hot sample 3, without | 185,594 | 3.5 to 3.8 | 8,856 | 1.8 |

The first-load figures come from the same deck stopped after loading, run twice. The two loads take about 8 s of CPU time before the change and 6 s after, under 3% of a run. Device evaluation sets the rest, and the matrix load takes 77% of the transient time.

## Measured

Each run was made by hand with the header that `signoff sim` writes for it, the nominal ones as with `--samples 0` and sample 3 with MC_MM_SWITCH=1 and seed 3. A hand run of the tt deck gave exactly the figures of `signoff sim`, and sample 3 before the change gave exactly the figures of the CI run of commit fe1169b. Moves are the worst over the three lock points.

| Run | spe_ps before, after | spur_dbc before, after | start, worst move (ps) | spe, worst move (ps) | spur, worst move (dB) | cp_mw move |
|---|---|---|---|---|---|---|
| tt | 21.69, 21.48 | -70.02, -70.04 | 0.09 | 0.21 | 0.09 | under 0.01% |
| ss_hot | 24.37, 24.36 | -71.40, -71.46 | 1.75 | 0.42 | 0.71 | under 0.01% |
| ff_cold | 21.86, 22.08 | -69.21, -69.25 | 1.67 | 0.22 | 0.36 | under 0.01% |
| ss_hot, sample 3 | 35.00, 34.82 | -70.73, -70.67 | 0.75 | 0.36 | 0.48 | under 0.01% |

The static phase error at any lock point moved by at most 0.42 ps and its spur by at most 0.71 dB, and the row figures spe_ps and spur_dbc by at most 0.22 ps and 0.06 dB. The balance points moved by up to 1.75 ps at ss_hot and ff_cold, more than the 1 ps held for the earlier cuts, and the reason is given below.

Each deck before and after the change was also run side by side with the other, so that both saw the same load on the machine:

| Run | CPU before (s) | CPU after (s) | Load average |
|---|---|---|---|
| tt | 366 | 301 | 3.5 to 5.3 |
| ss_hot | 246 | 196 | 1.7 to 3.7 |
| ff_cold | 320 | 268 | 3.6 to 5.7 |
| ss_hot, sample 3 | 331 | 280 | 3.4 to 6.4 |

A run now takes 15 to 20% less CPU time, about the share of equations taken out, and still 2 to 3 times the 90 s aimed at. Runs made at different times scatter by 25% or more with the load: the tt deck before the change took 339 s and 425 s at loads of 6 to 7.6.

The idle pump touched the lock points only through ideal sources, so every move comes from the step sequence. Its source put a breakpoint at 50 ns, inside the pre-run's second window (48 to 68 ns), and at ff_cold that window's charge moved by 3.2 fC at vc_lo and 4.5 fC at vc_hi while the first window's moved by under 0.01 fC. The worst spur moves are at vc_hi, whose ripple is smallest. The pre-run was run again with a 10 ps maximum step as a reference:

| Balance point (ps) | vc_lo | vmid | vc_hi |
|---|---|---|---|
| ss_hot, 10 ps step | -6.82 | -20.76 | -22.70 |
| ss_hot, with the idle pump | -7.23 | -23.76 | -20.85 |
| ss_hot, without | -7.21 | -22.73 | -22.60 |
| ff_cold, 10 ps step | 4.64 | -13.48 | -19.93 |
| ff_cold, with the idle pump | 6.67 | -10.86 | -16.60 |
| ff_cold, without | 5.01 | -10.89 | -17.68 |

The 50 ps reading is 2 to 3 ps off the reference at either setting, and without the idle pump it is as close or closer at every lock point. A balance point therefore cannot be held within 1 ps through any change to the deck that moves its time points.

## Fix

The idle pump, its vcmon, their sources and cvctrl_pf are gone from the pump bench. Its step control, schedule, sources and lock points are as they were.

The replica bench now measures the load (figure cp_vcmon_load_pf). Its pump output and vcmon input each reach vctrl through a zero-volt ammeter. After the transient, pd is released and vstep is held at 0.7/1.8 of vdd (between vc_lo and vmid, where the comparators sit still). The deck then finds the operating point again and runs an AC analysis at 1 MHz, and the load is the imaginary part of the two currents over v(vctrl), divided by 2 pi f. The capacitance is flat within 0.2% from 100 kHz to 1 MHz. Above about 10 MHz it rises, to 0.29 pF from 30 to 200 MHz at tt, almost all of it on the pump side. The ammeters moved the replica bench's own figures by at most 0.002 percentage points of overshoot and under 0.001 us of recovery.

The AC figure was checked against true triangles of 40 mV on the replica bench's pump and vcmon, with real bias:

| Corner | cp_vcmon_load_pf, AC at 1 MHz (pF) | Triangle, 0.8 mV/ns (pF) | Triangle, 0.2 mV/ns (pF) | Old cvctrl_pf, sawtooth (pF) |
|---|---|---|---|---|
| tt | 0.197 | 0.196 | 0.194 to 0.197 | 0.140 |
| ss_hot | 0.200 | 0.224 | 0.196 to 0.200 | 0.159 |
| ff_cold | 0.191 | 0.182 | 0.189 to 0.190 | 0.123 |

At ss_hot the replica loop has not settled within the 40 ns windows of the faster triangle, so that triangle reads 12% high. The slower triangle agrees with the AC figure. The filter's C2 (Design review, case R9) was sized from the sawtooth figure and has not been revisited.
