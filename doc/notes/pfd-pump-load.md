# PFD outputs against the pump switch gates

## Cause

up and upb drive the PMOS switch pair of the pump, and dn and dnb drive its NMOS pair. A PMOS gate shows its full capacitance while the gate is low, and an NMOS gate while it is high. With the same output inverters on both sides, up therefore rose late and fell early compared with dn. At ss_hot the up pulse was 23 ps narrower than dn with ref and fb in phase, which is far beyond the 5 ps allowed for the detector.

## Fix

The output inverters are skewed by the kind of gate they drive. The up and upb inverters are 6.5 um PMOS over 2.75 um NMOS, and the dn and dnb inverters are 5.5 um PMOS over 3.5 um NMOS. On the pump, up and dn now rise within 4 ps of each other and fall within 2 ps at tt, ss_hot and ff_cold, and the net pulse with ref and fb in phase is under 3 ps. At ss and -40 C up still rises 8.5 ps early. Note that this balance depends on the pump's switch sizes. If the pump switches change, rerun the detector bench with the pump as its load and retune these four inverters.
