# Floating nodes in power-down

## Cause

Only the bias generator had a pd input. With pd high it stops every mirror, and the blocks that it feeds were left with nodes that nothing drove. An operating point of `pll_core` at tt with pd high and every bank bit low drew 1.17 mA, and 276 of the 395 nodes of the oscillator, dividers, converter, buffer, monitor and filter sat between 20% and 80% of vdd.

- The input bias vb of clk_buf comes from its integrator, which stops with its tail. vb settled at 0.88 V, so the whole driver chain into the 0.5 pF load sat near its threshold and carried most of the current.
- The mid node of cml2cmos sat between two nearly-off mirrors at 0.37 V.
- The varactor ladder of the oscillator (16 kohm) kept its 112 uA, and its well follower output vw followed vctrl, which nothing drives in power-down.
- Every bank unit's switch bias and its two plates floated at 0.81 V, because both slew mirrors stop with ib_vco.

## Fix

pd is now a port of vco, cml2cmos and clk_buf, wired in `pll_core`. Each block makes its own pdb.

- vco: ib_vco is pulled to vdd, the ladder has an NMOS foot switch, vw is pulled to vdd and fd and vctrl to ground. The slew mirrors' diodes are cut and nslew is pulled to vdd, so every unit's current sources are fully on and its switch bias sits at the rail that its bank bit selects. The PMOS diode's cut switch sits in its source. In its drain, the switch's own source sat a diode drop below vdd and barely conducted at ff_cold, which pulled pslew down and halved the bank's turn-off window to 0.96 us (the row asks for 1.0 us).
- cml2cmos: the loads a and b go to vdd and mid and c to ground, so the output is held low.
- clk_buf: vb and the mirror node d1 go to vdd, the tail to ground, and the VDD/2 divider has a PMOS head switch. clk_core is held low.

The power-down bench (`bench/powerdown.sp`) runs the whole core for 1 us with pd high and reads the supply current and every node at the end. An operating point of the whole core does not converge cleanly from a tank at 0 V (the varactor models go out of range while the solver steps), so the run starts the tank at 0.3 V.

| pd high | Supply current | Mid-rail nodes of the counted blocks |
|---|---|---|
| tt, before (operating point) | 1172 uA | 276 of 395 |
| tt, after | 0.12 uA | 5 of 402 |
| ss_hot, after | 2.2 uA | 9 |
| ff_cold, after | 92 uA | 9 |

The nodes left between 20% and 80% of vdd are the sources of devices whose current is cut (the oscillator's tail at 0.5 V, the source of the slew PMOS diode at 0.7 to 0.8 V, the converter's tail, and the latch tails of cml_div2 at ss_hot), which drive no gate, and the nodes of the vcmon comparators. vcmon keeps its port list, because the pump and loop benches instantiate it as it is, so its hs, ms, ho, mo, lo and ls nodes are not tied.

Most of the 92 uA at ff_cold is not in these blocks. Each tspc_div2 stage draws about 17 uA there, because with its clock stopped low the latch node d floats to 1.19 V and its output inverter conducts. The bias ladder (vmid, vth_hi and vth_lo at 1.30 V) and the bias amplifier tail also float. Both are in blocks that this fix did not change.

## Divider latch state

### Cause

When the detector's input drivers came in (pfd_tap on ref and fb, fb_drv on the fb pin), the power-down current at ss_hot rose from 2.2 uA to 101.3 uA, over the 100 uA of powerdown_current. With pll_core's earlier wiring the same netlists read 2.15 uA, so the new cells drew it. fb_drv's input hangs on the last divider's output, and that output came from the floating latch node d described above, so fb_drv's input stage sat half on.

### Fix

tspc_div2 has a pd port, wired in `pll_core` (the benches tie it low). With pd high a minimum PMOS pulls d to vdd. The first stage's clock is held low by cml2cmos in power-down, so q is low and each later stage also sees its clock low. The whole chain rests static, fbdiv and fb sit at ground, and the detector buffers and fb_drv see full logic levels. In use, the new device adds about 0.3 fF on d.

`signoff sim signoff/ocotillo.toml powerdown --corner X` on the fixed netlists:

| pd high | before | after |
|---|---|---|
| tt | 0.11 uA | 0.11 uA |
| ss_hot | 101.3 uA | 2.21 uA |
| ff_cold | 90.7 uA | 2.58 uA |

The nodes counted between 20% and 80% of vdd are the same 5 and 9 as before, because the divider nodes are not among the counted blocks' nodes. The bias ladder still floats.

The pump bench, which feeds fb through a real tspc_div2, was rerun on the fixed netlists (`signoff sim signoff/ocotillo.toml pump --corner X`, 8 samples each). The worst static phase error moved from 24.9 to 22.4 ps at tt, from 28.7 to 26.7 ps at ss_hot and from 25.0 to 21.9 ps at ff_cold. The reason for the 2 to 3 ps gain was not traced.

## Detector latches and hold, with the drawn detector

### Cause

With the extracted detector in pll_core, the power-down bench read 155.3, 2.2 and 594.3 uA at tt, ss_hot and ff_cold in CI. The bench held hold low, and the operating point that the run starts from put both latches of the detector's dn half at a balanced point (b at 0.85 V, dnn at 0.78 V, f at 0.84 V, g at 0.92 V at tt), which no edge ever disturbs in the run. The schematic detector had found a solution at the rails.

The control logic drives hold high while pd is asserted (state Off), so the bench now does the same, which holds the detector in reset. That exposes a second path. Hold closes the monitor's preset switch between vctrl and vmid, the oscillator pulls vctrl to ground in power-down, and so the whole threshold ladder (both of its end switches off) falls to ground. With vth_lo at ground, the input PMOS of the pump reference amplifier in bias conducts from vbr, which its power-down clamp holds at vdd, through the other input device into the load diode, and the second load mirrors it.

| pd high, `signoff sim signoff/ocotillo.toml powerdown --corner X` | tt | ss_hot | ff_cold |
|---|---|---|---|
| hold low (CI run of commit 7665936) | 155.3 uA | 2.2 uA | 594.3 uA |
| hold high | 83.9 uA | 70.8 uA | 138.7 uA |

Taking the oscillator's vctrl pull-down out did not change the hold-high figures, because the run starts vctrl at 0 V and nothing then moves it.

### Fix

The load pair of the pump reference amplifier in bias now has a shared NMOS foot switch, off in power-down, which breaks the path whatever vth_lo does. It is 8 um wide, so it drops about 2 mV at the amplifier's 20 uA, the same for both loads. The replica bench read the same overshoot and recovery as before at all three corners, and the pump bench's nominal static phase error (`--samples 0`) moved from 21.6 to 21.6 ps at tt and from 24.6 to 24.3 ps at ss_hot.

| pd high, hold high | tt | ss_hot | ff_cold |
|---|---|---|---|
| before | 83.9 uA | 70.8 uA | 138.7 uA |
| with the foot switch | 0.16 uA | 6.7 uA | 30.2 uA |
