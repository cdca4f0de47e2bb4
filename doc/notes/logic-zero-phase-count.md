# Lock lost at zero phase error in the temperature ramp

## Cause

The ss_hot ramp from -40 C and the ff_cold ramp from 125 C lost lock at the moment the slowly drifting phase error
crossed zero, and the relock search that followed gave a peak error of about 5.5 ns. Two faults met there.

The logic bench played a feedback edge that rounded onto the end of a model step at the same instant as the next
step's start. The harness's clk_cnt process was still waiting out that edge's delay when the next start came, so it
missed the next step's edge and clk_cnt lost a toggle. The count then read one short, and the carried difference
moved by 2 over the following windows. This was a fault of the bench, not of the logic: an edge is now placed at
least 1 fs before the step's end.

The same crossing also showed a hazard of the logic itself. lock_detect sampled the clk_cnt Gray count on the rising
edge of ref, where every clk_cnt edge falls in lock. Near zero phase error each sample can read the old or the new
count, and with the reference point of the carried difference taken at lock, that read moves the difference by one
either way. The count is now sampled on the falling edge of ref, half a reference period away from any clk_cnt edge
in lock.

## Measured

Logic bench ramps with the model bench's own parameter sets (`python3 tb/run.py --params ... --cases ...`).

| Case | Before | After |
|---|---|---|
| ramp_cold, ss_hot parameters | lock lost twice, 5495.7 ps | lock held, 101.2 ps |
| ramp_hot, ff_cold parameters | lock lost, 5190.8 ps | lock held, 46.9 ps |
| logic bench, nominal parameters | failures 0 of 10 | failures 0 of 10 |
