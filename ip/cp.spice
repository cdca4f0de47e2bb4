* Zero-offset charge pump
.subckt cp vdd vss up upb dn dnb vctrl ib_cp icp0 icp1

* reference diode and code gates
xdio ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=2 ad=2.09 as=2.09 pd=15 ps=15 $ 44 uA, unit tail is 2.5x
xinv0p icp0b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv0n icp0b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1p icp1b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv1n icp1b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpass0 ib_cp icp0 gate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff0 gate0 icp0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpass1 ib_cp icp1 gate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff1 gate1 icp1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* down cell
xdnon vctrl dn tailn vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=10.4 as=10.4 pd=75.4 ps=75.4 $ gate area close to the PMOS switch for even detector loads
xdnoff dump dnb tailn vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=10.4 as=10.4 pd=75.4 ps=75.4 $ low threshold for headroom above vmid, where tailn sits near 0.9 V
xdn3 tailn ib_cp vss vss sky130_fd_pr__nfet_01v8 w=54 l=2 nf=6 ad=15.7 as=15.7 pd=112 ps=112 $ three units of 110 uA, l=2 for matching to the replica tail
xdn0 tailn gate0 vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=2 ad=5.22 as=5.22 pd=37.2 ps=37.2
xdn1 tailn gate1 vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=4 ad=10.4 as=10.4 pd=74.3 ps=74.3

* up cell
xupsrc tailp vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=32 ad=92.8 as=92.8 pd=660 ps=660 $ area for matching to xrsrc, 30 mV above vdsat at vc_hi (ss_hot)
xupon vctrl upb tailp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=6 ad=6.96 as=6.96 pd=51.4 ps=51.4 $ wide so xupsrc stays saturated at vc_hi (ss_hot)
xupoff dump up tailp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=6 ad=6.96 as=6.96 pd=51.4 ps=51.4

* replica of one up and one down branch, both on
xrsrc rtailp vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=32 ad=92.8 as=92.8 pd=660 ps=660
xrup rep vss rtailp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=6 ad=6.96 as=6.96 pd=51.4 ps=51.4
xrdn rep vdd rtailn vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=10.4 as=10.4 pd=75.4 ps=75.4
xr3 rtailn ib_cp vss vss sky130_fd_pr__nfet_01v8 w=54 l=2 nf=6 ad=15.7 as=15.7 pd=112 ps=112
xr0 rtailn gate0 vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=2 ad=5.22 as=5.22 pd=37.2 ps=37.2
xr1 rtailn gate1 vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=4 ad=10.4 as=10.4 pd=74.3 ps=74.3

* amplifier bias
xabn vbpa ib_cp vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=2 ad=1.04 as=1.04 pd=8.38 ps=8.38 $ 22 uA
xabp vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* replica amplifier, rail-to-rail input, holds rep at vctrl
xran1 rmn rep rtn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xran2 vbpc vctrl rtn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrantail rtn ib_cp vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=2 ad=0.26 as=0.26 pd=2.38 ps=2.38 $ 5.5 uA keeps the replica loop crossover well below its second pole
xranl1 rmn rmn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xranl2 vbpc rmn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrap1 rmp rep rtp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrap2 rmq vctrl rtp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xraptail rtp vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrapl1 rmp rmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrapl2 vbpc rmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Fold the PMOS pair's second output into the NMOS pair's load, because at vc_lo the pair's source
* sits above vbpc and a direct drain on vbpc left the amplifier without gain.
xrapl3 rmq rmq vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrapf rmn rmq vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Clamp vbpc high when ib_cp stops, because nothing else holds the PMOS sources off in power-down.
xclamp vbpc ib_cp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.1 uA while ib_cp runs
xcbp vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ holds vbpc through the switch edges

* Compensate the replica loop with a Miller capacitor from rep to vbpc.
* Without it rep, a high-impedance node, rang at about 45 MHz after a 50 mV step of vctrl.
xrz rep repz vss sky130_fd_pr__res_high_po_0p35 l=0.875 $ about 1 kohm, near 1/gm of xrsrc
xcm repz vbpc sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF

* dump buffer, same amplifier as a follower
* Long pairs and loads hold dump within 5 mV of vctrl over the window, because the charge that the
* switch tails share with dump at each edge tracks that offset.
xdan1 dmn vctrl dtn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xdan2 dump dump dtn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xdantail dtn ib_cp vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=2 ad=1.04 as=1.04 pd=8.38 ps=8.38
xdanl1 dmn dmn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xdanl2 dump dmn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xdap1 dmp vctrl dtp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xdap2 dump dump dtp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xdaptail dtp vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xdapl1 dmp dmp vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdapl2 dump dmp vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds dump while one side is steered away

.ends cp
