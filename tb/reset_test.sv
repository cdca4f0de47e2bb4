// Reset test

`timescale 1ns / 1ps

module reset_test;

  logic        ref_clk = 1'b0;
  logic        cnt_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [1:0]  reg_addr = 2'd0;
  logic [7:0]  reg_rdata;
  logic [39:0] bank;
  logic        hold, pd, locked, cal_fail;
  logic [1:0]  icp;
  int          unknown = 0;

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

  // Count output bits that are x or z, at every register address
  task automatic check(input string when);
    logic [53:0] outputs;
    int found = 0;
    for (int address = 0; address < 4; address++) begin
      reg_addr = 2'(address);
      #1;
      outputs = {reg_rdata, bank, hold, pd, icp, locked, cal_fail};
      for (int i = 0; i < $bits(outputs); i++) begin
        if ($isunknown(outputs[i])) found++;
      end
    end
    $display("%s: %0d unknown output bits", when, found);
    unknown += found;
  endtask

  initial begin
    // Assert reset with no clock running
    #3 rst_n = 1'b0;
    #5 check("in reset, no clock");

    // Clock both domains in reset, then release
    fork
      repeat (40) #5 ref_clk = ~ref_clk;
      repeat (20) #10 cnt_clk = ~cnt_clk;
    join
    check("in reset, clocked");
    rst_n = 1'b1;
    fork
      repeat (60) #5 ref_clk = ~ref_clk;
      repeat (30) #10 cnt_clk = ~cnt_clk;
    join
    check("after reset");

    $display("reset_x = %0d", unknown);
    $finish;
  end

endmodule
