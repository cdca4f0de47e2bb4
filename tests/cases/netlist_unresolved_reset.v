// Netlist check case, resets the tracer cannot follow

module pll_ctrl (
  input  wire ref_clk_i,
  input  wire rst_ni,
  input  wire cnt_clk_i,
  input  wire d_i,
  output wire pd_o,
  output wire hold_o,
  output wire [1:0] bank_o,
  output wire falling_o,
  output wire count_o,
  output wire locked_o
);

  wire ref_first, ref_rst_n, ref_clk_n, fall_first, fall_rst_n;
  wire rst_buffered_n, cnt_first, cnt_rst_n;
  wire clear_n, clear_first, lock_rst_n, lost_q;
  wire ref_rst, ref_rst_buffered_n, floating_rst_n, latched_rst_n;

  // Reset synchroniser of ref
  \$_DFF_PN0_ ref_first_stage  (.C(ref_clk_i), .R(rst_ni), .D(1'b1), .Q(ref_first));
  \$_DFF_PN0_ ref_second_stage (.C(ref_clk_i), .R(rst_ni), .D(ref_first), .Q(ref_rst_n));

  // Reset synchroniser of the falling ref edge, on an inverted clock
  \$_NOT_ ref_invert (.A(ref_clk_i), .Y(ref_clk_n));
  \$_DFF_PN0_ fall_first_stage  (.C(ref_clk_n), .R(rst_ni), .D(1'b1), .Q(fall_first));
  \$_DFF_PN0_ fall_second_stage (.C(ref_clk_n), .R(rst_ni), .D(fall_first), .Q(fall_rst_n));

  // Reset synchroniser of clk_cnt, behind a buffer
  \$_BUF_ rst_buffer (.A(rst_ni), .Y(rst_buffered_n));
  \$_DFF_PN0_ cnt_first_stage  (.C(cnt_clk_i), .R(rst_buffered_n), .D(1'b1), .Q(cnt_first));
  \$_DFF_PN0_ cnt_second_stage (.C(cnt_clk_i), .R(rst_buffered_n), .D(cnt_first), .Q(cnt_rst_n));

  // Lock state synchroniser, cleared from the clk_cnt domain
  \$_ANDNOT_ clear_gate (.A(ref_rst_n), .B(lost_q), .Y(clear_n));
  \$_DFF_PN0_ clear_first_stage  (.C(ref_clk_i), .R(clear_n), .D(1'b1), .Q(clear_first));
  \$_DFF_PN0_ clear_second_stage (.C(ref_clk_i), .R(clear_n), .D(clear_first), .Q(lock_rst_n));

  // ref flops, directly, through an inverter and through a buffer
  \$_NOT_ ref_rst_invert (.A(ref_rst_n), .Y(ref_rst));
  \$_BUF_ ref_rst_buffer (.A(ref_rst_n), .Y(ref_rst_buffered_n));
  \$_DFF_PN1_ pd_flop (.C(ref_clk_i), .R(ref_rst_n), .D(d_i), .Q(pd_o));
  \$_DFF_PN1_ hold_flop (.C(ref_clk_i), .R(ref_rst_n), .D(pd_o), .Q(hold_o));
  \$_DFF_PP0_ bank_low (.C(ref_clk_i), .R(ref_rst), .D(d_i), .Q(bank_o[0]));
  \$_DFFE_PN0P_ bank_high (.C(ref_clk_i), .R(ref_rst_buffered_n), .E(d_i), .D(pd_o), .Q(bank_o[1]));
  \$_DFF_PN0_ locked_flop (.C(ref_clk_i), .R(lock_rst_n), .D(d_i), .Q(locked_o));

  // Falling-edge ref flop, with the inversion in the cell
  \$_DFF_NN0_ falling_flop (.C(ref_clk_i), .R(fall_rst_n), .D(d_i), .Q(falling_o));

  // clk_cnt flops, one on an undriven reset and one behind a latch
  \$_DLATCH_P_ reset_latch (.E(d_i), .D(cnt_rst_n), .Q(latched_rst_n));
  \$_DFF_PN0_ count_flop (.C(cnt_clk_i), .R(floating_rst_n), .D(d_i), .Q(count_o));
  \$_DFF_PN0_ lost_flop (.C(cnt_clk_i), .R(latched_rst_n), .D(count_o), .Q(lost_q));

endmodule
