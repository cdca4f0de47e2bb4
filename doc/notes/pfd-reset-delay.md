# PFD both-on pulse over corners

Both outputs are asserted together for a short time in lock so that the detector has no dead zone (Wu, "Low jitter design techniques for monolithic CMOS phase-locked and delay-locked systems", section 7.4.2.1).

## Cause

The first cut placed a poly resistor and a MIM capacitor in the reset path and drove the outputs from lightly sized NAND3 gates through a small transmission gate. The both-on pulse came out at 570 ps at tt, because the NAND3 pull-ups and the transmission gate each took over 100 ps on the output load. The RC did not narrow the spread over corners either. The res_high_po resistor and the MIM capacitor both run high at ss_hot and low at ff_cold (RC ratio 1.8), so they track the gates instead of offsetting them.

## Fix

The reset-path gates were resized so that they set most of the pulse by themselves: the reset-gated PMOS of each NAND3 is 4 um, the edge gates are stronger, and the hold input enters a NOR after the delay. A small RC (res_high_po into an NMOS gate capacitor, about 12 ps at tt) centres the pulse. Gate capacitance moves by only 2% between ss_hot and ff_cold, so it was chosen over MIM.

With the pump as the load, the pulse is 156 ps at ff_cold, 186 ps at tt and 227 ps at ss_hot. The slowest case is ss at 1.71 V and -40 C (247 ps), which is slower than ss_hot. The full spread is about 1.58 against the 1.67 that the 150 to 250 ps window allows, so only 3 to 6 ps of margin is left at each end. If you change the output load or the NAND3 sizes, rerun ff_cold and the ss cold crossing.
