# Bias PMOS threshold

The first bias cell used pfet_01v8 for the core mirror, the output mirrors and the pump reference. Its threshold is close to 1 V at L = 1 to 2 um, so the core PMOS needed 1.45 V of gate drive at 20 uA and the output mirrors went into triode against the 0.7 to 0.9 V diodes of the blocks they feed. The pump reference amplifier also ran out of range and left ib_cp at 19 uA instead of 44 uA.

Every analog PMOS in the bias cell is now pfet_01v8_lvt. The core mirror sits at about 0.9 V of gate drive, ib_cp is 44.1 uA at tt, and each output keeps at least 0.5 V across its mirror device at ss_hot. The power-down switches keep pfet_01v8, because their leakage is lower.
