# Pump source headroom at vc_hi

## Cause

At ss_hot with vctrl at vc_hi (1.235 V) the PMOS source of the up cell (xupsrc) and its replica (xrsrc) had 301 mV across them against a vdsat of 328 mV, so both sat in triode. The 16 um up switches dropped about 170 mV at 440 uA, which is what used up the headroom. The comment beside xupsrc said that vdsat still fitted.

## Fix

The switches of both cells go up by half: the up switches (xupon, xupoff and the replica xrup) to 24/0.35 um and the down switches (xdnon, xdnoff and the replica xrdn) to 36/0.15 um. The down switches grow with them so that the detector's up and dn drivers keep loads in the same ratio as before. The table gives the source's drain voltage less its vdsat with both cells steered to vctrl at vc_hi.

| vsd - vdsat of xupsrc at vc_hi (mV) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 16 um up switches | +33 | -27 | +80 |
| 24 um up switches | +86 | +32 | +129 |

A first attempt doubled the up switches to 32 um and the up drivers of the detector with them, which gave +62 mV at ss_hot. The pump then left about 25 fC a cycle in vctrl at vc_lo (tt), nearly independent of the phase error, so the pump bench could not find a balance point, and the change was withdrawn. The larger switch doubles its channel charge and the overlap charge on tailp.

The static phase error of the pump bench at tt (no mismatch) moved from +2.6, -10.8 and -17.5 ps to +7.4, -9.0 and -18.6 ps at vc_lo, vmid and vc_hi.
