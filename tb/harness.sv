// Edge harness for the loop bench

`timescale 1ns / 1fs

module harness;

  // The bench writes up to 64 steps at once: a header, then one entry a step holding the edge
  // times in femtoseconds from the start of that step. Playback stops early after any step that
  // changes the outputs, so the bench can step the model again with the new outputs.
  localparam int unsigned Steps = 64;

  logic [64 + 64 * Steps - 1:0] batch = '0;
  logic                         tick = 1'b0;
  int                           played = 0;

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

  // Count the changes of bank and hold within each step
  // Outputs driven from flops change once at a ref edge. More changes in one step are a glitch,
  // and a bank that moves by more than one unit in a step breaks the one-unit rule.
  // Icarus 13 counts the ones of an XOR wrongly inside $countones, so the XOR is stored first.
  int          bank_changes = 0, hold_changes = 0;
  logic [39:0] bank_at_step, bank_moved;
  logic        glitch = 1'b0, bank_jump = 1'b0;

  always @(bank) bank_changes = bank_changes + 1;
  always @(hold) hold_changes = hold_changes + 1;

  // Pack the outputs into one word for the bench to read
  // The top bits flag a bank that is not a thermometer code with unit 0 on, and unknown outputs.
  logic bank_bad, unknown;

  assign bank_bad = !bank[0] || ((bank & (bank + 40'd1)) != '0);
  assign unknown  = $isunknown({bank, hold, pd, icp, locked, cal_fail});
  assign state    = {bank_bad, unknown, glitch, bank_jump, cal_fail, locked, pd, hold, icp,
                     6'($countones(bank) - 1)};

  int state_word;

  always_comb state_word = {16'b0, state};

  real          step_ns, first_ns, second_ns;
  int           edges, length;
  logic [63:0]  entry;
  logic [15:0]  state_at_start;
  event         start;

  always @(batch) begin
    length  = int'(batch[6:0]);
    rst_n   = batch[7];
    step_ns = batch[47:20] * 1.0e-6;
    if (batch[19]) begin
      glitch    = 1'b0;
      bank_jump = 1'b0;
    end
    state_at_start = state;
    played         = 0;
    for (int i = 0; i < length; i++) begin
      entry        = batch[64 + 64 * i +: 64];
      first_ns     = entry[27:0] * 1.0e-6;
      second_ns    = entry[55:28] * 1.0e-6;
      edges        = int'(entry[57:56]);
      vc_hi        = entry[59];
      vc_mid       = entry[60];
      vc_lo        = entry[61];
      bank_changes = 0;
      hold_changes = 0;
      bank_at_step = bank;
      -> start;
      #(step_ns);
      played = i + 1;

      // Check the outputs only after a step that changed them, because $countones is a costly call in Icarus
      if (bank_changes != 0 || hold_changes != 0) begin
        if (bank_changes > 1 || hold_changes > 1) glitch = 1'b1;
        bank_moved = bank ^ bank_at_step;
        if ($countones(bank_moved) > 1) bank_jump = 1'b1;
      end
      if (state != state_at_start) break;
    end

    // Hand back after the loop waits again, so that the next batch is seen
    tick <= ~tick;
  end

  // Reference pulse
  always @(start) begin
    if (entry[58]) begin
      ref_clk = 1'b1;
      #(5.0) ref_clk = 1'b0;
    end
  end

  // Register access from the header, changed away from the ref edge
  always @(batch) begin
    #(5.0);
    reg_addr  = batch[9:8];
    reg_wdata = batch[17:10];
    reg_we    = batch[18];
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

endmodule
