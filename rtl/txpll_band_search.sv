module txpll_band_search
  import txpll_pkg::*;
(
  input  logic                  clock,
  input  logic                  reset_n,
  input  logic                  run,
  input  logic                  loss_seen,
  input  logic                  acknowledge,
  input  logic [CountWidth-1:0] measured,
  output logic                  done,
  output logic                  searching,
  output logic                  window,
  output logic                  request,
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
  logic acknowledged, acknowledged_before, fast;

  txpll_sync acknowledge_cross (.clock, .reset_n, .d(acknowledge), .q(acknowledged));

  function automatic logic [CountWidth-1:0] distance(input logic [CountWidth-1:0] value);
    return value > Target ? value - Target : Target - value;
  endfunction

  // measured is held in the cnt_clk domain from before acknowledge rises until request
  // falls, so it is taken without a synchroniser on the rising edge of acknowledge alone,
  // and a missing acknowledge reads as no count
  assign reading = acknowledged && !acknowledged_before ? measured : '0;
  assign fast = reading > Target;
  assign searching = state != Idle && state != Finished;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) acknowledged_before <= 1'b0;
    else acknowledged_before <= acknowledged;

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
          if (acknowledged && !acknowledged_before || timer == TimerWidth'(AckTimeoutCycles - 1)) begin
            request <= 1'b0;
            timer <= '0;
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
          end else timer <= timer + 1'b1;

        Finished: ;

        default: state <= Idle;
      endcase

  assign done = state == Finished;

endmodule
