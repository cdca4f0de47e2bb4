* Bank unit step with the tank running, for the loop model
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/coil.spice
.option method=trap noopiter

vdd vdd 0 {vdd}
vpd pd 0 0
vctrl vctrl 0 dc @VMID@
vbon bon 0 {vdd}
@BANK_SOURCES@
vhold hold 0 @HOLD_WAVE@

* bias, oscillator, coil and first divider as its load
xbias vdd 0 pd ib_cp ib_vco ib_cml ib_c2c ib_cmp ib_clk vmid vth_hi vth_lo bias
xvco vdd 0 vctrl tp tn ib_vco hold @BANK_NODES@ 0 vco
xcoil tp tn 0 coil
xcml vdd 0 tp tn d2p d2n ib_cml cml_div2
xc2c vdd 0 d2p d2n d2 ib_c2c 0 cml2cmos
cw_d2 d2 0 5f
cw_tp tp 0 10f
cw_tn tn 0 10f
.ic v(tp)=0.65 v(tn)=0.65
ikick tn tp pulse(0 20m 0 10p 10p 40p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tp) v(tn)
tran 5.5p @STOP@ 0 @MAXSTEP@
let vdiff = v(tp) - v(tn)
wrdata @OUT@ vdiff
.endc
.end
