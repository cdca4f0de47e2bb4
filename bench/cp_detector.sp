* Pump charge on the detector's own pulses
* Tighten the step control and keep the step under 10 ps, because 20 ps steps moved the charge of a
* cycle by up to 1.3 fC at tt. Steps of 2.5 ps agreed with this setting within 0.08 fC on equal
* 200 ps pulses from a copy of the detector's buffers, and have not been rerun with the detector.
* KLU moved the charges by at most 0.04 fC from Sparse 1.3 at tt for a quarter less CPU.
.option method=trap trtol=1 reltol=1e-4 klu

.param vc1 = {vdd*0.5/1.8}
.param vc2 = {vdd*0.9/1.8}
.param vc3 = {vdd*1.3/1.8}
.param period = 10n
.param tfirst = 5n

* The bias cell is a stimulus here, so it is taken as a schematic. The detector and pump are drawn.
.include $ROOT/ip/bias.spice

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* ref and fb in phase, each through 50 ohm with 50 ps edges
* The detector's both-on pulse drives the pump, so up and dn carry its own widths and edges.
vref refsrc 0 pulse(0 {vdd} {tfirst} 50p 50p {period/2-50p} {period})
vfb fbsrc 0 pulse(0 {vdd} {tfirst} 50p 50p {period/2-50p} {period})

* detector reset until the first edges
* The detector's flip-flops can power up set, so hold clears them before the first edge.
vhold hold 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)

* detector with its input pins and output wires as in the PLL core
.subckt detector vdd vss refsrc fbsrc hold up upb dn dnb
rref refsrc refd 50
rfb fbsrc fbd 50
cw_refd refd vss 2f
cw_fbd fbd vss 2f
xpfd vdd vss refd fbd hold up upb dn dnb pfd
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
.ends detector

* bias outputs other than the pump's into diode loads
* These are not the blocks' own input devices. With the blocks themselves on these outputs, the pump's
* reference current at the operating point moved by under 0.001% (tt and ss_hot).
.subckt biasload vdd vss ib_vco ib_cml ib_c2c ib_cmp ib_clk
xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7
xlcml ib_cml ib_cml vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xlc2c ib_c2c ib_c2c vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xlcmp ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlclk ib_clk ib_clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends biasload

* pump at vc_lo, nominal current code
xdet1 vdd 0 refsrc fbsrc hold up1 upb1 dn1 dnb1 detector
xbias1 vdd 0 low ibcp1 ivco1 icml1 ic2c1 icmp1 iclk1 vmid1 vthhi1 vthlo1 bias
xload1 vdd 0 ivco1 icml1 ic2c1 icmp1 iclk1 biasload
xcp1 vdd 0 up1 upb1 dn1 dnb1 vctrl1 ibcp1 high low cp
vvc1 vctrl1 0 {vc1}

* pump at vmid, on its own supply
xdet2 vdd 0 refsrc fbsrc hold up2 upb2 dn2 dnb2 detector
xbias2 vdd 0 low ibcp2 ivco2 icml2 ic2c2 icmp2 iclk2 vmid2 vthhi2 vthlo2 bias
xload2 vdd 0 ivco2 icml2 ic2c2 icmp2 iclk2 biasload
vddcp vddcp 0 {vdd}
xcp2 vddcp 0 up2 upb2 dn2 dnb2 vctrl2 ibcp2 high low cp
vvc2 vctrl2 0 {vc2}

* pump at vc_hi
xdet3 vdd 0 refsrc fbsrc hold up3 upb3 dn3 dnb3 detector
xbias3 vdd 0 low ibcp3 ivco3 icml3 ic2c3 icmp3 iclk3 vmid3 vthhi3 vthlo3 bias
xload3 vdd 0 ivco3 icml3 ic2c3 icmp3 iclk3 biasload
xcp3 vdd 0 up3 upb3 dn3 dnb3 vctrl3 ibcp3 high low cp
vvc3 vctrl3 0 {vc3}

.control
set num_threads=1
save i(vvc1) i(vvc2) i(vvc3) i(vddcp) v(up1) v(upb1) v(dn1) v(dnb1) v(up2) v(upb2) v(dn2) v(dnb2)
+ v(up3) v(upb3) v(dn3) v(dnb3)
tran 2p 101n 0 10p
echo "cp: integrating the pump current over cycles 8 to 10"

* charge into vctrl over one reference cycle, fC
* A source's current is positive into its positive node, so it reads the pump's current into vctrl.
* Each integral starts with a value no run can give, so a failed measure is seen.
let failed = 0
let big = 1
let qa1 = big
let qa2 = big
let qa3 = big
let qb1 = big
let qb2 = big
let qb3 = big
let qc1 = big
let qc2 = big
let qc3 = big
meas tran qa1 integ i(vvc1) from=71n to=81n
meas tran qa2 integ i(vvc2) from=71n to=81n
meas tran qa3 integ i(vvc3) from=71n to=81n
meas tran qb1 integ i(vvc1) from=81n to=91n
meas tran qb2 integ i(vvc2) from=81n to=91n
meas tran qb3 integ i(vvc3) from=81n to=91n
meas tran qc1 integ i(vvc1) from=91n to=101n
meas tran qc2 integ i(vvc2) from=91n to=101n
meas tran qc3 integ i(vvc3) from=91n to=101n
compose charges values qa1 qa2 qa3 qb1 qb2 qb3 qc1 qc2 qc3
if vecmax(abs(charges)) >= big
  let failed = 1
end

* ngspice gives exactly zero for a window outside the run
if vecmin(abs(charges)) = 0
  let failed = 1
end

* supply current of the pump, which must be running, or a dead pump reads as balanced
let icp = big
meas tran icp avg i(vddcp) from=91n to=101n
let supply_ua = -icp*1e6
if abs(icp) >= big or supply_ua < 500
  let failed = 1
end

* both-on pulse of the last cycle where each switch pair hands over, ps
let ux1 = big
let uy1 = big
let dx1 = big
let dy1 = big
let ux2 = big
let uy2 = big
let dx2 = big
let dy2 = big
let ux3 = big
let uy3 = big
let dx3 = big
let dy3 = big
meas tran ux1 when v(up1)=v(upb1) rise=1 from=91n
meas tran uy1 when v(up1)=v(upb1) fall=1 from=91n
meas tran dx1 when v(dn1)=v(dnb1) rise=1 from=91n
meas tran dy1 when v(dn1)=v(dnb1) fall=1 from=91n
meas tran ux2 when v(up2)=v(upb2) rise=1 from=91n
meas tran uy2 when v(up2)=v(upb2) fall=1 from=91n
meas tran dx2 when v(dn2)=v(dnb2) rise=1 from=91n
meas tran dy2 when v(dn2)=v(dnb2) fall=1 from=91n
meas tran ux3 when v(up3)=v(upb3) rise=1 from=91n
meas tran uy3 when v(up3)=v(upb3) fall=1 from=91n
meas tran dx3 when v(dn3)=v(dnb3) rise=1 from=91n
meas tran dy3 when v(dn3)=v(dnb3) fall=1 from=91n
compose handovers values ux1 uy1 dx1 dy1 ux2 uy2 dx2 dy2 ux3 uy3 dx3 dy3
if vecmax(handovers) >= big
  let failed = 1
end
compose upw values uy1-ux1 uy2-ux2 uy3-ux3
compose dnw values dy1-dx1 dy2-dx2 dy3-dx3
let upw = upw*1e12
let dnw = dnw*1e12
if vecmin(upw) < 20 or vecmin(dnw) < 20 or vecmax(upw) > 2000 or vecmax(dnw) > 2000
  let failed = 1
end

* peak of each dn pulse, which does not settle at the detector's own width
let vbig = 100
let dnpk1 = vbig
let dnpk2 = vbig
let dnpk3 = vbig
meas tran dnpk1 max v(dn1) from=91n to=101n
meas tran dnpk2 max v(dn2) from=91n to=101n
meas tran dnpk3 max v(dn3) from=91n to=101n
compose peaks values dnpk1 dnpk2 dnpk3
if vecmax(peaks) >= vbig
  let failed = 1
end
let dn_peak_v = vecmin(peaks)

let up_width_ps = mean(upw)
let dn_width_ps = mean(dnw)
let pulse_skew_ps = vecmax(abs(upw - dnw))

let q_lo_fc = qc1*1e15
let q_mid_fc = qc2*1e15
let q_hi_fc = qc3*1e15
compose drifts values qc1-qb1 qc2-qb2 qc3-qb3
let drift_fc = 1e15*vecmax(abs(drifts))
compose nets values q_lo_fc q_mid_fc q_hi_fc
let net_charge_fc = vecmax(abs(nets))

if failed = 0
  print q_lo_fc q_mid_fc q_hi_fc
  print drift_fc supply_ua
  print up_width_ps dn_width_ps pulse_skew_ps dn_peak_v
  print net_charge_fc
  echo "cp: done"
else
  echo "cp: a charge measurement failed"
end
.endc
.end
