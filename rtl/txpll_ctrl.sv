module txpll_ctrl
  import txpll_pkg::*;
(
  input  logic                    clk_logic,
  input  logic                    cnt_clk,
  input  logic                    fb,
  input  logic                    rstb,
  input  logic                    wide,
  input  logic                    trim_high,
  input  logic                    gap,
  input  logic [AddressWidth-1:0] reg_address,
  input  logic [DataWidth-1:0]    reg_write_data,
  input  logic                    reg_write,
  output logic [DataWidth-1:0]    reg_read_data,
  output logic [6:0]              t,
  output logic                    b1,
  output logic                    b0,
  output logic                    pfd_en,
  output logic                    clear,
  output logic                    park,
  output logic [2:0]              trim,
  output logic                    trim_check,
  output logic                    clear_gap,
  output logic                    bias_en,
  output logic                    out_en,
  output logic                    lock,
  output logic                    ref_lost
);

  logic logic_reset_n, count_reset_n, fb_reset_n;
  logic enable, start, manual_band, trim_override;
  logic [2:0] trim_value, trim_searched;
  logic [4:0] band_override, trial, calibrated;
  logic trim_run, trim_done, band_run, band_done, searching;
  logic window, request, acknowledge, counting, whole;
  logic [CountWidth-1:0] measured, count;
  logic sequencer_park, sequencer_pfd_en, cal_fail, busy;
  logic locked, lost, loss_seen, loss_seen_logic, lost_logic, loss_clear;
  logic [4:0] band;

  // resets
  txpll_reset_sync logic_reset (.clock(clk_logic), .rstb, .reset_n(logic_reset_n));
  txpll_reset_sync count_reset (.clock(cnt_clk), .rstb, .reset_n(count_reset_n));
  txpll_reset_sync fb_reset (.clock(fb), .rstb, .reset_n(fb_reset_n));

  txpll_registers registers (
    .clock(clk_logic), .reset_n(logic_reset_n),
    .address(reg_address), .write_data(reg_write_data), .write(reg_write), .read_data(reg_read_data),
    .lock(locked), .cal_fail, .ref_lost(lost_logic), .busy, .count, .band(calibrated), .trim,
    .enable, .start, .manual_band, .out_en, .trim_override, .trim_value, .band_override
  );

  txpll_sequencer sequencer (
    .clock(clk_logic), .reset_n(logic_reset_n),
    .enable, .start, .manual_band, .trim_override, .trim_done, .band_done, .count,
    .lock(locked), .loss_seen(loss_seen_logic),
    .bias_en, .park(sequencer_park), .pfd_en(sequencer_pfd_en), .trim_run, .band_run,
    .cal_fail, .busy, .loss_clear
  );

  txpll_trim_search trim_search (
    .clock(clk_logic), .reset_n(logic_reset_n),
    .run(trim_run), .loss_seen(loss_seen_logic), .trim_high,
    .done(trim_done), .trim_check, .trim(trim_searched)
  );

  txpll_band_search band_search (
    .clock(clk_logic), .reset_n(logic_reset_n),
    .run(band_run), .loss_seen(loss_seen_logic), .gap, .counting, .acknowledge, .whole, .measured,
    .done(band_done), .searching, .window, .request, .clear_gap, .trial, .code(calibrated), .count
  );

  txpll_counter counter (
    .cnt_clk, .reset_n(count_reset_n), .window, .request, .counting, .acknowledge, .whole, .count(measured)
  );

  txpll_lock_detector lock_detector (
    .clock(clk_logic), .reset_n(logic_reset_n),
    .enable(sequencer_pfd_en && !loss_seen_logic), .wide, .clear, .lock(locked)
  );

  txpll_ref_loss ref_loss (
    .clk_logic, .logic_reset_n, .fb, .fb_reset_n, .loss_clear, .lost, .loss_seen
  );

  txpll_sync loss_seen_cross (.clock(clk_logic), .reset_n(logic_reset_n), .d(loss_seen), .q(loss_seen_logic));
  txpll_sync lost_cross (.clock(clk_logic), .reset_n(logic_reset_n), .d(lost), .q(lost_logic));

  // codes to the bank and the pump
  assign band = searching ? trial : manual_band ? band_override : calibrated;

  always_ff @(posedge clk_logic or negedge logic_reset_n)
    if (!logic_reset_n) begin
      t <= 7'b0001111;
      {b1, b0} <= 2'(ResetBandCode);
      trim <= 3'(ResetTrimCode);
    end else begin
      for (int i = 0; i < 7; i++) t[i] <= band[4:2] > 3'(i);
      {b1, b0} <= band[1:0];
      trim <= trim_override && !trim_check ? trim_value : trim_searched;
    end

  // the fb domain parks the loop while the reference is missing, and the
  // sequencer's own park keeps it parked after the return unless the loop was closed
  assign park = sequencer_park || lost;
  assign pfd_en = sequencer_pfd_en && !lost;

  // loss_seen stays set until the lock detector has been cleared, so the pin
  // cannot show the lock flag that froze with clk_logic
  assign lock = locked && !loss_seen;
  assign ref_lost = lost;

endmodule
