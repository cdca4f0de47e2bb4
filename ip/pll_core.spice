* PLL core
.subckt pll_core vdd vss ref clk_core fb clk_cnt bank0 bank1 bank2 bank3 bank4 bank5 bank6 bank7 bank8 bank9 bank10 bank11 bank12 bank13 bank14 bank15 bank16 bank17 bank18 bank19 bank20 bank21 bank22 bank23 bank24 bank25 bank26 bank27 bank28 bank29 bank30 bank31 bank32 bank33 bank34 bank35 bank36 bank37 bank38 bank39
+ icp0 icp1 hold pd vc_hi vc_mid vc_lo

* bias and references
xbias vdd vss pd ib_cp ib_vco ib_cml ib_c2c ib_cmp ib_clk vmid vth_hi vth_lo bias

* detector inputs, the same buffer on ref and fb
xreftap vdd vss ref refd pfd_tap
xfbtap vdd vss fb fbd pfd_tap

* detector, pump, filter
xpfd vdd vss refd fbd hold up upb dn dnb pfd
xcp vdd vss up upb dn dnb vctrl ib_cp icp0 icp1 cp
xlpf vctrl vss lpf
xvcmon vdd vss vctrl hold vmid vth_hi vth_lo ib_cmp vc_hi vc_mid vc_lo vcmon

* oscillator and coil
xvco vdd vss vctrl tp tn ib_vco hold
+ bank0 bank1 bank2 bank3 bank4 bank5 bank6 bank7 bank8 bank9 bank10 bank11 bank12 bank13 bank14 bank15 bank16 bank17 bank18 bank19 bank20 bank21 bank22 bank23 bank24 bank25 bank26 bank27 bank28 bank29 bank30 bank31 bank32 bank33 bank34 bank35 bank36 bank37 bank38 bank39 pd vco
xcoil tp tn vss coil

* dividers
xcml vdd vss tp tn clk1g6p clk1g6n ib_cml cml_div2
xc2c vdd vss clk1g6p clk1g6n clk1g6 ib_c2c pd cml2cmos
xdiv800 vdd vss clk1g6 clk800 pd tspc_div2
xdiv400 vdd vss clk800 clk400 pd tspc_div2
xdiv200 vdd vss clk400 clk200 pd tspc_div2
xdiv100 vdd vss clk200 fbdiv pd tspc_div2
xfbdrv vdd vss fbdiv fb fb_drv
xdiv50 vdd vss fb clk_cnt pd tspc_div2

* core clock buffer
xbuf vdd vss clk800 clk_core ib_clk pd clk_buf

* wire estimates between blocks
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_vctrl vctrl vss 15f
cw_tp tp vss 10f
cw_tn tn vss 10f
cw_clk1g6p clk1g6p vss 3f
cw_clk1g6n clk1g6n vss 3f
cw_clk1g6 clk1g6 vss 3f
cw_clk800 clk800 vss 8f
cw_fbdiv fbdiv vss 2f
cw_fb fb vss 10f
cw_ref ref vss 5f
cw_refd refd vss 2f
cw_fbd fbd vss 2f
cw_vmid vmid vss 10f
cw_ib_vco ib_vco vss 10f
.ends pll_core
