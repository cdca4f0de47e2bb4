* CML to CMOS converter
.subckt cml2cmos vdd vss inp inn out ib_c2c pd

* power-down inverter
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail mirror
xnb ib_c2c ib_c2c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt tail ib_c2c vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=2.9 as=2.9 pd=22 ps=22 $ 25x of 20 uA

* input pair with diode loads
* The CML inputs sit near 1.4 V, so a mirror-loaded pair could not pull its output below
* its own tail node. The diode loads and two mirrors give a node that swings rail to rail.
xn1 a inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=0.73 pd=6.2 ps=6.2
xn2 b inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=0.73 pd=6.2 ps=6.2
xpa a a vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.2 ps=13.2
xpb b b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.2 ps=13.2

* single-ended output through mirrors
xpo mid a vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.2 ps=13.2
xpc c b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.2 ps=13.2
xnc c c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno mid c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down ties
* With the tail off, mid sits between two nearly-off mirrors and would float to the inverter's
* threshold. The loads go to vdd and mid and c to ground, so out is held low.
xpda a pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdb b pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdc c pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdm mid pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* rail-to-rail inverters
xpi1 mb mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xni1 mb mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpi2 out mb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.2 ps=7.2
xni2 out mb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire estimates
cw_mid mid vss 1f
cw_mb mb vss 1f
.ends cml2cmos
