* Closed loop on transistors
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/coil.spice
.include @ROOT@/ip/pll_core.spice
.option method=trap chgtol=1e-16

vdd vdd 0 {vdd}
vbon bon 0 {vdd}
vpd pd 0 0
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0

* reference, 50 ps edges through 50 ohm
vref refsrc 0 pulse(0 {vdd} @REF_DELAY@ 50p 50p 4.95n 10n)
rref refsrc ref 50

* hold through start-up, released between feedback edges
vhold hold 0 pwl(0 {vdd} @HOLD_END@ {vdd} @HOLD_FALL@ 0)

xpll vdd 0 ref clk_core fb clk_cnt @BANK_NODES@
+ icp0 icp1 hold pd vc_hi vc_mid vc_lo pll_core

* loads: clock-tree root, counter flip-flop, logic inputs
cload clk_core 0 0.5p
ccnt clk_cnt 0 5f
chi vc_hi 0 5f
cmid vc_mid 0 5f
clo vc_lo 0 5f

* start-up state: tank kicked, filter at the predicted control voltage
.ic v(xpll.tp)=1.2 v(xpll.tn)=0.6 v(xpll.vctrl)=@VCTRL@ @FILTER_IC@
@START@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(xpll.vctrl) v(xpll.xlpf.zero) i(vdd) v(clk_core)
tran 5p @STOP@ 0 @MAXSTEP@
wrdata @OUT@ v(ref) v(fb) v(xpll.vctrl) v(xpll.xlpf.zero) i(vdd) v(clk_core)
rusage all
.endc
.end
