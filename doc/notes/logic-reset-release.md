# Reset release in the ref domain

## Cause

Every flop of the ref domain took rst_ni directly, and enable resets to 1, so the sequencer leaves Off on the first ref edge after reset. rst_ni is asynchronous to ref, and when it rises inside that edge's recovery window the flops of the one-hot state can disagree about the edge. The synthesised netlist could then come out of reset with no state bit set, and pd, hold, band, locked and cal_fail stayed 0 with no search until enable was toggled (design review of the logic, model and drawn blocks, finding H6).

## Fix

rst_ni now reaches only reset synchronisers, which are asserted at once and released on their own clock: one on the rising edge of ref for the ref domain, one on clk_cnt as before, and one on the falling edge of ref for the count synchroniser. The constraints cut rst_ni only into these synchronisers, so every other reset pin is timed for recovery and removal against its clock. `make lint` checks the synthesised netlist and fails on any flop that takes rst_ni other than a synchroniser stage.

The count synchroniser needs its own release. Released with the rest of the domain on the rising edge, its reset had half a cycle to cross the reset tree and meet the falling-edge flop's recovery time, which is 2.8 ns in the ss, 1.60 V, -40 C Liberty. OpenSTA on the unplaced netlist gave -4.75 ns of recovery slack there, and on the routed logic the rising-edge release reaches the other flops of the domain 3.3 ns after the edge.

Every output now leaves reset two ref cycles later. With the nominal model, that moves the phase at which each search trial is released, and the cold start ends in band 15 at 0.794 V instead of band 16 at 1.047 V. Both bands lock (the search reads vctrl 1 us after release, before the loop has settled), and band 15 sits closer to vmid.

| | Before | After |
|---|---|---|
| Flops on rst_ni other than synchroniser stages (netlist check) | 122 | 0 |
| Ref edges from release to pd falling (reset test, 7 release points) | 1 | 3 at every point |
| Recovery slack into the count synchroniser at slow_cold (ns) | -4.75 unplaced, released on the rising edge | 7.76 routed |
| Cold start, nominal model | band 16, lock after 21.93 us | band 15, lock after 19.69 us |
