# Varactor bias settling

## Cause

The varactor gates are AC-coupled to the tank and take their bias through a resistor from a ladder tap. The tap of the first 100 kohm ladder was shared by both tank sides, so the common-mode shift of the tank at start-up moved every tap, and the taps relaxed with a time constant of about 20 ns. A 20 ns transient therefore read the frequency about 1.5 MHz off, and Kvco curves taken from short runs were wrong.

## Fix

The ladder is 16 kohm in all (110 uA) and each gate resistor is 6 kohm, which costs under 5% of the tank Q. The oscillator bench also starts every run with the tank at its running common mode, taken from a first run. The frequency over 2 to 5 ns is then within 0.15 MHz of its value after 25 ns.
