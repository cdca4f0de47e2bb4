// Reset test

`timescale 1ns / 1ps

module reset_test;

  localparam int unsigned BiasCycles = 500;
  localparam int unsigned SyncEdges  = 3;

  // The first trial reaches the band register 2 edges after the bias wait and the bank 1 edge later
  localparam int unsigned SearchEdges = BiasCycles + 3;

  logic        ref_clk = 1'b0;
  logic        cnt_clk = 1'b0;
  logic        clocks_on = 1'b0;
  logic        rst_n = 1'b1;
  logic [1:0]  reg_addr = 2'd0;
  logic [7:0]  reg_rdata;
  logic [39:0] bank;
  logic        hold, pd, locked, cal_fail;
  logic [1:0]  icp;
  int          unknown = 0;
  int          errors = 0;

  pll_ctrl dut (
    .ref_clk_i  (ref_clk),
    .rst_ni     (rst_n),
    .cnt_clk_i  (cnt_clk),
    .vc_hi_i    (1'b0),
    .vc_mid_i   (1'b0),
    .vc_lo_i    (1'b0),
    .reg_addr_i (reg_addr),
    .reg_wdata_i(8'h00),
    .reg_we_i   (1'b0),
    .reg_rdata_o(reg_rdata),
    .bank_o     (bank),
    .hold_o     (hold),
    .pd_o       (pd),
    .icp_o      (icp),
    .locked_o   (locked),
    .cal_fail_o (cal_fail)
  );

  // ref at 100 MHz and clk_cnt at 57.8 MHz, unrelated in phase
  always begin
    #5 if (clocks_on) ref_clk = ~ref_clk;
  end

  always begin
    #8.65 if (clocks_on) cnt_clk = ~cnt_clk;
  end

  function automatic void fail(input string message);
    $display("FAIL at %0t ps: %s", $time, message);
    errors++;
  endfunction

  // Count output bits that are x or z, and compare with the expected values, at every address
  task automatic check(input string when, input logic pd_expected, input logic [39:0] bank_expected);
    logic [53:0] outputs;
    logic [7:0]  rdata_expected [4];
    int found = 0;
    rdata_expected = '{8'h05, 8'h00, 8'h00, 8'h00};
    for (int address = 0; address < 4; address++) begin
      reg_addr = 2'(address);
      #0.1;
      outputs = {reg_rdata, bank, hold, pd, icp, locked, cal_fail};
      for (int i = 0; i < $bits(outputs); i++) begin
        if ($isunknown(outputs[i])) found++;
      end
      if (reg_rdata !== rdata_expected[address]) begin
        fail($sformatf("%s: register %0d reads %h", when, address, reg_rdata));
      end
    end
    reg_addr = 2'd0;
    if (pd !== pd_expected || hold !== 1'b1 || bank !== bank_expected || icp !== 2'd1 ||
        locked !== 1'b0 || cal_fail !== 1'b0) begin
      fail($sformatf("%s: pd %b hold %b bank %h icp %0d locked %b cal_fail %b", when, pd, hold, bank,
                     icp, locked, cal_fail));
    end
    $display("%s: %0d unknown output bits", when, found);
    unknown += found;
  endtask

  // Release reset at an offset from a rising ref edge and follow the start-up
  task automatic release_at(input realtime offset);
    int edges, bias_edges;
    logic [39:0] bank_last;
    string when;
    when = $sformatf("release %.1f ns after ref", offset);

    // Assert reset between edges and check it takes hold at once
    @(posedge ref_clk);
    #2.5 rst_n = 1'b0;
    check({when, ", at assertion"}, 1'b1, 40'd1);
    repeat (4) @(posedge ref_clk);
    check({when, ", in reset"}, 1'b1, 40'd1);

    // Release, then count ref edges until power-down falls
    if (offset > 0.0) #(offset);
    rst_n = 1'b1;
    edges = 0;
    while (pd === 1'b1 && edges < 10) begin
      @(posedge ref_clk);
      #0.1 edges++;
    end
    // On the edge itself the first stage can take the release at once or one edge later
    if (edges != SyncEdges && !(offset == 0.0 && edges == SyncEdges - 1)) begin
      fail($sformatf("%s: power-down fell %0d ref edges after release", when, edges));
    end
    check({when, ", after release"}, 1'b0, 40'd1);

    // Wait out the bias with hold high and the bank still
    bias_edges = 0;
    while (bank === 40'd1 && bias_edges < SearchEdges + 20) begin
      @(posedge ref_clk);
      #0.1 bias_edges++;
      if (pd !== 1'b0 || hold !== 1'b1 || locked !== 1'b0 || cal_fail !== 1'b0) begin
        fail($sformatf("%s: pd %b hold %b locked %b cal_fail %b in the bias wait", when, pd, hold,
                       locked, cal_fail));
        break;
      end
    end
    if (bias_edges != SearchEdges) begin
      fail($sformatf("%s: the bank first moved %0d ref edges after power-down fell", when, bias_edges));
    end

    // Follow the first search trial, one unit a step
    bank_last = bank;
    repeat (40) begin
      @(posedge ref_clk);
      #0.1;
      if ($isunknown(bank) || $countones(bank ^ bank_last) > 1 || (bank & (bank + 40'd1)) != 40'd0) begin
        fail($sformatf("%s: bank went from %h to %h", when, bank_last, bank));
        break;
      end
      bank_last = bank;
    end
    $display("%s: power-down fell after %0d ref edges, the search started %0d edges later", when,
             edges, bias_edges);
  endtask

  initial begin
    // Assert reset with no clock running
    #3 rst_n = 1'b0;
    #5 check("in reset, no clock", 1'b1, 40'd1);

    // Clock both domains in reset
    clocks_on = 1'b1;
    repeat (20) @(posedge ref_clk);
    check("in reset, clocked", 1'b1, 40'd1);

    // Release at several points of the ref cycle, including on the edge itself
    release_at(0.0);
    release_at(0.3);
    release_at(2.5);
    release_at(4.9);
    release_at(5.0);
    release_at(7.5);
    release_at(9.9);

    $display("reset_x = %0d", unknown);
    $display("reset_errors = %0d", errors);
    if (unknown != 0 || errors != 0) begin
      $fatal(1, "reset test failed");
    end
    $finish;
  end

endmodule
