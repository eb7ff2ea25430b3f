`timescale 1ps / 1fs

module loop_model (
  input  logic       rstb,
  input  logic [6:0] t,
  input  logic       b1,
  input  logic       b0,
  input  logic       pfd_en,
  input  logic       clear,
  input  logic       park,
  input  logic [2:0] trim,
  input  logic       trim_check,
  input  logic       bias_en,
  input  logic       clear_gap,
  output logic       reference,
  output logic       clk_logic,
  output logic       cnt_clk,
  output logic       fb,
  output logic       wide,
  output logic       trim_high,
  output logic       gap
);

  localparam real Vdd = 1.2;
  localparam real Middle = 0.6;
  localparam real RefPeriod = 4000.0;
  localparam real WideWindow = 400.0;
  localparam real ComparatorSettle = 60000.0;
  localparam real DividerDelay = 80.0;
  localparam real GapThreshold = 1.5 * RefPeriod;

  // set by the bench
  real pump_current, resistor, c1, c2;
  real band_hz [0:31];
  real gain_hz [0:31];
  real spread = 1.0;
  real pump_sign = 1.0;
  real reference_shift = 0.0;
  bit  reference_on = 1'b1;
  bit  count_clock_stopped = 1'b0;
  int  dropped = 0;

  // seen by the bench
  real first_missing = -1.0;
  real first_return = -1.0;
  int  code_errors = 0;

  real v1 = Middle, v2 = Middle, updated = 0.0, current = 0.0;
  real pulse_start = 0.0, settle_until = 0.0, next_edge = 1000.0;
  int  gap_started = 0, gap_expired = 0;
  bit  up = 1'b0, down = 1'b0, parked = 1'b1;

  function automatic int code();
    int count = 0;
    for (int i = 0; i < 7; i++) count += t[i];
    return 4 * count + 2 * b1 + b0;
  endfunction

  function automatic real frequency();
    return band_hz[code()] + gain_hz[code()] * (v2 - Middle);
  endfunction

  function automatic real clamp(input real value);
    return value < 0.0 ? 0.0 : value > Vdd ? Vdd : value;
  endfunction

  task automatic load(input string prefix);
    logic [63:0] bands [0:31];
    logic [63:0] gains [0:31];
    $readmemh({prefix, ".band.hex"}, bands);
    $readmemh({prefix, ".gain.hex"}, gains);
    for (int i = 0; i < 32; i++) begin
      if ($isunknown(bands[i]) || $isunknown(gains[i])) begin
        $fatal(1, "table %s is incomplete", prefix);
      end
      band_hz[i] = bands[i];
      gain_hz[i] = gains[i];
    end
  endtask

  task automatic restart();
    v1 = Middle;
    v2 = Middle;
    updated = $realtime * 1e-12;
    up = 1'b0;
    down = 1'b0;
    current = 0.0;
    wide = 1'b0;
    spread = 1.0;
    pump_sign = 1.0;
    reference_shift = 0.0;
    reference_on = 1'b1;
    count_clock_stopped = 1'b0;
    dropped = 0;
    gap = 1'b0;
    first_missing = -1.0;
    first_return = -1.0;
  endtask

  // filter state carried to now, exactly for a constant pump current
  task automatic advance();
    real now, step, total, tau, charge, difference, final_difference, mean;
    now = $realtime * 1e-12;
    step = now - updated;
    updated = now;
    if (parked) begin
      v1 = Middle;
      v2 = Middle;
    end else if (step > 0.0) begin
      total = c1 + c2;
      tau = resistor * c1 * c2 / total;
      charge = c1 * v1 + c2 * v2 + current * step;
      difference = v2 - v1;
      final_difference = current * tau / c2;
      difference = final_difference + (difference - final_difference) * $exp(-step / tau);
      mean = charge / total;
      v2 = clamp(mean + difference * c1 / total);
      v1 = clamp(mean - difference * c2 / total);
    end
  endtask

  task automatic pump();
    current = pump_sign * pump_current * spread * (0.76 + 0.06 * trim) * (real'(up) - real'(down));
  endtask

  task automatic pulse_end();
    if ($realtime - pulse_start > WideWindow) wide = 1'b1;
  endtask

  // reference with an edge that can be held back, a few edges dropped, or all left out
  initial begin
    reference = 1'b0;
    forever begin
      #(next_edge - $realtime);
      if (!reference_on) begin
        if (first_missing < 0.0) first_missing = $realtime;
      end else if (dropped > 0) dropped--;
      else begin
        if (first_missing >= 0.0 && first_return < 0.0) first_return = $realtime;
        reference = 1'b1;
        #(RefPeriod / 2) reference = 1'b0;
      end
      next_edge = next_edge + RefPeriod + reference_shift;
      reference_shift = 0.0;
    end
  end

  // refbuf's gap flag, sticky and held low by clear_gap, whose fall restarts the timer,
  // with each start numbered so that only the latest one's expiry sets the flag
  initial gap = 1'b0;

  always @(posedge reference or negedge clear_gap) begin
    gap_started++;
    gap_expired <= #(GapThreshold) gap_started;
  end

  always @(gap_expired) if (gap_expired == gap_started && clear_gap !== 1'b1) gap = 1'b1;

  always @(posedge clear_gap) gap = 1'b0;

  // oscillator divided by 32, stopped without bias
  initial begin
    fb = 1'b0;
    forever begin
      if (bias_en !== 1'b1) #1000 fb = 1'b0;
      else begin
        advance();
        #(16.0e12 / frequency()) fb = !fb;
      end
    end
  end

  // dividers with reset, as the two div2_tspc
  always @(posedge reference or negedge rstb)
    if (!rstb) clk_logic <= 1'b0;
    else clk_logic <= #(DividerDelay) !clk_logic;

  always @(posedge fb or negedge rstb)
    if (!rstb) cnt_clk <= 1'b0;
    else if (!count_clock_stopped) cnt_clk <= #(DividerDelay) !cnt_clk;

  // tristate pfd and pump, with a sticky flag for a long exclusive pulse
  always @(posedge reference) begin
    advance();
    if (up && $realtime - pulse_start > WideWindow) wide = 1'b1;
    if (pfd_en && down) begin
      pulse_end();
      down = 1'b0;
    end else if (pfd_en && !up) begin
      up = 1'b1;
      pulse_start = $realtime;
    end
    pump();
  end

  always @(posedge fb) begin
    advance();
    if (down && $realtime - pulse_start > WideWindow) wide = 1'b1;
    if (pfd_en && up) begin
      pulse_end();
      up = 1'b0;
    end else if (pfd_en && !down) begin
      down = 1'b1;
      pulse_start = $realtime;
    end
    pump();
  end

  always @(pfd_en) begin
    advance();
    up = 1'b0;
    down = 1'b0;
    pump();
  end

  always @(park) begin
    advance();
    parked = park;
    advance();
  end

  always @(trim) begin
    advance();
    pump();
  end

  always @(clear) wide = 1'b0;

  // band lines must form a thermometer from t0
  always @(t) if (t & (t + 7'd1)) code_errors++;

  // trim comparator, slow to settle after each change
  always @(trim or trim_check) settle_until = $realtime + ComparatorSettle;

  initial begin
    trim_high = 1'b0;
    #370;
    forever begin
      #1000;
      if (!trim_check) trim_high = 1'b0;
      else if ($realtime >= settle_until) trim_high = spread * (0.76 + 0.06 * trim) > 1.03;
      else trim_high = !(spread * (0.76 + 0.06 * trim) > 1.03);
    end
  end

endmodule
