module txpll_ref_loss
  import txpll_pkg::*;
(
  input  logic clk_logic,
  input  logic logic_reset_n,
  input  logic fb,
  input  logic fb_reset_n,
  input  logic loss_clear,
  output logic lost,
  output logic loss_seen
);

  localparam int StillWidth = $clog2(LossFbCycles + 1);
  localparam int MovingWidth = $clog2(ReturnFbCycles + 1);

  typedef enum logic [1:0] {Waiting, Present, Missing} state_t;

  state_t state;
  logic toggle, toggle_synced, toggle_before, clear_synced;
  logic [StillWidth-1:0] still, still_next;
  logic [MovingWidth-1:0] moving, moving_next;

  // reference divided by 4
  always_ff @(posedge clk_logic or negedge logic_reset_n)
    if (!logic_reset_n) toggle <= 1'b0;
    else toggle <= !toggle;

  // sampled on fb, which keeps running when the reference stops
  txpll_sync toggle_cross (.clock(fb), .reset_n(fb_reset_n), .d(toggle), .q(toggle_synced));
  txpll_sync clear_cross (.clock(fb), .reset_n(fb_reset_n), .d(loss_clear), .q(clear_synced));

  // fb cycles since the toggle last moved, and how long it has kept moving
  always_comb begin
    if (toggle_synced != toggle_before) still_next = '0;
    else if (still != StillWidth'(LossFbCycles)) still_next = still + 1'b1;
    else still_next = still;

    if (still_next == StillWidth'(LossFbCycles)) moving_next = '0;
    else if (moving != MovingWidth'(ReturnFbCycles)) moving_next = moving + 1'b1;
    else moving_next = moving;
  end

  always_ff @(posedge fb or negedge fb_reset_n)
    if (!fb_reset_n) begin
      toggle_before <= 1'b0;
      still <= '0;
      moving <= '0;
      state <= Waiting;
      loss_seen <= 1'b0;
    end else begin
      toggle_before <= toggle_synced;
      still <= still_next;
      moving <= moving_next;

      case (state)
        Waiting, Missing:
          if (moving_next == MovingWidth'(ReturnFbCycles)) state <= Present;
        Present:
          if (still_next == StillWidth'(LossFbCycles)) state <= Missing;
        default: state <= Waiting;
      endcase

      if (state == Present && still_next == StillWidth'(LossFbCycles)) loss_seen <= 1'b1;
      else if (clear_synced && state != Missing) loss_seen <= 1'b0;
    end

  assign lost = state == Missing;

endmodule
