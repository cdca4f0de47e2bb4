# Zero-offset charge pump

The pump follows the zero offset charge pump of Wu, "Low jitter design techniques for monolithic CMOS phase-locked and delay-locked systems" (section 7.4.2.2), which builds the pump from the symmetric-load delay cell and its replica feedback bias (section 7.4.1). Each switch is a differential pair that steers its current either to vctrl or to a dump node. A replica of one up branch and one down branch, both switched on, sets the PMOS source current, and an amplifier moves the PMOS gate (vbpc) until the replica midpoint sits at vctrl. Because the replica sees the same drain voltage as the output, the up and down currents are equal at whatever voltage the loop settles on, with no trim.

## Circuit

| Group | Devices | Purpose |
|---|---|---|
| Reference diode | nfet_01v8 7.2/1 | Takes ib_cp (44 uA) from the bias cell |
| Down cell | two nfet_01v8 24/0.15 switches, tail of 3 + 1 + 2 units of 110 uA | dn steers the tail to vctrl, dnb to dump |
| Up cell | pfet_01v8_lvt 160/1 source, two pfet_01v8_lvt 16/0.35 switches | upb steers the source to vctrl, up to dump |
| Replica | Copies of the source, both switches (held on) and the tail | Midpoint rep is held at vctrl |
| Replica amplifier | NMOS and PMOS pairs in parallel, 5.5 uA each | Drives vbpc, 1.8 pF MIM to vdd |
| Dump follower | Same amplifier at 22 uA, 0.8 pF MIM | Holds dump at vctrl |
| Code gates | Two inverters, pass and clamp devices | Turn on the icp0 unit and the two icp1 units |

The pump current is Icp = 440 uA x (3 + icp0 + 2 icp1) / 4, so codes 0 to 3 give 0.75, 1.0, 1.25 and 1.5 times 440 uA at tt. The up current needs no code logic, because the replica carries the same tail units as the down cell.

## Departures from the reference

The reference derives the PMOS gate from a half-buffer replica whose symmetric load is biased by the ring oscillator's own control voltage, so the pump current and the oscillator bias come from one loop. The oscillator here is an LC tank with a varactor and has no such bias, so the replica is a series copy of the two output branches, and its own amplifier closes the loop on vctrl. The matching condition is the same.

In the reference the pump idles with both currents flowing into the output and cancelling. Here both currents go to the dump node when neither pulse is asserted, so mismatch only acts during the both-on time of the detector, and a separate follower holds the dump node at vctrl so that the tail nodes do not move when a pair changes side.

The control window (0.5 to 1.3 V at 1.71 V) leaves no input range for a single NMOS or PMOS pair at the ends, so both amplifiers have an NMOS pair and a PMOS pair whose outputs are tied. The offset of the replica amplifier hardly matters, because it only moves the replica midpoint against the output resistance of the branches (about 10 uA/V, or 0.1 uA for 10 mV).

## Measured at tt

| Figure | vctrl 0.5 V | 0.9 V | 1.3 V |
|---|---|---|---|
| Up current, code 1 (uA) | 433 | 442 | 444 |
| Down current, code 1 (uA) | 432 | 442 | 444 |
| Residual with both on (uA) | 0.9 | 0.2 | 0.4 |
| Net charge a cycle, ideal 450 ps pulses (fC) | +2.9 | +0.1 | -1.7 |

The pump and vcmon add about 0.03 pF on vctrl (bench figure cvctrl_pf), far less than the 0.3 pF that the filter assumed. The drawn C2 in lpf is 0.5 pF, which leaves 0.3 pF for the varactor slices and wiring. You must shrink C2 if the oscillator puts less than about 0.25 pF on vctrl.

## Power-down

The pump has no pd input. When the bias cell powers down, ib_cp falls to 0 V, every tail turns off, and a long hvt PMOS with its gate on ib_cp pulls vbpc to vdd so that the PMOS sources stay off. While the pump runs, that clamp passes about 0.1 uA, which the replica amplifier absorbs with well under 1 mV of offset.

## Pump bench results

The bench closes the loop around the detector, pump, filter, bias and vcmon at vc_lo, vmid and vc_hi, with the oscillator and divider as a phase integrator. A negative error means that fb leads ref. The figures below are with the dn drivers of the detector crossing near 1.3 V (see the note on pump switching charge).

| Corner | spe at vc_lo (ps) | vmid (ps) | vc_hi (ps) | spur_dbc | cp_mw |
|---|---|---|---|---|---|
| tt | -2.8 | -12.2 | -15.8 | -70.4 | 1.73 |
| ff_cold | +1.8 | -11.8 | -19.3 | -69.3 | 2.26 |

| Corner, 8 mismatch samples | spe_ps | spur_dbc |
|---|---|---|
| tt | 10.9 to 25.1 | -70.7 to -68.4 |
| ss_hot | 7.9 to 32.9 | -72.6 to -70.6 |
| ff_cold | 12.6 to 28.0 | -65.7 to -62.5 |

Before that change the nominal errors were -10.7, -22.2 and -22.4 ps at tt, and the tt samples ranged from 17.2 to 31.6 ps. At ss_hot one sample still misses the 30 ps limit, at vc_lo (-32.9 ps), where the sample spread is largest (sigma 11.9 ps against 6.9 ps at vmid). The nominal run at ss_hot was not repeated after the change.

Most of the systematic error comes from the detector drive. With ideal complementary pulses the pump alone leaves +2.9, +0.1 and -1.7 fC a cycle at the three points. With the detector in front of it, the same open-loop test left +6.3 to +9.4 fC before the dn drivers changed and leaves +3.7 to +5.1 fC now (tt).
