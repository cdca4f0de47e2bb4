* Bank under hold and one-unit steps
.include ../ip/coil.spice
.option method=trap

* supplies and references
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib_cp ib_vco ib_cml ib_c2c ib_cmp ib_clk vmid vth_hi vth_lo bias

* unused bias outputs into diode-like loads
vsink ib_sink 0 0.6
rcp ib_cp ib_sink 1k
rc2c ib_c2c ib_sink 1k
rcmp ib_cmp ib_sink 1k
rclk ib_clk ib_sink 1k

* control voltage at vmid, where hold ties it
vctrl vctrl 0 {vdd/2}

* logic outputs through their drive resistance
* Unit 0 is on and unit 1 steps. hold falls at 40 ns and rises again at 80 ns, then unit 1
* turns on at 85 ns under hold. Unit 2 steps only in the second run.
vholdsrc holdsrc 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd})
rhold holdsrc hold 1k
vstepsrc stepsrc 0 pwl(0 0 85n 0 85.1n {vdd})
rstep stepsrc bank1 1k
vfastsrc fastsrc 0 pwl(0 0 1u 0)
rfast fastsrc bank2 1k
vonsrc onsrc 0 {vdd}
ron onsrc bank0 1k
voffsrc offsrc 0 0
roff offsrc boff 1k

* oscillator with its coil, loaded by the first divider
xvco vdd 0 vctrl tp tn ib_vco hold bank0 bank1 bank2
+ boff boff boff boff boff boff boff boff boff boff boff boff boff boff boff boff boff
+ boff boff boff boff boff boff boff boff boff boff boff boff boff boff boff boff boff boff boff boff pd vco
xcoil tp tn 0 coil
xdiv vdd 0 tp tn divp divn ib_cml cml_div2
cw_tp tp 0 10f
cw_tn tn 0 10f
cdivp divp 0 5f
cdivn divn 0 5f

* start at the running common mode with a differential kick
.ic v(tp)=0.65 v(tn)=0.65
ikick tn tp pulse(0 20m 0 10p 10p 40p 1)

* The first run keeps the tank running and gives the hold shift and the band step
* (bank_post.py). The track window needs over 10 us of slew, which a running tank can't
* afford, so the second run opens the coil, steps unit 1 with hold low and then unit 2 each
* way with hold high. The tank swing speeds the slew: in a 1.5 us run at tt the switch bias
* fell about 12% faster from 1.5 to 1.15 V with the tank running, so the track window reads
* long by about that much.
* The tank run ends 225 ns after the step. At ss_hot, the slowest corner, unit 1's switch bias is
* within 10% of vdd 173 ns after the step, and the frequency is within 0.04 MHz of its final value
* from 285 ns on.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* tank running
echo "bank: tank running, hold high, low and high, then unit 1 on under hold"
save v(vdd) v(tp) v(tn) v(hold) v(bank1) v(xvco.xu1.s) v(xvco.xu2.s)
tran 15p 310n 0 15p
wrdata bank_tank.txt v(tp) v(tn) v(hold) v(bank1) v(xvco.xu1.s) v(xvco.xu2.s)
let supply = v(vdd)[0]
set vsup = "$&supply"

* tank stopped, slow slew with hold low, then fast slew with hold high
* Each crossing is sought only after its own step, so that any movement of the switch biases
* as the open tank latches at the start is not taken for one.
echo "bank: coil open, unit 1 on at 0.2 us and off at 8 us with hold low, unit 2 on at 14.1 us and off at 15 us with hold high"
alter r.xcoil.rsp = 1e9
alter r.xcoil.rsn = 1e9
alter @vholdsrc[pwl] = [ 0 0 14e-6 0 14.0001e-6 $vsup ]
alter @vstepsrc[pwl] = [ 0 0 0.2e-6 0 0.2001e-6 $vsup 8e-6 $vsup 8.0001e-6 0 ]
alter @vfastsrc[pwl] = [ 0 0 14.1e-6 0 14.1001e-6 $vsup 15e-6 $vsup 15.0001e-6 0 ]
save v(xvco.xu1.s) v(xvco.xu2.s)
tran 10n 16u 0 10n
let hi = 0.8 * $vsup
let lo = 0.55 * $vsup
let settled_on = 0.1 * $vsup
let settled_off = 0.9 * $vsup
let on_hi = 0
let on_lo = 0
let off_lo = 0
let off_hi = 0
let hold_on = 0
let hold_off = 0
meas tran on_hi when v(xvco.xu1.s)=hi fall=1 td=0.2u
meas tran on_lo when v(xvco.xu1.s)=lo fall=1 td=0.2u
meas tran off_lo when v(xvco.xu1.s)=lo rise=1 td=8u
meas tran off_hi when v(xvco.xu1.s)=hi rise=1 td=8u
meas tran hold_on when v(xvco.xu2.s)=settled_on fall=1 td=14.1u
meas tran hold_off when v(xvco.xu2.s)=settled_off rise=1 td=15u
print on_hi on_lo off_lo off_hi hold_on hold_off
if on_hi le 0.2e-6 or on_lo le on_hi or off_lo le 8e-6 or off_hi le off_lo
  echo "bank: unit 1's switch bias did not cross its turn-on window both ways"
  quit 1
end
if hold_on le 14.1e-6 or hold_off le 15e-6
  echo "bank: unit 2 did not settle both ways under hold"
  quit 1
end
let window_on = on_lo - on_hi
let window_off = off_hi - off_lo
let track_window_us = 1e6 * (window_on lt window_off ? window_on : window_off)
let settle_on = hold_on - 14.1e-6
let settle_off = hold_off - 15e-6
let hold_settle_us = 1e6 * (settle_on gt settle_off ? settle_on : settle_off)
print window_on window_off settle_on settle_off
echo "track_window_us = $&track_window_us"
echo "hold_settle_us = $&hold_settle_us"
.endc
.end
