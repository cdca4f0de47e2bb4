* Divider chain and core clock bench
.option method=trap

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

.control
set num_threads=1
save v(vdd) v(clk_core) v(clk800) v(fb) v(xbuf.vb) i(vicml) i(vic2c) i(vidiv1) i(vidivs) i(vibuf) i(vsup)
echo "clkdiv: transient to 560 ns"
tran 6.25p 560n 480n
set wr_singlescale
set wr_vecnames
wrdata clkdiv_wave.txt v(clk_core) v(clk800) v(fb) v(vdd)

* set levels from the supply
let vsup = v(vdd)[0]
let tend = 560e-9
let tbegin = 520e-9
let level = vsup/2
let v20 = 0.2*vsup
let v80 = 0.8*vsup
let failed = 0
echo "clkdiv: measuring edges and power over 520 to 560 ns"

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

* corrector settling, bias change over the last 60 ns
let vb500 = -1
let vb560 = -1
meas tran vb500 find v(xbuf.vb) at=500n
meas tran vb560 find v(xbuf.vb) at=560n
let settle_mv = 1000*abs(vb560 - vb500)

* supply power over the window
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

* report
if failed = 0
  print rise_ps fall_ps settle_mv
  print cml_mw c2c_mw div1_mw divs_mw buf_mw chain_mw total_mw
  echo "clkdiv: done"
else
  echo "clkdiv: an edge measurement failed"
end
.endc
.end
