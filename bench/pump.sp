* Detector and pump bench
* Tighten the step control, because the default trtol moves the static phase error by up to 20 ps.
* Solve with KLU, which took about a quarter off the CPU time of Sparse 1.3 on this deck.
.option method=trap trtol=1 klu

* oscillator gain at 3.2 GHz and mid-window, typed in from the osc bench's kvco_mid_mhz_v at ss_hot, ff_cold
* and tt (48.50, 61.87 and 57.02 MHz/V, schematic, signoff sim on commit c61e0ab)
* Benches share no results, so the value is picked by the corner's supply.
.param kvco = {vdd < 1.75 ? 48.5e6 : (vdd > 1.85 ? 61.9e6 : 57.0e6)}
.param fref = 100e6
.param f0 = 3.2e9
.param tedge = 1.025n
.param vlock1 = {vdd*0.5/1.8}
.param vlock2 = {vdd*0.9/1.8}
.param vlock3 = {vdd*1.3/1.8}

* 200 MHz clock timing
* tclk is the first clock edge, early enough that fb leads ref by about 10 ps at the corner.
* Its lead over ref, the divider and driver delay, was read from a first pre-run at each corner.
* The pre-run finds each lock point's skew from it, and closed starts the phase integrators.
.param tclk = {tedge - (vdd < 1.75 ? 218p : (vdd > 1.85 ? 133p : 168p))}
.param steep = 31.5
.param skew1 = 0
.param skew2 = 0
.param skew3 = 0
.param probe = 20p
.param closed = 0

* charge of the first detector cycle beyond its phase error, taken off the filter's start
* The pump leaves its operating point on that cycle, and the step it puts on vctrl would drive the
* phase integrators through the whole run. ctotal is the capacitance on vctrl at tt: C1 and C2 of ip/lpf.spice
* (20.88 and 0.51 pF, as tests/test_plant_filter.py measures them) and the pump and vcmon (0.178 pF, the replica
* bench's cp_vcmon_load_pf, signoff sim on commit c61e0ab).
.param kick1 = 0
.param kick2 = 0
.param kick3 = 0
.param ctotal = 21.6p

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vkvco kvco 0 {kvco/1e6}

* reference, 50 ps edges through 50 ohm, as in the loop bench
vref refsrc 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)

* detector reset through the first reference edge
* The detector's flip-flops can power up set, and a first cycle from that state moved vctrl by up to 0.13 V.
vhold hold 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

* lock point 1, vc_lo
rref1 refsrc ref1 50
cw_ref1 ref1 0 5f
xreftap1 vdd 0 ref1 refd1 pfd_tap
cw_refd1 refd1 0 2f
blead1 0 lead1 i = {closed*kvco/f0}*(v(vc1)-{vlock1})
clead1 lead1 0 1n
bclk1 clksrc1 0 v = {vdd/2}*(1+tanh({steep}*sin(6.283185307*(2*{fref}*(time+1e-9*v(lead1))-2*{fref}*({tclk}+{skew1}+(time > 39.6n ? {probe*(1-closed)} : 0))))))
rclk1 clksrc1 clk1 100
xdiv1 vdd 0 clk1 fbdiv1 0 tspc_div2
cw_fbdiv1 fbdiv1 0 2f
xfbdrv1 vdd 0 fbdiv1 fb1 fb_drv
cw_fb1 fb1 0 10f
xcnt1 vdd 0 fb1 cnt1 0 tspc_div2
ccnt1 cnt1 0 5f
xfbtap1 vdd 0 fb1 fbd1 pfd_tap
cw_fbd1 fbd1 0 2f
xbias1 vdd 0 low ibcp1 ivco1 icml1 ic2c1 icmp1 iclk1 vmid1 vthhi1 vthlo1 bias
xpfd1 vdd 0 refd1 fbd1 hold up1 upb1 dn1 dnb1 pfd
xcp1 vdd 0 up1 upb1 dn1 dnb1 cpo1 ibcp1 high low cp
vamm1 cpo1 vc1 0
xlpf1 vc1 0 lpf
xmon1 vdd 0 vc1 low vmid1 vthhi1 vthlo1 icmp1 vchi1 vcmid1 vclo1 vcmon
cw_up1 up1 0 4f
cw_upb1 upb1 0 4f
cw_dn1 dn1 0 4f
cw_dnb1 dnb1 0 4f
cw_vc1 vc1 0 15f

* lock point 2, vmid, with the pump on its own supply
rref2 refsrc ref2 50
cw_ref2 ref2 0 5f
xreftap2 vdd 0 ref2 refd2 pfd_tap
cw_refd2 refd2 0 2f
blead2 0 lead2 i = {closed*kvco/f0}*(v(vc2)-{vlock2})
clead2 lead2 0 1n
bclk2 clksrc2 0 v = {vdd/2}*(1+tanh({steep}*sin(6.283185307*(2*{fref}*(time+1e-9*v(lead2))-2*{fref}*({tclk}+{skew2}+(time > 39.6n ? {probe*(1-closed)} : 0))))))
rclk2 clksrc2 clk2 100
xdiv2 vdd 0 clk2 fbdiv2 0 tspc_div2
cw_fbdiv2 fbdiv2 0 2f
xfbdrv2 vdd 0 fbdiv2 fb2 fb_drv
cw_fb2 fb2 0 10f
xcnt2 vdd 0 fb2 cnt2 0 tspc_div2
ccnt2 cnt2 0 5f
xfbtap2 vdd 0 fb2 fbd2 pfd_tap
cw_fbd2 fbd2 0 2f
xbias2 vdd 0 low ibcp2 ivco2 icml2 ic2c2 icmp2 iclk2 vmid2 vthhi2 vthlo2 bias
xpfd2 vdd 0 refd2 fbd2 hold up2 upb2 dn2 dnb2 pfd
vddcp vddcp 0 {vdd}
xcp2 vddcp 0 up2 upb2 dn2 dnb2 cpo2 ibcp2 high low cp
vamm2 cpo2 vc2 0
xlpf2 vc2 0 lpf
xmon2 vdd 0 vc2 low vmid2 vthhi2 vthlo2 icmp2 vchi2 vcmid2 vclo2 vcmon
cw_up2 up2 0 4f
cw_upb2 upb2 0 4f
cw_dn2 dn2 0 4f
cw_dnb2 dnb2 0 4f
cw_vc2 vc2 0 15f

* lock point 3, vc_hi
rref3 refsrc ref3 50
cw_ref3 ref3 0 5f
xreftap3 vdd 0 ref3 refd3 pfd_tap
cw_refd3 refd3 0 2f
blead3 0 lead3 i = {closed*kvco/f0}*(v(vc3)-{vlock3})
clead3 lead3 0 1n
bclk3 clksrc3 0 v = {vdd/2}*(1+tanh({steep}*sin(6.283185307*(2*{fref}*(time+1e-9*v(lead3))-2*{fref}*({tclk}+{skew3}+(time > 39.6n ? {probe*(1-closed)} : 0))))))
rclk3 clksrc3 clk3 100
xdiv3 vdd 0 clk3 fbdiv3 0 tspc_div2
cw_fbdiv3 fbdiv3 0 2f
xfbdrv3 vdd 0 fbdiv3 fb3 fb_drv
cw_fb3 fb3 0 10f
xcnt3 vdd 0 fb3 cnt3 0 tspc_div2
ccnt3 cnt3 0 5f
xfbtap3 vdd 0 fb3 fbd3 pfd_tap
cw_fbd3 fbd3 0 2f
xbias3 vdd 0 low ibcp3 ivco3 icml3 ic2c3 icmp3 iclk3 vmid3 vthhi3 vthlo3 bias
xpfd3 vdd 0 refd3 fbd3 hold up3 upb3 dn3 dnb3 pfd
xcp3 vdd 0 up3 upb3 dn3 dnb3 cpo3 ibcp3 high low cp
vamm3 cpo3 vc3 0
xlpf3 vc3 0 lpf
xmon3 vdd 0 vc3 low vmid3 vthhi3 vthlo3 icmp3 vchi3 vcmid3 vclo3 vcmon
cw_up3 up3 0 4f
cw_upb3 upb3 0 4f
cw_dn3 dn3 0 4f
cw_dnb3 dnb3 0 4f
cw_vc3 vc3 0 15f

* start each loop in lock, the dividers about to rise on their first clock edge
.ic v(vc1)={vlock1-kick1/ctotal} v(xlpf1.zero)={vlock1-kick1/ctotal} v(lead1)=0 v(xdiv1.d)={vdd} v(xdiv1.n1)=0
.ic v(vc2)={vlock2-kick2/ctotal} v(xlpf2.zero)={vlock2-kick2/ctotal} v(lead2)=0 v(xdiv2.d)={vdd} v(xdiv2.n1)=0
.ic v(vc3)={vlock3-kick3/ctotal} v(xlpf3.zero)={vlock3-kick3/ctotal} v(lead3)=0 v(xdiv3.d)={vdd} v(xdiv3.n1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pre-run with the phase held, the clock moved later by the probe step after 39.6 ns
save ref1 fb1 ref2 fb2 ref3 fb3 vdd i(vamm1) i(vamm2) i(vamm3)
tran 5p 68n 0 50p
let half = vdd[0] / 2
meas tran rfa1 when v(ref1)=$&half rise=1 from=30n
meas tran fba1 when v(fb1)=$&half rise=1 from=30n
meas tran rfb1 when v(ref1)=$&half rise=1 from=60n
meas tran fbb1 when v(fb1)=$&half rise=1 from=60n
meas tran qk1 integ i(vamm1) from=8n to=18n
meas tran qa1 integ i(vamm1) from=18n to=38n
meas tran qb1 integ i(vamm1) from=48n to=68n
meas tran rfa2 when v(ref2)=$&half rise=1 from=30n
meas tran fba2 when v(fb2)=$&half rise=1 from=30n
meas tran rfb2 when v(ref2)=$&half rise=1 from=60n
meas tran fbb2 when v(fb2)=$&half rise=1 from=60n
meas tran qk2 integ i(vamm2) from=8n to=18n
meas tran qa2 integ i(vamm2) from=18n to=38n
meas tran qb2 integ i(vamm2) from=48n to=68n
meas tran rfa3 when v(ref3)=$&half rise=1 from=30n
meas tran fba3 when v(fb3)=$&half rise=1 from=30n
meas tran rfb3 when v(ref3)=$&half rise=1 from=60n
meas tran fbb3 when v(fb3)=$&half rise=1 from=60n
meas tran qk3 integ i(vamm3) from=8n to=18n
meas tran qa3 integ i(vamm3) from=18n to=38n
meas tran qb3 integ i(vamm3) from=48n to=68n

* balance point of each lock point, where a cycle leaves no net charge
let ea1 = fba1 - rfa1
let ea2 = fba2 - rfa2
let ea3 = fba3 - rfa3
let slope1 = (qb1 - qa1) / (fbb1 - rfb1 - ea1)
let slope2 = (qb2 - qa2) / (fbb2 - rfb2 - ea2)
let slope3 = (qb3 - qa3) / (fbb3 - rfb3 - ea3)
let balance1 = ea1 - qa1 / slope1
let balance2 = ea2 - qa2 / slope2
let balance3 = ea3 - qa3 / slope3
let start1 = balance1 - ea1
let start2 = balance2 - ea2
let start3 = balance3 - ea3
let kick1 = qk1 - qa1 / 2
let kick2 = qk2 - qa2 / 2
let kick3 = qk3 - qa3 / 2
print ea1 ea2 ea3 slope1 slope2 slope3 balance1 balance2 balance3 kick1 kick2 kick3 > pump_balance.txt
print balance1 balance2 balance3

* closed loops from the balance points
alterparam skew1 = $&start1
alterparam skew2 = $&start2
alterparam skew3 = $&start3
alterparam kick1 = $&kick1
alterparam kick2 = $&kick2
alterparam kick3 = $&kick3
alterparam closed = 1
reset
save ref1 fb1 vc1 lead1 ref2 fb2 vc2 lead2 ref3 fb3 vc3 lead3 kvco vdd i(vddcp)
tran 5p 0.15u 0 50p

* pump power at vmid
meas tran icp avg i(vddcp) from=0.05u to=0.15u
let cp_mw = -icp * vdd[0] * 1e3
print cp_mw

* waveforms for pump_post.py
wrdata pump_wave.txt ref1 fb1 vc1 lead1 ref2 fb2 vc2 lead2 ref3 fb3 vc3 lead3 kvco vdd
.endc
.end
