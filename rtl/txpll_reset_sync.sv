module txpll_reset_sync (
  input  logic clock,
  input  logic rstb,
  output logic reset_n
);

  logic first;

  always_ff @(posedge clock or negedge rstb)
    if (!rstb) begin
      first <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      first <= 1'b1;
      reset_n <= first;
    end

endmodule
