# vcmon PMOS loads out of headroom

## Cause

The first cut used sky130_fd_pr__pfet_01v8 at L = 1 um for the comparator loads, the second stages and the PMOS bias. At that length the standard PMOS threshold is about 1.0 V in this PDK (0.69 V at L = 0.15 um). The PMOS diodes then sat 1.2 V below VDD, the input pairs ran out of drain headroom, and the high comparator tripped 55 mV early with 30 mV of hysteresis.

## Fix

Every analog PMOS in vcmon is now sky130_fd_pr__pfet_01v8_lvt (threshold about 0.44 V at L = 1 um). Only the output inverters, the hold inverter and the hysteresis switches keep the standard device. The rising trip points now sit within 1.5 mV of their thresholds at tt, ss_hot and ff_cold, with 10 mV of hysteresis.
