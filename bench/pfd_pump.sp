* Detector pulse skew under the drawn pump
* Tighten the step control, because the widths are compared to a fraction of a picosecond.
* KLU printed the same edge times as Sparse 1.3 to every digit at tt.
.option method=trap trtol=1 klu

.param period = 10n
.param tfirst = 11n

vdd vdd 0 {vdd}

* ref and fb in phase, each through 50 ohm with 50 ps edges
* The detector input buffer (pfd_tap) is not drawn, so the pins are driven directly and the row
* rests on the drawn detector and its drawn load alone.
vref refsrc 0 pulse(0 {vdd} {tfirst} 50p 50p {period/2-50p} {period})
vfb fbsrc 0 pulse(0 {vdd} {tfirst} 50p 50p {period/2-50p} {period})
rref refsrc refd 50
rfb fbsrc fbd 50
cw_refd refd 0 2f
cw_fbd fbd 0 2f

* detector reset until the first edges
* The detector's flip-flops can power up set, so hold clears them before the first edge.
vhold hold 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

xdut vdd 0 refd fbd hold up upb dn dnb pfd

* pump on the detector outputs, biased as in the PLL core, with vctrl held at mid-supply
* The bias cell's other outputs are left open. With their blocks on them, the pump's reference
* current at the operating point moved by under 0.001% (tt and ss_hot).
.include $ROOT/ip/bias.spice
vlow low 0 0
vhigh high 0 {vdd}
xbias vdd 0 low ib_cp ib_vco ib_cml ib_c2c ib_cmp ib_clk vmid vth_hi vth_lo bias
xcp vdd 0 up upb dn dnb vctrl ib_cp high low cp
vvc vctrl 0 {vdd/2}

* wires from the detector to the pump, as in the PLL core
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f

.control
set num_threads=1
save v(vdd) v(up) v(dn) v(upb) v(dnb)
tran 1p 66n 0 5p
echo "pfd: measuring the both-on pulses of cycles 3 to 6"

* mid-supply crossings of up and dn in each cycle, printed for comparison
* Each starts at a value no run can give, so a failed measure is seen.
let half = vdd[0] / 2
let big = 1
let failed = 0
let ur3 = big
let uf3 = big
let dr3 = big
let df3 = big
let ur4 = big
let uf4 = big
let dr4 = big
let df4 = big
let ur5 = big
let uf5 = big
let dr5 = big
let df5 = big
let ur6 = big
let uf6 = big
let dr6 = big
let df6 = big
meas tran ur3 when v(up)=$&half rise=1 from=30n
meas tran uf3 when v(up)=$&half fall=1 from=30n
meas tran dr3 when v(dn)=$&half rise=1 from=30n
meas tran df3 when v(dn)=$&half fall=1 from=30n
meas tran ur4 when v(up)=$&half rise=1 from=40n
meas tran uf4 when v(up)=$&half fall=1 from=40n
meas tran dr4 when v(dn)=$&half rise=1 from=40n
meas tran df4 when v(dn)=$&half fall=1 from=40n
meas tran ur5 when v(up)=$&half rise=1 from=50n
meas tran uf5 when v(up)=$&half fall=1 from=50n
meas tran dr5 when v(dn)=$&half rise=1 from=50n
meas tran df5 when v(dn)=$&half fall=1 from=50n
meas tran ur6 when v(up)=$&half rise=1 from=60n
meas tran uf6 when v(up)=$&half fall=1 from=60n
meas tran dr6 when v(dn)=$&half rise=1 from=60n
meas tran df6 when v(dn)=$&half fall=1 from=60n
* crossings of each output with its complement
* Each pump switch pair is a current-steering pair, so its current hands over where the two
* gates are equal. The dn buffers are skewed for make-before-break of the NMOS pair, which moves
* dn's mid-supply crossings by 7 to 60 ps but not the handover, so the pulses are timed here.
let ux3 = big
let uy3 = big
let dx3 = big
let dy3 = big
let ux4 = big
let uy4 = big
let dx4 = big
let dy4 = big
let ux5 = big
let uy5 = big
let dx5 = big
let dy5 = big
let ux6 = big
let uy6 = big
let dx6 = big
let dy6 = big
meas tran ux3 when v(up)=v(upb) rise=1 from=30n
meas tran uy3 when v(up)=v(upb) fall=1 from=30n
meas tran dx3 when v(dn)=v(dnb) rise=1 from=30n
meas tran dy3 when v(dn)=v(dnb) fall=1 from=30n
meas tran ux4 when v(up)=v(upb) rise=1 from=40n
meas tran uy4 when v(up)=v(upb) fall=1 from=40n
meas tran dx4 when v(dn)=v(dnb) rise=1 from=40n
meas tran dy4 when v(dn)=v(dnb) fall=1 from=40n
meas tran ux5 when v(up)=v(upb) rise=1 from=50n
meas tran uy5 when v(up)=v(upb) fall=1 from=50n
meas tran dx5 when v(dn)=v(dnb) rise=1 from=50n
meas tran dy5 when v(dn)=v(dnb) fall=1 from=50n
meas tran ux6 when v(up)=v(upb) rise=1 from=60n
meas tran uy6 when v(up)=v(upb) fall=1 from=60n
meas tran dx6 when v(dn)=v(dnb) rise=1 from=60n
meas tran dy6 when v(dn)=v(dnb) fall=1 from=60n

compose crossings values ur3 uf3 dr3 df3 ur4 uf4 dr4 df4 ur5 uf5 dr5 df5 ur6 uf6 dr6 df6
compose handovers values ux3 uy3 dx3 dy3 ux4 uy4 dx4 dy4 ux5 uy5 dx5 dy5 ux6 uy6 dx6 dy6
if vecmax(crossings) >= big or vecmax(handovers) >= big
  let failed = 1
end

* widths in ps, each a real pulse inside its own cycle
compose upw values uf3-ur3 uf4-ur4 uf5-ur5 uf6-ur6
compose dnw values df3-dr3 df4-dr4 df5-dr5 df6-dr6
let upw = upw*1e12
let dnw = dnw*1e12
if vecmin(upw) < 20 or vecmin(dnw) < 20 or vecmax(upw) > 2000 or vecmax(dnw) > 2000
  let failed = 1
end

compose upx values uy3-ux3 uy4-ux4 uy5-ux5 uy6-ux6
compose dnx values dy3-dx3 dy4-dx4 dy5-dx5 dy6-dx6
let up_width_ps = mean(upx)*1e12
let dn_width_ps = mean(dnx)*1e12
let pulse_skew_ps = 1e12*vecmax(abs(upx - dnx))

let up_mid_width_ps = mean(upw)
let dn_mid_width_ps = mean(dnw)
let mid_skew_ps = vecmax(abs(upw - dnw))
if failed = 0
  print up_width_ps dn_width_ps pulse_skew_ps
  print up_mid_width_ps dn_mid_width_ps mid_skew_ps
  echo "pfd: done"
else
  echo "pfd: a crossing measurement failed"
end
.endc
.end
