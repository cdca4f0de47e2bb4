# Loop bench operating points

The start-up probe and the ten transistor cycles of the loop bench run the same deck of the whole transistor loop
(127934 lines after expansion, 4245 equations) with different reference and hold timing. At time zero both decks
have ref low and hold high, and the same .ic on the tank and the filter, so ngspice solves the same operating point
in each. The cycles deck now starts Newton's method at the node voltages that the probe printed for that point, and
the bench fails the run if the two points differ by more than 1 mV at any node.

## Cause

From a cold start, dynamic gmin stepping fails on the whole loop at every corner, and true gmin stepping then
finishes after 3481 iterations at tt, 3470 at ss_hot and 4471 at ff_cold. At tt the kit varactor's cosh also
overflows in the first Newton iterations. With `.option noopiter`, which skips those iterations, the tt deck reached
the same point after 3479 iterations, so the overflow is not what makes the search slow. The search costs 30 to 49 s
in each of the two decks.

## Fix

The probe's log prints every node voltage of its operating point to six digits ("Initial Transient Solution"), but
not the transistors' internal nodes or the branch currents. The bench reads that table and writes it into the cycles
deck as one .nodeset card, leaving out the nodes that the deck's sources and .ic already fix. ngspice holds those
nodes for its first iterations and then releases them, and the point converges in 7 iterations at every corner.
Where it does not converge, ngspice still falls back on gmin stepping. The probe itself is unchanged.

The released point is not bit-identical to the one that gmin stepping ends on. The tt probe deck was run by hand with
`save all` and a 10 ps transient, once solved by gmin stepping and once from the probe's printed point, and the two
solutions at time zero differ by:

| Nodes | Largest difference |
|---|---|
| xpll.xpfd.dsn1, rsn1 and esn, inner nodes of the detector's series stacks that only leakage holds | 28 uV |
| Every other node, the transistors' internal nodes included | 0.61 uV |

Both points lie well inside ngspice's own convergence tolerance (reltol 1e-3 of 1.46 V). The bench's check compares
the two printed tables and read 30 uV at tt, 1.0 uV at ff_cold and none at ss_hot.

## Measurements

Each run is one `signoff sim signoff/ocotillo.toml loop --corner CORNER`, timed with `/usr/bin/time`. The stage CPU
comes from the bench's own lines, and the operating point and transient times from each deck's `rusage all`. Before
is commit 4648954 unchanged.

| Loop bench | tt before | tt after | ss_hot after | ff_cold after |
|---|---|---|---|---|
| Probe operating point, iterations | 3481 | 3481 | 3470 | 4471 |
| Probe operating point (s) | 48.6 | 29.9 | 33.5 | 40.2 |
| Cycles operating point, iterations | 3481 | 7 | 7 | 7 |
| Cycles operating point (s) | 39.5 | 0.9 | 1.1 | 1.3 |
| Cycles transient time points | 17698 | 17698 | 17264 | 18928 |
| Lock point CPU (s) | 121 | 104 | 91 | 111 |
| Varactor load CPU (s) | 49 | 41 | 41 | 42 |
| Start-up probe CPU (s) | 147 | 120 | 139 | 158 |
| Pump and filter decks CPU (s) | 59 | 56 | 52 | 53 |
| Ten cycles CPU (s) | 690 | 438 | 436 | 556 |
| Settling run CPU (s) | 730 | 446 | 543 | 440 |
| Whole bench CPU (s) | 1796 | 1204 | 1303 | 1359 |
| Whole bench wall time (s) | 1043 | 630 | 737 | 789 |
| Load average during the run | 1.4 to 9.2 | 3.9 to 4.8 | 2.5 to 4.0 | 2.9 to 7.8 |

The stage CPU moves by up to 1.6 times with the load (the settling run, unchanged in every time point, took 730 s
before and 446 s after at tt), so only the operating points are a fair comparison. The cut saves the cycles deck's
whole gmin search, 39.5 s at tt before and 28.7 s in the ff_cold run by hand below, and 30 to 49 s at each corner as
the probes show, about 2 to 3% of the bench's CPU. It saves wall time only at ff_cold, where the cycles outlast
the settling run.

At tt every printed figure came out identical, and so did the probe and settling outputs byte for byte. The cycles
output kept its 17698 time points and its feedback edges moved by at most 0.4 fs. The ss_hot and ff_cold before
figures are those that the note "Loop bench setup cost and lock-point search" gives for commit 4644d87, whose tt
figures the tt before run above repeats exactly.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after | Held to |
|---|---|---|---|---|---|---|---|
| band | 16 | 16 | 7 | 7 | 25 | 25 | exact |
| kvco_mhz_v | 53.17 | 53.17 | 45.67 | 45.67 | 59.7 | 59.70 | 0.5% |
| vctrl_predicted | 1.0202 | 1.0202 | 0.8351 | 0.8351 | 1.0323 | 1.0323 | 2 mV |
| varactor_ff | 197.2 | 197.2 | 197.5 | 197.5 | 221.8 | 221.8 | 0.5% |
| fb_rise_ps | 35.1 | 35.1 | 44.7 | 44.7 | 28.4 | 28.4 | 0.5 ps |
| cycles_ref_edges, cycles_fb_edges | 10, 10 | 10, 10 | 10, 10 | 10, 10 | 10, 10 | 10, 10 | exact |
| cycles_first_error_ps | 299.3 | 299.3 | 299.6 | 299.6 | 299.3 | 299.3 | 0.5 ps |
| cycles_last_error_ps | 69.6 | 69.6 | 87.5 | 87.5 | 39.8 | 40.0 | 0.5 ps |
| cycles_integral_mv | 58.17 | 58.17 | 48.15 | 48.15 | 72.58 | 72.58 | 0.5% |
| cycles_count_ok, cycles_correction_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | exact |
| core_clock_mhz | 801.068 | 801.068 | 801.54 | 801.540 | 801.88 | 801.880 | 0.5% |
| power_mw | 16.18 | 16.18 | 13.94 | 13.94 | 19.43 | 19.43 | exact |
| cycles_fit_mismatch_ps | 41.3 | 41.3 | 40.4 | 40.4 | 40.1 | 40.3 | 0.5 ps |
| settling_fb_rise_ps | 37.5 | 37.5 | 46.2 | 46.2 | 30.4 | 30.4 | 0.5 ps |
| settling_initial_error_ps | 304.7 | 304.7 | 300.3 | 300.3 | 304.2 | 304.2 | 0.5 ps |
| settling_phase_error_ps | -21.69 | -21.69 | -24.88 | -24.88 | -18.03 | -18.03 | 2 ps |
| settling_peak_final_error_ps | 23.33 | 23.33 | 26.57 | 26.57 | 19.25 | 19.25 | 2 ps |
| settling_settle_us | 0.461 | 0.461 | 0.511 | 0.511 | 0.401 | 0.401 | one reference cycle (0.010) |
| settling_locked, locked | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | exact |
| settling_stop_us | 1.055 | 1.055 | 1.2 | 1.200 | 0.955 | 0.955 | one check (0.050) |
| step_mismatch_pct | 9.18 | 9.18 | 7.13 | 7.13 | 7.71 | 7.71 | 1 point |

At ff_cold the cycles deck of the after run was also run by hand with its .nodeset card taken out, which is the
deck as it was before (585 s of CPU at a load of 2.9 to 3.8, 4471 iterations in its operating point). It gave the
ff_cold before figures above (last error 39.832 ps, fit mismatch 40.105 ps), and its printed operating point lies
within 1 uV of the after run's. Both runs have 18928 time points, but their steps part after the first cycles, and
the ten phase errors differ by -0.04 to +0.15 ps, which moved cycles_last_error_ps from 39.8 to 40.0 and
cycles_fit_mismatch_ps from 40.1 to 40.3. That is the deck's own numerical scatter at its 6.25 ps step, since under
1 uV at time zero moves an edge by up to 0.16 ps ten cycles later. Neither figure sets a row, and every figure that
does (locked, step_mismatch_pct and power_mw) came out identical at all three corners. The Held to column repeats
the tolerances of the note "Loop bench setup cost and lock-point search", with the README's 2 ps for the settled
errors, 1 point for the model agreement and power exact.

## Not kept

| Considered | Result |
|---|---|
| The probe solved by source stepping alone (`.option gminsteps=0`) | At tt 1322 iterations and 16.4 s against 3481 and 48.6 s, at ss_hot 2242 iterations with every figure identical. At tt the probe's point moved by the same 28 uV as above, which moved fb_rise by 0.13 fs and the settling run's edge steepness from 62.803 to 62.802 in its third decimal, so the settling figures moved by up to 0.1 ps and step_mismatch_pct from 9.18 to 9.22. At ff_cold source stepping failed on a singular matrix at the varactor well (xpll.xvco.xvar6p.p2) and the probe stopped, so ngspice's own order (gmin stepping, then source stepping) stays |
| The probe started from the lock point's oscillator run at its band and vmid, as a .nodeset on the bias, oscillator, coil and first divider nets | Run by hand at tt. The cosh overflow went away, but dynamic gmin stepping still failed and true gmin stepping took 4548 iterations |
| spice3 gmin stepping (`.option gminsteps=20`) | Run by hand at tt. It failed at once and source stepping found the point, as above |
| `.option itl1=1000` | Run by hand at tt. Plain Newton still failed, and the search took 4381 iterations |
| Other loop-bench runs that repeat a deck, or stages that wait on each other | None found. The lock point's four oscillator runs each have their own band or control voltage. The varactor, pump and filter decks end 10 to 40 s before the probe beside them, and that place then stays idle, because the cycles and the settling run both need the probe's feedback edge |
