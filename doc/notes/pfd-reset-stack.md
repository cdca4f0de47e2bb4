# PFD offset from the reset stack order

## Cause

The reset gate is a 4-input NAND of a, c, f and b. With a single series stack, a sat second from the output and b third. The two inputs then saw different Miller loads and different delays to the output, and with ref and fb in phase the up pulse came out 2.8 ps narrower than dn at tt.

## Fix

The NMOS stack is built twice, once in the order c, a, b, f and once in the order f, b, a, c, with 2 um devices in each. Every input then sits at two mirrored positions. With identical inputs the net pulse is now 0.0 ps at every corner, and the remaining offset comes from device mismatch only.
