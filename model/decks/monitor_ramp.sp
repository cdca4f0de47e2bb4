* Monitor trip points for the loop model
.include @HEADER@
.include @NETLIST@
.option noopiter klu

vdd vdd 0 {vdd}
vpd pd 0 0
vhold hold 0 0
vctrl vctrl 0 @VCTRL_WAVE@

* bias and monitor, outputs loaded by the logic's input wires
xbias vdd 0 pd ib_cp ib_vco ib_cml ib_c2c ib_cmp ib_clk vmid vth_hi vth_lo bias
xvcmon vdd 0 vctrl hold vmid vth_hi vth_lo ib_cmp vc_hi vc_mid vc_lo vcmon
cw_hi vc_hi 0 5f
cw_mid vc_mid 0 5f
cw_lo vc_lo 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vctrl) v(vc_lo) v(vc_mid) v(vc_hi)
tran 10n @STOP@ 0 20n
wrdata @OUT@ v(vctrl) v(vc_lo) v(vc_mid) v(vc_hi)
.endc
.end
