* Divider chain and core clock bench
* KLU gives the same printed figures as Sparse 1.3 here, to every digit at tt and ss_hot, for
* about 6% less CPU.
.option method=trap klu

* tank drive, 1.2 V peak differential about 0.9 V, 400 ohm differential source
.param fvco = 3.2e9
.param swing = 1.2

vsup vdd 0 {vdd}
vlow low 0 0
vsp tpsrc 0 sin(0.9 {swing/2} {fvco})
vsn tnsrc 0 sin(0.9 {-swing/2} {fvco})
rsp tpsrc tp 200
rsn tnsrc tn 200

* supply of each block through its own ammeter
vicml vdd vdd_cml 0
vic2c vdd vdd_c2c 0
vidiv1 vdd vdd_div1 0
vidivs vdd vdd_divs 0
vibuf vdd vdd_buf 0

* bias, with dummy loads on the outputs that other blocks use
xbias vdd 0 low ib_cp ib_vco ib_cml ib_c2c ib_cmp ib_clk vmid vth_hi vth_lo bias
rl_cp ib_cp 0 20k
rl_vco vdd ib_vco 20k
rl_cmp ib_cmp 0 40k

* chain as in pll_core
xcml vdd_cml 0 tp tn clk1g6p clk1g6n ib_cml cml_div2
xc2c vdd_c2c 0 clk1g6p clk1g6n clk1g6 ib_c2c low cml2cmos
xdiv800 vdd_div1 0 clk1g6 clk800 low tspc_div2
xdiv400 vdd_divs 0 clk800 clk400 low tspc_div2
xdiv200 vdd_divs 0 clk400 clk200 low tspc_div2
xdiv100 vdd_divs 0 clk200 fb low tspc_div2
xdiv50 vdd_divs 0 fb clk_cnt low tspc_div2
xbuf vdd_buf 0 clk800 clk_core ib_clk low clk_buf

* wire estimates and loads
cw_tp tp 0 10f
cw_tn tn 0 10f
cw_clk1g6p clk1g6p 0 3f
cw_clk1g6n clk1g6n 0 3f
cw_clk1g6 clk1g6 0 3f
cw_clk800 clk800 0 8f
cw_fb fb 0 10f
cl_fb fb 0 6f
cl_cnt clk_cnt 0 5f
cl_core clk_core 0 0.5p

* start state of the duty corrector
* The corrector loop rings for hundreds of ns after a start from the operating point, so each
* transient starts its integrator (vb), low-pass (lp), coupling node (g) and reference (half)
* from these values, which the trial runs below set. The reading waits for vb to settle
* whatever the start.
.param vbstart = 0.9
.param lpstart = 0.9
.param gstart = 0.9
.param halfstart = 0.9
.ic v(xbuf.vb)={vbstart} v(xbuf.lp)={lpstart} v(xbuf.g)={gstart} v(xbuf.half)={halfstart}

.control
set num_threads=1
save v(vdd) v(clk_core) v(clk800) v(fb) v(xbuf.vb) v(xbuf.lp) v(xbuf.g) v(xbuf.a1) v(xbuf.half) i(vicml) i(vic2c) i(vidiv1) i(vidivs) i(vibuf) i(vsup)

* read the free operating point
echo "clkdiv: operating point"
op
setplot const
let vsup = op1.v(vdd)
let level = vsup/2
let v20 = 0.2*vsup
let v80 = 0.8*vsup
let lpop = op1.v(xbuf.lp)
let halfop = op1.v(xbuf.half)
let failed = 0

* set the first trial's start
* The coupled node a1 averages about 0.42 of the supply once the clock runs, at every corner,
* so g starts that far below vb while a1 starts from ground.
let vbtry = op1.v(xbuf.vb)
let lptry = lpop
let halftry = halfop
let gaptry = op1.v(xbuf.a1) - 0.42*vsup

* Until two trials give their own, clk_core's average is taken to fall 1.5 V for each volt on g,
* as at ss_hot, and lp and g to decay with the RC of the block (lp 20 kohm and 0.5 pF, g 100 kohm
* and about 105 fF).
let slope = -1.5
let lpdecay = 10e-9
let gdecay = 10.5e-9
let halfdecay = 17e-9
let trial = 1
let trials = 3
let gbefore = 0
let outbefore = 0
let lpgapbefore = 0
let lpsetbefore = 0
let ggapbefore = 0
let gsetbefore = 0
let halffirstbefore = 0
let halfsetbefore = 0

* run short trials, each correcting the start of the next
* Each trial reads two windows of two clk800 cycles. The first compares lp with clk_core and g
* with vb, whose offsets decay with each node's RC. The second gives a point of clk_core's
* average against g's, and the level that vb has reached once the start's kick is over.
while trial <= trials
  alterparam vbstart = $&vbtry
  alterparam lpstart = $&lptry
  let gtry = vbtry + gaptry
  alterparam gstart = $&gtry
  alterparam halfstart = $&halftry
  reset
  echo "clkdiv: start trial $&trial with vb at $&vbtry V and half at $&halftry V"
  tran 6.25p 10n

  * find windows from the second, fourth and sixth rising edges of clk800
  let edge2 = -1
  let edge4 = -1
  let edge6 = -1
  meas tran edge2 when v(clk800)=$&level rise=2
  meas tran edge4 when v(clk800)=$&level rise=4
  meas tran edge6 when v(clk800)=$&level rise=6
  if edge2 <= 0 or edge4 <= edge2 or edge6 <= edge4
    let const.failed = 1
    break
  end

  * average each node over whole cycles from its running integral
  * meas avg ends its window on the next time point, which moves a 2.5 ns average of clk_core
  * by up to about 2 mV. The integrals are read at the edge times themselves.
  let intvb = integ(v(xbuf.vb))
  let intlp = integ(v(xbuf.lp))
  let intg = integ(v(xbuf.g))
  let intout = integ(v(clk_core))
  let inthalf = integ(v(xbuf.half))
  let vbat2 = -1
  let vbat4 = -1
  let vbat6 = -1
  let lpat2 = -1
  let lpat4 = -1
  let gat2 = -1
  let gat4 = -1
  let gat6 = -1
  let outat2 = -1
  let outat4 = -1
  let outat6 = -1
  let halfat2 = -1
  let halfat4 = -1
  meas tran vbat2 find intvb at=$&edge2
  meas tran vbat4 find intvb at=$&edge4
  meas tran vbat6 find intvb at=$&edge6
  meas tran lpat2 find intlp at=$&edge2
  meas tran lpat4 find intlp at=$&edge4
  meas tran gat2 find intg at=$&edge2
  meas tran gat4 find intg at=$&edge4
  meas tran gat6 find intg at=$&edge6
  meas tran outat2 find intout at=$&edge2
  meas tran outat4 find intout at=$&edge4
  meas tran outat6 find intout at=$&edge6
  meas tran halfat2 find inthalf at=$&edge2
  meas tran halfat4 find inthalf at=$&edge4
  if vbat2 <= 0 or lpat2 <= 0 or gat2 <= 0 or outat2 <= 0 or halfat2 <= 0
    let const.failed = 1
    break
  end
  if vbat4 <= vbat2 or vbat6 <= vbat4 or lpat4 <= lpat2 or gat4 <= gat2 or gat6 <= gat4 or outat4 <= outat2 or outat6 <= outat4 or halfat4 <= halfat2
    let const.failed = 1
    break
  end
  let vbfirst = (vbat4 - vbat2)/(edge4 - edge2)
  let lpfirst = (lpat4 - lpat2)/(edge4 - edge2)
  let gfirst = (gat4 - gat2)/(edge4 - edge2)
  let outfirst = (outat4 - outat2)/(edge4 - edge2)
  let halffirst = (halfat4 - halfat2)/(edge4 - edge2)
  let vbsecond = (vbat6 - vbat4)/(edge6 - edge4)
  let gsecond = (gat6 - gat4)/(edge6 - edge4)
  let outsecond = (outat6 - outat4)/(edge6 - edge4)
  echo "clkdiv: trial $&trial averages vb $&vbfirst lp $&lpfirst g $&gfirst out $&outfirst half $&halffirst, then vb $&vbsecond g $&gsecond out $&outsecond"

  * take the decay factors at the first window from each RC, or from the last two trials
  let middle = (edge2 + edge4)/2
  let lpfactor = exp(-middle/lpdecay)
  let gfactor = exp(-middle/gdecay)
  let halffactor = exp(-middle/halfdecay)
  let lpgap = lpfirst - outfirst
  let ggap = gfirst - vbfirst
  let lpset = lptry - outfirst
  if trial > 1 and abs(lpset - lpsetbefore) > 2e-3
    let fitted = (lpgap - lpgapbefore)/(lpset - lpsetbefore)
    if fitted > 0.2 and fitted < 1.2
      let lpfactor = fitted
    end
  end
  if trial > 1 and abs(gaptry - gsetbefore) > 2e-3
    let fitted = (ggap - ggapbefore)/(gaptry - gsetbefore)
    if fitted > 0.2 and fitted < 1.2
      let gfactor = fitted
    end
  end

  * set half's start against the kick it takes as the clock starts
  * The integrator's swing in the first ns couples about 1 mV into half, which then relaxes
  * over some 17 ns and pulls vb with it, so half starts low by that kick and sits at its
  * operating point from the first window on.
  let halfgap = halffirst - halfop
  if trial > 1 and abs(halftry - halfsetbefore) > 0.2e-3
    let fitted = (halffirst - halffirstbefore)/(halftry - halfsetbefore)
    if fitted > 0.2 and fitted < 1.2
      let halffactor = fitted
    end
  end

  * estimate the settled vb, where clk_core averages what lp held at the operating point
  let step = gsecond - gbefore
  if trial > 1 and abs(step) > 2e-3
    let secant = (outsecond - outbefore)/step
    if secant < -0.5 and secant > -4
      let const.slope = secant
    end
  end
  let vbnext = gsecond + (lpop - outsecond)/slope

  * start the next run so that lp and g sit at their cycle averages by the first window
  * vb still falls by about 1 mV between the two windows as the start's kick dies away, so
  * its start is set against the second window.
  let const.gbefore = gsecond
  let const.outbefore = outsecond
  let const.lpgapbefore = lpgap
  let const.lpsetbefore = lpset
  let const.ggapbefore = ggap
  let const.gsetbefore = gaptry
  let const.halffirstbefore = halffirst
  let const.halfsetbefore = halftry
  let const.lptry = lpop + lpset - lpgap/lpfactor
  let const.gaptry = gaptry - ggap/gfactor
  let const.halftry = halftry - halfgap/halffactor
  let const.vbtry = vbnext - (vbsecond - vbtry)
  let const.trial = trial + 1
end

* run the main transient, checking every 20 ns from 120 ns on whether vb has settled
* The four vb samples are 20 ns apart, a whole number of cycles of every divider output, so
* the ripple cancels and their spread is the corrector's own movement.
setplot const
let tcheck = 120e-9
let tlimit = 1000e-9
let settlelimit = 0.5e-3
let settled = 0
let spread = -1
if failed = 0
  alterparam vbstart = $&vbtry
  alterparam lpstart = $&lptry
  let gtry = vbtry + gaptry
  alterparam gstart = $&gtry
  alterparam halfstart = $&halftry
  reset
  echo "clkdiv: transient from vb at $&vbtry V, up to $&tlimit s"
  stop when time > $&tcheck
  tran 6.25p $&tlimit 30n
  while tcheck <= tlimit
    let t60 = tcheck - 60e-9
    let t40 = tcheck - 40e-9
    let t20 = tcheck - 20e-9
    let vbback60 = -1
    let vbback40 = -1
    let vbback20 = -1
    let vbend = -1
    meas tran vbback60 find v(xbuf.vb) at=$&t60
    meas tran vbback40 find v(xbuf.vb) at=$&t40
    meas tran vbback20 find v(xbuf.vb) at=$&t20
    meas tran vbend find v(xbuf.vb) at=$&tcheck
    if vbback60 < 0 or vbback40 < 0 or vbback20 < 0 or vbend < 0
      let const.failed = 1
      break
    end
    let high = vbback60
    let low = vbback60
    if vbback40 > high
      let high = vbback40
    end
    if vbback40 < low
      let low = vbback40
    end
    if vbback20 > high
      let high = vbback20
    end
    if vbback20 < low
      let low = vbback20
    end
    if vbend > high
      let high = vbend
    end
    if vbend < low
      let low = vbend
    end
    let const.spread = 1000*(high - low)
    if high - low <= settlelimit
      let const.settled = 1
      break
    end
    if tcheck >= tlimit
      break
    end
    delete all
    let const.tcheck = tcheck + 20e-9
    stop when time > $&tcheck
    resume
  end
end
if settled = 0
  let failed = 1
end

set wr_singlescale
set wr_vecnames
wrdata clkdiv_wave.txt v(clk_core) v(clk800) v(fb) v(vdd) v(xbuf.vb)

* measure edges and power over the 40 ns before the settled check
let tend = tcheck
let tbegin = tcheck - 40e-9
echo "clkdiv: measuring edges and power over $&tbegin to $&tend s"

* edges of clk_core, 20 to 80%, each timed from a mid-level crossing before it
let tmidfall = -1
let tmidrise = -1
let trise = -1
let tfall = -1
meas tran tmidfall when v(clk_core)=$&level fall=1 td=$&tbegin
meas tran tmidrise when v(clk_core)=$&level rise=1 td=$&tbegin
meas tran trise trig v(clk_core) val=$&v20 rise=1 td=$&tmidfall targ v(clk_core) val=$&v80 rise=1 td=$&tmidfall
meas tran tfall trig v(clk_core) val=$&v80 fall=1 td=$&tmidrise targ v(clk_core) val=$&v20 fall=1 td=$&tmidrise
if tmidfall < 0 or tmidrise < 0 or trise <= 0 or tfall <= 0
  let failed = 1
end
let rise_ps = trise*1e12
let fall_ps = tfall*1e12

* supply power over the window, from 1 A so that a failed measure shows
let icml = 1
let ic2c = 1
let idiv1 = 1
let idivs = 1
let ibuf = 1
let isup = 1
meas tran icml avg i(vicml) from=$&tbegin to=$&tend
meas tran ic2c avg i(vic2c) from=$&tbegin to=$&tend
meas tran idiv1 avg i(vidiv1) from=$&tbegin to=$&tend
meas tran idivs avg i(vidivs) from=$&tbegin to=$&tend
meas tran ibuf avg i(vibuf) from=$&tbegin to=$&tend
meas tran isup avg i(vsup) from=$&tbegin to=$&tend
let cml_mw = 1000*vsup*icml
let c2c_mw = 1000*vsup*ic2c
let div1_mw = 1000*vsup*idiv1
let divs_mw = 1000*vsup*idivs
let buf_mw = 1000*vsup*ibuf
let chain_mw = cml_mw + c2c_mw + div1_mw + divs_mw + buf_mw
let total_mw = -1000*vsup*isup
if icml = 1 or ic2c = 1 or idiv1 = 1 or idivs = 1 or ibuf = 1 or isup = 1
  let failed = 1
end
let settle_mv = spread
let settle_ns = tend*1e9

* report
if failed = 0
  print rise_ps fall_ps settle_mv settle_ns
  print cml_mw c2c_mw div1_mw divs_mw buf_mw chain_mw total_mw
  echo "clkdiv: done"
else
  echo "clkdiv: the corrector did not settle or a measurement failed"
end
.endc
.end
