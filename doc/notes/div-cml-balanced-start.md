# CML divider start in a noiseless simulation

A perfectly symmetric CML divider has a balanced solution (outp equal to outn) that ngspice keeps when the clock is a clean differential sine. At ss_hot and 2.8 GHz the divider stayed balanced for the whole run, and at other points it took up to 20 ns to leave it. Silicon leaves it at once on noise and mismatch.

The wire estimates of the master latch outputs now differ by 0.5 fF (mp 3.5 fF, mn 3 fF), which turns the clock's common-mode kick into a differential one. The divider then leaves the balanced state on its own at every corner from 2.8 to 3.7 GHz, so the clkdiv bench needs no initial condition. At 2.8 GHz and ss_hot it can still take up to about 20 ns, so a loop deck that starts in lock should allow for that or set an initial condition on the divider outputs. Keep this asymmetry until the block is drawn and its extracted loads take over.
