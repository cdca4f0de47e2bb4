* Differential coil model
.subckt coil tp tn vss

* series loss split for symmetry, Q = 10 at 3.2 GHz
rsp tp mp 2.0
lcoil mp mn 2n
rsn mn tn 2.0

* end capacitance to substrate
cendp tp vss 50f
cendn tn vss 50f
.ends coil
