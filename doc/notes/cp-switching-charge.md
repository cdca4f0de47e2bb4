# Pump switching charge

## Cause

With ref and fb in phase and vctrl held by a source, the detector and pump left +6.3, +9.4 and +7.4 fC a cycle in vctrl at vc_lo, vmid and vc_hi (tt), which the loop cancels with 14 to 21 ps of static phase error. The up and dn pulses were equal within 2 ps, and so were the times at which each switch pair crossed over. The charge was split by cell with a zero-volt source in series with each output switch (in a scratch copy of the pump). The up cell delivered 88 fC at vmid, close to its 442 uA times the crossover width, but the dn cell took only 79 fC, about 7 fC short.

The dn and dnb drivers crossed near 0.8 V. The NMOS switches have their sources on the tail node at about 0.81 V, so both switches were off around each crossing, and the tail node fell to 0.58 V and recovered over about 80 ps on every edge. The dip is not the same on the two edges, and the rising edge of dn reaches vctrl through the switch overlap before the switch conducts, so the dn cell lost charge to the dump side.

Half-size dummy switches on vctrl and on dump (gates on the complementary signals) were tried and made the error worse, +8.1 to +12.9 fC. A dummy that sits wholly on vctrl returns its own channel charge every cycle, so it can only move charge in time. Its extra gate load lowered the drive crossings, which made the tail dip deeper.

## Fix

The dn and dnb inverters of the detector now have strong pull-ups (8 um PMOS over 2 um NMOS), so the rising drive leads and the pair crosses near 1.3 V. The incoming switch then conducts before the outgoing one lets go, and the dip of the tail node at vmid falls from 0.26 V to 0.14 V. The up pair was left alone, because a low crossing there (3 um PMOS over 4 um NMOS) changed the up charge by under 1 fC and narrowed the up pulse at mid-supply.

| Open loop, net charge a cycle (fC) | vc_lo | vmid | vc_hi |
|---|---|---|---|
| tt, before | +6.3 | +9.4 | +7.4 |
| tt, after | +3.7 | +5.1 | +4.1 |
| ss_hot, after | +6.5 | +4.5 | +2.6 |
| ff_cold, after | +2.7 | +6.2 | +6.8 |

The remaining 3 to 7 fC comes from both cells (the up cell about 2 fC high, the dn cell about 2 to 3 fC low against the current times the crossover width). It has not been traced further.
