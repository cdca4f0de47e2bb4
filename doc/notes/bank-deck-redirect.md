# Bank deck wrote its comparison to a file

## Cause

The bank deck picked the smaller of two times with `let x = (a < b ? a : b)`. In ngspice's control language `<` and
`>` on a `let` line are read as redirections, so one line read a file named after the vector and the other wrote
one, and the figure came out empty or wrong.

## Fix

The deck uses the `lt` and `gt` operators. The figures then matched the single measurements printed beside them.
