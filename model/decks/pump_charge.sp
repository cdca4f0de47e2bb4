* Pump charge a cycle for the loop model
.include @HEADER@
.include @NETLIST@
.option method=trap trtol=1 noopiter

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* reference and three feedback phases, 50 ps edges through 50 ohm
vref refsrc 0 pulse(0 {vdd} @REF_DELAY@ 50p 50p 4.95n 10n)
vlate latesrc 0 pulse(0 {vdd} @LATE_DELAY@ 50p 50p 4.95n 10n)
vearly earlysrc 0 pulse(0 {vdd} @EARLY_DELAY@ 50p 50p 4.95n 10n)
vzero zerosrc 0 pulse(0 {vdd} @REF_DELAY@ 50p 50p 4.95n 10n)

* fb late: up pulses
rref1 refsrc ref1 50
rfb1 latesrc fb1 50
xbias1 vdd 0 low ibcp1 ivco1 icml1 ic2c1 icmp1 iclk1 vmid1 vthhi1 vthlo1 bias
xpfd1 vdd 0 ref1 fb1 low up1 upb1 dn1 dnb1 pfd
xcp1 vdd 0 up1 upb1 dn1 dnb1 vc1 ibcp1 high low cp
vvc1 vc1 0 @VCTRL_WAVE@
cw_up1 up1 0 4f
cw_upb1 upb1 0 4f
cw_dn1 dn1 0 4f
cw_dnb1 dnb1 0 4f

* fb early: down pulses
rref2 refsrc ref2 50
rfb2 earlysrc fb2 50
xbias2 vdd 0 low ibcp2 ivco2 icml2 ic2c2 icmp2 iclk2 vmid2 vthhi2 vthlo2 bias
xpfd2 vdd 0 ref2 fb2 low up2 upb2 dn2 dnb2 pfd
xcp2 vdd 0 up2 upb2 dn2 dnb2 vc2 ibcp2 high low cp
vvc2 vc2 0 @VCTRL_WAVE@
cw_up2 up2 0 4f
cw_upb2 upb2 0 4f
cw_dn2 dn2 0 4f
cw_dnb2 dnb2 0 4f

* in phase: both-on offset
rref3 refsrc ref3 50
rfb3 zerosrc fb3 50
xbias3 vdd 0 low ibcp3 ivco3 icml3 ic2c3 icmp3 iclk3 vmid3 vthhi3 vthlo3 bias
xpfd3 vdd 0 ref3 fb3 low up3 upb3 dn3 dnb3 pfd
xcp3 vdd 0 up3 upb3 dn3 dnb3 vc3 ibcp3 high low cp
vvc3 vc3 0 @VCTRL_WAVE@
cw_up3 up3 0 4f
cw_upb3 upb3 0 4f
cw_dn3 dn3 0 4f
cw_dnb3 dnb3 0 4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vvc1) i(vvc2) i(vvc3) v(vc1)
tran 5p @STOP@ 0 @MAXSTEP@
wrdata @OUT@ i(vvc1) i(vvc2) i(vvc3) v(vc1)
.endc
.end
