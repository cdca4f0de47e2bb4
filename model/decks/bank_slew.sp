* Bank unit slew with hold low, for the loop model
.include @HEADER@
.include @NETLIST@
@TEMP_LINE@
.option method=trap noopiter

vdd vdd 0 {vdd}
vpd pd 0 0
vctrl vctrl 0 dc @VMID@
vhold hold 0 0
@BANK_SOURCES@

* bias and oscillator, the tank left without its coil so that it does not oscillate
xbias vdd 0 pd ib_cp ib_vco ib_cml ib_c2c ib_cmp ib_clk vmid vth_hi vth_lo bias
xvco vdd 0 vctrl tp tn ib_vco hold @BANK_NODES@ 0 vco
rl_cp ib_cp 0 20k
rl_cml ib_cml 0 20k
rl_c2c ib_c2c 0 20k
rl_cmp ib_cmp 0 40k
rl_clk ib_clk 0 40k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n @STOP@ 0 20n
wrdata @OUT@ all
.endc
.end
