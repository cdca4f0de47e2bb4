* Feedback pin driver
.subckt fb_drv vdd vss in out

* input stage, the last divider's only load besides its wire
xip mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage
* Sized so the fb pin, with its wire, the clk_cnt stage and the detector buffer, gets about the
* 30 ps edge that ref has through 50 ohm.
xop out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xon out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimate
cw_mid mid vss 0.5f
.ends fb_drv
