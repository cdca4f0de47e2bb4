* Pump replica loop bench

* KLU gives the same figures as the default solver at the three corners for about a
* quarter less CPU time.
.options klu

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* power-down released at 0.5 us with 1 ns edges
vpd pdsrc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rpd pdsrc pd 1k

* control voltage: vmid for the recovery, then 50 mV steps at vmid, vc_lo and vc_hi
* The steps come through 50 ohm with 1 ns edges, far faster than the replica loop.
.param vmid = {vdd*0.9/1.8}
.param vlo = {vdd*0.5/1.8+0.02}
.param vhi = {vdd*1.3/1.8-0.02}
.csparam vload = {vdd*0.7/1.8}
vstep stepsrc 0 pwl(0 {vmid} 4u {vmid} 4.001u {vmid+0.05} 5.5u {vmid+0.05} 5.501u {vmid}
+ 7u {vmid} 7.1u {vlo} 8u {vlo} 8.001u {vlo+0.05} 9.5u {vlo+0.05} 9.501u {vlo}
+ 11u {vlo} 11.1u {vhi} 12u {vhi} 12.001u {vhi-0.05} 13.5u {vhi-0.05} 13.501u {vhi})
rstep stepsrc vctrl 50

* bias, pump, filter and monitor as in the core, the detector held in reset
* The pump output and the vcmon input reach vctrl through ammeters for the load figure.
xbias vdd 0 pd ib_cp ib_vco ib_cml ib_c2c ib_cmp ib_clk vmid vth_hi vth_lo bias
xpfd vdd 0 low low high up upb dn dnb pfd
xcp vdd 0 up upb dn dnb cpo ib_cp high low cp
vamm_cp cpo vctrl 0
xlpf vctrl 0 lpf
xvcmon vdd 0 vcmon_in low vmid vth_hi vth_lo ib_cmp vc_hi vc_mid vc_lo vcmon
vamm_mon vcmon_in vctrl 0
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_vctrl vctrl 0 15f
cw_vmid vmid 0 10f

* other bias outputs into diode loads like their blocks
xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7
xlcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xlc2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xlclk ib_clk ib_clk 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(vctrl) v(xcp.rep) v(xcp.vbpc) v(pd)
tran 0.1n 15u 0 0.5n

* vbpc recovery after pd falls, band 2 mV (about 1.5% of the pump current)
meas tran vbpc_final avg v(xcp.vbpc) from=3.8u to=4u
let outside = abs(v(xcp.vbpc) - vbpc_final) gt 2m
let recovered = vecmax(time * outside * (time lt 3.9u))
let pd_recovery_us = (recovered - 0.5u) * 1e6
print pd_recovery_us
print vbpc_final

* overshoot of rep after each step, as a share of its step
meas tran a0 avg v(xcp.rep) from=3.8u to=4u
meas tran a1 avg v(xcp.rep) from=5.3u to=5.5u
meas tran a2 avg v(xcp.rep) from=6.8u to=7u
meas tran a3 avg v(xcp.rep) from=7.8u to=8u
meas tran a4 avg v(xcp.rep) from=9.3u to=9.5u
meas tran a5 avg v(xcp.rep) from=10.8u to=11u
meas tran a6 avg v(xcp.rep) from=11.8u to=12u
meas tran a7 avg v(xcp.rep) from=13.3u to=13.5u
meas tran a8 avg v(xcp.rep) from=14.8u to=15u
meas tran p1 max v(xcp.rep) from=4u to=5.5u
meas tran p2 min v(xcp.rep) from=5.5u to=7u
meas tran p3 max v(xcp.rep) from=8u to=9.5u
meas tran p4 min v(xcp.rep) from=9.5u to=11u
meas tran p5 min v(xcp.rep) from=12u to=13.5u
meas tran p6 max v(xcp.rep) from=13.5u to=15u
let overshoot_mid_up = 100 * (p1 - a1) / (a1 - a0)
let overshoot_mid_down = 100 * (p2 - a2) / (a2 - a1)
let overshoot_lo_up = 100 * (p3 - a4) / (a4 - a3)
let overshoot_lo_down = 100 * (p4 - a5) / (a5 - a4)
let overshoot_hi_down = 100 * (p5 - a7) / (a7 - a6)
let overshoot_hi_up = 100 * (p6 - a8) / (a8 - a7)
print overshoot_mid_up overshoot_mid_down overshoot_lo_up overshoot_lo_down overshoot_hi_down overshoot_hi_up
compose overshoots values $&overshoot_mid_up $&overshoot_mid_down $&overshoot_lo_up $&overshoot_lo_down $&overshoot_hi_down $&overshoot_hi_up
let overshoot_pct = vecmax(overshoots)
print overshoot_pct

* rep against vctrl after settling, mV
meas tran vc_mid_end avg v(vctrl) from=3.8u to=4u
let rep_offset_mv = (a0 - vc_mid_end) * 1e3
print rep_offset_mv

* load of the pump and vcmon on vctrl, small signal at 1 MHz between vc_lo and vmid
* The operating point is found again with pd low and vctrl held at vload, so the pump runs with its
* switches off and the comparators sit still. The capacitance is flat within 0.2% below 1 MHz.
alter vpd dc = 0
alter vstep dc = $&vload
alter vstep acmag = 1
save v(vctrl) i(vamm_cp) i(vamm_mon)
ac lin 1 1meg 1meg
let yload = -(i(vamm_cp) + i(vamm_mon)) / v(vctrl)
let cp_vcmon_load_pf = imag(yload) / (2 * pi * real(frequency)) * 1e12
print cp_vcmon_load_pf
.endc
.end
