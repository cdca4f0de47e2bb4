* Bias generator
.subckt bias vdd vss pd ib_cp ib_vco ib_cml ib_c2c ib_cmp ib_clk vmid vth_hi vth_lo

* power-down inverter
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* beta-multiplier core, K = 4
xcore1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xcore2 vbp vbn src vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6
xcore3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xcore4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xrs src vss vss sky130_fd_pr__res_high_po_0p69 l=8.5

* start-up, off in power-down
xstup st pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
xstdn st vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstkick vbp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
xpdbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdst st pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdbr vbr pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold ladder, 5:4:4:5
xladp top pd vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=10.4 as=10.4 pd=75.5 ps=75.5 $ Ron matched to the NMOS foot
xr1 top vth_hi vss sky130_fd_pr__res_high_po_1p41 l=13.98
xr2 vth_hi vmid vss sky130_fd_pr__res_high_po_1p41 l=10.94
xr3 vmid vth_lo vss sky130_fd_pr__res_high_po_1p41 l=10.94
xr4 vth_lo foot vss sky130_fd_pr__res_high_po_1p41 l=13.98
xladn foot pdb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2

* pump reference, vth_lo over rref
xotatail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ 20 uA
xotain1 mir vrs tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xotain2 vbr vth_lo tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xotald1 mir mir lfoot vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ long loads and input pair for gain, offset under 1 mV
xotald2 vbr mir lfoot vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
* Open the loads' foot in power-down, because with hold high the monitor's preset switch can pull the
* ladder and vth_lo to ground, and the input pair would then carry the vbr clamp's current.
xotafoot lfoot pdb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ about 2 mV at 20 uA, shared so the pair stays matched
xccomp vbr vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ dominant pole of the reference loop
xpass vrs vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 44 uA with vbr close to the load diodes, which nulls the systematic offset
xrref vrs vss vss sky130_fd_pr__res_high_po_0p69 l=22.39 $ 11.4 kohm, same body as R1

* outputs
xocp ib_cp vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ copy of xpass
xovco ib_vco vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ 1.5x core
xocml ib_cml vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xoc2c ib_c2c vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xocmp ib_cmp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoclk ib_clk vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
cw_vbp vbp vss 5f $ gates of every PMOS mirror
cw_vbn vbn vss 3f
cw_vbr vbr vss 3f
cw_vrs vrs vss 2f
.ends bias
