# CML divider clock headroom

The CML divide-by-2 takes its clock from the oscillator tank, whose common mode sits near 0.9 V. The first version had a tail mirror under each latch's lvt clock pair with the clock gates tied straight to tp and tn. An lvt device of 8 um needs 0.83 V of gate drive for 0.5 mA at tt and 0.89 V at ss_hot, so the tail node fell to 0.07 to 0.14 V and the tail mirror sat deep in triode. At ss_hot the divider failed at 3.2 GHz with a 1.0 V peak differential tank swing.

The clock pairs are now the tails. Each clock node is AC-coupled from the tank through a 200 fF MIM and biased from the ib_cml diode through 20 kohm, so every clock device is an 8x mirror of that diode and its current rises with the clock swing. With the hold pairs wider than the sense pairs, the divider works from 2.8 to 3.7 GHz at 1.0 V peak differential at tt, ss_hot and ff_cold. Note that the supply current follows the tank swing (about 1.8 mA at ss_hot with 1.0 V, 2.5 mA at tt with 1.2 V, up to 3.3 mA at ff_cold).
