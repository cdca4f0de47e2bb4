# Pump bench step control

The first pump bench ran with the default trtol and a 200 ps maximum step. Its static phase error moved by up to 20 ps between runs that differed only in the maximum step (200 ps, 50 ps and 10 ps), and single cycles jumped by 10 to 25 ps. The feedback edge has no breakpoint of its own, and the default step control let the pump's switching edges go by with too few time points.

The bench now sets trtol=1. Over the first 0.3 us the three lock points then agree within 1.5 ps with a run at a 10 ps maximum step, and the edge times at the detector inputs agree with the phase integrator within 0.3 ps. Breakpoint sources around each reference edge were tried as well and gave no further gain, so they were left out. A tt sample takes about 85 s of CPU.
