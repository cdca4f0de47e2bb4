# Pump replica loop oscillation

The first pump had 22 uA in each half of the replica amplifier and 0.8 pF on vbpc. Driven with ideal up and down pulses at vctrl = 0.9 V, the dump node swung by 35 mV and vbpc by 13 mV at a few hundred megahertz, and the swing grew from cycle to cycle. The loop from vbpc through the PMOS sources to the replica midpoint and back through the amplifier crossed over near 200 MHz, close to the pole at the replica midpoint and the amplifier's mirror poles.

The replica amplifier now runs at 5.5 uA a half, which lowers its transconductance about four times without changing its DC gain, and the MIM on vbpc is 1.8 pF. The dump node then holds within 0.5 mV of vctrl between pulses. The dump follower keeps 22 uA, because it only drives the dump capacitor and needs the slew.
