module txpll_trim_search
  import txpll_pkg::*;
(
  input  logic       clock,
  input  logic       reset_n,
  input  logic       run,
  input  logic       loss_seen,
  input  logic       trim_high,
  output logic       done,
  output logic       trim_check,
  output logic [2:0] trim
);

  localparam int TimerWidth = $clog2(TrimCompareCycles);

  logic       high;
  logic [1:0] position;
  logic [TimerWidth-1:0] timer;

  txpll_sync high_cross (.clock, .reset_n, .d(trim_high), .q(high));

  // successive approximation from the middle code, one bit a comparison
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      done <= 1'b0;
      trim_check <= 1'b0;
      trim <= 3'(ResetTrimCode);
      position <= 2'd2;
      timer <= '0;
    end else if (!run) begin
      done <= 1'b0;
      trim_check <= 1'b0;
      position <= 2'd2;
      timer <= '0;
    end else if (!done && !trim_check) begin
      trim_check <= 1'b1;
      trim <= 3'b100;
      position <= 2'd2;
      timer <= '0;
    end else if (trim_check) begin
      if (loss_seen) timer <= '0;
      else if (timer != TimerWidth'(TrimCompareCycles - 1)) timer <= timer + 1'b1;
      else begin
        timer <= '0;
        if (high) trim[position] <= 1'b0;
        if (position == 2'd0) begin
          trim_check <= 1'b0;
          done <= 1'b1;
        end else begin
          trim[position - 1'b1] <= 1'b1;
          position <= position - 1'b1;
        end
      end
    end

endmodule
