// Edge harness for the loop bench

`timescale 1ns / 1fs

module harness;

  // The bench writes one command a step: edge times in femtoseconds from the start of the step
  logic [127:0] command = '0;
  logic         tick = 1'b0;

  logic        ref_clk = 1'b0;
  logic        cnt_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        vc_hi = 1'b0, vc_mid = 1'b0, vc_lo = 1'b0;
  logic [1:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [7:0]  reg_rdata;
  logic [39:0] bank;
  logic        hold, pd, locked, cal_fail;
  logic [1:0]  icp;
  logic [15:0] state;

  pll_ctrl dut (
    .ref_clk_i  (ref_clk),
    .rst_ni     (rst_n),
    .cnt_clk_i  (cnt_clk),
    .vc_hi_i    (vc_hi),
    .vc_mid_i   (vc_mid),
    .vc_lo_i    (vc_lo),
    .reg_addr_i (reg_addr),
    .reg_wdata_i(reg_wdata),
    .reg_we_i   (reg_we),
    .reg_rdata_o(reg_rdata),
    .bank_o     (bank),
    .hold_o     (hold),
    .pd_o       (pd),
    .icp_o      (icp),
    .locked_o   (locked),
    .cal_fail_o (cal_fail)
  );

  // Pack the outputs into one word for the bench to read
  // The top bits flag a bank that is not a thermometer code with unit 0 on, and unknown outputs.
  logic bank_bad, unknown;

  assign bank_bad = !bank[0] || ((bank & (bank + 40'd1)) != '0);
  assign unknown  = $isunknown({bank, hold, pd, icp, locked, cal_fail});
  assign state    = {bank_bad, unknown, 2'b0, cal_fail, locked, pd, hold, icp, 6'($countones(bank) - 1)};

  int state_word;

  always_comb state_word = {16'b0, state};

  real  step_ns, first_ns, second_ns;
  int   edges;
  event start;

  always @(command) begin
    step_ns   = command[27:0] * 1.0e-6;
    first_ns  = command[55:28] * 1.0e-6;
    second_ns = command[83:56] * 1.0e-6;
    edges     = int'(command[85:84]);
    vc_hi     = command[87];
    vc_mid    = command[88];
    vc_lo     = command[89];
    rst_n     = command[91];
    -> start;
  end

  // Reference pulse
  always @(start) begin
    if (command[86]) begin
      ref_clk = 1'b1;
      #(5.0) ref_clk = 1'b0;
    end
  end

  // Register access, changed away from the ref edge
  always @(start) begin
    #(5.0);
    reg_addr  = command[93:92];
    reg_wdata = command[101:94];
    reg_we    = command[102];
  end

  // clk_cnt toggles on each feedback edge
  always @(start) begin
    if (edges > 0) begin
      #(first_ns) cnt_clk = ~cnt_clk;
      if (edges > 1) begin
        #(second_ns - first_ns) cnt_clk = ~cnt_clk;
      end
    end
  end

  // Hand back to the bench at the end of the step
  always @(start) begin
    #(step_ns) tick = ~tick;
  end

endmodule
