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
| ref | in | 100 MHz reference, CMOS levels |
| clk_core | out | 800 MHz core clock, drives 0.5 pF |
| fb | out | 100 MHz feedback clock, also the detector's input |
| clk_cnt | out | fb/2 for the control logic's counter |
| bank0 to bank39 | in | Oscillator bank, thermometer code. Band b sets bank0 to bankb, and a unit that is on lowers the frequency |
| icp0, icp1 | in | Pump current 440 uA times 0.75, 1.0, 1.25 or 1.5 for codes 0 to 3 (code 1 in normal use) |
| hold | in | Holds the detector in reset, ties vctrl to vmid and lets the bank settle fast |
| pd | in | Powers the bias, and with it every analog block, down |
| vc_hi, vc_mid, vc_lo | out | vctrl above 1.3 V, above 0.9 V, below 0.5 V (ratiometric to vdd, 10 mV hysteresis) |

## Operating conditions

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_hot | slow | 1.71 V | 125 C | high |
| ff_cold | fast | 1.89 V | -40 C | low |

## Results

Every figure below comes from the schematic, simulated by the benches of `signoff/ocotillo.toml` in one whole
`signoff run` (`.ci/run` of commit 1ac87bc in a fresh clone) at the three corners. Rows with mismatch take the worst of 8 fixed-seed
samples. The full table of rows, with the corner of each value, is in `results.md`, which `doc/results.py` makes
from that run.

| Figure | tt | ss_hot | ff_cold | Limit | Bench |
|---|---|---|---|---|---|
| Lowest frequency in the window (GHz) | 2.878 | 2.732 | 3.011 | at most 3.12 | osc |
| Highest frequency in the window (GHz) | 3.482 | 3.348 | 3.584 | at least 3.28 | osc |
| Worst overlap of adjacent bands (%) | 63.8 | 46.1 | 74.4 | at least 30 | osc |
| Kvco at vc_lo over Kvco at vmid | 0.937 | 0.831 | 0.892 | 0.85 to 1.15 (plan) | osc |
| Static phase error (ps) | 22.5 | 22.1 | 29.0 | at most 30 | pump |
| Reference spur (dBc) | -68.7 | -71.0 | -63.3 | at most -40 | pump |
| Core clock duty (%) | 50.93 | 51.09 | 50.94 | 47.5 to 52.5 | clkdiv |
| Bank unit turn-on window, hold low (us) | 1.94 | 1.92 | 1.80 | at least 1.0 | bank |
| Bank unit settling, hold high (us) | 0.12 | 0.20 | 0.07 | at most 0.5 | bank |
| Loop locked after a 300 ps step | yes | yes | yes | locked | loop, both runs |
| Settled phase error at the detector inputs (ps) | -15.9 | -31.0 | -11.4 | | loop, settling run |
| Power, loop and core clock buffer (mW) | 15.95 | 13.76 | 19.22 | at most 35 at tt | loop, ten cycles |

The static phase error is the worst over lock points at vc_lo, vmid and vc_hi, with the oscillator and divider as a
phase integrator of the oscillator gain measured at the corner. The loop bench judges lock by two runs from the
same lock point and 300 ps step. The settling run has the oscillator and dividers as a phase integrator fitted at
the corner, and the detector, pump, filter, bias and monitor on transistors. Ten reference cycles with every block
on transistors show the right edge count, a correction of the right sign and the power. The settled phase error is
measured at the detector's inputs, where the feedback edge is slower than the reference edge, and it differs from
the pump bench's figure. The design review traces this to the detector's input drivers (finding F1), whose repair
is listed in `signoff/pending`.

Jitter, bandwidth, phase margin, the temperature ramps, relock and the model's agreement with the transistors need
the loop model, which is not built yet. The control logic and its flow are not built yet either. Each of these
stands in `signoff/pending` with its reason.

![Loop at tt after a 300 ps step, settling run and ten transistor cycles, from the CI run of commit 1ac87bc](plots/lock_transient_tt.png)

![Oscillator bands at tt](plots/tuning_curves_tt.png)

## Blocks

| Cell | Function | MOSFETs |
|---|---|---|
| bias | Beta-multiplier with start-up, pump reference (a fraction of vdd over a res_high_po resistor), ladder for vmid and the monitor thresholds | 27 |
| pfd | Tri-state NAND detector with a reset delay, both-on pulse 150 to 250 ps, complementary outputs skewed to the pump's switch gates | 75 |
| cp | Zero-offset pump, current-steering up and down pairs, replica with its amplifier, dump follower | 48 |
| lpf | R1 17.6 kohm res_high_po with C1 16 pF, C2 MIM on vctrl | 0 |
| vcmon | Three comparators with hysteresis and the hold preset switch | 40 |
| vco | Complementary cross-coupled core with PMOS tail, 40-unit thermometer bank with slewed drivers, six varactor slices on distributed bias | 216 |
| coil | Pi model, 2.0 nH, Q of 10 at 3.2 GHz, 50 fF at each end | model |
| cml_div2 | CML divide-by-2 on nfet_01v8_lvt with resistive loads | 13 |
| cml2cmos | CML to rail-to-rail converter | 14 |
| tspc_div2 | TSPC divide-by-2, five instances | 11 |
| clk_buf | Core clock buffer with an integrating duty-cycle corrector | 14 |

Every MOSFET carries junction areas, and every net inside a block carries an estimated wire load until the block is
drawn. Design notes on each block are in `doc/notes/`.

## Loop

| Value | Setting |
|---|---|
| Pump current | 440 uA at code 1 |
| R1, C1, C2 | 17.6 kohm, 16 pF, 0.8 pF in all on vctrl |
| Oscillator gain | 53.5 MHz/V at the tt lock point, 56.8 MHz/V at mid-window (loop and osc benches, schematic, CI run) |
| Division | 32 |
| Control window | 0.5 to 1.3 V (vc_lo to vc_hi) |

The loop is a type-II, third-order loop with a crossover of about 2 MHz, a zero at 565 kHz and a closed-loop
bandwidth of about 3 MHz. The loop model that judges bandwidth and phase margin in every band is not built yet.
