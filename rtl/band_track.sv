// Background band tracking

module band_track #(
  parameter int unsigned PersistCycles = 16,
  parameter int unsigned WaitCycles    = 1000,
  parameter int unsigned ReleaseCycles = 100
) (
  input  logic       clk_i,
  input  logic       rst_ni,

  input  logic       enable_i,
  input  logic       vc_hi_i,
  input  logic       vc_lo_i,
  input  logic [5:0] band_i,

  output logic       fewer_o,
  output logic       more_o
);

  localparam logic [5:0] TopBand = 6'd39;
  localparam int unsigned PersistWidth = $clog2(PersistCycles) + 1;
  localparam int unsigned WaitWidth    = $clog2(WaitCycles) + 1;

  logic [PersistWidth-1:0] persist_q, persist_d;
  logic [WaitWidth-1:0]    wait_q, wait_d;
  logic                    high_q, high_d;
  logic                    fewer, more;

  // vc_hi means vctrl is high, so the band is slow and needs fewer units
  always_comb begin
    persist_d = persist_q;
    wait_d    = wait_q;
    high_d    = high_q;
    fewer     = 1'b0;
    more      = 1'b0;

    // Ignore the comparators while the loop settles from release, when vctrl can reach a rail for
    // a few hundred ns because the first phase error after hold is arbitrary
    if (!enable_i) begin
      persist_d = '0;
      wait_d    = WaitWidth'(ReleaseCycles);
    end else if (wait_q != '0) begin
      wait_d    = wait_q - 1'b1;
      persist_d = '0;
    end else if (vc_hi_i || vc_lo_i) begin
      high_d    = vc_hi_i;
      persist_d = (high_q == vc_hi_i) ? persist_q + 1'b1 : PersistWidth'(1);
      if (persist_d == PersistWidth'(PersistCycles)) begin
        persist_d = '0;
        if (vc_hi_i && band_i != 6'd0) begin
          fewer  = 1'b1;
          wait_d = WaitWidth'(WaitCycles);
        end else if (vc_lo_i && band_i != TopBand) begin
          more   = 1'b1;
          wait_d = WaitWidth'(WaitCycles);
        end
      end
    end else begin
      persist_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      persist_q <= '0;
      wait_q    <= '0;
      high_q    <= 1'b0;
    end else begin
      persist_q <= persist_d;
      wait_q    <= wait_d;
      high_q    <= high_d;
    end
  end

  assign fewer_o = fewer;
  assign more_o  = more;

endmodule
