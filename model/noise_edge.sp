* Divider and detector edges
.include @HEADER@
.include @NETLIST@
.option method=trap klu

vdd vdd 0 {vdd}
vpd pd 0 0
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
vctrl vctrl 0 dc @VCTRL@

* Hold the detector in reset for the first nanosecond, so it starts idle.
vhold hold 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* last two divider stages, the counter stage and the detector with its pump
vclk clksrc 0 pulse(0 {vdd} 1n 50p 50p 1.2n 2.5n)
rclk clksrc clk400 50
xdiv200 vdd 0 clk400 clk200 0 tspc_div2
xdiv100 vdd 0 clk200 fb 0 tspc_div2
xdiv50 vdd 0 fb clk_cnt 0 tspc_div2
cw_fb fb 0 10f
vref refsrc 0 pulse(0 {vdd} 3n 50p 50p 4.95n 10n)
rref refsrc ref 50
xbias vdd 0 pd ib_cp ib_vco ib_cml ib_c2c ib_cmp ib_clk vmid vth_hi vth_lo bias
xpfd vdd 0 ref fb hold up upb dn dnb pfd
xcp vdd 0 up upb dn dnb vctrl ib_cp icp0 icp1 cp
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p @STOP@ 0 5p
wrdata @OUT@ v(fb) v(ref) v(xdiv100.d) v(xpfd.fbb) v(xpfd.refb) v(up) v(dn)
.endc
.end
