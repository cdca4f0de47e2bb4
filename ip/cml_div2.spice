* CML divide-by-2
.subckt cml_div2 vdd vss inp inn outp outn ib_cml

* clock bias
* The clock pairs act as the tails and are AC-coupled from the tank, because a 0.9 V tank
* common mode leaves no headroom for a separate tail source under an lvt pair at ss_hot.
xnb ib_cml ib_cml vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbp ib_cml ckp vss sky130_fd_pr__res_high_po_0p35 l=20 $ 20 kohm, corner far below 2.8 GHz
xrbn ib_cml ckn vss sky130_fd_pr__res_high_po_0p35 l=20
xccp inp ckp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against 30 fF of gates
xccn inn ckn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* master latch, tracks while inp is high
* The hold pairs are wider than the sense pairs to keep the latch static below 2.8 GHz.
xncm1 cms ckp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3 $ 8x the bias diode, about 2 mA in all with the tank swing
xncm2 cmh ckn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
xnm1 mn outn cms vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.73 as=0.73 pd=6.2 ps=6.2
xnm2 mp outp cms vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.73 as=0.73 pd=6.2 ps=6.2
xnm3 mn mp cmh vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
xnm4 mp mn cmh vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
xrm1 vdd mp vss sky130_fd_pr__res_high_po_1p41 l=1.6 $ 650 ohm
xrm2 vdd mn vss sky130_fd_pr__res_high_po_1p41 l=1.6

* slave latch, tracks while inn is high
xncs1 css ckn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
xncs2 csh ckp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
xns1 outn mp css vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.73 as=0.73 pd=6.2 ps=6.2
xns2 outp mn css vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.73 as=0.73 pd=6.2 ps=6.2
xns3 outn outp csh vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
xns4 outp outn csh vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
xrs1 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=1.6
xrs2 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=1.6

* wire estimates
* The loads of mp and mn differ by 0.5 fF so that a noiseless simulation leaves the balanced
* state, which is otherwise a stable solution. A drawn latch is never exactly symmetric either.
cw_ckp ckp vss 2f
cw_ckn ckn vss 2f
cw_mp mp vss 3.5f
cw_mn mn vss 3f
cw_outp outp vss 3f
cw_outn outn vss 3f
.ends cml_div2
