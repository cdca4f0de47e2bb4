# Model comparison on a small step

## Cause

The row model_agreement compared the model with the settling run on the 300 ps step only, and the comparison was not fair in three ways (design review K8 and K9):

- The transistor run and the model started from different states. While hold is high, vcmon's preset pulls vctrl towards vmid, so at the first ref edge after release vctrl sat 67.7 mV below the lock voltage at tt, 12.4 mV above it at ss_hot and 52.8 mV below it at ff_cold, with the zero node still near the lock voltage. The model started in lock.
- The model's pump was the 200 ps figure (up, down and offset from pulses of +-200 ps), not a charge table, so it missed the pump's larger gain on short pulses (doc/notes/model-pump-gain.md).
- The run stopped on the window mean alone, which can stand still while the zero node is still being charged.

A 30 ps step run this way read 38.7% of the step at tt, against the 20% of the row.

Starting the model from the run's own state and giving it the model bench's charge table was not enough. In a first run at each corner (signoff sim on commit c61e0ab with uncommitted changes) the 30 ps step read 17.4% at tt and 30.4% at ss_hot, and 2.7% at ff_cold. The model followed the first cycles to within 0.2 ps but settled 4 ps (tt) and 8 ps (ss_hot) nearer zero than the transistor run. The model bench's charge decks drive the detector straight from 50 ps ramps on both inputs. The settling run drives it as the core does, through pfd_tap on both pins, with fb's edge fitted to the fb pin's 20 to 80% rise (35 ps at tt, 44.7 ps at ss_hot, 28.5 ps at ff_cold) and loaded by the clk_cnt stage. At ss_hot and the lock voltage, three short decks gave the charge with fb in phase:

| Detector inputs at ss_hot, 0.835 V | Charge a cycle with fb in phase (fC) |
|---|---|
| 50 ps ramps on both inputs, the model bench's deck | +5.82 |
| As above, with vcmon on vctrl | +5.98 |
| 50 ps ramps through pfd_tap, with the settling run's loads | +6.67 |
| Ramp on ref, fitted fb edge, through pfd_tap with the settling run's loads | +11.4 |

A 1 us run of the first deck with fb in phase read 5.85 to 6.10 fC in every cycle, so the deck is settled. Most of the difference comes from fb's slower edge, which the fastest corner does not have, and which is why ff_cold agreed.

## Fix

The loop bench now runs two settling runs at each corner, on a 300 ps and a 30 ps step, and prints the worse of the two as `step_mismatch_pct`, with each under `step_300ps_mismatch_pct` and `step_30ps_mismatch_pct`.

- The model starts at the run's first ref edge after the step, from the run's own vctrl and zero node and its first phase error (`start_state` in `bench/loop.py`).
- Its pump is a charge table from -200 to +200 ps at the lock voltage, taken by `bench/loop_charge.sp` with the settling run's own detector inputs. fb is the fitted edge, delayed by each level in turn, and the table is referred to the pins, where fb lies 0.69 to 0.74 ps later than its set delay. Each level is read over its last four cycles as two pairs, because fb's clk_cnt load moves the charge by up to 2 fC from cycle to cycle at ff_cold.
- The run stops only when C1's charge over the last 10 cycles, taken as a phase error at the pump's gain, is within 1.25 ps a cycle as well. That charge is also added to the tail allowance of the comparison.
- The settling runs take a 40 ps step limit in place of 20 ps. At tt the 30 ps step's track moved by under 0.1 ps and the fb rise by 0.5 ps, for 37% fewer time points. At ss_hot the 30 ps figure moved from 5.26% to 7.38%, of which 0.8 points come from reading four cycles of each charge level in place of two.

The model bench's own charge table is unchanged. Its offset is listed in pending as `model_detector_inputs`.

## Measured

Loop bench, `signoff sim signoff/ocotillo.toml loop` at each corner with the bench as committed in bcfac02, with the detector and pump from their extraction and every other block from its schematic.

| Corner | 300 ps step (%) | 30 ps step (%) | Settling runs stopped at (us) | Bench CPU (s) |
|---|---|---|---|---|
| tt | 2.03 | 3.19 | 1.155 | 603 |
| ss_hot | 3.84 | 7.38 | 1.2 | 578 |
| ff_cold | 2.36 | 5.30 | 1.005 | 629 |

The CI run of commit 849d1bc gave the same row figures, 3.19, 7.38 and 5.30%. Before the fix the row read 6.01, 5.42 and 5.28% on the 300 ps step alone (CI run of commit e295f64). The charge deck takes 47 to 55 s of CPU a corner and each settling run 121 to 136 s, with three benches side by side on the machine.
