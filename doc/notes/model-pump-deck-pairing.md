# Pump charge deck and the detector's first edge

## Cause

The model's pump deck runs three detector and pump pairs side by side, with fb 1 ns late, 1 ns early and in phase, and takes the up and down currents from the differences of their charge a cycle. In the first run the early fb was made by delaying fb by 9 ns, so its first edge came after ref's first edge. The tri-state detector pairs edges by order and not by distance, so it took ref as leading by 9 ns on every cycle, and the early pair drove up pulses instead of down pulses. The fit gave a down current of -3313 uA and stopped.

The late pair also showed a tail after each 1 ns up pulse, about -28 uA decaying over 5 ns, which took about 190 fC a cycle back from vctrl. A 1 ns error is far outside the loop's working range, so it is not a fair measure of the small-signal current.

## Fix

Every fb source is now a plain delay of ref by -200, 0 or +200 ps, with ref's first edge at 2 ns, so the early pair's first fb edge comes first. The offset is 200 ps, close to the 300 ps step of the loop bench.

| tt, vctrl 0.27 V | up (uA) | down (uA) | offset (fC) |
|---|---|---|---|
| before (1 ns, early fb delayed by 9 ns) | 288 | -3313 | -3.1 |
| after (200 ps, each fb before or after ref by 200 ps) | 295 | 378 | -3.1 |

## Split into three decks

With the extracted detector and pump, the single deck that held the three detector and pump pairs took 634 to 678 s at each corner in the CI run of commit 7665936, the longest job of the model bench, and the bench came within 3 minutes of its 30-minute limit at ff_cold. The three pairs now run as three decks (late, early and in phase), one process each. On that run's tt netlists they took 62 to 74 s each (75 s of wall time for the three), and the pump table agreed with the single deck within 4.2 uA (1.2 %) and 0.8 fC at every point. The step control of one small circuit, rather than of three together, is the likely reason for the gain.

The whole model bench at ff_cold with the split (`signoff sim signoff/ocotillo.toml model --corner ff_cold`, on an otherwise idle machine) took 1457 s of CPU, its decks 1042 s, against 2325 s in the CI run. Its rows moved by at most 0.3 ps or 0.02 deg from that run: jitter 0.2675 ps, bandwidth 4.182 MHz, phase margin 57.46 deg, ramp error 53.4 ps, relock 8.89 us.

The loop bench's model comparison also builds the pump deck, and it still called the single-deck function after the split. At every corner the loop bench stopped with an error after its ten transistor cycles, so the CI run of commit ed32204 gave no figure for lock_typical, lock_corners, model_agreement or power. The comparison now runs the three decks with the filter deck beside them.
