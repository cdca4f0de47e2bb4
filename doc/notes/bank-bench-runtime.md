# Bank bench run time

## Cause

The bank bench took 244 to 340 s of CPU a corner on a machine loaded to 10 to 12 processes, and 258 to 269 s alone in CI. The tank run takes about 95% of it. At a 15 ps step its 385 ns are 25,709 time points of about four Newton iterations each, and three quarters of that time is spent evaluating the transistors of the 40 bank units, the core, the bias and the divider. The stopped-tank run for the track window and hold settling takes about 11 s.

The tank run went on for 300 ns after unit 1 stepped on under hold, but the frequency settles well before that. Read over 10 ns windows, it is within 0.01 MHz of its final value 110 ns after the step at tt. At ff_cold the unit settles 52 ns after the step, and the frequency then wanders by up to 0.12 MHz about its final value with no trend. ss_hot is the slowest corner. There the unit's switch bias reaches 10% of vdd 173 ns after the step (at 258 ns), and the frequency is within 0.04 MHz of its final value from 285 ns and within 0.01 MHz from 320 ns.

## Fix

The tank run ends at 310 ns, so the last 25 ns window, which gives the frequency after the step, lies at 285 to 310 ns. The bench's post script still fails the run if the unit settles inside that window. The start, the hold windows and the stopped-tank run are as before, so only the band step and the figures read over the step move. The tank run has 19.5% fewer time points (20,709 against 25,709) and Newton iterations (82,153 against 101,994). Run side by side at tt on a machine loaded to 4 to 6 processes, the old deck took 289 s of CPU and the new one 229 s.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| Track window (us) | 1.9306 | 1.9306 | 1.9146 | 1.9146 | 1.7933 | 1.7933 |
| Hold settling (us) | 0.10245 | 0.10245 | 0.17774 | 0.17774 | 0.05516 | 0.05516 |
| Hold shift (bands) | 0.0071981 | 0.0071943 | 0.0052227 | 0.0052302 | 0.013393 | 0.013383 |
| Band step (MHz) | 17.929 | 17.938 | 19.044 | 19.017 | 16.194 | 16.206 |
| Period change over the step (fs) | 1532.8 | 1533.6 | 1752.8 | 1750.2 | 1310.8 | 1311.9 |

The hold shift in MHz, the largest period jumps, the tank settling time, the off unit's bias and the frequency under hold are unchanged to the digits printed.

Two other changes were tried and dropped. The KLU solver (`.options klu`) gave edge times within 3 fs of the default solver over 100 ns of the tank run at tt, but the stopped-tank run at ff_cold then failed with a time step too small at 14.15 us, and in the oscillator bench its operating points took 400 Newton iterations against 323, so that bench gained nothing. Device bypass (`.options bypass=1`) was 26% faster but moved the frequency by 0.14 to 0.17 MHz.
