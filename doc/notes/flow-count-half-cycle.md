# Half-cycle path after the count synchroniser

## Cause

The first run of the logic through the flow finished with a worst setup slack of -6.14 ns at the slow corner (ss, 1.60 V, 100 C, 5% derate), on 6 endpoints of lock_detect. The clk_cnt count is synchronised on the falling edge of ref, so that it is never sampled on the rising ref edge on which every clk_cnt edge falls in lock. The Gray to binary conversion, the window subtraction, the carried difference and the lock decisions all followed the last falling-edge register and had to settle by the next rising edge, half a ref cycle (5 ns) later. That logic takes about 10 ns at the slow corner, and synthesis mapped the subtraction to a ripple of full-adder cells, so repair_timing could not recover it.

## Fix

The binary count is now registered again on the rising edge of ref (cnt_seen in lock_detect), and the window arithmetic starts from that register with a whole cycle. Only the Gray to binary conversion (three levels of XOR) stays in the half cycle. Every sample of the count is one ref cycle later, so the count over a window is unchanged. With the nominal model the logic bench gives the same lock and relock times as before the change. The lock status now clears 204.9 ns after the reference stops (215.1 before), and a loop slipping one cycle a window drops lock after 3 windows (4 before), in the CI run of commit 96e78e1. The reset test reads no unknown output.

| Flow, 5% derate | Worst setup slack (ns) | Setup endpoints failing |
|---|---|---|
| Before, slow corner | -6.14 | 6 |
| After, slow corner | 0.36 | 0 |
| After, fast corner | 3.03 | 0 |
