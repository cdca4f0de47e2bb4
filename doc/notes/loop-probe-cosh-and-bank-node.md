# Varactor cosh message and the bank unit's bias node

## Cause

After the oscillator, detector and power-down changes were merged, the loop bench stopped at tt in its start-up
probe deck. ngspice printed "Error: -718.256 out of range for cosh" from the kit varactor's bcg element while its
Newton steps searched for the operating point. The operating point was then found by gmin stepping and the run went
on, but the bench's log check treated every "Error" line as a failed run. The same message appeared on the earlier
netlists in this deck (tried by swapping the old oscillator, converter and buffer back in), so it comes from the
starting conditions of the deck and not from one block.

In the same round the model bench's ramps failed at ss_hot and ff_cold. Its bank slew deck looked for the unit's bias
as the first oscillator node that falls from vdd to ground, and with the units now in a subcircuit that node was the
switch's drain (a), which the stopped tank's latch flip kicks through the unit capacitor. The hold-low profile then
showed 31% of the unit turning on within 9 ns.

## Fix

The log check passes a cosh overflow only when it comes before the operating point is found ("Initial Transient
Solution"). Any such line after it, and every other error, still fails the run (tests in tests/test_loop.py). The
bank slew deck now takes the unit's slewed bias (s) by name.

| Check | Before | After |
|---|---|---|
| loop bench at tt (`signoff sim ... loop --corner tt`) | failed on the probe deck | locked, model agreement 7.53% |
| model bank profile at ss_hot | 31% of the unit on within 9 ns | unit starts 1.63 us after its code, on at 3.55 us |
