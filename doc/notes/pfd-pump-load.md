# PFD outputs against the pump switch gates

## Cause

up and upb drive the PMOS switch pair of the pump, and dn and dnb drive its NMOS pair. A PMOS gate shows its full capacitance while the gate is low, and an NMOS gate while it is high. With the same output inverters on both sides, up therefore rose late and fell early compared with dn. At ss_hot the up pulse was 23 ps narrower than dn with ref and fb in phase, which is far beyond the 5 ps allowed for the detector.

## Fix

The output inverters are skewed by the kind of gate they drive. The up and upb inverters are 6.5 um PMOS over 2.75 um NMOS, so up and upb cross near mid-supply on the PMOS switch gates. The dn and dnb inverters are 8 um PMOS over 2 um NMOS, so the pair crosses near 1.3 V and the incoming NMOS switch conducts before the outgoing one lets go (see the note on pump switching charge). The dn pulse is therefore about 10 ps early and 25 ps late against up at mid-supply, and the both-on time is set by up. What must match is the charge, not the mid-supply width: with ref and fb in phase, the pump's switch pairs cross over 194.8 ps apart on the up side and 193.6 ps apart on the dn side at tt (vmid).

| Both-on pulse at mid-supply (ps) | vc_lo | vmid | vc_hi |
|---|---|---|---|
| tt | 193.7 | 188.4 | 180.3 |
| ss_hot | 233.9 | 228.4 | 221.4 |
| ff_cold | 162.9 | 158.0 | 150.8 |

Note that the balance depends on the pump's switch sizes. If the pump switches change, rerun the detector with the pump as its load, and compare the charge that each cell delivers rather than the pulse widths.

The pulse shrinks as vctrl rises, because the Miller load of the PMOS switches delays the rising edge of up. At ff_cold and vc_hi it is 150.8 ps, which leaves under 1 ps to the lower limit. At tt and vc_hi the pulse was 177.5 ps before the dn drivers changed and is 180.3 ps now, so the change widened it slightly rather than causing the small margin.
