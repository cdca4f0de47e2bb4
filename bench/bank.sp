* Bank unit slew under hold and in tracking
.option method=trap

vdd vdd 0 {vdd}
vpd pd 0 0
vctrl vctrl 0 {vdd/2}
vbon bon 0 {vdd}

* unit 1 steps with hold low, unit 2 with hold high
vbank1 bank1 0 pwl(0 0 0.2u 0 0.201u {vdd} 8u {vdd} 8.001u 0)
vbank2 bank2 0 pwl(0 0 16.1u 0 16.101u {vdd} 17u {vdd} 17.001u 0)
vhold hold 0 pwl(0 0 16u 0 16.001u {vdd})

* bias and oscillator, the tank left without its coil so that it does not oscillate
xbias vdd 0 pd ib_cp ib_vco ib_cml ib_c2c ib_cmp ib_clk vmid vth_hi vth_lo bias
xvco vdd 0 vctrl tp tn ib_vco hold bon bank1 bank2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vco
rl_cp ib_cp 0 20k
rl_cml ib_cml 0 20k
rl_c2c ib_c2c 0 20k
rl_cmp ib_cmp 0 40k
rl_clk ib_clk 0 40k

.control
set num_threads=1
echo "bank: transient to 18 us"
tran 10n 18u 0 20n
let vsup = v(vdd)[0]
let hi = 0.8 * vsup
let lo = 0.55 * vsup
let settled_on = 0.1 * vsup
let settled_off = 0.9 * vsup

* switch turn-on window, tracking
meas tran on_hi when v(xvco.xu1.s)=hi fall=1
meas tran on_lo when v(xvco.xu1.s)=lo fall=1
meas tran off_lo when v(xvco.xu1.s)=lo rise=1
meas tran off_hi when v(xvco.xu1.s)=hi rise=1

* settling under hold
meas tran hold_on when v(xvco.xu2.s)=settled_on fall=1
meas tran hold_off when v(xvco.xu2.s)=settled_off rise=1

let window_on = on_lo - on_hi
let window_off = off_hi - off_lo
let track_window_us = 1e6 * (window_on lt window_off ? window_on : window_off)
let settle_on = hold_on - 16.1e-6
let settle_off = hold_off - 17e-6
let hold_settle_us = 1e6 * (settle_on gt settle_off ? settle_on : settle_off)
print window_on window_off settle_on settle_off
echo "track_window_us = $&track_window_us"
echo "hold_settle_us = $&hold_settle_us"
.endc
.end
