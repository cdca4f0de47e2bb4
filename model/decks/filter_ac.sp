* Filter and control-voltage load for the loop model
.include @HEADER@
.include @NETLIST@
@TEMP_LINE@
.include @ROOT@/ip/coil.spice
.option noopiter

vdd vdd 0 {vdd}
vpd pd 0 0
vlow low 0 0
vhigh high 0 {vdd}
vctrl vctrl 0 dc @VMID@ ac 1
vctrl_vco vctrl_vco 0 dc @VMID@
@BANK_SOURCES@

* idle pump, filter and monitor on vctrl, and the oscillator on a copy of its level, because its
* varactors are measured with the tank running
xbias vdd 0 pd ib_cp ib_vco ib_cml ib_c2c ib_cmp ib_clk vmid vth_hi vth_lo bias
xcp vdd 0 low high low high vctrl ib_cp high low cp
xlpf vctrl 0 lpf
xvcmon vdd 0 vctrl low vmid vth_hi vth_lo ib_cmp vc_hi vc_mid vc_lo vcmon
xvco vdd 0 vctrl_vco tp tn ib_vco low @BANK_NODES@ 0 vco
xcoil tp tn 0 coil
cw_vctrl vctrl 0 15f
cw_tp tp 0 10f
cw_tn tn 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@POINTS@
.endc
.end
