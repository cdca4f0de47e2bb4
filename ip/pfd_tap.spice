* Detector input buffer
.subckt pfd_tap vdd vss in out

* input stage
* Small, so the pin edge it sees is set by its driver and not by this load.
xip mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin mid in vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08

* output stage, drives the detector input inverter alone
xop out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xon out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire estimate
cw_mid mid vss 0.5f
.ends pfd_tap
