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
* Each bit comes from a logic output through its own resistance.
.subckt bank_bit out vss on=0
vs drive vss {vdd*on}
rs drive out 1k
.ends bank_bit
.param band=0
vbandid bandid 0 {band}
xbank0 bank0 0 bank_bit on={0<=band}
xbank1 bank1 0 bank_bit on={1<=band}
xbank2 bank2 0 bank_bit on={2<=band}
xbank3 bank3 0 bank_bit on={3<=band}
xbank4 bank4 0 bank_bit on={4<=band}
xbank5 bank5 0 bank_bit on={5<=band}
xbank6 bank6 0 bank_bit on={6<=band}
xbank7 bank7 0 bank_bit on={7<=band}
xbank8 bank8 0 bank_bit on={8<=band}
xbank9 bank9 0 bank_bit on={9<=band}
xbank10 bank10 0 bank_bit on={10<=band}
xbank11 bank11 0 bank_bit on={11<=band}
xbank12 bank12 0 bank_bit on={12<=band}
xbank13 bank13 0 bank_bit on={13<=band}
xbank14 bank14 0 bank_bit on={14<=band}
xbank15 bank15 0 bank_bit on={15<=band}
xbank16 bank16 0 bank_bit on={16<=band}
xbank17 bank17 0 bank_bit on={17<=band}
xbank18 bank18 0 bank_bit on={18<=band}
xbank19 bank19 0 bank_bit on={19<=band}
xbank20 bank20 0 bank_bit on={20<=band}
xbank21 bank21 0 bank_bit on={21<=band}
xbank22 bank22 0 bank_bit on={22<=band}
xbank23 bank23 0 bank_bit on={23<=band}
xbank24 bank24 0 bank_bit on={24<=band}
xbank25 bank25 0 bank_bit on={25<=band}
xbank26 bank26 0 bank_bit on={26<=band}
xbank27 bank27 0 bank_bit on={27<=band}
xbank28 bank28 0 bank_bit on={28<=band}
xbank29 bank29 0 bank_bit on={29<=band}
xbank30 bank30 0 bank_bit on={30<=band}
xbank31 bank31 0 bank_bit on={31<=band}
xbank32 bank32 0 bank_bit on={32<=band}
xbank33 bank33 0 bank_bit on={33<=band}
xbank34 bank34 0 bank_bit on={34<=band}
xbank35 bank35 0 bank_bit on={35<=band}
xbank36 bank36 0 bank_bit on={36<=band}
xbank37 bank37 0 bank_bit on={37<=band}
xbank38 bank38 0 bank_bit on={38<=band}
xbank39 bank39 0 bank_bit on={39<=band}

* oscillator with its coil, loaded by the first divider
xvco vdd 0 vctrl tp tn ib_vco hold
+ bank0 bank1 bank2 bank3 bank4 bank5 bank6 bank7 bank8 bank9 bank10 bank11 bank12 bank13 bank14 bank15 bank16 bank17 bank18 bank19
+ bank20 bank21 bank22 bank23 bank24 bank25 bank26 bank27 bank28 bank29 bank30 bank31 bank32 bank33 bank34 bank35 bank36 bank37 bank38 bank39 pd vco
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
* over the last 2 ns. A first run finds the tank common mode, which then seeds every start.
* By 2 ns the amplitude is within 0.3% of its final value, but the varactor ladder taps
* still relax with a time constant of about 10 ns, so the frequency read at 2 to 4 ns
* lies up to 0.75 MHz (about 4% of a band) from its value after 50 ns. Every band runs at both
* window ends, and the band whose centre lies nearest 3.2 GHz runs again at 50 mV either side
* of vc_lo, vmid and vc_hi for Kvco. Sources are altered in place because a reset costs about
* 1 s. This takes 87 runs, about 4 to 6 s of CPU each on a loaded machine.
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
  alter v.xbank{$b}.vs dc = $vsup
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
    alter v.xbank{$b}.vs dc = 0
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
