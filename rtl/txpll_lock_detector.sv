module txpll_lock_detector
  import txpll_pkg::*;
(
  input  logic clock,
  input  logic reset_n,
  input  logic enable,
  input  logic wide,
  output logic clear,
  output logic lock
);

  localparam int CleanWidth = $clog2(LockCycles + 1);

  logic wide_seen;
  logic [CleanWidth-1:0] clean;

  // wide is sampled at the same edge that toggles clear, so each sample holds one whole cycle
  txpll_sync wide_cross (.clock, .reset_n, .d(wide), .q(wide_seen));

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) clear <= 1'b0;
    else clear <= !clear;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      clean <= '0;
      lock <= 1'b0;
    end else if (!enable || wide_seen) begin
      clean <= '0;
      lock <= 1'b0;
    end else begin
      if (clean != CleanWidth'(LockCycles)) clean <= clean + 1'b1;
      if (clean == CleanWidth'(LockCycles - 1)) lock <= 1'b1;
    end

endmodule
