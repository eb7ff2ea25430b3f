module txpll_sequencer
  import txpll_pkg::*;
(
  input  logic                  clock,
  input  logic                  reset_n,
  input  logic                  enable,
  input  logic                  start,
  input  logic                  manual_band,
  input  logic                  trim_override,
  input  logic                  trim_done,
  input  logic                  band_done,
  input  logic [CountWidth-1:0] count,
  input  logic                  lock,
  input  logic                  loss_seen,
  output logic                  bias_en,
  output logic                  park,
  output logic                  pfd_en,
  output logic                  trim_run,
  output logic                  band_run,
  output logic                  cal_fail,
  output logic                  busy,
  output logic                  loss_clear
);

  typedef enum logic [2:0] {Off, Startup, Begin, Trim, Search, Close, Run, Fail} state_t;

  localparam int TimerWidth = $clog2(StartupCycles > LockTimeoutCycles ? StartupCycles : LockTimeoutCycles);

  state_t state, next;
  logic [TimerWidth-1:0] timer;
  logic count_off, calibrate_band;

  assign count_off = count > CountWidth'(TargetCount + CountTolerance)
                  || count < CountWidth'(TargetCount - CountTolerance);
  assign calibrate_band = !manual_band;

  always_comb begin
    next = state;
    case (state)
      Off: next = Startup;
      Startup: if (timer == TimerWidth'(StartupCycles - 1)) next = Begin;
      Begin:
        if (!trim_override) next = Trim;
        else if (calibrate_band) next = Search;
        else next = Close;
      Trim:
        if (trim_done && calibrate_band) next = Search;
        else if (trim_done) next = Close;
      Search:
        if (band_done && count_off) next = Fail;
        else if (band_done) next = Close;
      Close:
        if (loss_seen) next = Close;
        else if (lock) next = Run;
        else if (timer == TimerWidth'(LockTimeoutCycles - 1)) next = Fail;
      Run: if (loss_seen) next = Close;
      Fail: ;
      default: next = Off;
    endcase

    if (start && state != Off && state != Startup) next = Begin;
    if (!enable) next = Off;
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state <= Startup;
      timer <= '0;
      bias_en <= 1'b1;
      park <= 1'b1;
      pfd_en <= 1'b0;
      trim_run <= 1'b0;
      band_run <= 1'b0;
      cal_fail <= 1'b0;
      busy <= 1'b1;
      loss_clear <= 1'b0;
    end else begin
      state <= next;

      // a loss restarts the lock timeout, because the loop relocks from mid-range
      if (next != state || state == Close && loss_seen) timer <= '0;
      else timer <= timer + 1'b1;

      bias_en <= next != Off;
      park <= next != Close && next != Run;
      pfd_en <= next == Close || next == Run;
      trim_run <= next == Trim;
      band_run <= next == Search;
      busy <= next != Off && next != Run && next != Fail;
      loss_clear <= loss_seen;

      if (next == Begin || next == Off) cal_fail <= 1'b0;
      else if (next == Fail) cal_fail <= 1'b1;
    end

endmodule
