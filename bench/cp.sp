* Pump charge bench
* Tighten the step control and keep the step under 10 ps, because 20 ps steps moved the charge of a
* cycle by up to 1.3 fC at tt. Steps of 2.5 ps agree with this setting within 0.08 fC.
* KLU printed the same charges as Sparse 1.3 to every digit at tt for a fifth less CPU.
.option method=trap trtol=1 reltol=1e-4 klu

.param vc1 = {vdd*0.5/1.8}
.param vc2 = {vdd*0.9/1.8}
.param vc3 = {vdd*1.3/1.8}

* The bias cell is a stimulus here, so it is taken as a schematic and the pump alone is drawn.
.include $ROOT/ip/bias.spice

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* detector output gates, low for 200 ps once a reference cycle
* The pulses are 150 ps flat with 50 ps edges, so 200 ps wide at mid-supply.
vupn upnsrc 0 pulse({vdd} 0 2n 50p 50p 150p 10n)
vdnn dnnsrc 0 pulse({vdd} 0 2n 50p 50p 150p 10n)

* output buffers of the detector
.subckt cpdrive vdd vss upnsrc dnnsrc up upb dn dnb
rupn upnsrc upn 1k
rdnn dnnsrc dnn 1k
cw_upn upn vss 2f
cw_dnn dnn vss 2f
xutp upnt vss upn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xutn upnt vdd upn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuop up upnt vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xuon up upnt vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
xuip upi upn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xuin upi upn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xubp upb upi vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xubn upb upi vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
xdtp dnnt vss dnn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdtn dnnt vdd dnn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdop dn dnnt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdon dn dnnt vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdip dni dnn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdin dni dnn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdbp dnb dni vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdbn dnb dni vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
.ends cpdrive

* bias outputs other than the pump's into diode loads like their blocks
.subckt biasload vdd vss ib_vco ib_cml ib_c2c ib_cmp ib_clk
xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7
xlcml ib_cml ib_cml vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xlc2c ib_c2c ib_c2c vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xlcmp ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlclk ib_clk ib_clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends biasload

* pump at vc_lo, nominal current code
xdrv1 vdd 0 upnsrc dnnsrc up1 upb1 dn1 dnb1 cpdrive
xbias1 vdd 0 low ibcp1 ivco1 icml1 ic2c1 icmp1 iclk1 vmid1 vthhi1 vthlo1 bias
xload1 vdd 0 ivco1 icml1 ic2c1 icmp1 iclk1 biasload
xcp1 vdd 0 up1 upb1 dn1 dnb1 vctrl1 ibcp1 high low cp
vvc1 vctrl1 0 {vc1}

* pump at vmid, on its own supply
xdrv2 vdd 0 upnsrc dnnsrc up2 upb2 dn2 dnb2 cpdrive
xbias2 vdd 0 low ibcp2 ivco2 icml2 ic2c2 icmp2 iclk2 vmid2 vthhi2 vthlo2 bias
xload2 vdd 0 ivco2 icml2 ic2c2 icmp2 iclk2 biasload
vddcp vddcp 0 {vdd}
xcp2 vddcp 0 up2 upb2 dn2 dnb2 vctrl2 ibcp2 high low cp
vvc2 vctrl2 0 {vc2}

* pump at vc_hi
xdrv3 vdd 0 upnsrc dnnsrc up3 upb3 dn3 dnb3 cpdrive
xbias3 vdd 0 low ibcp3 ivco3 icml3 ic2c3 icmp3 iclk3 vmid3 vthhi3 vthlo3 bias
xload3 vdd 0 ivco3 icml3 ic2c3 icmp3 iclk3 biasload
xcp3 vdd 0 up3 upb3 dn3 dnb3 vctrl3 ibcp3 high low cp
vvc3 vctrl3 0 {vc3}

.control
set num_threads=1
save i(vvc1) i(vvc2) i(vvc3) i(vddcp)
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
  print net_charge_fc
  echo "cp: done"
else
  echo "cp: a charge measurement failed"
end
.endc
.end
