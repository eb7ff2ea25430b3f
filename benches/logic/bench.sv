`timescale 1ps / 1fs

module bench;
  import txpll_pkg::*;

  localparam real Target = 8.0e9;
  localparam real CountHz = 15.625e6;
  localparam real LogicPeriod = 8000.0;
  localparam real RefPeriod = 4000.0;
  localparam real Microsecond = 1.0e6;
  localparam real Supply = 1.2;

  // both edges of the oscillator over 64, for one window
  localparam real CountsPerHz = 2.0 * WindowCycles * LogicPeriod * 1.0e-12 / 64.0;

  logic        rstb = 1'b1;
  logic [1:0]  reg_address = '0;
  logic [15:0] reg_write_data = '0;
  logic        reg_write = 1'b0;
  wire  [15:0] reg_read_data;
  wire  [6:0]  t;
  wire  [2:0]  trim;
  wire         b1, b0, pfd_en, clear, park, trim_check, clear_gap, bias_en, out_en, lock, ref_lost;
  wire         reference, clk_logic, cnt_clk, fb, wide, trim_high, gap;

  txpll_ctrl dut (
    .clk_logic, .cnt_clk, .fb, .rstb, .wide, .trim_high, .gap,
    .reg_address, .reg_write_data, .reg_write, .reg_read_data,
    .t, .b1, .b0, .pfd_en, .clear, .park, .trim, .trim_check, .clear_gap, .bias_en, .out_en, .lock, .ref_lost
  );

  loop_model loop (
    .rstb, .t, .b1, .b0, .pfd_en, .clear, .park, .trim, .trim_check, .bias_en, .clear_gap,
    .reference, .clk_logic, .cnt_clk, .fb, .wide, .trim_high, .gap
  );

  string folder, name;
  int failures = 0, cases = 0, case_failures = 0;
  int windows = 0, searches = 0, gaps = 0, losses = 0;
  int window_codes [0:15];
  real worst_flag = 0.0, worst_relock = 0.0;

  always @(posedge dut.window) begin
    if (windows < 16) window_codes[windows] = code();
    windows++;
  end

  always @(posedge trim_check) searches++;
  always @(posedge gap) gaps++;
  always @(posedge ref_lost) losses++;

  function automatic int code();
    int count = 0;
    for (int i = 0; i < 7; i++) count += t[i];
    return 4 * count + 2 * b1 + b0;
  endfunction

  function automatic real offset(input int band);
    return loop.band_hz[band] > Target ? loop.band_hz[band] - Target : Target - loop.band_hz[band];
  endfunction

  // a band is right when no other lies more than one count nearer 8 GHz
  function automatic bit nearest(input int band);
    real best = offset(0);
    for (int i = 1; i < 32; i++) if (offset(i) < best) best = offset(i);
    return offset(band) <= best + CountHz;
  endfunction

  function automatic int distance(input int count);
    return count > TargetCount ? count - TargetCount : TargetCount - count;
  endfunction

  task automatic check(input bit good, input string what);
    if (!good) begin
      failures++;
      case_failures++;
      $display("  check failed: %s", what);
    end
  endtask

  task automatic begin_case(input string title);
    name = title;
    case_failures = 0;
  endtask

  task automatic end_case();
    cases++;
    $display("case %s: %s", name, case_failures == 0 ? "passed" : "failed");
  endtask

  task automatic power_up(input string shape);
    rstb = 1'b0;
    reg_write = 1'b0;
    loop.restart();
    loop.load({folder, "/", shape});
    #20000;
    windows = 0;
    searches = 0;
    gaps = 0;
    losses = 0;
    rstb = 1'b1;
  endtask

  task automatic write_register(input int address, input int data);
    @(negedge clk_logic);
    reg_address = address;
    reg_write_data = data;
    reg_write = 1'b1;
    @(negedge clk_logic);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input int address, output logic [15:0] data);
    reg_address = address;
    #1;
    data = reg_read_data;
  endtask

  // waits, each ended by its event or its limit
  task automatic wait_settled(input real limit);
    real deadline = $realtime + limit;
    while (!(lock || dut.cal_fail) && $realtime < deadline) #100;
  endtask

  task automatic wait_lock(input real limit);
    real deadline = $realtime + limit;
    while (!lock && $realtime < deadline) #100;
  endtask

  task automatic wait_unlock(input real limit);
    real deadline = $realtime + limit;
    while (lock && $realtime < deadline) #100;
  endtask

  task automatic wait_loss(input real limit);
    real deadline = $realtime + limit;
    while (!ref_lost && $realtime < deadline) #100;
  endtask

  task automatic calibration(input string title, input string shape, input bit reachable, input int expected);
    logic [15:0] status;
    real started;
    int count;
    begin_case(title);
    power_up(shape);
    started = $realtime;
    wait_settled(40 * Microsecond);
    read_register(StatusAddress, status);
    count = status[15:6];
    if (reachable) begin
      check(lock === 1'b1 && dut.cal_fail === 1'b0, "lock without cal_fail");
      if (expected < 0) check(nearest(code()), $sformatf("code %0d is nearest 8 GHz", code()));
      else check(code() == expected, $sformatf("code %0d is %0d", code(), expected));
      check(count - loop.band_hz[code()] * CountsPerHz < 1.0 && loop.band_hz[code()] * CountsPerHz - count < 1.0,
            $sformatf("count %0d matches band %0d", count, code()));
      check(distance(count) <= CountTolerance, $sformatf("count %0d within tolerance", count));
      check(windows == 6, $sformatf("%0d windows", windows));
      check(trim == 3'd4, $sformatf("trim %0d", trim));
      $display("  %s: code %0d, count %0d, lock after %0.2f us", title, code(), count, ($realtime - started) / Microsecond);
      #(2 * Microsecond);
      check(lock === 1'b1, "lock holds");
      check(loop.v2 > 0.25 && loop.v2 < Supply - 0.25, $sformatf("vctrl %0.3f V inside the pump's range", loop.v2));
    end else begin
      check(dut.cal_fail === 1'b1 && lock === 1'b0, "cal_fail without lock");
      check(park === 1'b1 && pfd_en === 1'b0, "parked");
      $display("  %s: code %0d, count %0d, cal_fail after %0.2f us", title, code(), count, ($realtime - started) / Microsecond);
      #(2 * Microsecond);
      check(dut.cal_fail === 1'b1 && lock === 1'b0 && park === 1'b1 && pfd_en === 1'b0, "stays parked");
    end
    end_case();
  endtask

  task automatic stopped_count_clock();
    logic [15:0] status;
    real started;
    begin_case("stopped_count_clock");
    power_up("typ");
    loop.count_clock_stopped = 1'b1;
    started = $realtime;
    wait_settled(40 * Microsecond);
    read_register(StatusAddress, status);
    check(dut.cal_fail === 1'b1 && lock === 1'b0, "cal_fail without lock");
    check(status[15:6] == 0, $sformatf("count %0d reads 0", status[15:6]));
    check(status[1] === 1'b1, "cal_fail in STATUS");
    check(code() == 0, $sformatf("code %0d is 0", code()));
    check(windows == 6, $sformatf("%0d windows, none repeated", windows));
    check(park === 1'b1 && pfd_en === 1'b0, "parked");
    $display("  stopped_count_clock: code %0d, count %0d, %0d windows, cal_fail after %0.2f us", code(), status[15:6], windows,
             ($realtime - started) / Microsecond);
    end_case();
  endtask

  task automatic no_lock();
    real started, closed;
    begin_case("no_lock");
    power_up("typ");
    loop.pump_sign = -1.0;
    started = $realtime;
    while (!pfd_en && $realtime - started < 40 * Microsecond) #100;
    closed = $realtime;
    while (!dut.cal_fail && $realtime - closed < 10 * Microsecond) #100;
    check(dut.cal_fail === 1'b1 && lock === 1'b0, "cal_fail without lock");
    check(($realtime - closed) / LogicPeriod > LockTimeoutCycles - 3 && ($realtime - closed) / LogicPeriod < LockTimeoutCycles + 3,
          $sformatf("cal_fail %0.1f cycles after closing", ($realtime - closed) / LogicPeriod));
    #100;
    check(park === 1'b1 && pfd_en === 1'b0, "parked again");
    end_case();
  endtask

  task automatic wide_in_lock();
    real hit;
    begin_case("wide_in_lock");
    power_up("typ");
    wait_lock(40 * Microsecond);
    check(lock === 1'b1, "lock before the phase hit");
    #(Microsecond);
    loop.reference_shift = 600.0;
    hit = loop.next_edge + RefPeriod;
    wait_unlock(Microsecond);
    check(lock === 1'b0 && $realtime - hit < 10 * LogicPeriod,
          $sformatf("lock drops %0.1f cycles after a 600 ps hit", ($realtime - hit) / LogicPeriod));
    wait_lock(4 * Microsecond);
    check(lock === 1'b1, $sformatf("lock returns after %0.2f us", ($realtime - hit) / Microsecond));
    check(dut.cal_fail === 1'b0 && pfd_en === 1'b1 && park === 1'b0, "loop stays closed");
    end_case();
  endtask

  task automatic loss_in_lock();
    logic [11:0] codes;
    real flagged, relocked, periods, relock;
    bit held = 1'b1;
    begin_case("reference_loss_in_lock");
    power_up("typ");
    wait_lock(40 * Microsecond);
    check(lock === 1'b1, "lock before the loss");
    #(Microsecond);
    codes = {t, b1, b0, trim};
    @(posedge reference) #1000 loop.reference_on = 1'b0;
    wait_loss(Microsecond);
    flagged = $realtime;
    periods = (flagged - loop.first_missing) / RefPeriod;
    if (periods > worst_flag) worst_flag = periods;
    check(ref_lost === 1'b1 && periods <= 16.0, $sformatf("loss flagged after %0.2f reference periods", periods));
    #10;
    check(lock === 1'b0, "lock pin low at the flag");

    // two microseconds without reference
    while ($realtime - flagged < 2 * Microsecond) begin
      if (lock !== 1'b0 || park !== 1'b1 || pfd_en !== 1'b0 || {t, b1, b0, trim} !== codes) held = 1'b0;
      #100;
    end
    check(held, "lock low, parked, PFD held and codes frozen through the loss");
    check(loop.v2 == Supply / 2, $sformatf("vctrl %0.3f V parked at mid-range", loop.v2));

    loop.reference_on = 1'b1;
    while (loop.first_return < 0.0) #100;
    wait_lock(6 * Microsecond);
    relocked = $realtime;
    relock = (relocked - loop.first_return) / Microsecond;
    if (relock > worst_relock) worst_relock = relock;
    check(lock === 1'b1 && relock <= 4.0, $sformatf("relock after %0.2f us", relock));
    check(relocked - loop.first_return > LockCycles * LogicPeriod, "no lock left over from before the loss");
    check(ref_lost === 1'b0 && dut.cal_fail === 1'b0, "ref_lost cleared, no cal_fail");
    check({t, b1, b0, trim} === codes, "same codes after the relock");
    $display("  reference loss: flag after %0.2f periods, relock after %0.2f us", periods, relock);
    end_case();
  endtask

  task automatic loss_in_window();
    real started;
    int saturated;
    begin_case("reference_loss_in_window");
    power_up("typ");
    started = $realtime;
    while (windows < 3 && $realtime - started < 40 * Microsecond) #100;
    #(128 * LogicPeriod);
    loop.reference_on = 1'b0;
    #(5 * Microsecond);
    saturated = dut.counter.rise_count;
    $display("  rising-edge count %0d after the loss", saturated);
    check(saturated == 511, $sformatf("rising-edge counter holds %0d at the end of a long loss", saturated));
    check(pfd_en === 1'b0 && park === 1'b1, "parked during the loss");
    loop.reference_on = 1'b1;
    while (!pfd_en && $realtime - started < 60 * Microsecond) #100;
    check(!dut.band_search.searching, "loop closes only after the search");
    wait_settled(10 * Microsecond);
    check(lock === 1'b1 && dut.cal_fail === 1'b0, "lock without cal_fail");
    check(windows == 7, $sformatf("%0d windows", windows));
    check(window_codes[3] == window_codes[2], $sformatf("window of code %0d repeated (next was %0d)", window_codes[2], window_codes[3]));
    check(nearest(code()), $sformatf("code %0d is nearest 8 GHz", code()));
    end_case();
  endtask

  task automatic into_window(input int number);
    while (windows < number) #100;
    #(100 * LogicPeriod);
  endtask

  // reference edges dropped in the middle of a window, or in its last reference period
  task automatic drop_in_window(input int number, input int edges);
    into_window(number);
    loop.dropped = edges;
  endtask

  task automatic drop_at_close(input int number, input int edges);
    while (windows < number || dut.band_search.timer != WindowCycles - 1) #100;
    @(negedge clk_logic) loop.dropped = edges;
  endtask

  task automatic gap_outcome(input string title, input real started, input int expected_windows, input int expected_gaps,
                             input int repeated_first, input int repeated_second);
    logic [15:0] status;
    real lock_us;
    int count;
    wait_settled(40 * Microsecond);
    lock_us = ($realtime - started) / Microsecond;
    read_register(StatusAddress, status);
    count = status[15:6];
    check(lock === 1'b1 && dut.cal_fail === 1'b0, "lock without cal_fail");
    check(nearest(code()), $sformatf("code %0d is nearest 8 GHz", code()));
    check(count - loop.band_hz[code()] * CountsPerHz < 1.0 && loop.band_hz[code()] * CountsPerHz - count < 1.0,
          $sformatf("count %0d matches band %0d", count, code()));
    check(windows == expected_windows, $sformatf("%0d windows", windows));
    check(gaps == expected_gaps && losses == 0, $sformatf("%0d gap flags and %0d losses", gaps, losses));
    check(window_codes[repeated_first - 1] == window_codes[repeated_first],
          $sformatf("window of code %0d repeated (next was %0d)", window_codes[repeated_first - 1], window_codes[repeated_first]));
    if (repeated_second > 0)
      check(window_codes[repeated_second - 1] == window_codes[repeated_second],
            $sformatf("window of code %0d repeated (next was %0d)", window_codes[repeated_second - 1], window_codes[repeated_second]));
    if (expected_windows == 7) check(lock_us <= 20.0, $sformatf("lock after %0.2f us with one repeated window", lock_us));
    $display("  %s: code %0d, count %0d, %0d windows, lock after %0.2f us", title, code(), count, windows, lock_us);
  endtask

  task automatic gap_in_window(input string title, input int edges, input bit at_close);
    real started;
    begin_case(title);
    power_up("typ");
    started = $realtime;
    if (at_close) drop_at_close(5, edges);
    else drop_in_window(5, edges);
    gap_outcome(title, started, 7, 1, 5, 0);
    end_case();
  endtask

  // the search fails on its count check, and the loop must never close
  task automatic failed_count(input real started, output int count);
    logic [15:0] status;
    bit closed = 1'b0;
    while (!(lock || dut.cal_fail) && $realtime - started < 40 * Microsecond) begin
      if (pfd_en) closed = 1'b1;
      #100;
    end
    read_register(StatusAddress, status);
    count = status[15:6];
    check(dut.cal_fail === 1'b1 && lock === 1'b0 && !closed, "cal_fail from the count check, loop never closed");
  endtask

  task automatic failed_report(input string title, input real started, input int count);
    check(park === 1'b1 && pfd_en === 1'b0, "parked");
    $display("  %s: code %0d, count %0d, %0d windows, cal_fail after %0.2f us", title, code(), count, windows,
             ($realtime - started) / Microsecond);
  endtask

  task automatic gap_in_two_windows();
    real started;
    begin_case("gap_two_windows");
    power_up("typ");
    started = $realtime;
    drop_in_window(4, 1);
    drop_in_window(6, 1);
    gap_outcome("gap_two_windows", started, 8, 2, 4, 6);
    end_case();
  endtask

  // the repeat of the second window is gapped as well, so code 8 reads no count, its bit is dropped
  // and the search ends on codes 7 and 8, far above 512
  task automatic gap_in_window_twice();
    real started;
    int count;
    begin_case("gap_same_window_twice");
    power_up("typ");
    started = $realtime;
    drop_in_window(2, 1);
    drop_in_window(3, 1);
    failed_count(started, count);
    check(windows == 7 && window_codes[1] == 8 && window_codes[2] == 8 && window_codes[3] == 4,
          $sformatf("%0d windows, codes %0d %0d %0d", windows, window_codes[1], window_codes[2], window_codes[3]));
    check(gaps == 2 && losses == 0, $sformatf("%0d gap flags and %0d losses", gaps, losses));
    check(distance(count) > CountTolerance, $sformatf("final count %0d off target", count));
    failed_report("gap_same_window_twice", started, count);
    end_case();
  endtask

  // cnt_clk held from reset until the sixth window, so five acknowledge timeouts walk the search to code 0,
  // where the partly counted window is repeated and the whole count of code 0 fails the count check
  task automatic late_count_clock();
    real started;
    int count;
    begin_case("count_clock_late_start");
    power_up("typ");
    loop.count_clock_stopped = 1'b1;
    started = $realtime;
    into_window(6);
    loop.count_clock_stopped = 1'b0;
    failed_count(started, count);
    check(windows == 7 && window_codes[5] == 0 && window_codes[6] == 0,
          $sformatf("%0d windows, the last two of codes %0d and %0d", windows, window_codes[5], window_codes[6]));
    check(code() == 0 && count - loop.band_hz[0] * CountsPerHz < 1.0 && loop.band_hz[0] * CountsPerHz - count < 1.0,
          $sformatf("code %0d with the whole count %0d of band 0", code(), count));
    failed_report("count_clock_late_start", started, count);
    end_case();
  endtask

  task automatic trim_search();
    real started, rose;
    begin_case("trim_search");
    for (int outcome = 0; outcome < 8; outcome++) begin
      power_up("typ");
      loop.spread = 1.03 / (0.79 + 0.06 * outcome);
      started = $realtime;
      while (!trim_check && $realtime - started < 20 * Microsecond) #100;
      rose = $realtime;
      while (trim_check && $realtime - rose < 2 * Microsecond) #100;
      #(2 * LogicPeriod);
      check(trim == outcome, $sformatf("trim %0d for outcome %0d", trim, outcome));
      check(($realtime - rose) / LogicPeriod > 49 && ($realtime - rose) / LogicPeriod < 51,
            $sformatf("three comparisons take %0.1f cycles", ($realtime - rose) / LogicPeriod - 2));
    end
    end_case();
  endtask

  task automatic registers();
    logic [15:0] data;
    int found;
    begin_case("registers");
    power_up("typ");
    #(10 * LogicPeriod);
    read_register(CtrlAddress, data);
    check(data == 16'h0481, $sformatf("CTRL resets to %h", data));
    read_register(BandAddress, data);
    check(data == 16'h1010, $sformatf("BAND resets to %h", data));
    read_register(StatusAddress, data);
    check(data == 16'h0008, $sformatf("STATUS resets to %h", data));
    read_register(3, data);
    check(data == 16'h0000, $sformatf("address 3 reads %h", data));
    check(out_en === 1'b0 && bias_en === 1'b1, "out_en low and bias_en high after reset");

    write_register(CtrlAddress, 16'h0089);
    read_register(CtrlAddress, data);
    check(data == 16'h0489 && out_en === 1'b1, $sformatf("out_en written, CTRL %h", data));
    write_register(BandAddress, 16'h0007);
    read_register(BandAddress, data);
    check(data == 16'h1007, $sformatf("BAND override written, %h", data));

    write_register(CtrlAddress, 16'h0088);
    #(3 * LogicPeriod);
    read_register(StatusAddress, data);
    check(bias_en === 1'b0 && park === 1'b1 && pfd_en === 1'b0 && data[3] === 1'b0, "disabled");

    write_register(CtrlAddress, 16'h0089);
    wait_settled(40 * Microsecond);
    #(4 * LogicPeriod);
    read_register(StatusAddress, data);
    check(lock === 1'b1 && data[0] && !data[1] && !data[3] && distance(data[15:6]) <= CountTolerance,
          $sformatf("enable calibrates and locks, STATUS %h", data));
    found = code();
    read_register(BandAddress, data);
    check(data[12:8] == found, $sformatf("calibrated code %0d reads back", data[12:8]));

    write_register(CtrlAddress, 16'h008b);
    #(4 * LogicPeriod);
    check(lock === 1'b0 && park === 1'b1, "start calibration parks the loop");
    wait_settled(20 * Microsecond);
    check(lock === 1'b1 && code() == found && windows == 12, $sformatf("calibrates again to %0d in %0d windows", code(), windows));
    end_case();
  endtask

  task automatic manual_band();
    int chosen;
    begin_case("manual_band");
    power_up("typ");
    chosen = 0;
    for (int i = 0; i < 32; i++) if (offset(i) < offset(chosen)) chosen = i;
    chosen = chosen + 1;
    #(4 * LogicPeriod);
    write_register(BandAddress, chosen);
    write_register(CtrlAddress, 16'h0085);
    wait_settled(40 * Microsecond);
    check(lock === 1'b1 && dut.cal_fail === 1'b0, "locks on the override");
    check(code() == chosen && windows == 0, $sformatf("code %0d after %0d windows", code(), windows));
    write_register(BandAddress, chosen - 1);
    #(3 * LogicPeriod);
    check(code() == chosen - 1, "the override drives the bank directly");
    end_case();
  endtask

  task automatic trim_override();
    logic [15:0] data;
    bit held = 1'b1;
    real started;
    begin_case("trim_override");
    power_up("typ");
    #(4 * LogicPeriod);
    write_register(CtrlAddress, 16'h00d1);
    #(2 * LogicPeriod);
    started = $realtime;
    while (!(lock || dut.cal_fail) && $realtime - started < 40 * Microsecond) begin
      if (trim !== 3'd6) held = 1'b0;
      #100;
    end
    read_register(CtrlAddress, data);
    check(held && searches == 0, $sformatf("trim held at 6 with %0d searches", searches));
    check(data[10:8] == 3'd6, "trim in use reads 6");
    check(lock === 1'b1 && dut.cal_fail === 1'b0 && nearest(code()), "calibrates and locks");
    end_case();
  endtask

  initial begin
    if (!$value$plusargs("tables=%s", folder) || !$value$plusargs("icp=%f", loop.pump_current)
        || !$value$plusargs("r=%f", loop.resistor) || !$value$plusargs("c1=%f", loop.c1) || !$value$plusargs("c2=%f", loop.c2)) begin
      $fatal(1, "give +tables=FOLDER +icp= +r= +c1= +c2=");
    end

    calibration("corner_typ", "typ", 1'b1, -1);
    calibration("corner_slow", "slow", 1'b1, -1);
    calibration("corner_fast", "fast", 1'b1, -1);
    calibration("count_edge_35", "on_band_35", 1'b1, 15);
    calibration("count_edge_55", "on_band_55", 1'b1, 15);
    calibration("between_bands_35", "between_35", 1'b1, -1);
    calibration("between_bands_55", "between_55", 1'b1, -1);
    calibration("tie_odd", "tie_odd", 1'b1, 16);
    calibration("tie_even", "tie_even", 1'b1, 14);
    calibration("top_band_short", "short", 1'b0, -1);
    calibration("band_unreachable", "unreachable", 1'b0, -1);
    stopped_count_clock();
    no_lock();
    wide_in_lock();
    loss_in_lock();
    loss_in_window();
    gap_in_window("gap_one_edge", 1, 1'b0);
    gap_in_window("gap_two_edges_at_close", 2, 1'b1);
    gap_in_window("gap_four_edges", 4, 1'b0);
    gap_in_two_windows();
    gap_in_window_twice();
    late_count_clock();
    trim_search();
    registers();
    manual_band();
    trim_override();

    begin_case("thermometer_lines");
    check(loop.code_errors == 0, $sformatf("%0d band codes over all cases that are no thermometer", loop.code_errors));
    end_case();

    $display("cases = %0d", cases);
    $display("refloss_flag_periods = %0.3f", worst_flag);
    $display("relock_us = %0.3f", worst_relock);
    $display("failures = %0d", failures);
    $finish;
  end

  // no figures are printed if a wait never ends
  initial begin
    #(2000 * Microsecond);
    $fatal(1, "the bench ran past 2 ms of simulated time");
  end

endmodule
