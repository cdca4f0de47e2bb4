# Settling run started with the detector set

## Cause

The first settling run on the fitted oscillator and dividers started with hold low. At ss_hot the operating point
left the detector's up flip-flop set, so the pump charged vctrl from 0.86 V to 1.65 V during the 5 ns before the
first reference edge. The fitted oscillator ran fast over that time, the 300 ps step arrived as 257 ps, and the
settling run's first ten errors differed from the ten transistor cycles by up to 123 ps. At tt the operating point
happened to leave both flip-flops clear, which hid the fault.

## Fix

The settling deck starts with hold high and releases it 3 ns before the first feedback edge, as the transistor
decks do, so the detector starts reset. Its first reference edge is placed 10 ns in, near where the transistor
run's falls after start-up.

| ss_hot, settling run (`make loop CORNER=ss_hot`) | Step at the first edge | Largest difference from the ten transistor cycles |
|---|---|---|
| Hold low at the start | 257 ps | 123 ps |
| Hold released 3 ns before the first edge | 300 ps | 15 ps |
