// Closed-loop band search

module band_search #(
  parameter int unsigned BankCycles = 100,
  parameter int unsigned ReadCycles = 100
) (
  input  logic       clk_i,
  input  logic       rst_ni,

  input  logic       start_i,
  input  logic       abort_i,
  input  logic       relock_i,
  input  logic [5:0] held_band_i,
  input  logic       vc_mid_i,

  output logic [5:0] band_o,
  output logic       hold_next_o,
  output logic       done_o
);

  localparam logic [5:0] TopBand = 6'd39;
  localparam int unsigned TimerWidth = $clog2(BankCycles > ReadCycles ? BankCycles : ReadCycles) + 1;

  typedef enum logic [2:0] {
    Idle,
    Pick,
    Apply,
    Release,
    Settle,
    Finish
  } state_e;

  state_e                state_q, state_d;
  logic [5:0]            base_q, base_d;
  logic [5:0]            result_q, result_d;
  logic [2:0]            bit_q, bit_d;
  logic                  window_q, window_d;
  logic [5:0]            band_q, band_d;
  logic [TimerWidth-1:0] timer_q, timer_d;

  logic [5:0] trial_offset, trial;
  logic [6:0] trial_wide;
  logic [5:0] window_base;
  logic       at_low_edge, at_high_edge;

  assign trial_offset = result_q | (6'd1 << bit_q);
  assign trial_wide   = {1'b0, base_q} + {1'b0, trial_offset};
  assign trial        = trial_wide[5:0];

  // Centre the relock window on band - 2 to band + 1, inside the bank
  always_comb begin
    if (held_band_i < 6'd2) begin
      window_base = 6'd0;
    end else if (held_band_i > TopBand - 6'd1) begin
      window_base = TopBand - 6'd3;
    end else begin
      window_base = held_band_i - 6'd2;
    end
  end

  // A result on the window's edge may lie outside it, unless the edge is the bank's own
  assign at_low_edge  = (result_q == 6'd0) && (base_q != 6'd0);
  assign at_high_edge = (result_q == 6'd3) && (base_q + 6'd3 != TopBand);

  always_comb begin
    state_d  = state_q;
    base_d   = base_q;
    result_d = result_q;
    bit_d    = bit_q;
    window_d = window_q;
    band_d   = band_q;
    timer_d  = timer_q;
    done_o   = 1'b0;

    unique case (state_q)
      Idle: begin
        if (start_i) begin
          result_d = '0;
          if (relock_i) begin
            base_d   = window_base;
            bit_d    = 3'd1;
            window_d = 1'b1;
          end else begin
            base_d   = '0;
            bit_d    = 3'd5;
            window_d = 1'b0;
          end
          state_d = Pick;
        end
      end

      // Skip trials beyond the bank, which count as too slow
      Pick: begin
        if (trial_wide > {1'b0, TopBand}) begin
          if (bit_q == 3'd0) begin
            state_d = Settle;
            band_d  = base_q + result_q;
            timer_d = '0;
          end else begin
            bit_d = bit_q - 3'd1;
          end
        end else begin
          band_d  = trial;
          timer_d = '0;
          state_d = Apply;
        end
      end

      // Let the bank settle under hold
      Apply: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == TimerWidth'(BankCycles - 1)) begin
          timer_d = '0;
          state_d = Release;
        end
      end

      // Release from vmid and read which side vctrl goes
      Release: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == TimerWidth'(ReadCycles - 1)) begin
          timer_d = '0;
          if (!vc_mid_i) begin
            result_d = trial_offset;
          end
          if (bit_q != 3'd0) begin
            bit_d   = bit_q - 3'd1;
            state_d = Pick;
          end else begin
            if (vc_mid_i) begin
              band_d  = base_q + result_q;
              state_d = Settle;
            end else begin
              state_d = Finish;
            end
          end
        end
      end

      // Apply the final code under hold when it differs from the last trial
      Settle: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == TimerWidth'(BankCycles - 1)) begin
          timer_d = '0;
          state_d = Finish;
        end
      end

      // Fall back to the full search when the relock window ends on an edge
      Finish: begin
        if (window_q && (at_low_edge || at_high_edge)) begin
          base_d   = '0;
          result_d = '0;
          bit_d    = 3'd5;
          window_d = 1'b0;
          state_d  = Pick;
        end else begin
          done_o  = 1'b1;
          state_d = Idle;
        end
      end

      default: state_d = Idle;
    endcase

    if (abort_i) begin
      state_d = Idle;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= Idle;
      base_q   <= '0;
      result_q <= '0;
      bit_q    <= '0;
      window_q <= 1'b0;
      band_q   <= '0;
      timer_q  <= '0;
    end else begin
      state_q  <= state_d;
      base_q   <= base_d;
      result_q <= result_d;
      bit_q    <= bit_d;
      window_q <= window_d;
      band_q   <= band_d;
      timer_q  <= timer_d;
    end
  end

  // Give hold for the next cycle from the present state, from a trial's pick to its release
  // This follows the transitions above without their trial arithmetic, which would not fit in the
  // cycle. Hold stays high through the decision after the final code, so a fallback to the full
  // search does not release the loop for one cycle.
  logic hold_next;

  always_comb begin
    unique case (state_q)
      Idle:    hold_next = start_i;
      Pick:    hold_next = 1'b1;
      Apply:   hold_next = (timer_q != TimerWidth'(BankCycles - 1));
      Release: hold_next = (timer_q == TimerWidth'(ReadCycles - 1)) && ((bit_q != 3'd0) || vc_mid_i);
      Settle:  hold_next = 1'b1;
      Finish:  hold_next = window_q && (at_low_edge || at_high_edge);
      default: hold_next = 1'b0;
    endcase
    if (abort_i) begin
      hold_next = 1'b0;
    end
  end

  assign band_o      = band_q;
  assign hold_next_o = hold_next;

endmodule
