* Oscillator points for the loop model
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/coil.spice
.temp @TEMP@
.option method=trap noopiter

vdd vdd 0 {vdd}
vpd pd 0 0
vhold hold 0 0
vctrl vctrl 0 dc @VMID@
vbandid bandid 0 dc 0
@BANK_SOURCES@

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

* start each run at the running common mode with a differential kick
.param cm0=0.65
.ic v(tp)={cm0} v(tn)={cm0}
ikick tn tp pulse(0 20m 0 10p 10p 40p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(vctrl) v(bandid)

* settle the common-mode seed
tran 5.5p 4n 2n 5.5p
meas tran cm avg v(tp)
alterparam cm0=$&cm
reset

@POINTS@
.endc
.end
