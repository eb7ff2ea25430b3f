module txpll_counter
  import txpll_pkg::*;
(
  input  logic                  cnt_clk,
  input  logic                  reset_n,
  input  logic                  window,
  input  logic                  request,
  output logic                  counting,
  output logic                  acknowledge,
  output logic                  whole,
  output logic [CountWidth-1:0] count
);

  localparam int HalfWidth = CountWidth - 1;
  localparam logic [HalfWidth-1:0] HalfFull = '1;

  logic enable_rise, enable_fall_first, enable_fall, request_synced;
  logic idle, idle_before, clearing, armed;
  logic [1:0] warm;
  logic [HalfWidth-1:0] rise_count, fall_count;

  // the falling edges get their own two-flop synchroniser of the window, so that
  // each edge's count is quantised on its own and the sum resolves half a period
  txpll_sync rise_window (.clock(cnt_clk), .reset_n, .d(window), .q(enable_rise));
  txpll_sync request_cross (.clock(cnt_clk), .reset_n, .d(request), .q(request_synced));

  always_ff @(negedge cnt_clk or negedge reset_n)
    if (!reset_n) begin
      enable_fall_first <= 1'b0;
      enable_fall <= 1'b0;
    end else begin
      enable_fall_first <= window;
      enable_fall <= enable_fall_first;
    end

  assign counting = enable_rise;

  // window and request fall and rise on one clk_logic edge but cross through separate
  // synchronisers, which can resolve an edge apart, so the counter is cleared only
  // after two idle edges in a row
  assign idle = !enable_rise && !enable_fall && !request_synced && !acknowledge;

  // armed records that the window was seen closed before it opened, and since the
  // synchroniser holds real samples only from two edges after reset, a counting clock
  // that starts inside a window never arms it
  always_ff @(posedge cnt_clk or negedge reset_n)
    if (!reset_n) begin
      warm <= '0;
      idle_before <= 1'b0;
      clearing <= 1'b0;
      armed <= 1'b0;
    end else begin
      warm <= {warm[0], 1'b1};
      idle_before <= idle;
      clearing <= idle && idle_before;
      if (idle && idle_before) armed <= warm[1];
    end

  // saturating counters, cleared once the count has been taken
  always_ff @(posedge cnt_clk or negedge reset_n)
    if (!reset_n) rise_count <= '0;
    else if (enable_rise) begin
      if (rise_count != HalfFull) rise_count <= rise_count + 1'b1;
    end else if (clearing) rise_count <= '0;

  always_ff @(negedge cnt_clk or negedge reset_n)
    if (!reset_n) fall_count <= '0;
    else if (enable_fall) begin
      if (fall_count != HalfFull) fall_count <= fall_count + 1'b1;
    end else if (clearing) fall_count <= '0;

  // hold the sum and acknowledge only after both counters have stopped
  always_ff @(posedge cnt_clk or negedge reset_n)
    if (!reset_n) begin
      acknowledge <= 1'b0;
      whole <= 1'b0;
      count <= '0;
    end else if (!request_synced) acknowledge <= 1'b0;
    else if (!acknowledge && !enable_rise && !enable_fall) begin
      acknowledge <= 1'b1;
      whole <= armed;
      count <= CountWidth'(rise_count) + CountWidth'(fall_count);
    end

endmodule
