# Settling run started with the detector set

## Cause

The first settling run on the fitted oscillator and dividers started with hold low. At ss_hot the pump charged
vctrl from 0.86 V to 1.65 V during the 5 ns before the first reference edge, as it does with up asserted, so the
operating point had left the detector's up side set. The fitted oscillator ran fast over that time, the 300 ps step
arrived as 257 ps, and the settling run's first ten errors differed from the ten transistor cycles by up to 123 ps.
At tt vctrl stayed at its start value, which hid the fault.

## Fix

The settling deck starts with hold high and releases it 3 ns before the first feedback edge, as the transistor
decks do, so the detector starts reset. Its first reference edge is placed 10 ns in, near where the transistor
run's falls after start-up. The fitted oscillator's phase starts to move only when hold falls, because the first
feedback edge is placed from the transistor probe run, whose edge time already holds the drift while hold ties
vctrl to vmid. Without that, the step arrived as 287 ps at tt in the CI run of commit b0dd0ea, where the lock voltage lies
0.13 V below vmid.

| ss_hot, settling run | Step at the first edge | Largest difference from the ten transistor cycles |
|---|---|---|
| Hold low at the start (`make loop CORNER=ss_hot` on the first, uncommitted version of the deck) | 257 ps | 123 ps |
| Hold released 3 ns before the first edge (CI run of commit 1ac87bc) | 300.0 ps | 15.4 ps |
