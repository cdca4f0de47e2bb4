# Loop bench stopped by its time-out

## Cause

The loop bench was entered with a 40-minute limit. In a whole sign-off run with other simulations on the machine,
each corner's transistor loop ran for more than 40 minutes of wall time and sign-off stopped all three, so
lock_typical, lock_corners and power gave no value.

## Fix

The bench runs 1.2 us after the step instead of 1.5 us, which still leaves 0.5 us after settling, and its limit is
60 minutes. In the clean CI run the whole bench took 39 to 47 minutes of CPU a corner (ff_cold the longest), so the 60-minute limit leaves about 13 minutes. Because that is over the 30 minutes for which one
transistor run a corner serves, the two-run split stays on the pending list.
