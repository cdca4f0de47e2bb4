* Detector and pump bench
* Tighten the step control, because the default trtol moves the static phase error by up to 20 ps.
.option method=trap trtol=1

* oscillator gain at 3.2 GHz and mid-window, typed in from the osc bench of each corner (schematic)
* Benches share no results, so the value is picked by the corner's supply.
.param kvco = {vdd < 1.75 ? 48.3e6 : (vdd > 1.85 ? 61.8e6 : 56.8e6)}
.param fref = 100e6
.param f0 = 3.2e9
.param tedge = 1.025n
.param vlock1 = {vdd*0.5/1.8}
.param vlock2 = {vdd*0.9/1.8}
.param vlock3 = {vdd*1.3/1.8}

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vkvco kvco 0 {kvco/1e6}

* reference with real edges
vref refsrc 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)

* lock point 1, vc_lo
rref1 refsrc ref1 500
xbias1 vdd 0 low ibcp1 ivco1 icml1 ic2c1 icmp1 iclk1 vmid1 vthhi1 vthlo1 bias
xpfd1 vdd 0 ref1 fb1 low up1 upb1 dn1 dnb1 pfd
xcp1 vdd 0 up1 upb1 dn1 dnb1 vc1 ibcp1 high low cp
xlpf1 vc1 0 lpf
xmon1 vdd 0 vc1 low vmid1 vthhi1 vthlo1 icmp1 vchi1 vcmid1 vclo1 vcmon
blead1 0 lead1 i = {kvco/f0}*(v(vc1)-{vlock1})
clead1 lead1 0 1n
bfb1 fbsrc1 0 v = {vdd/2}*(1+tanh(70*sin(6.283185307*({fref}*(time+1e-9*v(lead1))-{fref*tedge}))))
rfb1 fbsrc1 fb1 500
cw_up1 up1 0 4f
cw_upb1 upb1 0 4f
cw_dn1 dn1 0 4f
cw_dnb1 dnb1 0 4f
cw_vc1 vc1 0 15f

* lock point 2, vmid, with the pump on its own supply
rref2 refsrc ref2 500
xbias2 vdd 0 low ibcp2 ivco2 icml2 ic2c2 icmp2 iclk2 vmid2 vthhi2 vthlo2 bias
xpfd2 vdd 0 ref2 fb2 low up2 upb2 dn2 dnb2 pfd
vddcp vddcp 0 {vdd}
xcp2 vddcp 0 up2 upb2 dn2 dnb2 vc2 ibcp2 high low cp
xlpf2 vc2 0 lpf
xmon2 vdd 0 vc2 low vmid2 vthhi2 vthlo2 icmp2 vchi2 vcmid2 vclo2 vcmon
blead2 0 lead2 i = {kvco/f0}*(v(vc2)-{vlock2})
clead2 lead2 0 1n
bfb2 fbsrc2 0 v = {vdd/2}*(1+tanh(70*sin(6.283185307*({fref}*(time+1e-9*v(lead2))-{fref*tedge}))))
rfb2 fbsrc2 fb2 500
cw_up2 up2 0 4f
cw_upb2 upb2 0 4f
cw_dn2 dn2 0 4f
cw_dnb2 dnb2 0 4f
cw_vc2 vc2 0 15f

* lock point 3, vc_hi
rref3 refsrc ref3 500
xbias3 vdd 0 low ibcp3 ivco3 icml3 ic2c3 icmp3 iclk3 vmid3 vthhi3 vthlo3 bias
xpfd3 vdd 0 ref3 fb3 low up3 upb3 dn3 dnb3 pfd
xcp3 vdd 0 up3 upb3 dn3 dnb3 vc3 ibcp3 high low cp
xlpf3 vc3 0 lpf
xmon3 vdd 0 vc3 low vmid3 vthhi3 vthlo3 icmp3 vchi3 vcmid3 vclo3 vcmon
blead3 0 lead3 i = {kvco/f0}*(v(vc3)-{vlock3})
clead3 lead3 0 1n
bfb3 fbsrc3 0 v = {vdd/2}*(1+tanh(70*sin(6.283185307*({fref}*(time+1e-9*v(lead3))-{fref*tedge}))))
rfb3 fbsrc3 fb3 500
cw_up3 up3 0 4f
cw_upb3 upb3 0 4f
cw_dn3 dn3 0 4f
cw_dnb3 dnb3 0 4f
cw_vc3 vc3 0 15f

* vctrl load of pump and vcmon, idle pump under a 40 mV triangle
* The triangle is centred between two vcmon thresholds to keep the comparators still.
ibcp4 vdd ibcp4 44u
icmp4 vdd icmp4 10u
vmid4 vmid4 0 {vdd*0.9/1.8}
vthhi4 vthhi4 0 {vdd*1.3/1.8}
vthlo4 vthlo4 0 {vdd*0.5/1.8}
xcp4 vdd 0 low high low high vc4 ibcp4 high low cp
xmon4 vdd 0 vc4 low vmid4 vthhi4 vthlo4 icmp4 vchi4 vcmid4 vclo4 vcmon
vtri vc4 0 pulse({vdd*0.7/1.8-0.02} {vdd*0.7/1.8+0.02} 0 50n 50n 0 100n)

* start each loop in lock
.ic v(vc1)={vlock1} v(xlpf1.zero)={vlock1} v(lead1)=0
.ic v(vc2)={vlock2} v(xlpf2.zero)={vlock2} v(lead2)=0
.ic v(vc3)={vlock3} v(xlpf3.zero)={vlock3} v(lead3)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ref1 fb1 vc1 lead1 ref2 fb2 vc2 lead2 ref3 fb3 vc3 lead3 kvco vdd i(vddcp) i(vtri)
tran 5p 0.45u 0 200p

* vctrl capacitance from the triangle slope of 0.8 mV/ns
meas tran irise avg i(vtri) from=0.305u to=0.345u
meas tran ifall avg i(vtri) from=0.355u to=0.395u
let cvctrl_pf = (ifall - irise) / 1.6e6 * 1e12
print cvctrl_pf

* pump power at vmid
meas tran icp avg i(vddcp) from=0.25u to=0.45u
let cp_mw = -icp * vdd[0] * 1e3
print cp_mw

* waveforms for pump_post.py
wrdata pump_wave.txt ref1 fb1 vc1 lead1 ref2 fb2 vc2 lead2 ref3 fb3 vc3 lead3 kvco vdd
.endc
.end
