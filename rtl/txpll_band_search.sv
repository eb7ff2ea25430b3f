module txpll_band_search
  import txpll_pkg::*;
(
  input  logic                  clock,
  input  logic                  reset_n,
  input  logic                  run,
  input  logic                  loss_seen,
  input  logic                  gap,
  input  logic                  counting,
  input  logic                  acknowledge,
  input  logic                  whole,
  input  logic [CountWidth-1:0] measured,
  output logic                  done,
  output logic                  searching,
  output logic                  window,
  output logic                  request,
  output logic                  clear_gap,
  output logic [4:0]            trial,
  output logic [4:0]            code,
  output logic [CountWidth-1:0] count
);

  typedef enum logic [2:0] {Idle, Settle, Measure, Read, Finished} state_t;

  localparam int TimerWidth = $clog2(WindowCycles);
  localparam logic [CountWidth-1:0] Target = CountWidth'(TargetCount);

  state_t state;
  logic [TimerWidth-1:0] timer;
  logic [2:0] step;
  logic [4:0] result, fifth;
  logic [CountWidth-1:0] fifth_count, reading;
  logic acknowledged, gap_seen, counting_seen, late, repeated, doubtful, taken, again, fast;

  txpll_sync acknowledge_cross (.clock, .reset_n, .d(acknowledge), .q(acknowledged));
  txpll_sync gap_cross (.clock, .reset_n, .d(gap), .q(gap_seen));
  txpll_sync counting_cross (.clock, .reset_n, .d(counting), .q(counting_seen));

  function automatic logic [CountWidth-1:0] distance(input logic [CountWidth-1:0] value);
    return value > Target ? value - Target : Target - value;
  endfunction

  // measured and whole are held in the cnt_clk domain from before acknowledge rises until
  // request falls, so they are taken without a synchroniser while acknowledged is high, and
  // never sooner than GapReadCycles after the window closes, by when a gap in its last
  // reference period has set refbuf's flag and crossed the synchroniser
  assign taken = timer == TimerWidth'(AckTimeoutCycles - 1) || acknowledged && timer >= TimerWidth'(GapReadCycles - 1);

  // a gapped or partly counted window is measured once more, and reads as no count the
  // second time; a missing acknowledge reads as no count and is never repeated
  assign doubtful = gap_seen || late || !whole;
  assign again = acknowledged && doubtful && !repeated;
  assign reading = acknowledged && !doubtful ? measured : '0;
  assign fast = reading > Target;
  assign searching = state != Idle && state != Finished;

  // refbuf's flag is held clear through the settling time and released two cycles before
  // the window opens, so that its timer starts afresh ahead of the first counted edge
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) clear_gap <= 1'b0;
    else clear_gap <= run && state == Settle && timer < TimerWidth'(SettleCycles - 3);

  // the counter must still show the last window closed as this one opens, and must show
  // it open within OpenCheckCycles, or its clock did not run from the start
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) late <= 1'b0;
    else if (state == Settle) late <= 1'b0;
    else if (state == Measure && timer == '0 && counting_seen) late <= 1'b1;
    else if (state == Measure && timer == TimerWidth'(OpenCheckCycles - 1) && !counting_seen) late <= 1'b1;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state <= Idle;
      timer <= '0;
      step <= '0;
      window <= 1'b0;
      request <= 1'b0;
      trial <= 5'(ResetBandCode);
      result <= '0;
      fifth <= '0;
      fifth_count <= '0;
      repeated <= 1'b0;
      code <= 5'(ResetBandCode);
      count <= '0;
    end else if (!run) begin
      state <= Idle;
      window <= 1'b0;
      request <= 1'b0;
    end else if (loss_seen && searching) begin
      // the reference stopped under this trial, so measure it again
      state <= Settle;
      timer <= '0;
      window <= 1'b0;
      request <= 1'b0;
    end else
      case (state)
        Idle: begin
          state <= Settle;
          timer <= '0;
          step <= '0;
          result <= '0;
          repeated <= 1'b0;
          trial <= 5'b10000;
        end

        Settle:
          if (timer != TimerWidth'(SettleCycles - 1)) timer <= timer + 1'b1;
          else begin
            state <= Measure;
            timer <= '0;
            window <= 1'b1;
          end

        Measure:
          if (timer != TimerWidth'(WindowCycles - 1)) timer <= timer + 1'b1;
          else begin
            state <= Read;
            timer <= '0;
            window <= 1'b0;
            request <= 1'b1;
          end

        Read:
          if (!taken) timer <= timer + 1'b1;
          else if (again) begin
            request <= 1'b0;
            timer <= '0;
            repeated <= 1'b1;
            state <= Settle;
          end else begin
            request <= 1'b0;
            timer <= '0;
            repeated <= 1'b0;
            count <= reading;
            if (step < 3'd4) begin
              // keep the bit that adds capacitance when the oscillator is fast
              if (fast) result <= trial;
              trial <= (fast ? trial : result) | (5'b01000 >> step);
              step <= step + 1'b1;
              state <= Settle;
            end else if (step == 3'd4) begin
              // the sixth window measures the other side of the crossing
              fifth <= trial;
              fifth_count <= reading;
              if (!fast) trial <= trial - 1'b1;
              else if (trial != 5'd31) trial <= trial + 1'b1;
              else trial <= 5'd30;
              step <= step + 1'b1;
              state <= Settle;
            end else begin
              // the nearer count wins and a tie goes to the neighbour
              if (distance(reading) <= distance(fifth_count)) code <= trial;
              else begin
                code <= fifth;
                count <= fifth_count;
              end
              state <= Finished;
            end
          end

        Finished: ;

        default: state <= Idle;
      endcase

  assign done = state == Finished;

endmodule
