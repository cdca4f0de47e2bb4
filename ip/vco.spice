* LC oscillator core
.subckt vco vdd vss vctrl tp tn ib_vco hold
+ bank0 bank1 bank2 bank3 bank4 bank5 bank6 bank7 bank8 bank9 bank10 bank11 bank12 bank13 bank14 bank15 bank16 bank17 bank18 bank19 bank20 bank21 bank22 bank23 bank24 bank25 bank26 bank27 bank28 bank29 bank30 bank31 bank32 bank33 bank34 bank35 bank36 bank37 bank38 bank39

* tail mirror
xdiode ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ takes the 30 uA that bias sinks
xtail tail ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100 $ 100x, 3 mA; lvt for headroom at 1.71 V
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, shunts tail noise at twice the carrier

* cross-coupled pairs
xpp tp tn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=30 $ lvt at its shortest length for headroom
xpn tn tp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=30
xnp tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=12 $ with the PMOS pair, holds the tank common mode near 0.65 V
xnn tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=12

* fixed tank capacitance
xcfix tp tn sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6 $ places band 0 near 3.5 GHz at tt

* varactor bias ladder
xrl1 vss vb1 vss sky130_fd_pr__res_high_po_1p41 l=27.7 $ 16 kohm in all, low tap impedance for fast settling
xrl2 vb1 vb2 vss sky130_fd_pr__res_high_po_1p41 l=10.4
xrl3 vb2 vb3 vss sky130_fd_pr__res_high_po_1p41 l=14.2
xrl4 vb3 vdd vss sky130_fd_pr__res_high_po_1p41 l=12.3

* well level shift
* The two top slices have their wells one lvt Vgs below vctrl, which acts as a gate bias
* above vdd and keeps Kvco up at vc_hi. vctrl sees only the follower's gate.
xfp fd ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=0.5 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ 20 uA
xfd fd fd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs vw fd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfol vdd vctrl vw vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.65 V below vctrl
xcvw vw vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ returns the wells' current at twice the carrier

* varactor slices
* The gates are AC-coupled to the tank and biased apart, so the slices' C-V slopes overlap
* and flatten Kvco across the window and its shift over the corners. Frequency rises with vctrl.
xcc1p tp vg1p sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6 $ about 4x the varactor, so most of the swing reaches the gate
xvar1p vg1p vctrl vss sky130_fd_pr__cap_var_lvt w=20 l=0.5 vm=1 $ gate at vb1, well at vctrl
xrv1p vg1p vb1 vss sky130_fd_pr__res_high_po_0p35 l=5.5 $ 6 kohm, costs under 5% of tank Q
xcc1n tn vg1n sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6
xvar1n vg1n vctrl vss sky130_fd_pr__cap_var_lvt w=20 l=0.5 vm=1
xrv1n vg1n vb1 vss sky130_fd_pr__res_high_po_0p35 l=5.5
xcc2p tp vg2p sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9
xvar2p vg2p vctrl vss sky130_fd_pr__cap_var_lvt w=18 l=0.5 vm=1 $ gate at vb2, well at vctrl
xrv2p vg2p vb2 vss sky130_fd_pr__res_high_po_0p35 l=5.5
xcc2n tn vg2n sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9
xvar2n vg2n vctrl vss sky130_fd_pr__cap_var_lvt w=18 l=0.5 vm=1
xrv2n vg2n vb2 vss sky130_fd_pr__res_high_po_0p35 l=5.5
xcc3p tp vg3p sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xvar3p vg3p vctrl vss sky130_fd_pr__cap_var_lvt w=12 l=0.5 vm=1 $ gate at vb3, well at vctrl
xrv3p vg3p vb3 vss sky130_fd_pr__res_high_po_0p35 l=5.5
xcc3n tn vg3n sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xvar3n vg3n vctrl vss sky130_fd_pr__cap_var_lvt w=12 l=0.5 vm=1
xrv3n vg3n vb3 vss sky130_fd_pr__res_high_po_0p35 l=5.5
xcc4p tp vg4p sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xvar4p vg4p vctrl vss sky130_fd_pr__cap_var_lvt w=12 l=0.5 vm=1 $ gate at vdd, well at vctrl
xrv4p vg4p vdd vss sky130_fd_pr__res_high_po_0p35 l=5.5
xcc4n tn vg4n sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xvar4n vg4n vctrl vss sky130_fd_pr__cap_var_lvt w=12 l=0.5 vm=1
xrv4n vg4n vdd vss sky130_fd_pr__res_high_po_0p35 l=5.5
xcc5p tp vg5p sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xvar5p vg5p vw vss sky130_fd_pr__cap_var_lvt w=16 l=0.5 vm=1 $ gate at vb3, well at vw
xrv5p vg5p vb3 vss sky130_fd_pr__res_high_po_0p35 l=5.5
xcc5n tn vg5n sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xvar5n vg5n vw vss sky130_fd_pr__cap_var_lvt w=16 l=0.5 vm=1
xrv5n vg5n vb3 vss sky130_fd_pr__res_high_po_0p35 l=5.5
xcc6p tp vg6p sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9
xvar6p vg6p vw vss sky130_fd_pr__cap_var_lvt w=18 l=0.5 vm=1 $ gate at vdd, well at vw
xrv6p vg6p vdd vss sky130_fd_pr__res_high_po_0p35 l=5.5
xcc6n tn vg6n sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9
xvar6n vg6n vw vss sky130_fd_pr__cap_var_lvt w=18 l=0.5 vm=1
xrv6n vg6n vdd vss sky130_fd_pr__res_high_po_0p35 l=5.5

* slew bias
* While hold is high the boost branch adds 30 uA to the 0.3 uA slew reference, so a unit
* settles in under 0.2 us for the band search. Otherwise a unit moves over several us.
xslref nslew ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=5.0 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ about 0.3 uA
xboost boost ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 30 uA
xbpass boost hold nslew vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnslew nslew nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=15 $ 15x a unit's current source
xnmir pslew nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=15
xpslew pslew pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=15

* bank units
* The switch gate stays at vdd and a current-starved inverter slews the switch's source and
* drain bias (s) instead. A unit is on with s low. With s at vdd the off switch and its
* junctions are reverse biased, and no per-unit inverter is needed.
* unit 0
xcu0p tp a0 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52 $ 27 fF a side
xcu0n tn b0 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw0 a0 vdd b0 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ about 80 ohm on
xra0 a0 s0 vss sky130_fd_pr__res_high_po_0p35 l=60 $ 56 kohm, far above the 1.3 kohm of the unit capacitor
xrb0 b0 s0 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc0 u0 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 20 nA
xpi0 s0 bank0 u0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni0 s0 bank0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc0 d0 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 20 nA
* unit 1
xcu1p tp a1 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu1n tn b1 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw1 a1 vdd b1 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra1 a1 s1 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb1 b1 s1 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc1 u1 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi1 s1 bank1 u1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni1 s1 bank1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc1 d1 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 2
xcu2p tp a2 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu2n tn b2 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw2 a2 vdd b2 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra2 a2 s2 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb2 b2 s2 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc2 u2 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi2 s2 bank2 u2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni2 s2 bank2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc2 d2 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 3
xcu3p tp a3 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu3n tn b3 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw3 a3 vdd b3 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra3 a3 s3 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb3 b3 s3 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc3 u3 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi3 s3 bank3 u3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni3 s3 bank3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc3 d3 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 4
xcu4p tp a4 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu4n tn b4 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw4 a4 vdd b4 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra4 a4 s4 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb4 b4 s4 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc4 u4 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi4 s4 bank4 u4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni4 s4 bank4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc4 d4 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 5
xcu5p tp a5 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu5n tn b5 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw5 a5 vdd b5 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra5 a5 s5 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb5 b5 s5 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc5 u5 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi5 s5 bank5 u5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni5 s5 bank5 d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc5 d5 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 6
xcu6p tp a6 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu6n tn b6 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw6 a6 vdd b6 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra6 a6 s6 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb6 b6 s6 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc6 u6 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi6 s6 bank6 u6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni6 s6 bank6 d6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc6 d6 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 7
xcu7p tp a7 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu7n tn b7 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw7 a7 vdd b7 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra7 a7 s7 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb7 b7 s7 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc7 u7 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi7 s7 bank7 u7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni7 s7 bank7 d7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc7 d7 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 8
xcu8p tp a8 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu8n tn b8 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw8 a8 vdd b8 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra8 a8 s8 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb8 b8 s8 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc8 u8 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi8 s8 bank8 u8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni8 s8 bank8 d8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc8 d8 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 9
xcu9p tp a9 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu9n tn b9 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw9 a9 vdd b9 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra9 a9 s9 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb9 b9 s9 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc9 u9 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi9 s9 bank9 u9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni9 s9 bank9 d9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc9 d9 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 10
xcu10p tp a10 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu10n tn b10 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw10 a10 vdd b10 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra10 a10 s10 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb10 b10 s10 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc10 u10 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi10 s10 bank10 u10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni10 s10 bank10 d10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc10 d10 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 11
xcu11p tp a11 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu11n tn b11 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw11 a11 vdd b11 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra11 a11 s11 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb11 b11 s11 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc11 u11 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi11 s11 bank11 u11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni11 s11 bank11 d11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc11 d11 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 12
xcu12p tp a12 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu12n tn b12 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw12 a12 vdd b12 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra12 a12 s12 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb12 b12 s12 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc12 u12 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi12 s12 bank12 u12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni12 s12 bank12 d12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc12 d12 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 13
xcu13p tp a13 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu13n tn b13 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw13 a13 vdd b13 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra13 a13 s13 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb13 b13 s13 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc13 u13 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi13 s13 bank13 u13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni13 s13 bank13 d13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc13 d13 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 14
xcu14p tp a14 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu14n tn b14 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw14 a14 vdd b14 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra14 a14 s14 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb14 b14 s14 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc14 u14 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi14 s14 bank14 u14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni14 s14 bank14 d14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc14 d14 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 15
xcu15p tp a15 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu15n tn b15 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw15 a15 vdd b15 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra15 a15 s15 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb15 b15 s15 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc15 u15 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi15 s15 bank15 u15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni15 s15 bank15 d15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc15 d15 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 16
xcu16p tp a16 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu16n tn b16 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw16 a16 vdd b16 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra16 a16 s16 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb16 b16 s16 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc16 u16 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi16 s16 bank16 u16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni16 s16 bank16 d16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc16 d16 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 17
xcu17p tp a17 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu17n tn b17 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw17 a17 vdd b17 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra17 a17 s17 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb17 b17 s17 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc17 u17 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi17 s17 bank17 u17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni17 s17 bank17 d17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc17 d17 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 18
xcu18p tp a18 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu18n tn b18 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw18 a18 vdd b18 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra18 a18 s18 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb18 b18 s18 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc18 u18 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi18 s18 bank18 u18 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni18 s18 bank18 d18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc18 d18 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 19
xcu19p tp a19 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu19n tn b19 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw19 a19 vdd b19 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra19 a19 s19 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb19 b19 s19 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc19 u19 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi19 s19 bank19 u19 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni19 s19 bank19 d19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc19 d19 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 20
xcu20p tp a20 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu20n tn b20 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw20 a20 vdd b20 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra20 a20 s20 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb20 b20 s20 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc20 u20 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi20 s20 bank20 u20 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni20 s20 bank20 d20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc20 d20 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 21
xcu21p tp a21 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu21n tn b21 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw21 a21 vdd b21 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra21 a21 s21 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb21 b21 s21 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc21 u21 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi21 s21 bank21 u21 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni21 s21 bank21 d21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc21 d21 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 22
xcu22p tp a22 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu22n tn b22 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw22 a22 vdd b22 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra22 a22 s22 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb22 b22 s22 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc22 u22 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi22 s22 bank22 u22 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni22 s22 bank22 d22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc22 d22 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 23
xcu23p tp a23 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu23n tn b23 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw23 a23 vdd b23 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra23 a23 s23 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb23 b23 s23 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc23 u23 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi23 s23 bank23 u23 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni23 s23 bank23 d23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc23 d23 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 24
xcu24p tp a24 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu24n tn b24 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw24 a24 vdd b24 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra24 a24 s24 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb24 b24 s24 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc24 u24 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi24 s24 bank24 u24 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni24 s24 bank24 d24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc24 d24 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 25
xcu25p tp a25 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu25n tn b25 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw25 a25 vdd b25 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra25 a25 s25 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb25 b25 s25 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc25 u25 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi25 s25 bank25 u25 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni25 s25 bank25 d25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc25 d25 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 26
xcu26p tp a26 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu26n tn b26 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw26 a26 vdd b26 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra26 a26 s26 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb26 b26 s26 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc26 u26 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi26 s26 bank26 u26 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni26 s26 bank26 d26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc26 d26 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 27
xcu27p tp a27 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu27n tn b27 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw27 a27 vdd b27 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra27 a27 s27 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb27 b27 s27 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc27 u27 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi27 s27 bank27 u27 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni27 s27 bank27 d27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc27 d27 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 28
xcu28p tp a28 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu28n tn b28 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw28 a28 vdd b28 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra28 a28 s28 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb28 b28 s28 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc28 u28 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi28 s28 bank28 u28 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni28 s28 bank28 d28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc28 d28 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 29
xcu29p tp a29 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu29n tn b29 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw29 a29 vdd b29 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra29 a29 s29 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb29 b29 s29 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc29 u29 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi29 s29 bank29 u29 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni29 s29 bank29 d29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc29 d29 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 30
xcu30p tp a30 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu30n tn b30 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw30 a30 vdd b30 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra30 a30 s30 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb30 b30 s30 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc30 u30 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi30 s30 bank30 u30 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni30 s30 bank30 d30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc30 d30 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 31
xcu31p tp a31 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu31n tn b31 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw31 a31 vdd b31 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra31 a31 s31 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb31 b31 s31 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc31 u31 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi31 s31 bank31 u31 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni31 s31 bank31 d31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc31 d31 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 32
xcu32p tp a32 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu32n tn b32 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw32 a32 vdd b32 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra32 a32 s32 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb32 b32 s32 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc32 u32 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi32 s32 bank32 u32 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni32 s32 bank32 d32 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc32 d32 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 33
xcu33p tp a33 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu33n tn b33 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw33 a33 vdd b33 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra33 a33 s33 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb33 b33 s33 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc33 u33 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi33 s33 bank33 u33 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni33 s33 bank33 d33 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc33 d33 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 34
xcu34p tp a34 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu34n tn b34 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw34 a34 vdd b34 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra34 a34 s34 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb34 b34 s34 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc34 u34 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi34 s34 bank34 u34 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni34 s34 bank34 d34 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc34 d34 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 35
xcu35p tp a35 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu35n tn b35 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw35 a35 vdd b35 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra35 a35 s35 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb35 b35 s35 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc35 u35 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi35 s35 bank35 u35 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni35 s35 bank35 d35 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc35 d35 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 36
xcu36p tp a36 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu36n tn b36 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw36 a36 vdd b36 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra36 a36 s36 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb36 b36 s36 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc36 u36 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi36 s36 bank36 u36 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni36 s36 bank36 d36 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc36 d36 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 37
xcu37p tp a37 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu37n tn b37 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw37 a37 vdd b37 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra37 a37 s37 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb37 b37 s37 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc37 u37 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi37 s37 bank37 u37 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni37 s37 bank37 d37 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc37 d37 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 38
xcu38p tp a38 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu38n tn b38 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw38 a38 vdd b38 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra38 a38 s38 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb38 b38 s38 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc38 u38 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi38 s38 bank38 u38 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni38 s38 bank38 d38 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc38 d38 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit 39
xcu39p tp a39 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcu39n tn b39 sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw39 a39 vdd b39 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xra39 a39 s39 vss sky130_fd_pr__res_high_po_0p35 l=60
xrb39 b39 s39 vss sky130_fd_pr__res_high_po_0p35 l=60
xpc39 u39 pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi39 s39 bank39 u39 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni39 s39 bank39 d39 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc39 d39 nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
cw_tp tp vss 15f $ tank rails along the bank
cw_tn tn vss 15f
cw_tail tail vss 5f
cw_vctrl vctrl vss 10f $ varactor wells and their junction
cw_vw vw vss 5f
cw_nslew nslew vss 10f $ gate line to 40 units
cw_pslew pslew vss 10f
.ends vco
