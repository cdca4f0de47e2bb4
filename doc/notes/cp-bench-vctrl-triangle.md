# Pump bench vctrl load figure

## Cause

The pump bench reads the capacitance that the idle pump and vcmon put on vctrl (figure cvctrl_pf) from the current of a source that drives vc4 with a 40 mV triangle at 0.8 mV/ns. The source is written as a pulse with a width of 0, and ngspice takes a width of 0 as its default, the stop time. So vc4 rises from 0 to 50 ns, stays at the top until the period ends at 100 ns, drops by 40 mV in one step and rises again. The window that is meant to see the falling slope (55 to 95 ns) sees a flat top, and the rising window (105 to 145 ns) also carries the recovery from the drop. The figure, (ifall - irise) / 1.6e6, then comes out about 30% low.

## Measured

The idle pump and vcmon of the bench were simulated on their own, once under the bench's source and once under a triangle written as a PWL with the same slope and windows. The bench's source reproduces the bench figure within 0.2%.

| Corner | cvctrl_pf, bench source (pF) | True triangle (pF) |
|---|---|---|
| tt | 0.140 | 0.197 |
| ss_hot | 0.158 | 0.224 |
| ff_cold | 0.123 | 0.178 |

Under the bench source at tt the falling window reads -0.5 nA and the rising window -224 nA. Under the triangle they read +157 nA and -158 nA.

## Fix

The pump bench no longer carries the idle pump. The replica bench now reads the load that the pump and vcmon put on vctrl with an AC analysis at 1 MHz (cp_vcmon_load_pf, 0.197, 0.200 and 0.191 pF at tt, ss_hot and ff_cold), within 2% of a slow true triangle (see the note on the idle pump of the pump bench). The lpf's C2 was sized from the old figure (Design review, case R9) and is not yet checked against the new one. The note Zero-offset charge pump quotes 0.03 pF for the schematic pump from the same source, so that figure is low as well.
