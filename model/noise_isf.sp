* Oscillator impulse sensitivity
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/coil.spice
.option method=trap chgtol=1e-16

vdd vdd 0 {vdd}
vctrl vctrl 0 dc @VCTRL@
vbon bon 0 {vdd}
vhold hold 0 0
vpd pd 0 0

* bias, oscillator, coil and first divider as its load
xbias vdd 0 pd ib_cp ib_vco ib_cml ib_c2c ib_cmp ib_clk vmid vth_hi vth_lo bias
xvco vdd 0 vctrl tp tn ib_vco hold @BANK_NODES@ 0 vco
xcoil tp tn 0 coil
xcml vdd 0 tp tn d2p d2n ib_cml cml_div2
xc2c vdd 0 d2p d2n d2 ib_c2c 0 cml2cmos
cw_d2 d2 0 5f

* tank wires as in pll_core
cw_tp tp 0 10f
cw_tn tn 0 10f

* charge kicks into the tank and the tail
ikick 0 tp pwl(@KICK_TANK@)
ikickt 0 xvco.tail pwl(@KICK_TAIL@)
.ic v(tp)=1.2 v(tn)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(xvco.tail)
tran @STEP@ @STOP@ 0 @STEP@
let vdiff = v(tp) - v(tn)
wrdata @OUT@ vdiff v(tp) v(tn) v(xvco.tail)
.endc
.end
