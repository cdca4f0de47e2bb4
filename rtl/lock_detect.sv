// Lock and loss-of-lock detector

module lock_detect #(
  parameter int unsigned WindowCycles   = 128,
  parameter int unsigned CountWidth     = 8,
  parameter int unsigned WatchdogCycles = 8
) (
  input  logic ref_clk_i,
  input  logic rst_ni,
  input  logic count_rst_ni,
  input  logic cnt_clk_i,
  input  logic cnt_rst_ni,

  input  logic enable_i,
  input  logic vc_hi_i,
  input  logic vc_lo_i,

  output logic locked_o
);

  localparam int unsigned WindowWidth = $clog2(WindowCycles);
  localparam logic [CountWidth-1:0] Expected = CountWidth'(WindowCycles / 2);
  localparam int unsigned StallWidth = $clog2(WatchdogCycles) + 1;

  // Count clk_cnt in Gray code
  logic [CountWidth-1:0] cnt_binary_q, cnt_binary_d, cnt_gray_q;

  assign cnt_binary_d = cnt_binary_q + 1'b1;

  always_ff @(posedge cnt_clk_i or negedge cnt_rst_ni) begin
    if (!cnt_rst_ni) begin
      cnt_binary_q <= '0;
      cnt_gray_q   <= '0;
    end else begin
      cnt_binary_q <= cnt_binary_d;
      cnt_gray_q   <= cnt_binary_d ^ (cnt_binary_d >> 1);
    end
  end

  // Advance a Gray count on every ref edge for the watchdog
  logic [1:0] ref_gray_q;

  always_ff @(posedge ref_clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ref_gray_q <= '0;
    end else begin
      ref_gray_q <= {ref_gray_q[0], ~ref_gray_q[1]};
    end
  end

  // Watch the ref count from the clk_cnt domain
  // The ref count is synchronised rather than ref itself, because in lock every clk_cnt edge
  // falls at the same point of the ref cycle and a direct sample would never see ref move.
  logic [1:0]            ref_gray_seen, ref_gray_last_q;
  logic [StallWidth-1:0] stall_q;
  logic                  ref_lost_q;

  synchroniser #(
    .Width(2)
  ) u_ref_gray_sync (
    .clk_i (cnt_clk_i),
    .rst_ni(cnt_rst_ni),
    .d_i   (ref_gray_q),
    .q_o   (ref_gray_seen)
  );

  always_ff @(posedge cnt_clk_i or negedge cnt_rst_ni) begin
    if (!cnt_rst_ni) begin
      ref_gray_last_q <= '0;
      stall_q         <= '0;
      ref_lost_q      <= 1'b0;
    end else begin
      ref_gray_last_q <= ref_gray_seen;
      if (ref_gray_seen != ref_gray_last_q) begin
        stall_q    <= '0;
        ref_lost_q <= 1'b0;
      end else if (stall_q == StallWidth'(WatchdogCycles - 1)) begin
        ref_lost_q <= 1'b1;
      end else begin
        stall_q <= stall_q + 1'b1;
      end
    end
  end

  // Clear the lock state at once when ref stops, and release it on ref edges
  logic clear_n, lock_rst_n;

  assign clear_n = rst_ni & ~ref_lost_q;

  synchroniser #(
    .Width(1)
  ) u_clear_sync (
    .clk_i (ref_clk_i),
    .rst_ni(clear_n),
    .d_i   (1'b1),
    .q_o   (lock_rst_n)
  );

  // Read the clk_cnt count in the ref domain
  // The count is sampled on the falling edge of ref. In lock every clk_cnt edge falls on a rising
  // ref edge, and a sample there would read the old or the new count from window to window, which
  // moves the carried difference by one each way and can drop lock at zero phase error.
  logic [CountWidth-1:0] cnt_gray_seen, cnt_seen;
  logic                  ref_clk_n;

  assign ref_clk_n = ~ref_clk_i;

  synchroniser #(
    .Width(CountWidth)
  ) u_count_sync (
    .clk_i (ref_clk_n),
    .rst_ni(count_rst_ni),
    .d_i   (cnt_gray_q),
    .q_o   (cnt_gray_seen)
  );

  logic [CountWidth-1:0] cnt_binary_seen;

  for (genvar i = 0; i < CountWidth; i++) begin : gen_gray_to_binary
    assign cnt_binary_seen[i] = ^(cnt_gray_seen >> i);
  end

  // Register the count again on the rising edge
  // The window arithmetic does not fit in the half cycle after the falling-edge sample at the slow
  // corner, so it starts from this register. Every sample is one cycle later, and the counts over a
  // window are unchanged.
  always_ff @(posedge ref_clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cnt_seen <= '0;
    end else begin
      cnt_seen <= cnt_binary_seen;
    end
  end

  // Compare the counts over each window
  // The window's count, its error and the carried difference are each registered, because the
  // whole chain does not fit in one cycle at the slow, cold corner. The decision comes two
  // cycles after the window's end and long before the next.
  logic                   running_q;
  logic [WindowWidth-1:0] window_q;
  logic [CountWidth-1:0]  start_count_q;
  logic                   rail_q;
  logic                   window_end;

  logic                   count_valid_q;
  logic [CountWidth-1:0]  count_q;
  logic                   count_rail_q;

  logic                       error_valid_q;
  logic signed [CountWidth:0] error_q;
  logic                       error_good_q;

  logic [1:0]                 good_q;
  logic                       locked_q;
  logic signed [2:0]          carried_q;
  logic signed [CountWidth:0] count_error, carried_next;

  assign window_end   = running_q && (window_q == WindowWidth'(WindowCycles - 1));
  assign count_error  = $signed({1'b0, count_q}) - $signed({1'b0, Expected});
  assign carried_next = error_q + (CountWidth + 1)'(carried_q);

  always_ff @(posedge ref_clk_i or negedge lock_rst_n) begin
    if (!lock_rst_n) begin
      running_q     <= 1'b0;
      window_q      <= '0;
      start_count_q <= '0;
      rail_q        <= 1'b0;
      count_valid_q <= 1'b0;
      count_q       <= '0;
      count_rail_q  <= 1'b0;
      error_valid_q <= 1'b0;
      error_q       <= '0;
      error_good_q  <= 1'b0;
      good_q        <= '0;
      locked_q      <= 1'b0;
      carried_q     <= '0;
    end else if (!enable_i) begin
      running_q     <= 1'b0;
      window_q      <= '0;
      count_valid_q <= 1'b0;
      error_valid_q <= 1'b0;
      good_q        <= '0;
      locked_q      <= 1'b0;
      carried_q     <= '0;
    end else begin
      // Count the window and start the next
      count_valid_q <= window_end;
      if (!running_q || window_end) begin
        running_q     <= 1'b1;
        window_q      <= '0;
        start_count_q <= cnt_seen;
        rail_q        <= vc_hi_i || vc_lo_i;
        count_q       <= cnt_seen - start_count_q;
        count_rail_q  <= rail_q;
      end else begin
        window_q <= window_q + 1'b1;
        rail_q   <= rail_q || vc_hi_i || vc_lo_i;
      end

      // Take the error from the expected count
      error_valid_q <= count_valid_q;
      error_q       <= count_error;
      error_good_q  <= (count_error >= -1) && (count_error <= 1) && !count_rail_q;

      // Decide lock from the error and the carried difference
      if (error_valid_q) begin
        if (locked_q) begin
          if (carried_next >= 2 || carried_next <= -2) begin
            locked_q <= 1'b0;
            good_q   <= '0;
          end
          carried_q <= carried_next[2:0];
        end else if (error_good_q) begin
          good_q <= good_q + 1'b1;
          if (good_q == 2'd1) begin
            locked_q  <= 1'b1;
            carried_q <= '0;
          end
        end else begin
          good_q <= '0;
        end
      end
    end
  end

  assign locked_o = locked_q;

endmodule
