* Oscillator device noise at the cycle's bias points
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/coil.spice
.options sparse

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
cw_tp tp 0 10f
cw_tn tn 0 10f

* Hold the tank and tail at one point of the cycle, and read the current that the
* devices push into each held node through a noiseless transresistance.
vtp tp 0 dc 0.9 ac 1
vtn tn 0 dc 0.9
vtail xvco.tail 0 dc 1.3 ac 1
htp sense_tp 0 vtp 1
htail sense_tail 0 vtail 1

.control
set num_threads=1
set filetype=ascii
@POINTS@
.endc
.end
