# Reset tracing in the netlist check

## Cause

`flow/netlist_check.py`, run by `make lint` on the Yosys netlist, only looked for flops on rst_ni past the reset synchronisers. A flop reset by another clock's synchroniser, or by a gate of two resets, passed.

## Design

The logic releases reset separately in each clock domain. rst_ni feeds three two-flop synchronisers (u_ref_rst_sync on the rising ref edge, u_count_rst_sync on the falling ref edge and u_cnt_rst_sync on clk_cnt), and every other flop is reset by the synchroniser of its own clock and edge. The lock state has a fourth synchroniser, u_clear_sync, whose reset is ref_rst_n gated with the watchdog's ref_lost_q from the clk_cnt domain. Its assertion is asynchronous and it releases on ref.

## Check

The script finds each flop's clock port and edge through buffers and inverters, so a `$_DFF_NN0_` on ref_clk_i and a `$_DFF_PN0_` on an inverted ref_clk_i are both on the falling ref edge. A reset synchroniser is a chain of at least two flops on one edge and one reset net, without enables, whose first stage loads the constant opposite to its reset value. The script then follows every asynchronous set or reset pin back through the combinational cone to its leaves.

| Flop | Passes when the cone |
|---|---|
| Synchroniser stage | holds rst_ni or a synchroniser output of the same edge, plus any flop outputs as clears |
| Any other flop | is buffers and inverters from the last stage of a synchroniser of the same edge |

Every flop also fails when:

- its cone holds two resets (rst_ni or synchroniser outputs),
- it takes rst_ni directly or a synchroniser's first stage,
- the asserted reset does not assert the pin for every value of the clears, which catches an odd number of inverters,
- it has no asynchronous reset,
- a synchroniser does not lead back to rst_ni.

A net the tracer cannot resolve fails the check. This covers an undriven or multiply driven net, a combinational loop, a cell that is not one of Yosys's simple gates, a clock through a gate, or a cone of more than 64 gates or 8 clears.

## Results

On commit c61e0ab with uncommitted changes, `make lint` passes. The netlist has 240 flops, of which 194 are on the rising ref edge, 18 on the falling ref edge and 28 on clk_cnt.

| Reset synchroniser | Clock and edge | Reset by |
|---|---|---|
| ref_rst_n | ref_clk_i rising | rst_ni |
| count_rst_n | ref_clk_i falling | rst_ni |
| cnt_rst_n | cnt_clk_i rising | rst_ni |
| u_lock_detect.lock_rst_n | ref_clk_i rising | ref_rst_n, with a clear from u_lock_detect.ref_lost_q |

The netlist cases in `tests/cases` (netlist_reset_domains.v, netlist_cross_domain_reset.v, netlist_gated_reset.v and netlist_unresolved_reset.v) exercise each rule in `tests/test_netlist_check.py`. Moving the clk_cnt count of lock_detect onto its rst_ni, the falling-edge count synchroniser onto rst_ni, or the window logic onto lock_rst_n gated with rst_ni each made the check fail on the synthesised RTL.
