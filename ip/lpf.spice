* Loop filter
.subckt lpf vctrl vss

* zero
* R1 and C1 are set for the pump's small-signal gain, which a lock pulse sees, not its gain on 200 ps pulses.
xr1 vctrl zero vss sky130_fd_pr__res_high_po_0p69 l=27 $ 13.2 kohm, same body as the pump reference resistor
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=102 l=102 $ 20.8 pF

* ripple pole
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, the pump, varactors and vcmon bring the rest of 0.8 pF

* wire loads
cw_zero zero vss 5f
.ends lpf
