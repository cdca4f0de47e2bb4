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

Every figure below comes from the CI run of commit 2bc9e54 in a fresh clone with an empty HOME, with 8 fixed-seed
mismatch samples where the row asks for them, and the verdict of each of the three configurations was SIGNOFF OPEN.
On the redrawn pump the static phase error is met at every corner. Every failing row is listed: the nominal spread
across the window and the pump's gain ratio on the core, the detector-driven charge on the pump's configuration and
the pump-loaded skew on the detector's.

| Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| Lowest / highest frequency in the window (GHz) | 2.878 / 3.482 | 2.732 / 3.348 | 3.011 / 3.584 | 3.12 / 3.28 covered | osc bench |
| Worst overlap of adjacent bands (%) | 63.9 | 46.2 | 74.4 | at least 30 | osc bench |
| Static phase error, worst of 8 mismatch samples (ps) | 22.1 | 24.5 | 24.4 | at most 30 | pump bench, pfd and cp extracted |
| Nominal static phase error at vc_lo / vmid / vc_hi (ps) | +2.8 / -12.6 / -20.3 | -6.4 / -20.0 / -22.0 | +13.0 / -8.0 / -21.2 | spread at most 10 (own row, missed) | pump bench, no mismatch |
| Reference spur, worst of 8 samples (dBc) | -67.6 | -68.9 | -66.5 | at most -40 | pump bench, pfd and cp extracted |
| Core clock duty, worst of 8 samples (%) | 50.83 | 50.77 | 50.85 | 47.5 to 52.5 | clkdiv bench |
| Integrated jitter, 10 kHz to 40 MHz (ps, estimate) | 0.212 | 0.199 | 0.288 | at most 1.5 (1.2 stretch) | model bench, noise estimate |
| Closed-loop bandwidth, worst point (MHz) | 3.79 | 2.30 | 4.11 | 2 to 5 | model bench, with the pump's small-signal gain |
| Pump charge slope over +-20 ps against +-200 ps | 1.371 | 1.346 | 1.327 | at most 1.1 (own row, missed) | model bench, pfd and cp extracted |
| Smallest phase margin (deg) | 62.9 | 64.1 | 59.6 | at least 55 | model bench |
| Peak phase error over both 10 ms ramps (ps) | 74.1 | 82.8 | 67.2 | at most 500 | model bench, logic around the model |
| Lock held through both ramps | yes | yes | yes | yes | model bench, logic around the model |
| Relock after the reference returns, worse of the narrow search and the full-search fallback (us) | 19.7 | 20.98 | 16.98 | at most 15 (stretch, missed) | model bench, logic around the model |
| Loop locked after a 300 ps step | yes | yes | yes | locked | loop bench, both runs |
| Model against the settling run after the step (% of the step) | 6.0 | 5.3 | 5.4 | at most 20 | loop bench |
| Power of the loop and core clock buffer (mW) | 16.18 | | | at most 35 at tt | loop bench, ten cycles |
| Logic bench failures / cases / unknown outputs after reset | 0 / 11 / 0 | | | 0 / at least 5 / 0 | logic bench |
| Routing violations / setup and hold slack, slow (worse of 100 C and -40 C) and fast (ns) | 0 / 0.416, 0.176, 3.760, 0.085 | | | 0 / at least 0 | flow bench, routed logic |
| Bank track window / hold settling (us) | 1.93 / 0.10 | 1.91 / 0.18 | 1.79 / 0.06 | at least 1.0 / at most 0.5 | bank bench |
| Bank shift under hold (bands) | 0.007 | 0.005 | 0.013 | at most 0.25 | bank bench, tank running |
| Replica overshoot (%) / pd recovery (us) | 1.84 / 0.50 | 0.47 / 0.62 | 5.02 / 0.45 | at most 25 / at most 2 | replica bench, cp extracted |
| Supply current with pd high (uA) | 0.11 | 6.7 | 30.2 | at most 100 | powerdown bench, hold high |

Jitter is an estimate from .noise and the oscillator's impulse sensitivity, integrated with each source shaped by
the loop, with the reference taken as noiseless. It is never the jitter of a noiseless transient run.

The model bench measures the pump's charge a cycle against phase error from +-10 to +-200 ps at each lock point, on
the extracted detector and pump, and takes the slope over +-20 ps, which a lock pulse sees, for bandwidth, phase
margin and jitter. That slope is 1.33 to 1.37 times the slope over +-200 ps, so with the old filter the bandwidth
reached 5.41 MHz at tt and 5.68 MHz at ff_cold (model bench runs by hand, note "Pump gain at the lock pulse in the loop
model"). R1 is now 13.2 kohm and C1 20.8 pF, which leaves at least 15% to spare inside 2 to 5 MHz at every corner
with the phase margin at 59.6 deg or more. The sampled plant takes the whole charge table, the varactor load on
vctrl comes from a run with the tank running, and the pump, filter and slew decks also run at -40 and 125 C for the
temperature ramps.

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
children's CPU included. The CI run of commit 2bc9e54 in a fresh clone with an empty HOME on 8 cores took 48.8
minutes of wall time and 219.4 minutes of CPU, inside the 60 minutes and the 240 minutes of CPU that CI must keep to
(30 minutes and 200 minutes of CPU are aimed at), with the core's spec check 37.2 minutes (2234 s), its planted
faults 3.4 minutes (204 s) and the drawn blocks' configurations the 7 minutes after it. A repeat in a fresh clone
on commit 4c43a2a, which changed only documents, took 45.2 minutes and 215.3 minutes of CPU, with every figure of
the three configurations the same. That run and the one before
it (commit eb18b34, 36.8 minutes and 266.9 minutes of CPU) ran on a machine with 8 AMD EPYC cores. The loop bench,
whose decks the two commits changed only in the model's pump deck, took 1013 to 1092 s of CPU a corner in the run of
eb18b34 against 1734 to 1925 s in the run of a793bde at about the same load, so this machine runs the same decks
about 1.7 times as fast as the one that ran the earlier CI runs (69.6 minutes and 504.5 minutes of CPU on a793bde,
71.5 and 519.0 on 6df30f9). On that machine the same CI would most likely have taken over 240 minutes of CPU.

In the run of eb18b34 sign-off started every run at once and the drawn blocks' configurations ran beside the core's,
so the load stood at about 20 on the 8 cores for the first 20 minutes, and the loop, model and oscillator runs,
which ran in that time, took 1.3 to 1.9 times the CPU that they took in the next run. Since 2bc9e54 sign-off starts half as many of the core's runs as there are cores, and
the drawn blocks' configurations follow the core's. The load then stayed at 8 to 9 while the loop and model benches
ran and at 4 while the pump samples ran. Each bench's time a run, read from /proc by sampling every process of the
clone every 2 s (the wall time is from the first to the last process of a run, processes shorter than 2 s are
missed, and the command benches' own Python is left out):

| Bench | Runs | Wall time a run (s) | CPU a run (s) | CPU in all (min) | CI run of eb18b34 (CPU a run, s) | Alone (CPU a run, s) |
|---|---|---|---|---|---|---|
| pump | 27 | 88 to 213 | 90 to 214 | 72.1 | 122 to 177 | 128 to 248 |
| model | 3 | 263 to 315 | 698 to 853 | 38.7 | 1281 to 1489 | 869 to 1369 |
| loop | 3 | 369 to 402 | 605 to 639 | 31.3 | 1013 to 1092 | 878 to 961 |
| cp (its own configuration, two benches) | 6 | 166 to 277 | 167 to 276 | 21.1 | 117 to 227 | 106 to 194 |
| clkdiv | 24 | 26 to 40 | 26 to 41 | 13.2 | 23 to 39 | 28 to 44 |
| osc | 3 | 163 to 217 | 164 to 217 | 9.7 | 247 to 391 | 224 to 263 |
| planted faults of the core | 3 | 22 to 199 | 19 to 338 | 7.2 | 19 to 253 | not run |
| flow | 1 | 288 | 384 | 6.4 | 572 | 386 |
| bank | 3 | 87 to 101 | 88 to 101 | 4.7 | 81 to 94 | 99 to 106 |
| replica | 3 | 62 to 64 | 62 to 65 | 3.2 | 48 to 49 | 49 to 53 |
| pfd (its own configuration, two benches) | 6 | 8 to 57 | 9 to 57 | 2.6 | 9 to 46 | 8 to 33 |
| logic | 1 | 58 | 59 | 1.0 | 63 | 52 |
| powerdown | 3 | 2 to 8 | 4 to 9 | 0.3 | 3 to 10 | 3 to 7 |

The pump samples ran four at a time in the run of 2bc9e54 and eight at a time in the run before it, beside the
drawn blocks' pump runs, and their CPU a run spread from 90 to 214 s in the later run, so this table does not show
what sets a pump sample's time.

Each bench was then timed alone once, on commit 2bc9e54 in a fresh clone, by `signoff sim signoff/ocotillo.toml
BENCH` (and the same on `signoff/cp.toml` and `signoff/pfd.toml`) one bench after the other with nothing else
running: the model bench one corner at a time, the loop bench its three corners at once, and every other bench eight
runs at once. That took 246 minutes of CPU in all (by `time`, sign-off's own included), more than the whole CI run
of 2bc9e54, because the machine ran slower in those hours: a shortened pump deck of the model bench, kept as a
reference, took 18.4 s of CPU on the idle machine before the CI runs, 20.1 s after the timing and 21.0 to 23.0 s
beside its runs, and the loop bench took 878 to 961 s a corner alone against 605 to 639 s in the CI run and 641 s
at tt run by hand before it. The figures of one machine thus moved by up to half
from hour to hour, which the 48.8 minutes and 219.4 minutes of CPU of the run of record do not show. Those two runs
kept the model bench's deck results in the build folder, which sign-off copies into each planted fault's copy, so
under the R1 fault only the filter deck was simulated again. That cache is gone, and every bench simulates every
deck in its own run, faults included (note "Model bench under the planted R1 fault"). Each cut was checked
against the bench's own figures before and after, run side by side on a machine shared with other runs, and held
to these tolerances: static phase error within 1 ps a lock point and spur within 1 dB (pump, KLU solver, and the
idle pump taken out, which moved them by at most 0.42 ps and 0.71 dB), duty within 0.05 points, edges within
0.5 ps and power within 0.5% (clkdiv, exact trial averages), and before those duty within 0.01 points where the old
reading had settled (clkdiv, whose old reading at ss_hot had not, so its duty rose by 0.14 to 0.18 points), model
agreement within 1 point, power exact and settled error within 2 ps (loop, settling run stopped once decided), every
figure identical (loop, the lock point's shorter search), bandwidth, phase margin and ramp error identical and jitter
within 5% (model, fewer oscillator points and the noise band from the oscillator table), every figure identical
(the loop model's faster step), every bank figure within 0.05 MHz or 5 fs (bank, shorter
tank run), and every replica figure identical (KLU solver), and every loop figure identical at tt and ss_hot, with
two figures that set no row moving by 0.2 ps at ff_cold (loop, ten cycles started from the probe's operating point),
and net charge within 0.04 fC and edge times identical (the drawn blocks' pump decks, KLU solver). One cut also
mended a reading, so its figures moved by more: the model's pump table now comes from decks that hold vctrl, with
the lock points from the gain decks, because the old decks stepped vctrl and were read before they settled (note
"Pump charge decks not settled at their reading"). The ramp phase error moved from 95.2, 93.7 and 95.1 ps to 74.1,
82.8 and 67.2 ps at tt, ss_hot and ff_cold, the loop bench's model agreement, whose model takes the same pump deck,
from 6.01, 5.14 and 5.68% to 6.00, 5.34 and 5.40%, and every other row of the model bench is unchanged. The design
notes on each bench's run time give the before and after figures and the cuts that were tried and dropped because
they moved a figure.

## Drawn blocks

The detector and the pump are drawn by `layout/pfd.py` and `layout/cp.py`, short scripts on KLayout's `klayout.db`
that place the kit's devices and wire them, with the device and contact shapes in `layout/devices.py`. `make gds`
writes `build/gds/pfd.gds` and `build/gds/cp.gds`. Each block has its own configuration of kind analog
(`signoff/pfd.toml`, `signoff/cp.toml`) with DRC in KLayout's deck and Magic's full rules, LVS by Magic and netgen,
extraction, and one row on the block alone. In `signoff/ocotillo.toml` both blocks are simulated from their
extraction, so the pump, replica, loop and model benches run the two extracted netlists together at every corner.

| Block | Size (um) | Area (um2) | DRC | LVS | Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|---|---|---|
| pfd | 78.9 x 19.7 | 1557.1 | clean | match | pulse skew, pump switches' copy (ps) | 1.65 | 4.65 | 0.01 | at most 5 |
| pfd | | | | | pulse skew, drawn pump (ps, own row) | 2.40 | 5.72 | 0.48 | at most 5, missed |
| cp | 221.2 x 142.5 | 31536 | clean | match | net charge of equal 200 ps pulses (fC) | 1.07 | 1.80 | 3.04 | at most 4 |
| cp | | | | | net charge on the drawn detector's pulses (fC, own row) | 7.50 | 6.11 | 11.77 | at most 4, missed |

The pfd figures come from `signoff run signoff/pfd.toml` and the cp figures from `signoff run signoff/cp.toml` in the CI run of commit 2bc9e54, each
on the extracted layout (capacitance only). Each configuration now lists both blocks, so DRC and LVS run on both in
each. The second bench of each drives or loads the block with the other drawn block itself, and shows the dn pair's
handover that the pump bench's window spread shows. The detector's pulses are timed where each output crosses its
complement, because each pump switch pair steers its current there. The up and down paths of the detector are
mirror images about the reset gate. The pump's output and replica sources and tails are interleaved in matched
units with shorted dummies at the row ends, each switch pair sits over its own tail with tailn and tailp strapped on
the drain line (21.5 and 40.8 fF of wiring against 38.0 and 74.8 in the first drawing), every track is set by hand in
a table with supply shields between vctrl and vbpc and between dump and its neighbours, taps form rings round the
rows, and the script asserts that each matched pair's centroids coincide. The dn switches and their replica are
low-threshold devices. At the slow, cold crossing (ss, 1.71 V, -40 C) the net charge is 3.06 fC at vc_hi, against
6.73 fC on the first drawing (note "Pump layout redraw"). The planted fault `tests/faults/cp_replica_tail_unit.patch`
leaves a replica tail unit out of the tail row, and LVS finds it.

With both drawn blocks in the pump bench, the nominal static phase error at the worst lock point is 20.3, 22.0 and
21.2 ps at tt, ss_hot and ff_cold in the CI runs of commits a793bde and 2bc9e54. In the run of 2bc9e54 the loop bench
on the extracted blocks locked at every corner, with a model agreement of 6.00, 5.34 and 5.40 % and 16.18 mW at tt.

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

`make build` lints `rtl/` with Verilator (`--lint-only -Wall`), synthesises it with Yosys and runs the netlist check, and any warning fails (`make lint` runs this step alone). `make logic-bench` runs the Icarus reset test and then every cocotb case in `tb/test_pll_ctrl.py` against a plant typed in from the plan (`tests/cases/plan_plant.json`, written by `model/plan_plant.py`): the band plan of 2.85 to 3.60 GHz in 40 units with Kvco 57 MHz/V, 440 uA of pump current, the filter of `ip/lpf.spice`, 10 mV of comparator hysteresis and the bank's slew, with the drift over temperature typed in from one oscillator table. A test measures `ip/lpf.spice` in ngspice and fails when a committed plant's R1 or C1 differs from it by over 3%. The cases whose outcome rests on the plant are judged on the measured plant at every corner by the model bench (below), so no row rests on a plant that an earlier run wrote. The reset test releases rst_ni at 0, 0.3, 2.5, 4.9, 5.0, 7.5 and 9.9 ns after a ref edge. Each time it counts output bits left x or z at assertion, in reset and after release at every register address, and checks that pd falls on the third ref edge and that the bank first moves exactly 503 edges later, one unit a step. The model is stepped once a reference cycle, and clk_cnt toggles at each feedback edge that it returns, so in lock the clk_cnt edges fall where the model puts them, within a few ps of the ref edges. A small Verilog harness (`tb/harness.sv`) plays up to 64 steps back through the logic between wake-ups of Python and stops after any step that changes the logic's outputs, so every step sees the outputs that it would see alone. A failing case is printed as a failure and does not stop the others.

Every case also checks the mechanisms that the design relies on, on every loop that it runs:

- the bank moves at most one unit a reference cycle, and bank and hold each change at most once a cycle;
- hold rises only under power-down, after a lock drop or at the end of a 1 us search read, and each code under hold lasts at least the 1 us bank settle;
- every lock comes at least two windows (2.56 us) after the last fall of hold, with the band unchanged since then.

| Case | What is checked | Result on the plan plant | CPU (s) |
|---|---|---|---|
| cold_start | Locks from reset at 27 C and holds lock for 20 windows with vctrl inside the window | Lock after 19.69 us in band 17 at 0.818 V, settled phase error 0.0 ps, no drop | 0.2 |
| band_search | 50 runs with the band plan scaled over the span in which codes 1 to 38 hold 3.2 GHz at vc_mid, kept within 0.93 to 1.07, each from its own start phase, five of them pairs placed the plant's hysteresis above and below a tie between two bands; each run must lock within one unit of the band nearest 3.2 GHz | 50 of 50 lock within one unit, in bands 5 to 30, the slowest after 21.97 us; 1 of the 5 tie pairs ends in two bands | 4.7 |
| cal_fail | Band plan scaled by 0.85 and 1.20, which put 3.2 GHz outside the bank, and by the two scales at which code 0 phase-locks at 0.81 of vdd and code 39 at 0.199 of vdd, so that only the rail check refuses lock | cal_fail after 59.06 us (band 0) and 54.06 us (band 39), lock never claimed; at 0.8857 and 1.1251 the loop held vctrl at 1.459 and 0.355 V | 1.3 |
| ramp_cold | Banded at -40 C, then 10 ms (1,000,000 reference cycles) to 125 C | Peak phase error 64.8 ps, lock held, band 20 to 15 | 27.9 |
| ramp_hot | Banded at 125 C, then 10 ms to -40 C | Peak phase error 64.9 ps, lock held, band 14 to 19 | 26.1 |
| relock | The reference stops for 20 us, with the model stepping on its own feedback edges and dn held on, then returns; relock must take at most two search trials and 10 us | Lock status cleared 205.0 ns after the stop, relock 8.91 us after the return, 3 codes under hold | 0.3 |
| relock_far | As relock, with the band plan made 3% faster while the reference is away, so the search around the held band ends on its edge and falls back to the full search | Relock 20.98 us after the return, band 17 to 22 | 0.3 |
| lock_slip | After lock, vctrl is pinned 20 mV below vc_hi with the oscillator 25 MHz slow (one feedback cycle a window) | Lock dropped after 3 windows (3.84 us) and was not claimed again | 0.2 |
| edge_after_ref | Pump offset of -3 fC, so the feedback edge settles just after ref, held for 20 windows | Feedback edge 6.8 ps after ref, no drop | 0.1 |
| edge_crossing | Pump offset swept +3, -3 and +3 fC, so the feedback edge crosses ref twice, with one clk_cnt cycle left out first (a plain sweep cannot catch a count read on the wrong edge, because the carried difference cancels a one-count misread) | Feedback edge from -6.8 to +6.8 ps, two crossings, no drop | 0.3 |
| registers | Reset values, power-down with enable low, band override with icp code 2, and a restart 300 cycles into a search | All as in the register table, lock 19.69 us after the restart in band 17 | 0.1 |

These results come from `make logic-bench` on the plan plant, run by hand on commit PLANRUN, which took 62 s of CPU for the cases. relock takes three codes under hold, two trials and the final code, because hold cannot tell a trial from the final settle. Its 8.91 us leaves 1.09 us to the 10 us check. The bench prints `failures`, `cases` and `reset_x` for sign-off. The planted fault in `tests/faults/` makes the watchdog sample ref itself, which sign-off's fault check reruns on this bench. The model bench runs cold_start, band_search, cal_fail, both ramps, relock and relock_far at each corner on that corner's own parameter file, two runs side by side, and prints the count of failed cases as `logic_failures` for the row `model_logic_failures`. Its band_search and cal_fail scales follow the plant, because the bank's range moves with the corner:

```
python3 tb/run.py --params FILE.json --cases ramp_cold,relock,relock_far,cold_start --build DIR --results OUT.json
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
| `make loop CORNER=tt` | The loop bench at one corner, about 10 to 16 minutes of CPU (CI runs of 2bc9e54 and 4c43a2a, and the bench timed alone) |
| `make logic-bench` | The Icarus reset test and every cocotb case against the plant typed in from the plan |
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
`signoff/ocotillo.toml`, whose pending list is not empty. In the CI run of commit 2bc9e54 both drawn blocks' own
configurations gave SIGNOFF OPEN, each with its second bench's row as the only failing row, and
`signoff/ocotillo.toml` gave SIGNOFF OPEN, with the window spread and the pump's gain ratio as its failing rows, both
listed, and all five planted faults were caught.

| Item | Best figure | Why |
|---|---|---|
| Nominal spread across the window | 23.0, 15.7 and 34.2 ps at tt, ss_hot and ff_cold against at most 10 | Above vmid both down switches are off at the dn and dnb crossing, and the dn pulse's two edges lose unequal charge. The longer reset with low-threshold dn switches and cross-coupled output stages were tried and not kept (note "Pump handover and the detector's reset") |
| Pump gain ratio | 1.371, 1.346 and 1.327 against at most 1.1 | A lock pulse is too short for dn to settle. The loop filter is recentred for the small-signal gain, so the bandwidth and phase margin rows hold with it |
| Pump charge on the detector's pulses | 7.48, 6.11 and 11.77 fC against 4 | The same handover gap as the spread |
| Detector skew under the drawn pump | 5.72 ps at ss_hot against 5 | dn narrows more than up under the pump's gate load |
| Detector input match | nominal +2.8, -12.6 and -20.3 ps at tt (vc_lo, vmid, vc_hi) against the 5 ps aimed at | The same slope as the spread |
| Pump bench load on vctrl | the oscillator on vctrl moved the error by at most 2 ps and the spur by 1.7 to 3.4 dB, for twice the bench's CPU | Not kept, for CI's time |
| Small-step model comparison | 38.7% of a 30 ps step at tt against 20 | The transistor run's error rises in the first cycle after the step, and that lag is not traced |
| Detector both-on pulse | 264 ps at ss_hot against the 150 to 250 ps planned | The wiring of the drawn reset loop |
| Kvco flatness | 0.83 of mid-window at vc_lo (ss_hot), 1.255 at the slow, cold crossing | Against 0.85 to 1.15 planned; the bandwidth and phase margin rows are met |
| Bank track window at two crossings | 0.922 and 0.973 us against at least 1 | The slew reference follows the bias resistor |
| Power-down floating nodes | 3 to 8 nodes between 20% and 80% of vdd | vcmon has no pd input |
| Model's hold-low bank profile | from a run without the tank swing | A tank-running run of the step costs about 30 minutes of CPU a corner |
| Bench run times | pump 90 to 214 s of CPU a sample, model 698 to 853 s a corner and each 10 ms logic ramp 26.4 to 30.1 s, in the CI run of 2bc9e54 | Against 90 s, 10 minutes and 30 s aimed at. Device evaluation sets the pump time, and every step change tried moved its figures by more than their tolerance. The model's pump, oscillator and bank decks hold most of its time, and Icarus running the logic is about 60% of a ramp. The divider (26 to 41 s a sample), loop (605 to 639 s a corner), bank (88 to 101 s a corner) and noise decks (67 to 93 s a corner) meet their aims in that run |
| Filter C2 against the vctrl load | 0.197, 0.200 and 0.191 pF of pump and vcmon load at tt, ss_hot and ff_cold (replica bench, AC at 1 MHz, CI run of 23d9f92), against the 0.14 pF that C2 was sized from | The old figure came from a sawtooth in the pump bench and read about 30% low. The model's filter deck measures the whole load on vctrl, so the bandwidth and phase margin rows already include it, but C2 is not yet checked against the new figure |
| Tie pairs in the band search | none of 5 pairs at the measured hysteresis ends in two bands | The 1 us read after release still carries up to -22 to +4 mV of the release transient. Each run locks within one unit of the nearest band, which is what the search promises |
| Relock with the full-search fallback (stretch row) | 19.7, 20.98 and 16.98 us at tt, ss_hot and ff_cold (model bench, CI runs of 23d9f92 and a793bde) against 15 | The model bench now reports the worse of relock (6.61, 8.89, 8.89 us) and relock_far. The stretch row gates nothing |
| Corner crossings | run on earlier circuits | To be run again on the present circuits |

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
