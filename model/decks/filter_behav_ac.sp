* Filter and control-voltage load of the settling run
.include @HEADER@
.include @NETLIST@
.option noopiter

vdd vdd 0 {vdd}
vpd pd 0 0
vlow low 0 0
vhigh high 0 {vdd}
vctrl vctrl 0 dc @VCTRL@ ac 1

* idle pump, filter and monitor, and the varactor load measured with the tank running
xbias vdd 0 pd ib_cp ib_vco ib_cml ib_c2c ib_cmp ib_clk vmid vth_hi vth_lo bias
xcp vdd 0 low high low high vctrl ib_cp high low cp
xlpf vctrl 0 lpf
xvcmon vdd 0 vctrl low vmid vth_hi vth_lo ib_cmp vc_hi vc_mid vc_lo vcmon
cw_vctrl vctrl 0 15f
cvaractor vctrl 0 @CVARACTOR@

.control
set num_threads=1
@POINTS@
.endc
.end
