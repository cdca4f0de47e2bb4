* Pump, divider and detector noise at their bias points
.include @HEADER@
.include @NETLIST@
.options sparse

vdd vdd 0 {vdd}
vpd pd 0 0
vhold hold 0 0
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0

* Detector and pump at the lock point. The detector cannot rest with both outputs
* asserted, so its output gates are held, and its own buffers drive the switches.
xbias vdd 0 pd ib_cp ib_vco ib_cml ib_c2c ib_cmp ib_clk vmid vth_hi vth_lo bias
xpfd vdd 0 0 0 hold up upb dn dnb pfd
xcp vdd 0 up upb dn dnb vctrl ib_cp icp0 icp1 cp
vupn xpfd.upn 0 dc 0
vdnn xpfd.dnn 0 dc 0
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f

* vctrl held, its current read through a noiseless transresistance
vcp vctrl 0 dc @VCTRL@ ac 1
hcp sense_cp 0 vcp 1

* Divider output inverter held at its trip point, loaded as fb is. The clock is held low, which
* leaves the inner node d to the held source alone.
xdiv vdd 0 0 fb 0 tspc_div2
vdiv xdiv.d 0 dc 0.9 ac 1
xcnt vdd 0 fb clk_cnt 0 tspc_div2
xload vdd 0 0 fb hold lup lupb ldn ldnb pfd
cw_fb fb 0 10f

* Detector input inverter held at its trip point
vfb fbin 0 dc 0.9 ac 1
xgate vdd 0 0 fbin hold gup gupb gdn gdnb pfd

* Trip points, each inverter with its output tied to its input
xdivtrip vdd 0 0 divtrip 0 tspc_div2
vdivtrip xdivtrip.d divtrip 0
xgatetrip vdd 0 0 gatetrip hold tup tupb tdn tdnb pfd
vgatetrip xgatetrip.fbb gatetrip 0

.control
set num_threads=1
set filetype=ascii
noise v(sense_cp) vcp dec 2 1e3 1e9 1
setplot previous
write @ON_RAW@
alter vupn dc=@VDD@
alter vdnn dc=@VDD@
noise v(sense_cp) vcp dec 2 1e3 1e9 1
setplot previous
write @OFF_RAW@
op
let divider_vm = v(divtrip)
let detector_vm = v(gatetrip)
set divider_trip = "$&divider_vm"
set detector_trip = "$&detector_vm"
echo "divider_trip = $divider_trip"
echo "detector_trip = $detector_trip"
alter vdiv dc=$divider_trip
alter vfb dc=$detector_trip
noise v(fb) vdiv dec 4 1e3 1e11
setplot previous
write @DIV_RAW@
noise v(xgate.fbb) vfb dec 4 1e3 1e11
setplot previous
write @GATE_RAW@
.endc
.end
