* Power-down current of the core
.include ../ip/coil.spice
.include ../ip/pll_core.spice

* The tank starts where leakage leaves it, because a solution that starts with the tank at
* 0 V sends the varactor models out of range.
.ic v(xpll.tp)=0.3 v(xpll.tn)=0.3 v(xpll.vctrl)=0

* supplies and logic inputs, pd asserted
* hold is high, as the control logic drives it while pd is asserted, so the detector is held in
* reset. With hold low its latches may start at a balanced operating point that no edge disturbs.
vdd vdd 0 {vdd}
vpdsrc pdsrc 0 {vdd}
rpd pdsrc pd 1k
vholdsrc holdsrc 0 {vdd}
rhold holdsrc hold 1k
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0

* reference held low through 50 ohm
vref refsrc 0 0
rref refsrc ref 50

* half the bank on, so both unit states are seen
von bon 0 {vdd}
voff boff 0 0
xpll vdd 0 ref clk_core fb clk_cnt
+ bon bon bon bon bon bon bon bon bon bon bon bon bon bon bon bon bon bon bon bon
+ boff boff boff boff boff boff boff boff boff boff boff boff boff boff boff boff boff boff boff boff
+ icp0 icp1 hold pd vc_hi vc_mid vc_lo pll_core

* loads: clock-tree root, counter flip-flop, logic inputs
cload clk_core 0 0.5p
ccnt clk_cnt 0 5f
chi vc_hi 0 5f
cmid vc_mid 0 5f
clo vc_lo 0 5f

* The supply current and every node are read at the end of the run, and powerdown_post.py
* counts the nodes of the analog blocks that sit between 20% and 80% of vdd.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "powerdown: 1 us with pd high"
tran 10n 1u 0 10n
wrdata powerdown_nodes.txt all
let last = length(time) - 1
let pd_supply_ua = -1e6 * i(vdd)[last]
echo "pd_supply_ua = $&pd_supply_ua"
.endc
.end
