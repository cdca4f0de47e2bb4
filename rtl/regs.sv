// Control and status registers

module regs (
  input  logic       clk_i,
  input  logic       rst_ni,

  input  logic [1:0] addr_i,
  // The top two bits of a write are reserved and ignored
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] wdata_i,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic       we_i,
  output logic [7:0] rdata_o,

  output logic       enable_o,
  output logic       override_o,
  output logic [5:0] override_band_o,
  output logic [1:0] icp_o,

  input  logic       locked_i,
  input  logic       cal_fail_i,
  input  logic [5:0] band_i
);

  localparam logic [1:0] AddrControl  = 2'd0;
  localparam logic [1:0] AddrOverride = 2'd1;
  localparam logic [1:0] AddrStatus   = 2'd2;
  localparam logic [1:0] AddrBand     = 2'd3;

  logic       enable_q, override_q;
  logic [1:0] icp_q;
  logic [5:0] override_band_q;

  // Write the control fields
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q        <= 1'b1;
      override_q      <= 1'b0;
      icp_q           <= 2'd1;
      override_band_q <= 6'd0;
    end else if (we_i) begin
      if (addr_i == AddrControl) begin
        enable_q   <= wdata_i[0];
        override_q <= wdata_i[1];
        icp_q      <= wdata_i[3:2];
      end
      if (addr_i == AddrOverride) begin
        override_band_q <= wdata_i[5:0];
      end
    end
  end

  // Read back
  always_comb begin
    unique case (addr_i)
      AddrControl:  rdata_o = {4'b0, icp_q, override_q, enable_q};
      AddrOverride: rdata_o = {2'b0, override_band_q};
      AddrStatus:   rdata_o = {6'b0, cal_fail_i, locked_i};
      AddrBand:     rdata_o = {2'b0, band_i};
      default:      rdata_o = '0;
    endcase
  end

  assign enable_o        = enable_q;
  assign override_o      = override_q;
  assign override_band_o = override_band_q;
  assign icp_o           = icp_q;

endmodule
