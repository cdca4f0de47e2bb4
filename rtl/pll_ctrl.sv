// PLL control logic

module pll_ctrl #(
  parameter int unsigned BiasCycles     = 500,
  parameter int unsigned BankCycles     = 100,
  parameter int unsigned ReadCycles     = 100,
  parameter int unsigned LockWaitCycles = 4096
) (
  input  logic        ref_clk_i,
  input  logic        rst_ni,
  input  logic        cnt_clk_i,

  input  logic        vc_hi_i,
  input  logic        vc_mid_i,
  input  logic        vc_lo_i,

  input  logic [1:0]  reg_addr_i,
  input  logic [7:0]  reg_wdata_i,
  input  logic        reg_we_i,
  output logic [7:0]  reg_rdata_o,

  output logic [39:0] bank_o,
  output logic        hold_o,
  output logic        pd_o,
  output logic [1:0]  icp_o,
  output logic        locked_o,
  output logic        cal_fail_o
);

  localparam logic [5:0] TopBand = 6'd39;
  localparam int unsigned TimerWidth = $clog2(LockWaitCycles > BiasCycles ? LockWaitCycles : BiasCycles) + 1;

  typedef enum logic [2:0] {
    Off,
    BiasSettle,
    Search,
    Settle,
    LockWait,
    Locked,
    Failed
  } state_e;

  // Release reset in the ref domain on its own edges
  logic ref_rst_n;

  synchroniser #(
    .Width(1)
  ) u_ref_rst_sync (
    .clk_i (ref_clk_i),
    .rst_ni(rst_ni),
    .d_i   (1'b1),
    .q_o   (ref_rst_n)
  );

  // Release the falling-edge flops of the count on falling edges
  // Released with the rest of the ref domain, their reset would have half a cycle to reach them.
  logic ref_clk_n, count_rst_n;

  assign ref_clk_n = ~ref_clk_i;

  synchroniser #(
    .Width(1)
  ) u_count_rst_sync (
    .clk_i (ref_clk_n),
    .rst_ni(rst_ni),
    .d_i   (1'b1),
    .q_o   (count_rst_n)
  );

  // Synchronise the comparators
  logic vc_hi, vc_mid, vc_lo;

  synchroniser #(
    .Width(3)
  ) u_vc_sync (
    .clk_i (ref_clk_i),
    .rst_ni(ref_rst_n),
    .d_i   ({vc_hi_i, vc_mid_i, vc_lo_i}),
    .q_o   ({vc_hi, vc_mid, vc_lo})
  );

  // Release reset in the clk_cnt domain on its own edges
  logic cnt_rst_n;

  synchroniser #(
    .Width(1)
  ) u_cnt_rst_sync (
    .clk_i (cnt_clk_i),
    .rst_ni(rst_ni),
    .d_i   (1'b1),
    .q_o   (cnt_rst_n)
  );

  // Registers
  logic       enable, override;
  logic [5:0] override_band;
  logic [5:0] band_q, band_d;
  logic       cal_fail_q, cal_fail_d;
  logic       locked;

  regs u_regs (
    .clk_i          (ref_clk_i),
    .rst_ni         (ref_rst_n),
    .addr_i         (reg_addr_i),
    .wdata_i        (reg_wdata_i),
    .we_i           (reg_we_i),
    .rdata_o        (reg_rdata_o),
    .enable_o       (enable),
    .override_o     (override),
    .override_band_o(override_band),
    .icp_o          (icp_o),
    .locked_i       (locked),
    .cal_fail_i     (cal_fail_q),
    .band_i         (band_q)
  );

  // Sequencer
  state_e                state_q, state_d;
  logic [TimerWidth-1:0] timer_q, timer_d;
  logic                  relock_q, relock_d;
  logic                  search_start, search_done, search_hold_next;
  logic [5:0]            search_band;
  logic                  released, track_fewer, track_more;

  assign released = (state_q == LockWait) || (state_q == Locked);

  always_comb begin
    state_d      = state_q;
    timer_d      = timer_q;
    relock_d     = relock_q;
    cal_fail_d   = cal_fail_q;
    band_d       = band_q;
    search_start = 1'b0;

    unique case (state_q)
      Off: begin
        timer_d = '0;
        if (enable) begin
          cal_fail_d = 1'b0;
          relock_d   = 1'b0;
          state_d    = BiasSettle;
        end
      end

      BiasSettle: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == TimerWidth'(BiasCycles - 1)) begin
          timer_d = '0;
          if (override) begin
            band_d  = (override_band > TopBand) ? TopBand : override_band;
            state_d = Settle;
          end else begin
            search_start = 1'b1;
            state_d      = Search;
          end
        end
      end

      Search: begin
        band_d = search_band;
        if (search_done) begin
          timer_d = '0;
          state_d = LockWait;
        end
      end

      Settle: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == TimerWidth'(BankCycles - 1)) begin
          timer_d = '0;
          state_d = LockWait;
        end
      end

      LockWait: begin
        timer_d = timer_q + 1'b1;
        if (locked) begin
          state_d = Locked;
        end else if (timer_q == TimerWidth'(LockWaitCycles - 1)) begin
          cal_fail_d = 1'b1;
          state_d    = Failed;
        end
      end

      // Search again around the held band when lock is lost
      Locked: begin
        if (!locked) begin
          timer_d = '0;
          if (override) begin
            state_d = LockWait;
          end else begin
            relock_d     = 1'b1;
            search_start = 1'b1;
            state_d      = Search;
          end
        end
      end

      Failed: ;

      default: state_d = Off;
    endcase

    // Step the bank by one unit while released
    if (released && !override) begin
      if (track_fewer) begin
        band_d = band_q - 1'b1;
      end else if (track_more) begin
        band_d = band_q + 1'b1;
      end
    end

    if (!enable) begin
      state_d = Off;
    end
  end

  always_ff @(posedge ref_clk_i or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state_q    <= Off;
      timer_q    <= '0;
      relock_q   <= 1'b0;
      cal_fail_q <= 1'b0;
      band_q     <= '0;
    end else begin
      state_q    <= state_d;
      timer_q    <= timer_d;
      relock_q   <= relock_d;
      cal_fail_q <= cal_fail_d;
      band_q     <= band_d;
    end
  end

  band_search #(
    .BankCycles(BankCycles),
    .ReadCycles(ReadCycles)
  ) u_band_search (
    .clk_i      (ref_clk_i),
    .rst_ni     (ref_rst_n),
    .start_i    (search_start),
    .abort_i    (!enable),
    .relock_i   (relock_d),
    .held_band_i(band_q),
    .vc_mid_i   (vc_mid),
    .band_o     (search_band),
    .hold_next_o(search_hold_next),
    .done_o     (search_done)
  );

  lock_detect u_lock_detect (
    .ref_clk_i   (ref_clk_i),
    .rst_ni      (ref_rst_n),
    .count_rst_ni(count_rst_n),
    .cnt_clk_i   (cnt_clk_i),
    .cnt_rst_ni  (cnt_rst_n),
    .enable_i    (released),
    .vc_hi_i     (vc_hi),
    .vc_lo_i     (vc_lo),
    .locked_o    (locked)
  );

  band_track u_band_track (
    .clk_i   (ref_clk_i),
    .rst_ni  (ref_rst_n),
    .enable_i(released && !override),
    .vc_hi_i (vc_hi),
    .vc_lo_i (vc_lo),
    .band_i  (band_q),
    .fewer_o (track_fewer),
    .more_o  (track_more)
  );

  // Walk the bank one unit a cycle towards the band, band b turning on units 0 to b
  // The bank is a register so that no unit can glitch while the band changes, and a single
  // step keeps every change to one unit even when a search trial moves the band further.
  logic [39:0] bank_q, bank_d;
  logic        more_units, fewer_units;

  assign more_units  = !bank_q[band_q];
  assign fewer_units = (band_q != TopBand) && bank_q[band_q + 6'd1];

  assign bank_d = more_units  ? {bank_q[38:0], 1'b1} :
                  fewer_units ? {1'b0, bank_q[39:1]} : bank_q;

  // Register hold and power-down from the next state, so that they change with the state
  logic hold_q, hold_d, pd_q, pd_d;
  logic released_next;

  assign released_next = (state_d == LockWait) || (state_d == Locked);
  assign hold_d        = (state_d == Search) ? search_hold_next : !released_next && (state_d != Failed);
  assign pd_d          = (state_d == Off);

  always_ff @(posedge ref_clk_i or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      bank_q <= 40'd1;
      hold_q <= 1'b1;
      pd_q   <= 1'b1;
    end else begin
      bank_q <= bank_d;
      hold_q <= hold_d;
      pd_q   <= pd_d;
    end
  end

  assign bank_o     = bank_q;
  assign hold_o     = hold_q;
  assign pd_o       = pd_q;
  assign locked_o   = locked;
  assign cal_fail_o = cal_fail_q;

endmodule
