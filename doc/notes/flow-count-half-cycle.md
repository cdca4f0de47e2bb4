# Half-cycle path after the count synchroniser

## Cause

The first run of the logic through the flow finished with a worst setup slack of -6.14 ns at the slow corner (ss, 1.60 V, 100 C, 5% derate), on 6 endpoints of lock_detect. The clk_cnt count is synchronised on the falling edge of ref, so that it is never sampled on the rising ref edge on which every clk_cnt edge falls in lock. The Gray to binary conversion, the window subtraction, the carried difference and the lock decisions all followed the last falling-edge register and had to settle by the next rising edge, half a ref cycle (5 ns) later. That logic takes about 10 ns at the slow corner, and synthesis mapped the subtraction to a ripple of full-adder cells, so repair_timing could not recover it.

## Fix

The binary count is now registered again on the rising edge of ref (cnt_seen in lock_detect), and the window arithmetic starts from that register with a whole cycle. Only the Gray to binary conversion (three levels of XOR) stays in the half cycle. Every sample of the count is one ref cycle later, so the count over a window is unchanged. The logic bench gives the same lock, relock and slip figures with the nominal model as before the change, and the reset test reads no unknown output.

| Flow, 5% derate | Worst setup slack (ns) | Setup endpoints failing |
|---|---|---|
| Before, slow corner | -6.14 | 6 |
| After, slow corner | 0.36 | 0 |
| After, fast corner | 3.03 | 0 |
