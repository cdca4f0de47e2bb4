# Model bins that fail at ff_cold

The kit's continuous models reject some geometries. An nfet_01v8 of w=6 nf=2 l=0.15 stops the simulation at ff_cold (-40 C) with a BSIM4 parameter check error (u0 and Pclm not positive), although w=5 nf=2, w=8 nf=2 and w=6 nf=1 run. The input pair of cml2cmos was moved to w=5 nf=2 for this reason. The pfet_01v8_lvt has no bin below l=0.35, so the converter's PMOS mirrors use pfet_01v8 at l=0.15.

If you resize a device, run a quick operating point at ff_cold before a long transient.
