# ocotillo-clock

ocotillo-clock is the core clock generator of a SKY130 system on chip. It is an integer-N charge-pump PLL that
multiplies a 100 MHz reference by 32 in a 3.2 GHz LC oscillator and delivers an 800 MHz core clock, from 1.8 V
(1.71 to 1.89 V) over -40 to 125 C. Its charge pump is the zero-offset design: the up and down switches are
symmetric-load current-steering cells, and a self-biased replica with a small amplifier holds the two currents
equal across the control range, so the loop locks with near-zero static phase error and no trim.

```
 ref 100M ──►┌─────┐ up,upb ┌──────┐ vctrl ┌─────┐        ┌────────────────┐
             │ pfd │───────►│  cp  │──────►│ lpf │───┬───►│ vco  + coil    │── 3.2G diff
 fb  100M ──►└─────┘ dn,dnb └──────┘       └─────┘   │    │ bank[39:0]     │
    ▲                          ▲ icp[1:0]            │    └────────────────┘
    │                          │                     ▼           │
    │                     ┌──────┐  vmid       ┌────────┐        ▼
    │                     │ bias │───────────► │ vcmon  │   cml_div2 ─► cml2cmos ─► 1.6G
    │                     └──────┘ ib_...      └────────┘                              │
    │                                  vc_hi, vc_mid, vc_lo                  tspc_div2 (x1)
    │                                                                              │ 800M
    │       tspc_div2 x3 (400M, 200M, 100M) ◄────────────────────────────────────┤
    │                 │                                               clk_buf ─► clk_core
    └─────────────────┤ fb                                            (duty corrector)
                      └─► tspc_div2 (x1) ─► clk_cnt 50M ─► control logic
```

Every analog block is a hand-written SPICE subcircuit on the SKY130 PDK in `ip/`, and `ip/pll_core.spice` wires
them together. The coil is a pi model (`ip/coil.spice`) outside every drawn block.

## Results

Transistor figures come from the schematic (hand-written netlists with estimated wire loads), except the detector
and pump, which are drawn and simulated from their extraction in every bench that holds them. Model figures come
from the sampled loop model, whose parameters the model bench measures at the same corner, with the ramps and relock
from the control logic in Icarus closed around it. `doc/results.md`, made by `doc/results.py` from a whole
`signoff run`, gives every row at every corner with its source, and the datasheet repeats them. Rows that are not
met yet, with their reasons, are listed in `signoff/pending`.

Every figure below comes from the CI run of commit 23d9f92 in a fresh clone with an empty HOME, with 8 fixed-seed
mismatch samples where the row asks for them. Its verdict was SIGNOFF OPEN, with SIGNOFF PASS for the detector and the pump. The static phase error misses at
ss_hot with the drawn blocks, and is listed in `signoff/pending` with its traced cause.

| Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| Lowest / highest frequency in the window (GHz) | 2.878 / 3.482 | 2.732 / 3.348 | 3.011 / 3.584 | 3.12 / 3.28 covered | osc bench |
| Worst overlap of adjacent bands (%) | 63.9 | 46.2 | 74.4 | at least 30 | osc bench |
| Static phase error, worst of 8 mismatch samples (ps) | 25.9 | 34.8 | 27.1 | at most 30 | pump bench, pfd and cp extracted, missed at ss_hot |
| Reference spur, worst of 8 samples (dBc) | -69.3 | -70.7 | -68.4 | at most -40 | pump bench, pfd and cp extracted |
| Core clock duty, worst of 8 samples (%) | 50.83 | 50.77 | 50.85 | 47.5 to 52.5 | clkdiv bench |
| Integrated jitter, 10 kHz to 40 MHz (ps, estimate) | 0.212 | 0.210 | 0.267 | at most 1.5 (1.2 stretch) | model bench, noise estimate |
| Closed-loop bandwidth, worst point (MHz) | 3.87 | 2.47 | 4.18 | 2 to 5 | model bench |
| Smallest phase margin (deg) | 59.8 | 61.5 | 57.5 | at least 55 | model bench |
| Peak phase error over both 10 ms ramps (ps) | 70.5 | 96.1 | 53.4 | at most 500 | model bench, logic around the model |
| Lock held through both ramps | yes | yes | yes | yes | model bench, logic around the model |
| Relock after the reference returns, worse of the narrow search and the full-search fallback (us) | 19.7 | 20.98 | 16.98 | at most 15 (stretch, missed) | model bench, logic around the model |
| Loop locked after a 300 ps step | yes | yes | yes | locked | loop bench, both runs |
| Model against the settling run after the step (% of the step) | 9.2 | 7.1 | 7.7 | at most 20 | loop bench |
| Power of the loop and core clock buffer (mW) | 16.18 | | | at most 35 at tt | loop bench, ten cycles |
| Logic bench failures / cases / unknown outputs after reset | 0 / 11 / 0 | | | 0 / at least 5 / 0 | logic bench |
| Routing violations / setup and hold slack, slow (worse of 100 C and -40 C) and fast (ns) | 0 / 0.416, 0.176, 3.760, 0.085 | | | 0 / at least 0 | flow bench, routed logic |
| Bank track window / hold settling (us) | 1.93 / 0.10 | 1.91 / 0.18 | 1.79 / 0.06 | at least 1.0 / at most 0.5 | bank bench |
| Bank shift under hold (bands) | 0.007 | 0.005 | 0.013 | at most 0.25 | bank bench, tank running |
| Replica overshoot (%) / pd recovery (us) | 2.54 / 0.50 | 0.83 / 0.62 | 6.15 / 0.45 | at most 25 / at most 2 | replica bench, cp extracted |
| Supply current with pd high (uA) | 0.16 | 6.7 | 30.2 | at most 100 | powerdown bench, hold high |

Jitter is an estimate from .noise and the oscillator's impulse sensitivity, integrated with each source shaped by
the loop, with the reference taken as noiseless. It is never the jitter of a noiseless transient run.

The model bench reads each oscillator point over 2 to 4 ns after the point starts, when the amplitude is within 1%
of its final value. At four points run out to 36 to 40 ns by hand with the model bench's own deck on commit 683d975,
outside CI (tt at 27, 125 and -40 C, and ss at 1.71 V and 125 C), that reading lies within 0.22 to 0.58 MHz of the
later value, about 3% of a band, and a 10 ns wait would
triple the oscillator decks' CPU for 0.2 MHz. The bench fails any point whose first and last three periods differ
by more than 1 MHz. It also measures each comparator's hysteresis from slow ramps of the monitor's input at the
corner (9.2 to 10.6 mV at the three corners in the CI runs of fe1169b and 23d9f92) and gives the model those widths and trip points, in place of the
10 mV that was typed in before.

The loop is judged at every corner by two runs, because the whole transistor loop takes 50 to 70 minutes of CPU a
corner and the specification allows one run to take at most 30. Both start from the band and control voltage that
the bench's own oscillator runs predict, with the reference leading the first feedback edge by 300 ps. The settling
run has the detector, pump, filter, bias and monitor on transistors and the oscillator and dividers as a phase
integrator fitted at that corner. It locks when every phase error stays within 50 ps over the last 30 reference
cycles. The run pauses every five reference cycles from 0.415 us after the step and stops once lock holds, the mean
error of the last 30 cycles has moved by at most 1.25 ps over 10 cycles and the model comparison is decided, or at
1.2 us. A check that fails or decides nothing fails the run. The error has a slow tail (a time constant of about
210 ns), so the run stops near 1.06 us at tt and runs the whole 1.2 us at ss_hot. Ten reference cycles on every transistor must show ten feedback edges for ten reference edges
and a correction of the right sign, and they give the power. The row `locked` is 1 only when both runs pass.

The detector sees ref and fb through the same buffer (pfd_tap), hung on each pin, and the fb pin has its own driver
(fb_drv) for the clk_cnt stage and its wire. The pump bench feeds fb through a real divider and those drivers, and
ref through 50 ohm with 50 ps edges, which is the reference that every figure assumes. The whole transistor run
(`make loop-whole CORNER=tt`) after this repair took 4099 s of CPU beside other runs, locked, and settled at -3.6 ps
with vctrl at 0.806 V, 0.44 us after the step, at 16.0 mW. Before it, the same run settled at -19.7 ps.

Sign-off starts benches in the order of the rows of the limits file, and the locked rows put the loop, model and
flow benches first, so the longest runs start at once. `.ci/run` prints its own wall and CPU time when it ends, its
children's CPU included. The CI run of commit 23d9f92 in a fresh clone with an empty HOME on 8 cores took 48.2
minutes of wall time and 357.6 minutes of CPU, with the spec check 44.5 minutes (2667 s) and the planted faults 2.6
minutes (158 s). That meets the 60 minutes that CI must keep to, but not the 240 minutes of CPU nor the 30 minutes
that it aims at, and the CPU is listed in `signoff/pending`. The load average on its 8 cores stood at 8 to 25 for the
first 40 minutes, which makes every run's CPU larger than it is alone. Each bench's time a run in that CI run,
read from /proc by sampling every process of the clone every 2 s (the wall time is from the first to the last
process of a run, and the command benches' own Python is left out):

| Bench | Runs | Wall time a run (s) | CPU a run (s) | CPU in all (min) | CI run of fe1169b (CPU a run, s) |
|---|---|---|---|---|---|
| pump | 24 | 217 to 356 | 215 to 278 | 99 | 267 to 350 |
| loop | 3 | 1638 to 1701 | 1526 to 1701 | 81 | 1969 to 2128 |
| model | 3 | 1002 to 1093 | 1221 to 1478 | 68, and 6 under the planted R1 fault | 1662 to 1936, and 70 minutes under the fault |
| clkdiv | 24 | 45 to 82 | 46 to 82 | 25 | 59 to 171 |
| osc | 3 | 575 to 1185 | 430 to 512 | 24 | 498 to 636 |
| flow | 1 | 1221 | 821 | 14 | 1111 |
| cp (its own configuration) | 3 | 689 to 708 | 241 to 251 | 12 | 297 to 313 |
| bank | 3 | 202 to 212 | 203 to 214 | 10 | 184 to 189 |
| replica | 3 | 139 to 150 | 141 to 150 | 7 | 125 to 127 |
| logic | 1 | 97 | 97 | 2, and 2 under its fault | 136 |
| pfd (its own configuration) | 3 | 51 to 56 | 17 | 1 | 21 to 25 |
| powerdown | 3 | 6 to 14 | 6 to 16 | 0.5 | 6 to 16 |

No bench was timed alone on an idle machine. The model bench keeps each deck's results in `build/deck-cache`, by a
key taken from the deck, the subcircuits and project files that it reaches, the kit files' size and time, and the
simulator. Sign-off copies the build folder with the project for each planted fault, so under the R1 fault only
the filter deck, which reaches R1, is simulated again (`make clean` empties the cache). Each cut was checked
against the bench's own figures before and after, run side by side on a machine shared with other runs, and held
to these tolerances: static phase error within 1 ps a lock point and spur within 1 dB (pump, KLU solver, and the
idle pump taken out, which moved them by at most 0.42 ps and 0.71 dB), duty within 0.05 points, edges within
0.5 ps and power within 0.5% (clkdiv, exact trial averages), and before those duty within 0.01 points where the old
reading had settled (clkdiv, whose old reading at ss_hot had not, so its duty rose by 0.14 to 0.18 points), model
agreement within 1 point, power exact and settled error within 2 ps (loop, settling run stopped once decided), every
figure identical (loop, the lock point's shorter search), bandwidth, phase margin and ramp error identical and jitter
within 5% (model, fewer oscillator points and the noise band from the oscillator table), every figure identical
(model's deck cache, and the loop model's faster step), every bank figure within 0.05 MHz or 5 fs (bank, shorter
tank run), and every replica figure identical (KLU solver). The design notes on each bench's run time give the
before and after figures and the cuts that were tried and dropped because they moved a figure.

## Drawn blocks

The detector and the pump are drawn by `layout/pfd.py` and `layout/cp.py`, short scripts on KLayout's `klayout.db`
that place the kit's devices and wire them, with the device and contact shapes in `layout/devices.py`. `make gds`
writes `build/gds/pfd.gds` and `build/gds/cp.gds`. Each block has its own configuration of kind analog
(`signoff/pfd.toml`, `signoff/cp.toml`) with DRC in KLayout's deck and Magic's full rules, LVS by Magic and netgen,
extraction, and one row on the block alone. In `signoff/ocotillo.toml` both blocks are simulated from their
extraction, so the pump, replica, loop and model benches run the two extracted netlists together at every corner.

| Block | Size (um) | Area (um2) | DRC | LVS | Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|---|---|---|
| pfd | 78.9 x 19.7 | 1557.1 | clean | match | pulse skew (ps) | 1.65 | 4.65 | 0.01 | at most 5 |
| cp | 256.5 x 106.2 | 27249 | clean | match | net charge (fC) | 1.23 | 3.58 | 3.75 | at most 4 |

The pfd figures come from `signoff run signoff/pfd.toml` and the cp figures from `signoff run signoff/cp.toml` in the CI runs of commits 96e78e1, fe1169b and 23d9f92, which gave the same figures, each
on the extracted layout (capacitance only). The detector's pulses are timed where each output crosses its
complement, because each pump switch pair steers its current there. The up and down paths of the detector are
mirror images about the reset gate. The pump's output and replica sources and tails are interleaved in matched
units with shorted dummies at the row ends, and its three MIM capacitors are drawn as in the schematic.

With both drawn blocks in the pump bench, the nominal static phase error (no mismatch, `signoff sim
signoff/ocotillo.toml pump --corner X --samples 0`) is 21.6, 24.6 and 22.5 ps at tt, ss_hot and ff_cold, against
18.6, 22.1 and 19.0 ps on the schematic. In the CI runs of commits fe1169b and 23d9f92 the loop bench on the extracted blocks
locked at every corner, with a model agreement of 9.18, 7.13 and 7.71 % and 16.18 mW at tt.

![Detector layout, from build/gds/pfd.gds (python3 doc/layout_plot.py)](doc/plots/layout_pfd.png)

![Pump layout, from build/gds/cp.gds (python3 doc/layout_plot.py)](doc/plots/layout_cp.png)

![Pump switch pairs over their tails, from build/gds/cp.gds (python3 doc/layout_plot.py)](doc/plots/layout_cp_switches.png)

## Control logic

The control logic is `pll_ctrl` in `rtl/`, synthesisable SystemVerilog clocked by the reference. Only the clk_cnt counter and the reference watchdog run on clk_cnt, and every crossing goes through a two-flop synchroniser or a Gray count. After reset the logic powers the loop up, waits 5 us for the bias with hold high, and searches the band with the loop closed. For each of the six bits the trial code is applied under hold for 1 us, the loop is released from vmid for 1 us, and vc_mid is read. vctrl above vmid means that the band is too slow, and because a bank unit lowers the frequency the bit is cleared. Trial codes above 39 count as too slow and take no time. The search ends in about 12 us, and the loop is then released.

rst_ni reaches only three reset synchronisers, one for each clock and edge that the logic uses (ref rising, ref falling for the count's falling-edge sample, and clk_cnt). Each asserts its reset at once and releases it two edges of its own clock later, so no flop sees rst_ni leave reset inside its recovery window. The outputs to the analog blocks come straight from flops. hold_o and pd_o are registered from the sequencer's next state, and bank_o is a registered thermometer code that follows the band one unit a reference cycle, so a search trial that moves the band by many units walks there in at most 39 cycles (0.39 us) inside the 1 us that the trial is held, and no output can glitch while the state or band changes. pd falls on the third reference edge after reset is released.

Lock is claimed two reference cycles after the end of the second of two windows of 128 reference cycles in which the clk_cnt count differs from 64 by at most 1 and neither vc_hi nor vc_lo was seen. The window arithmetic takes those two cycles as pipeline stages, so that it meets timing with the slow Liberty at -40 C. If lock has not come 4096 cycles (41 us) after release, cal_fail is set and lock is never claimed until the logic is restarted. Once locked, the count difference is carried from window to window, and lock drops when it has moved by 2, so a loop that slips about one feedback cycle a window is reported. The reference advances its own 2-bit Gray count, and a watchdog on clk_cnt clears the lock status at once when that count has not moved for 8 clk_cnt cycles. Sampling ref itself would not work, because in lock every clk_cnt edge falls at the same point of the reference cycle.

From release, band tracking moves the band by one unit when vc_hi or vc_lo has stood for 16 cycles, and then waits 10 us. vc_hi means the band is slow, so the band goes down by one unit. Tracking ignores the first 1 us after release, while the loop settles from an arbitrary phase and vctrl can touch a rail (see the design note on band tracking after release). When lock drops, the search is repeated over band - 2 to band + 1 and falls back to the full search when it ends on that window's edge. Clearing enable stops any search under way, so the sequence always restarts from the bias wait (see the design note on a restart during the band search).

| Port | Direction | Width | Description |
|---|---|---|---|
| ref_clk_i | in | 1 | 100 MHz reference, the logic's clock |
| rst_ni | in | 1 | Asynchronous reset, active low |
| cnt_clk_i | in | 1 | clk_cnt (fb/2) |
| vc_hi_i, vc_mid_i, vc_lo_i | in | 1 each | Comparator outputs of vcmon, synchronised inside |
| reg_addr_i | in | 2 | Register address |
| reg_wdata_i | in | 8 | Write data |
| reg_we_i | in | 1 | Write enable, sampled on ref_clk_i |
| reg_rdata_o | out | 8 | Read data at reg_addr_i, combinational |
| bank_o | out | 40 | Oscillator bank: band b turns on units 0 to b |
| hold_o | out | 1 | Holds the detector in reset and presets vctrl to vmid |
| pd_o | out | 1 | Powers the analog blocks down |
| icp_o | out | 2 | Pump current code |
| locked_o | out | 1 | Lock status |
| cal_fail_o | out | 1 | The search or the lock wait failed |

| Address | Field | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0 | enable | 0 | 1 | RW | Runs the loop. Low powers it down, and setting it again restarts the sequence |
| 0 | override | 1 | 0 | RW | Uses the band in register 1 instead of the search, with tracking off |
| 0 | icp | 3:2 | 1 | RW | Pump current of 0.75, 1.0, 1.25 or 1.5 times 440 uA |
| 1 | band | 5:0 | 0 | RW | Band used under override, limited to 39 |
| 2 | locked | 0 | 0 | RO | Lock status |
| 2 | cal_fail | 1 | 0 | RO | Calibration failed, cleared when the sequence restarts |
| 3 | band | 5:0 | 0 | RO | Present band |

Bits not listed read as 0 and ignore writes. The override takes effect when the sequence next starts.

### Logic bench

`make build` lints `rtl/` with Verilator (`--lint-only -Wall`), synthesises it with Yosys and runs the netlist check, and any warning fails (`make lint` runs this step alone). `make logic-bench` runs the Icarus reset test and then every cocotb case in `tb/test_pll_ctrl.py` against the nominal loop model (`tests/cases/model_params_nominal.json`, written by `model/nominal.py` from the model bench at tt). The reset test releases rst_ni at 0, 0.3, 2.5, 4.9, 5.0, 7.5 and 9.9 ns after a ref edge. Each time it counts output bits left x or z at assertion, in reset and after release at every register address, and checks that pd falls on the third ref edge and that the bank first moves exactly 503 edges later, one unit a step. The model is stepped once a reference cycle, and clk_cnt toggles at each feedback edge that it returns, so in lock the clk_cnt edges fall where the model puts them, within a few ps of the ref edges. A small Verilog harness (`tb/harness.sv`) plays up to 64 steps back through the logic between wake-ups of Python and stops after any step that changes the logic's outputs, so every step sees the outputs that it would see alone. A failing case is printed as a failure and does not stop the others.

Every case also checks the mechanisms that the design relies on, on every loop that it runs:

- the bank moves at most one unit a reference cycle, and bank and hold each change at most once a cycle;
- hold rises only under power-down, after a lock drop or at the end of a 1 us search read, and each code under hold lasts at least the 1 us bank settle;
- every lock comes at least two windows (2.56 us) after the last fall of hold, with the band unchanged since then.

| Case | What is checked | Result on the nominal model | CPU (s) |
|---|---|---|---|
| cold_start | Locks from reset at 27 C and holds lock for 20 windows with vctrl inside the window | Lock after 19.69 us in band 15 at 0.786 V, settled phase error -19.5 ps, no drop | 0.4 |
| band_search | 50 runs with the band plan scaled 0.93 to 1.07, each from its own start phase, five of them pairs placed the measured hysteresis (10.2 mV) above and below a tie between two bands; each run must lock within one unit of the band nearest 3.2 GHz | 50 of 50 lock within one unit, in bands 0 to 31, the slowest after 21.97 us; none of the 5 tie pairs ends in two bands | 10.9 |
| cal_fail | Band plan scaled by 0.85 and 1.20, which put 3.2 GHz outside the bank, and by 0.915 and 1.1125, where the loop phase-locks at a rail and only the rail check refuses lock | cal_fail after 59.06 us (band 0) and 54.06 us (band 39), lock never claimed; at 0.915 and 1.1125 the loop held vctrl at 1.455 and 0.359 V | 2.7 |
| ramp_cold | Banded at -40 C, then 10 ms (1,000,000 reference cycles) to 125 C | Peak phase error 70.5 ps, lock held, band 19 to 12 | 76.8 |
| ramp_hot | Banded at 125 C, then 10 ms to -40 C | Peak phase error 42.9 ps, lock held, band 11 to 18 | 74.5 |
| relock | The reference stops for 20 us, with the model stepping on its own feedback edges and dn held on, then returns; relock must take at most two search trials and 10 us | Lock status cleared 203.3 ns after the stop, relock 8.91 us after the return, 3 codes under hold | 0.8 |
| relock_far | As relock, with the band plan made 3% faster while the reference is away, so the search around the held band ends on its edge and falls back to the full search | Relock 19.7 us after the return, band 15 to 22 | 0.9 |
| lock_slip | After lock, vctrl is pinned 20 mV below vc_hi with the oscillator 25 MHz slow (one feedback cycle a window) | Lock dropped after 3 windows (3.84 us) and was not claimed again | 0.7 |
| edge_after_ref | Pump offset of -3 fC, so the feedback edge settles just after ref, held for 20 windows | Feedback edge 5.8 ps after ref, no drop | 0.4 |
| edge_crossing | Pump offset swept +3, -3 and +3 fC, so the feedback edge crosses ref twice, with one clk_cnt cycle left out first (a plain sweep cannot catch a count read on the wrong edge, because the carried difference cancels a one-count misread) | Feedback edge from -5.9 to +5.8 ps, two crossings, no drop | 0.8 |
| registers | Reset values, power-down with enable low, band override with icp code 2, and a restart 300 cycles into a search | All as in the register table, lock 19.69 us after the restart in band 15 | 0.4 |

These results come from `make logic-bench` on commit b8a3d7d, which took 170 s of CPU in all with the machine loaded to 4 to 7 processes, and gave the same figures as on commit 4983a99 before the model's step was made faster. relock takes three codes under hold, two trials and the final code, because hold cannot tell a trial from the final settle. Its 8.91 us leaves 1.09 us to the 10 us check. The bench prints `failures`, `cases` and `reset_x` for sign-off. The planted fault in `tests/faults/` makes the watchdog sample ref itself, and on a patched copy run with every case but the two ramps, cold_start, band_search, relock, relock_far, lock_slip, edge_after_ref, edge_crossing and registers fail, and only cal_fail passes. The model bench runs the ramps and relock at each corner through the same cases:

```
python3 tb/run.py --params FILE.json --cases ramp_cold,ramp_hot,relock,relock_far --build DIR --results OUT.json
```

It writes each case's figures with `ramp_error_ps`, `ramp_lock_held` and `relock_us` (the whole 100 us watched when lock did not return, with `relocked` 0 in the case's figures), and exits non-zero only when a case could not run. The model bench's relock figure is the worse of relock and relock_far.

`make mutations` keeps the five slips of the logic that the design review found passing the earlier bench, each as a patch in `tests/mutations/` that opens with the line that it is a deliberate test bug. It applies each to a copy of the project, runs the whole bench and writes the table below. It is not part of CI.

<!-- mutations begin -->
Generated by `make mutations` (tb/mutations.py), which ran every case of the logic bench on a copy of commit fd378e7 against `tests/cases/model_params_nominal.json`.

| Slip | Patch | Caught | Cases that failed |
|---|---|---|---|
| full search on every relock | `tests/mutations/1_full_search_on_relock.patch` | yes | relock |
| no release blank in tracking | `tests/mutations/2_no_release_blank.patch` | yes | band_search, relock |
| lock after one window | `tests/mutations/3_lock_after_one_window.patch` | yes | cold_start, band_search, ramp_cold, ramp_hot, relock, relock_far, lock_slip, edge_after_ref, edge_crossing, registers |
| the count sampled on the rising ref edge | `tests/mutations/4_count_on_rising_edge.patch` | yes | edge_crossing |
| the rail check dropped from lock | `tests/mutations/5_no_rail_check.patch` | yes | cal_fail |
<!-- mutations end -->

### Logic through OpenROAD

`make flow` runs `pll_ctrl` through the stock OpenROAD-flow-scripts on sky130hd with `flow/config.mk` and
`flow/pll_ctrl.sdc`, on 2 threads, with every work product under `build/flow/`. Three Liberty corners of the kit are
timed in one run with a 5% derate (early 0.95, late 1.05): slow at ss and 1.60 V at both 100 C and -40 C, and fast
(ff, 1.95 V, -40 C). The slow figures are the worse of the two slow temperatures, and the script prints each one as
well. The kit has no Liberty above 100 C, so 125 C is not timed. ref is constrained at 10 ns and clk_cnt at 17.5 ns.
Each Gray count is bounded to one period of its source clock into the first stage of its synchroniser, with hold cut
(OpenSTA has no `-datapath_only`, so the bound ignores clock latency instead). rst_ni is a false path only into the
three reset synchronisers, and the comparator inputs only into their own synchronisers. Every other path between
the two clocks is timed, so a new crossing shows as a timing failure. The script prints the routing violations and
each corner's worst setup and hold slack from the flow's own reports, and exits non-zero when a report or a figure
is missing. The flow's `make lvs` fails as installed, so LVS of the logic is not claimed.

`make lint` also synthesises the logic with Yosys and runs `flow/netlist_check.py` on the generic netlist. It fails
when any flop other than a reset synchroniser takes rst_ni, or when a bit of bank_o, hold_o or pd_o is not driven
straight from a flop.

| Figure | Value |
|---|---|
| Routing violations | 0 |
| Setup slack, ss 100 C / ss -40 C / ff (ns) | 1.170 / 0.416 / 3.760 |
| Hold slack, ss 100 C / ss -40 C / ff (ns) | 0.276 / 0.176 / 0.085 |
| Standard cells | 1907, of which 243 are flip-flops |
| Cell area | 15,464 um2 at 37% utilization, die 43,504 um2 |
| Run time | 12.6 minutes of wall time and 15.9 minutes of CPU on 2 threads on a machine loaded to about 12 processes |

These figures come from `make flow` on commit 03c94aa. The worst slow path is now a trial bit in `band_search`, and
the window logic in `lock_detect` has 1.38 ns to spare at ss -40 C, where it had -1.32 ns before it was pipelined
(see the design note on the cold corner). Core utilization was lowered from 35% to 30%, because at 35% the detailed
router took 24 minutes to clear seven met1 violations, close to the flow bench's 30-minute allowance. The first run
missed setup at the slow corner by 6.14 ns, because the window arithmetic after the falling-edge count sample had
only half a cycle, and lock_detect registers the count again on the rising edge (see the design note on the count's
half cycle).

## Running it

The project needs the `signoff` command, ngspice 45, the SKY130 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under
`$FLOW_HOME`, Icarus Verilog, Verilator and Yosys with `read_slang`, as on the chip design machine. `signoff` is the
project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`.

On a fresh machine, install the Python packages (numpy, pytest, matplotlib, cocotb and klayout), build and test,
then run the whole sign-off of the core:

```
python3 -m pip install -r requirements.txt && make build test
make signoff
```

`bash .ci/run` does both, also installs the few system packages it needs, runs the detector's and pump's own
configurations, and prints `signoff/pending`.

| Target | What it runs |
|---|---|
| `make build` | Lints the logic with Verilator and Yosys, draws the layouts (`make gds`) and parses every netlist with the PDK models |
| `make test` | pytest for the measurement code in `bench/`, `model/`, `tb/`, `flow/` and `doc/` |
| `make sim BENCH=osc CORNER=ss_hot` | One bench at one corner (`model`, `loop`, `osc`, `pump`, `clkdiv`, `bank`, `replica`, `powerdown`) |
| `make loop CORNER=tt` | The loop bench at one corner, about 23 to 31 minutes of CPU |
| `make logic-bench` | The Icarus reset test and every cocotb case against the nominal model |
| `make mutations` | The logic bench on a copy with each of the five slips in `tests/mutations/`, about 20 minutes of CPU; rewrites the README's mutation table |
| `make flow` | The logic through OpenROAD on sky130hd, about 13 to 27 minutes on 2 threads, depending on load |
| `make noise CORNER=tt` | The noise sources and jitter estimate alone, on the plan's loop values |
| `make loop-whole CORNER=tt` | The whole transistor loop until the step has settled, about 70 minutes of CPU |
| `make crossings` | Each block's shortest bench at the corner crossings, about 55 minutes of CPU; rewrites `doc/crossings.md` |
| `make signoff` | `signoff run signoff/ocotillo.toml`, every bench at every corner |
| `make plots` | The plots in `doc/plots/` from the runs left in `build/`, and the layout pictures |
| `make results` | `doc/results.md` and the datasheet's results table from the last whole sign-off run |

## What is not met

`signoff/pending` lists every item that is not met, with its reason and best figure. Each design failure met so
far has a note in `doc/notes/`.

`signoff run --release` applies the release bars, under which an open item fails. On commit df88faa it gave SIGNOFF
PASS for `signoff/pfd.toml` and SIGNOFF PASS for `signoff/cp.toml`. It has not been run on
`signoff/ocotillo.toml`, whose pending list is not empty. In the CI run of commit 23d9f92 both drawn blocks' own
configurations gave SIGNOFF PASS, and `signoff/ocotillo.toml` gave SIGNOFF OPEN, with the static phase error at
ss_hot its only failing row and all four planted faults caught.

| Item | Best figure | Why |
|---|---|---|
| Static phase error at ss_hot | 34.82 ps against at most 30, worst of 8 samples | The nominal error runs from a few ps at vc_lo to -17 to -25 ps at vmid and vc_hi on the drawn blocks. Above vmid both down switches are off at the dn and dnb crossing, and the dn pulse's two edges lose unequal charge. Five attempts are recorded in the note on the static phase error on the drawn blocks, with no fix yet |
| Detector input match | nominal -0.2, -16.9 and -21.6 ps at tt (vc_lo, vmid, vc_hi) against the 5 ps aimed at | The same slope as above |
| Benches' copies of each other's blocks | | bench/cp.sp holds a copy of the detector's output buffers and bench/pfd.sp a copy of the pump's switches, to be kept in step by hand |
| Detector both-on pulse | 264 ps at ss_hot against the 150 to 250 ps planned | The wiring of the drawn reset loop |
| Pump charge at the slow, cold crossing | 6.73 fC at vc_hi against 4 at the corners | 38 fF of extracted capacitance on tailn |
| Kvco flatness | 0.83 of mid-window at vc_lo (ss_hot), 1.255 at the slow, cold crossing | Against 0.85 to 1.15 planned; the bandwidth and phase margin rows are met |
| Bank track window at two crossings | 0.922 and 0.973 us against at least 1 | The slew reference follows the bias resistor |
| Power-down floating nodes | 3 to 8 nodes between 20% and 80% of vdd | vcmon has no pd input |
| Model's hold-low bank profile | from a run without the tank swing | A tank-running run of the step costs about 30 minutes of CPU a corner |
| Bench run times | pump 215 to 278 s of CPU a sample, divider 46 to 82 s a sample, model 1221 to 1478 s a corner (noise decks 170 to 244 s), loop 1526 to 1701 s a corner, bank 203 to 214 s a corner and each 10 ms logic ramp 42 to 51 s, all in the CI run of 23d9f92 | Against 90 s, 60 s, 10 minutes (2 minutes), 15 minutes, 2 minutes and 30 s aimed at. Device evaluation sets the pump and loop times, and every step change tried moved their figures by more than their tolerance. The pump decks of the model are still settling when read, and Icarus running the logic is about 60% of a ramp |
| Filter C2 against the vctrl load | 0.197, 0.200 and 0.191 pF of pump and vcmon load at tt, ss_hot and ff_cold (replica bench, AC at 1 MHz, CI run of 23d9f92), against the 0.14 pF that C2 was sized from | The old figure came from a sawtooth in the pump bench and read about 30% low. The model's filter deck measures the whole load on vctrl, so the bandwidth and phase margin rows already include it, but C2 is not yet checked against the new figure |
| Tie pairs in the band search | none of 5 pairs at the measured hysteresis ends in two bands | The 1 us read after release still carries up to -22 to +4 mV of the release transient. Each run locks within one unit of the nearest band, which is what the search promises |
| Relock with the full-search fallback (stretch row) | 19.7, 20.98 and 16.98 us at tt, ss_hot and ff_cold (model bench, CI run of 23d9f92) against 15 | The model bench now reports the worse of relock (6.61, 8.89, 8.89 us) and relock_far. The stretch row gates nothing |
| Corner crossings | run on earlier circuits | To be run again on the present circuits |
| CI time | 48.2 minutes and 357.6 minutes of CPU on 8 cores in the CI run of 23d9f92 | Meets the 60 minutes, but not the 240 minutes of CPU allowed nor the 30 minutes aimed at. The pump samples, the loop and the model bench take 248 of the 358 CPU minutes and are 1.5 to 2.5 times over their aims. Two attempts are recorded in the note on CI time |

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One SPICE subcircuit a block, the coil model and pll_core |
| layout/ | The layout scripts of the detector and pump, on their shared device shapes |
| bench/ | ngspice decks and the scripts that measure and print figures |
| model/ | The sampled loop model, its parameter decks, the noise estimate and the model bench |
| rtl/, tb/ | Control logic in SystemVerilog, its cocotb bench, harness and Icarus reset test |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review table, design notes, crossings record and plots |
| tests/ | pytest for the measurement code; cases/ and faults/ |
