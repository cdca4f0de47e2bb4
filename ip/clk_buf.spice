* Core clock buffer with duty corrector
.subckt clk_buf vdd vss in out ib_clk pd

* power-down inverter
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input inverter
xp0 a0 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn0 a0 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow the edges, then AC-couple
* The RC of about 100 ps sets the correction range. A bias shift of 0.4 V at g moves the
* high time by about 90 ps, the worst divider asymmetry at ss_hot.
xrs a0 a1 vss sky130_fd_pr__res_high_po_0p69 l=3 $ 1.9 kohm
xca a1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF
xcc a1 g sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
xrb vb g vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm, 10 ns against a 1.25 ns period

* driver chain into 0.5 pF
xp1 a2 g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1 a2 g vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xp2 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=2.03 pd=16.6 ps=16.6
xn2 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=0.73 pd=6.2 ps=6.2
xp3 out a3 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.3 as=9.3 pd=76 ps=76 $ 20-80% under 100 ps into 0.5 pF at ss_hot
xn3 out a3 vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=4 ad=3.8 as=3.8 pd=32 ps=32

* low-pass of out and VDD/2 reference
xrf out lp vss sky130_fd_pr__res_high_po_0p35 l=20 $ 10 ns with 0.5 pF
xcf lp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xhtop htop pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ about 100 ohm in 200 kohm, half moves by about 0.5 mV
xrh1 htop half vss sky130_fd_pr__res_high_po_0p35 l=100
xrh2 half vss vss sky130_fd_pr__res_high_po_0p35 l=100
xch half vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* integrator, vb rises while out is high for more than half a period
xnb ib_clk ib_clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt tail ib_clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni1 d1 lp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xni2 vb half tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpm1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm2 vb d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xci vb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* power-down ties
* The integrator stops with its tail, so vb would float and leave the driver chain at its
* threshold. vb goes to vdd, which holds out low, and the divider and mirror are cut.
xpdvb vb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdd1 d1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdt tail pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
cw_a0 a0 vss 1f
cw_g g vss 1f
cw_a3 a3 vss 3f
.ends clk_buf
