* Oscillator bands and gain
.include ../ip/coil.spice
.include ../ip/bias.spice
.include ../ip/cml_div2.spice
.include ../ip/vco.spice
.option method=trap

* supplies and references
vdd vdd 0 {vdd}
vpd pd 0 0
vhold hold 0 0
xbias vdd 0 pd ib_cp ib_vco ib_cml ib_c2c ib_cmp ib_clk vmid vth_hi vth_lo bias

* unused bias outputs into diode-like loads
vsink ib_sink 0 0.6
rcp ib_cp ib_sink 1k
rc2c ib_c2c ib_sink 1k
rcmp ib_cmp ib_sink 1k
rclk ib_clk ib_sink 1k

* control voltage as a fraction of vdd, like the vcmon thresholds
.param vcr=0.5
vctrl vctrl 0 {vdd*vcr}

* bank code: band b turns on units 0 to b
.param band=0
vbandid bandid 0 {band}
vbank0 bank0 0 {vdd*(0<=band)}
vbank1 bank1 0 {vdd*(1<=band)}
vbank2 bank2 0 {vdd*(2<=band)}
vbank3 bank3 0 {vdd*(3<=band)}
vbank4 bank4 0 {vdd*(4<=band)}
vbank5 bank5 0 {vdd*(5<=band)}
vbank6 bank6 0 {vdd*(6<=band)}
vbank7 bank7 0 {vdd*(7<=band)}
vbank8 bank8 0 {vdd*(8<=band)}
vbank9 bank9 0 {vdd*(9<=band)}
vbank10 bank10 0 {vdd*(10<=band)}
vbank11 bank11 0 {vdd*(11<=band)}
vbank12 bank12 0 {vdd*(12<=band)}
vbank13 bank13 0 {vdd*(13<=band)}
vbank14 bank14 0 {vdd*(14<=band)}
vbank15 bank15 0 {vdd*(15<=band)}
vbank16 bank16 0 {vdd*(16<=band)}
vbank17 bank17 0 {vdd*(17<=band)}
vbank18 bank18 0 {vdd*(18<=band)}
vbank19 bank19 0 {vdd*(19<=band)}
vbank20 bank20 0 {vdd*(20<=band)}
vbank21 bank21 0 {vdd*(21<=band)}
vbank22 bank22 0 {vdd*(22<=band)}
vbank23 bank23 0 {vdd*(23<=band)}
vbank24 bank24 0 {vdd*(24<=band)}
vbank25 bank25 0 {vdd*(25<=band)}
vbank26 bank26 0 {vdd*(26<=band)}
vbank27 bank27 0 {vdd*(27<=band)}
vbank28 bank28 0 {vdd*(28<=band)}
vbank29 bank29 0 {vdd*(29<=band)}
vbank30 bank30 0 {vdd*(30<=band)}
vbank31 bank31 0 {vdd*(31<=band)}
vbank32 bank32 0 {vdd*(32<=band)}
vbank33 bank33 0 {vdd*(33<=band)}
vbank34 bank34 0 {vdd*(34<=band)}
vbank35 bank35 0 {vdd*(35<=band)}
vbank36 bank36 0 {vdd*(36<=band)}
vbank37 bank37 0 {vdd*(37<=band)}
vbank38 bank38 0 {vdd*(38<=band)}
vbank39 bank39 0 {vdd*(39<=band)}

* oscillator with its coil, loaded by the first divider
xvco vdd 0 vctrl tp tn ib_vco hold
+ bank0 bank1 bank2 bank3 bank4 bank5 bank6 bank7 bank8 bank9 bank10 bank11 bank12 bank13 bank14 bank15 bank16 bank17 bank18 bank19
+ bank20 bank21 bank22 bank23 bank24 bank25 bank26 bank27 bank28 bank29 bank30 bank31 bank32 bank33 bank34 bank35 bank36 bank37 bank38 bank39 vco
xcoil tp tn 0 coil
xdiv vdd 0 tp tn divp divn ib_cml cml_div2
cw_tp tp 0 10f
cw_tn tn 0 10f
cdivp divp 0 5f
cdivn divn 0 5f

* start at the running common mode with a differential kick
.param cm0=0.65
.ic v(tp)={cm0} v(tn)={cm0}
ikick tn tp pulse(0 20m 0 10p 10p 40p 1)

* Each point is its own 4 ns transient from a kick, and the post script takes the frequency
* over the last 2 ns. A first run finds the tank common mode, which then seeds every start so
* that the varactor gate bias is not disturbed. The frequency is then within 0.2 MHz of its
* final value after 2 ns, and the error is nearly the same in every run. Every band runs at
* both window ends, and the band whose centre lies nearest 3.2 GHz runs again at 50 mV either
* side of vc_lo, vmid and vc_hi for Kvco. Sources are altered in place because a reset costs
* about 1 s. This takes 87 runs, about 2.5 s of CPU each at tt.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(vctrl) v(bandid)

* settle the common-mode seed
tran 5.5p 4n 2n 5.5p
meas tran cm avg v(tp)
let supply = v(vctrl)[0] / 0.5
set vsup = "$&supply"
alterparam cm0=$&cm
reset

* both window ends of every band
set nearest = 1e12
set kvco_band = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  alter vbank{$b} dc = $vsup
  alter vbandid dc = $b
  set fsum = 0
  foreach ratio 0.277778 0.722222
    alter vctrl dc = $vsup * $ratio
    tran 5.5p 4n 2n 5.5p
    wrdata osc_end_{$b}_{$ratio}.txt v(tp) v(tn) v(vctrl) v(bandid)
    let tfirst = 0
    let tlast = 0
    meas tran tfirst when v(tp)=v(tn) rise=1
    meas tran tlast when v(tp)=v(tn) rise=5
    let total = $fsum + 4 / (tlast - tfirst)
    set fsum = "$&total"
  end
  let distance = abs($fsum / 2 - 3.2e9)
  if distance < $nearest
    set nearest = "$&distance"
    set kvco_band = $b
  end
end

* Kvco points in the chosen band
foreach b 39 38 37 36 35 34 33 32 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1
  if $b > $kvco_band
    alter vbank{$b} dc = 0
  end
end
alter vbandid dc = $kvco_band
foreach ratio 0.25 0.305556 0.472222 0.527778 0.694444 0.75
  alter vctrl dc = $vsup * $ratio
  tran 5.5p 4n 2n 5.5p
  wrdata osc_kvco_{$ratio}.txt v(tp) v(tn) v(vctrl) v(bandid)
end
.endc
.end
