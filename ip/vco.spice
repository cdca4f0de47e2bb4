* LC oscillator core

* bank unit
* The switch gate stays at vdd and a current-starved inverter slews the switch's source and
* drain bias (s) instead. A unit is on with s low. With s at vdd the off switch and its
* junctions are reverse biased, and no per-unit inverter is needed.
.subckt vco_bank_unit vdd vss tp tn bank pslew nslew
xcup tp a sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52 $ 27 fF a side
xcun tn b sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xsw a vdd b vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ about 80 ohm on
xra a s vss sky130_fd_pr__res_high_po_0p35 l=60 $ 56 kohm, far above the 1.3 kohm of the unit capacitor
xrb b s vss sky130_fd_pr__res_high_po_0p35 l=60
xpc u pslew vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 20 nA
xpi s bank u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni s bank d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc d nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 20 nA
.ends vco_bank_unit

.subckt vco vdd vss vctrl tp tn ib_vco hold
+ bank0 bank1 bank2 bank3 bank4 bank5 bank6 bank7 bank8 bank9 bank10 bank11 bank12 bank13 bank14 bank15 bank16 bank17 bank18 bank19 bank20 bank21 bank22 bank23 bank24 bank25 bank26 bank27 bank28 bank29 bank30 bank31 bank32 bank33 bank34 bank35 bank36 bank37 bank38 bank39 pd

* power-down inverter
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail mirror
xdiode ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ takes the 30 uA that bias sinks
xtail tail tailg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100 $ 100x, 3 mA; lvt for headroom at 1.71 V

* tail gate low-pass
* The mirror multiplies the bias core's flicker by 150 into the tail, and the tail current pulls the
* frequency, so the gate is filtered near 85 kHz. Hold shorts the resistor, so the tail settles fast
* at power-up and during the band search, and the filter only acts once the loop is released.
xrtail ib_vco tailg vss sky130_fd_pr__res_high_po_0p35 l=200 $ about 190 kohm
xctailg tailg vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ about 10 pF
xholdp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xholdn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshort tailg holdb ib_vco vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kohm under hold
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, shunts tail noise at twice the carrier
xpdib ib_vco pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds every mirror of ib_vco off in power-down

* cross-coupled pairs
xpp tp tn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=30 $ lvt at its shortest length for headroom
xpn tn tp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=30
xnp tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=12 $ with the PMOS pair, holds the tank common mode near 0.65 V
xnn tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=12

* fixed tank capacitance
xcfix tp tn sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6 $ places band 0 near 3.5 GHz at tt

* varactor bias ladder
xrl1 foot vb1 vss sky130_fd_pr__res_high_po_1p41 l=27.7 $ 16 kohm in all, low tap impedance for fast settling
xladn foot pdb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9 $ about 40 ohm, under 5 mV at the foot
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
xpdvw vw pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to vdd, so the follower carries nothing whatever vctrl does
xpdfd fd pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdvc vctrl pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nothing else drives vctrl in power-down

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
* In power-down both diodes are cut and nslew is pulled to vdd, so every unit's sources
* are fully on and its switch bias sits at the rail that its bank bit selects.
xslref nslew ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=5.0 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ about 0.3 uA
xboost boost ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 30 uA
xbpass boost hold nslew vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnslew ndio ndio vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=15 $ 15x a unit's current source
xncut nslew pdb ndio vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 10 mV at the boosted 30 uA
xnmir pslew nslew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=15
xpslew pslew pslew phead vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=15
xpcut phead pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 15 mV at the boosted 30 uA; a switch in the drain would sit a diode drop below vdd and barely conduct when cold
xpdns nslew pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bank units
xu0 vdd vss tp tn bank0 pslew nslew vco_bank_unit
xu1 vdd vss tp tn bank1 pslew nslew vco_bank_unit
xu2 vdd vss tp tn bank2 pslew nslew vco_bank_unit
xu3 vdd vss tp tn bank3 pslew nslew vco_bank_unit
xu4 vdd vss tp tn bank4 pslew nslew vco_bank_unit
xu5 vdd vss tp tn bank5 pslew nslew vco_bank_unit
xu6 vdd vss tp tn bank6 pslew nslew vco_bank_unit
xu7 vdd vss tp tn bank7 pslew nslew vco_bank_unit
xu8 vdd vss tp tn bank8 pslew nslew vco_bank_unit
xu9 vdd vss tp tn bank9 pslew nslew vco_bank_unit
xu10 vdd vss tp tn bank10 pslew nslew vco_bank_unit
xu11 vdd vss tp tn bank11 pslew nslew vco_bank_unit
xu12 vdd vss tp tn bank12 pslew nslew vco_bank_unit
xu13 vdd vss tp tn bank13 pslew nslew vco_bank_unit
xu14 vdd vss tp tn bank14 pslew nslew vco_bank_unit
xu15 vdd vss tp tn bank15 pslew nslew vco_bank_unit
xu16 vdd vss tp tn bank16 pslew nslew vco_bank_unit
xu17 vdd vss tp tn bank17 pslew nslew vco_bank_unit
xu18 vdd vss tp tn bank18 pslew nslew vco_bank_unit
xu19 vdd vss tp tn bank19 pslew nslew vco_bank_unit
xu20 vdd vss tp tn bank20 pslew nslew vco_bank_unit
xu21 vdd vss tp tn bank21 pslew nslew vco_bank_unit
xu22 vdd vss tp tn bank22 pslew nslew vco_bank_unit
xu23 vdd vss tp tn bank23 pslew nslew vco_bank_unit
xu24 vdd vss tp tn bank24 pslew nslew vco_bank_unit
xu25 vdd vss tp tn bank25 pslew nslew vco_bank_unit
xu26 vdd vss tp tn bank26 pslew nslew vco_bank_unit
xu27 vdd vss tp tn bank27 pslew nslew vco_bank_unit
xu28 vdd vss tp tn bank28 pslew nslew vco_bank_unit
xu29 vdd vss tp tn bank29 pslew nslew vco_bank_unit
xu30 vdd vss tp tn bank30 pslew nslew vco_bank_unit
xu31 vdd vss tp tn bank31 pslew nslew vco_bank_unit
xu32 vdd vss tp tn bank32 pslew nslew vco_bank_unit
xu33 vdd vss tp tn bank33 pslew nslew vco_bank_unit
xu34 vdd vss tp tn bank34 pslew nslew vco_bank_unit
xu35 vdd vss tp tn bank35 pslew nslew vco_bank_unit
xu36 vdd vss tp tn bank36 pslew nslew vco_bank_unit
xu37 vdd vss tp tn bank37 pslew nslew vco_bank_unit
xu38 vdd vss tp tn bank38 pslew nslew vco_bank_unit
xu39 vdd vss tp tn bank39 pslew nslew vco_bank_unit

* wire loads
cw_tp tp vss 15f $ tank rails along the bank
cw_tn tn vss 15f
cw_tail tail vss 5f
cw_tailg tailg vss 2f
cw_vctrl vctrl vss 10f $ varactor wells and their junction
cw_vw vw vss 5f
cw_nslew nslew vss 10f $ gate line to 40 units
cw_pslew pslew vss 10f
cw_pdb pdb vss 10f $ power-down line across the oscillator
.ends vco
