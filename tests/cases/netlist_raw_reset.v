// Netlist check case, one ref flop on rst_ni and one output from a gate

module pll_ctrl (
  input  wire ref_clk_i,
  input  wire rst_ni,
  input  wire cnt_clk_i,
  input  wire d_i,
  output wire state_o,
  output wire hold_o,
  output wire pd_o,
  output wire [1:0] bank_o,
  output wire count_o
);

  wire first, ref_rst_n, cnt_first, cnt_rst_n, ref_clk_n, pd_d;

  // Reset synchronisers of both domains
  \$_DFF_PN0_ ref_first  (.C(ref_clk_i), .R(rst_ni), .D(1'b1), .Q(first));
  \$_DFF_PN0_ ref_second (.C(ref_clk_i), .R(rst_ni), .D(first), .Q(ref_rst_n));
  \$_DFF_PN0_ cnt_first_stage  (.C(cnt_clk_i), .R(rst_ni), .D(1'b1), .Q(cnt_first));
  \$_DFF_PN0_ cnt_second_stage (.C(cnt_clk_i), .R(rst_ni), .D(cnt_first), .Q(cnt_rst_n));

  // Flops on the synchronised resets
  \$_NOT_ ref_invert (.A(ref_clk_i), .Y(ref_clk_n));
  \$_NOT_ pd_invert (.A(pd_o), .Y(pd_d));
  \$_DFF_PN1_ pd_flop (.C(ref_clk_i), .R(ref_rst_n), .D(pd_d), .Q(pd_o));
  \$_DFF_PN1_ bank_low (.C(ref_clk_i), .R(ref_rst_n), .D(1'b1), .Q(bank_o[0]));
  \$_DFF_PN0_ bank_high (.C(ref_clk_i), .R(ref_rst_n), .D(d_i), .Q(bank_o[1]));
  \$_DFF_PN0_ count_flop (.C(cnt_clk_i), .R(cnt_rst_n), .D(d_i), .Q(count_o));

  // A falling-edge ref flop on the raw reset
  \$_DFF_PN0_ state_flop (.C(ref_clk_n), .R(rst_ni), .D(d_i), .Q(state_o));

  // hold decoded by a gate
  \$_AND_ hold_gate (.A(state_o), .B(pd_o), .Y(hold_o));

endmodule
