# ocotillo-clock datasheet

ocotillo-clock is an integer-N charge-pump PLL for the core clock of a SKY130 system on chip. A 100 MHz reference
is multiplied by 32 in a complementary LC oscillator at 3.2 GHz, and the core clock (800 MHz) is taken after the
CML divide-by-2 and the first TSPC divide-by-2 through a buffer with a duty-cycle corrector. Three more TSPC stages
give the 100 MHz feedback clock, and a fifth gives clk_cnt (50 MHz) for the control logic's counter.

The charge pump is the zero-offset design. Its up and down switches are current-steering pairs that send the
current either to vctrl or to a dump node held at vctrl by a follower, and a replica of one up and one down branch,
both on, is held at vctrl by a small amplifier that sets the PMOS source current. The up and down currents are
therefore equal at whatever control voltage the loop settles on, with no trim.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ref | in | 100 MHz reference, CMOS levels. The figures assume 50 ps edges through 50 ohm |
| clk_core | out | 800 MHz core clock, drives 0.5 pF |
| fb | out | 100 MHz feedback clock, driven by its own buffer; the detector sees it through a buffer matched to the one on ref |
| clk_cnt | out | fb/2 for the control logic's counter |
| bank0 to bank39 | in | Oscillator bank, thermometer code. Band b sets bank0 to bankb, and a unit that is on lowers the frequency |
| icp0, icp1 | in | Pump current 440 uA times 0.75, 1.0, 1.25 or 1.5 for codes 0 to 3 (code 1 in normal use) |
| hold | in | Holds the detector in reset, ties vctrl to vmid and lets the bank settle fast |
| pd | in | Powers the analog blocks down and ties their floating nodes (oscillator, converter, core clock buffer) |
| vc_hi, vc_mid, vc_lo | out | vctrl above 1.3 V, above 0.9 V, below 0.5 V (ratiometric to vdd, 10 mV hysteresis) |

## Operating conditions

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_hot | slow | 1.71 V | 125 C | high |
| ff_cold | fast | 1.89 V | -40 C | low |

## Results

Every figure below comes from the CI run of commit 7665936 in a fresh clone. Rows with mismatch take the worst of 8
fixed-seed samples. Transistor figures come from the schematic with estimated wire loads, except the detector and
pump, which come from their extracted layouts. Model figures come from the sampled loop model, whose parameters the
model bench measures at that corner, and the ramps and relock come from the control logic in Icarus closed around
it. `doc/results.py` makes the full table of rows, with the source of each, in `results.md` from a whole sign-off
run. The static phase error misses at ss_hot and is listed with its cause in `signoff/pending`. The supply current with
pd high missed at tt and ff_cold in that run, and has been repaired since (see the power-down note).

| Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| Lowest / highest frequency in the window (GHz) | 2.878 / 3.482 | 2.732 / 3.348 | 3.011 / 3.584 | 3.12 / 3.28 covered | osc bench |
| Worst overlap of adjacent bands (%) | 63.9 | 46.2 | 74.4 | at least 30 | osc bench |
| Static phase error, worst of 8 mismatch samples (ps) | 26.7 | 33.0 | 25.9 | at most 30 | pump bench, pfd and cp extracted, missed at ss_hot |
| Reference spur, worst of 8 samples (dBc) | -69.2 | -70.6 | -68.5 | at most -40 | pump bench, pfd and cp extracted |
| Core clock duty, worst of 8 samples (%) | 50.85 | 50.89 | 50.84 | 47.5 to 52.5 | clkdiv bench |
| Integrated jitter, 10 kHz to 40 MHz (ps, estimate) | 0.215 | 0.214 | 0.269 | at most 1.5 (1.2 stretch) | model bench, noise estimate |
| Closed-loop bandwidth, worst point (MHz) | 3.88 | 2.47 | 4.18 | 2 to 5 | model bench |
| Smallest phase margin (deg) | 59.8 | 61.5 | 57.4 | at least 55 | model bench |
| Peak phase error over both 10 ms ramps (ps) | 70.0 | 96.4 | 53.1 | at most 500 | model bench, logic around the model |
| Lock held through both ramps | yes | yes | yes | yes | model bench, logic around the model |
| Relock after the reference returns (us) | 6.61 | 8.89 | 8.89 | at most 15 (stretch) | model bench, logic around the model |
| Loop locked after a 300 ps step | yes | yes | yes | locked | loop bench, both runs |
| Model against the settling run after the step (% of the step) | 9.5 | 7.1 | 7.7 | at most 20 | loop bench |
| Power of the loop and core clock buffer (mW) | 16.18 | | | at most 35 at tt | loop bench, ten cycles |
| Logic bench failures / cases / unknown outputs after reset | 0 / 10 / 0 | | | 0 / at least 5 / 0 | logic bench |
| Bank track window / hold settling (us) | 1.93 / 0.10 | 1.92 / 0.18 | 1.79 / 0.06 | at least 1.0 / at most 0.5 | bank bench |
| Bank shift under hold (bands) | 0.007 | 0.005 | 0.013 | at most 0.25 | bank bench, tank running |
| Replica overshoot (%) / pd recovery (us) | 2.54 / 0.51 | 0.83 / 0.62 | 6.15 / 0.45 | at most 25 / at most 2 | replica bench, cp extracted |
| Supply current with pd high (uA) | 155.3 | 2.2 | 594.3 | at most 100 | powerdown bench with hold low, missed at tt and ff_cold; 0.16, 6.7 and 30.2 since the repair (make powerdown) |

The static phase error is measured at the ref and fb pins, the worst over lock points at vc_lo, vmid and vc_hi, with
fb from a real divider stage and its drivers and the oscillator as a phase integrator of the gain measured at the
corner. The nominal error runs from about +7 ps at vc_lo to about -20 ps at vc_hi at every corner, so mismatch has
less room than the 5 ps nominal that was aimed at (see `signoff/pending`).

Jitter is an estimate, not the jitter of a simulated run: ngspice has no periodic noise analysis and its devices are
silent in transient. The oscillator's noise comes from its impulse sensitivity (12 charge kicks in one transient)
and .noise at 8 bias points over the cycle, and the pump, R1, bias, divider and detector from .noise at their bias
points. Each source is shaped by the loop and integrated from 10 kHz to 40 MHz. The reference is taken as
noiseless. The bias generator's flicker, mirrored into the oscillator tail, is still the largest source after the
tail gate's low-pass.

The loop is judged at every corner by two runs from the same lock point and 300 ps step. The settling run has the
oscillator and dividers as a phase integrator fitted at the corner, and the detector, pump, filter, bias and monitor
on transistors. Ten reference cycles with every block on transistors show the right edge count, a correction of the
right sign and the power. The model is compared with the settling run's phase-error track after the step.

![Phase noise at tt by source, estimated from .noise and the impulse sensitivity on the plan's loop values (make noise CORNER=tt, schematic)](plots/phase_noise_tt.png)

![Loop at tt after a 300 ps step, settling run and ten transistor cycles, with the extracted detector and pump, from the CI run of commit 7665936](plots/lock_transient_tt.png)

![Oscillator bands at tt](plots/tuning_curves_tt.png)

## Blocks

| Cell | Function | MOSFETs |
|---|---|---|
| bias | Beta-multiplier with start-up, pump reference (a fraction of vdd over a res_high_po resistor), ladder for vmid and the monitor thresholds | 27 |
| pfd_tap | Detector input buffer, one on ref and one on fb, each hung on its pin | 4 |
| fb_drv | Driver of the fb pin, which also clocks the clk_cnt stage | 4 |
| pfd | Tri-state NAND detector, both-on pulse 150 to 250 ps, complementary outputs skewed to the pump's switch gates, drawn | 74 |
| cp | Zero-offset pump, current-steering up and down pairs, replica with its compensated amplifier, dump follower, drawn | 48 |
| lpf | R1 17.6 kohm res_high_po with C1 16 pF, C2 MIM on vctrl | 0 |
| vcmon | Three comparators with hysteresis and the hold preset switch | 40 |
| vco | Complementary cross-coupled core with a PMOS tail whose gate is low-passed, 40 thermometer bank units with slewed drivers, six varactor slices on distributed bias | 229 |
| coil | Pi model, 2.0 nH, Q of 10 at 3.2 GHz, 50 fF at each end | model |
| cml_div2 | CML divide-by-2 on nfet_01v8_lvt with resistive loads | 13 |
| cml2cmos | CML to rail-to-rail converter | 20 |
| tspc_div2 | TSPC divide-by-2 with a power-down pull-up on its latch, five instances | 14 |
| clk_buf | Core clock buffer with an integrating duty-cycle corrector | 20 |

Every MOSFET carries junction areas, and every net inside an undrawn block carries an estimated wire load. Design notes on each block are in `doc/notes/`, and the crossings of the corners in `doc/crossings.md`.

## Drawn blocks

The detector and the pump are drawn (`layout/pfd.py`, `layout/cp.py`) and simulated from their extraction in every
bench that holds them. Every other block is simulated from its schematic.

| Block | Size (um) | Area (um2) | DRC (KLayout and Magic) | LVS | Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|---|---|---|
| pfd | 78.9 x 19.7 | 1557.1 | clean | match | pulse skew (ps) | 1.65 | 4.65 | 0.01 | at most 5 |
| cp | 256.5 x 106.2 | 27249 | clean | match | net charge of equal pulses (fC) | 1.23 | 3.58 | 3.75 | at most 4 |

These figures come from the extracted layouts, by `signoff run signoff/pfd.toml` and `signoff run signoff/cp.toml`.
The detector's both-on pulse on the layout is 222, 264 and 192 ps at tt, ss_hot and ff_cold. At the slow, cold
crossing (ss, 1.71 V, -40 C) the extracted pump's net charge is 6.73 fC at vc_hi, over the 4 fC that the corners
hold (see `signoff/pending`).

![Detector layout (python3 doc/layout_plot.py, from build/gds/pfd.gds)](layout_pfd.png)

![Pump layout (python3 doc/layout_plot.py, from build/gds/cp.gds)](layout_cp.png)

## Loop

| Value | Setting |
|---|---|
| Pump current | 440 uA at code 1 |
| R1, C1, C2 | 17.6 kohm, 16 pF, 0.8 pF in all on vctrl |
| Division | 32 |
| Control window | 0.5 to 1.3 V (vc_lo to vc_hi) |

The loop is a type-II, third-order loop. The model bench judges bandwidth and phase margin from the sampled open
loop in every band that holds 3.2 GHz, at vc_lo, vmid and vc_hi, with the pump current, Kvco and filter measured at
the corner.

## Control logic

`pll_ctrl` (README, Control logic) starts the loop, searches the band with the loop closed, detects lock and loss of
lock, and tracks temperature one bank unit at a time. It is clocked by ref, and only its clk_cnt counter and the
reference watchdog run on clk_cnt.
