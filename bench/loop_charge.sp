* Pump charge table with the settling run's detector inputs
.include @HEADER@
.include @NETLIST@
.option method=trap trtol=1 noopiter klu

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* reference, 50 ps edges through 50 ohm, loaded as in the settling run
vref refsrc 0 pulse(0 {vdd} @REF_DELAY@ 50p 50p 4.95n 10n)
rref refsrc ref 50
cw_ref ref 0 5f

* feedback, the settling run's fitted edge, late by v(late) in ps
* Each level's delay steps while fb is low and flat, so no step lands on an edge.
vlate late 0 @LATE_WAVE@
bfb fbsrc 0 v={vdd}/2*(1+tanh(@STEEPNESS@*sin(2*3.141592653589793*(time-@REF_MID@-v(late)*1e-12)*@FREF@)))
rfb fbsrc fb 50
cw_fb fb 0 10f
xcnt vdd 0 fb clk_cnt 0 tspc_div2
ccnt clk_cnt 0 5f

* detector inputs as in the core
xreftap vdd 0 ref refd pfd_tap
xfbtap vdd 0 fb fbd pfd_tap
cw_refd refd 0 2f
cw_fbd fbd 0 2f

* detector and pump with vctrl held
xbias1 vdd 0 low ibcp1 ivco1 icml1 ic2c1 icmp1 iclk1 vmid1 vthhi1 vthlo1 bias
xpfd1 vdd 0 refd fbd low up1 upb1 dn1 dnb1 pfd
xcp1 vdd 0 up1 upb1 dn1 dnb1 vc1 ibcp1 high low cp
vvc1 vc1 0 dc @VCTRL@
cw_up1 up1 0 4f
cw_upb1 upb1 0 4f
cw_dn1 dn1 0 4f
cw_dnb1 dnb1 0 4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vvc1) v(vc1) v(ref) v(fb)
tran 5p @STOP@ 0 @MAXSTEP@
wrdata @OUT@ i(vvc1) v(vc1) v(ref) v(fb)
.endc
.end
