* Pump charge a cycle for the loop model
.include @HEADER@
.include @NETLIST@
@TEMP_LINE@
.option method=trap trtol=1 noopiter klu

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* reference and one feedback phase, 50 ps edges through 50 ohm
vref refsrc 0 pulse(0 {vdd} @REF_DELAY@ 50p 50p 4.95n 10n)
vfb fbsrc 0 @FB_WAVE@

* detector and pump
rref1 refsrc ref1 50
rfb1 fbsrc fb1 50
xbias1 vdd 0 low ibcp1 ivco1 icml1 ic2c1 icmp1 iclk1 vmid1 vthhi1 vthlo1 bias
xpfd1 vdd 0 ref1 fb1 low up1 upb1 dn1 dnb1 pfd
xcp1 vdd 0 up1 upb1 dn1 dnb1 vc1 ibcp1 high low cp
vvc1 vc1 0 @VCTRL_WAVE@
cw_up1 up1 0 4f
cw_upb1 upb1 0 4f
cw_dn1 dn1 0 4f
cw_dnb1 dnb1 0 4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vvc1) v(vc1)
tran 5p @STOP@ 0 @MAXSTEP@
wrdata @OUT@ i(vvc1) v(vc1)
.endc
.end
