# vcmon preset switch weak near mid-supply

## Cause

The first preset switch used pfet_01v8 and nfet_01v8 at L = 0.3 um. Near vmid both devices have less than 0.2 V of overdrive once body effect is counted, because the standard PMOS threshold is high in this PDK. The switch measured 8 to 10 kohm for vctrl between 1.0 and 1.2 V, more than twice the 3.8 kohm of the bias ladder at vmid. Preset from VDD then left vctrl 160 mV above vmid after 0.3 us at tt.

## Fix

The switch is now an nfet_01v8 of 4 um at L = 0.15 um beside a pfet_01v8_lvt of 8 um at L = 0.35 um. Its resistance stays below 1.1 kohm at tt and 1.5 kohm at ss_hot between 0.3 and 1.5 V. With the bias cell, a 16.8 pF vctrl node now reaches vmid within 28 mV after 0.3 us and within 3 mV after 0.5 us at ss_hot, from either rail.

With hold low the switch leaks 0.03 nA at ss_hot over 0.1 to 1.3 V. The low-threshold PMOS leaks more only when vctrl sits within a few hundred millivolts of VDD (0.15 nA at 1.3 V and 2.1 uA at 1.7 V, with ff devices at 125 C and 1.71 V). vctrl reaches that range only outside the tracking window.
