package txpll_pkg;

  // timing in clk_logic cycles
  localparam int StartupCycles = 256;
  localparam int TrimCompareCycles = 16;
  localparam int SettleCycles = 5'd16;
  localparam int WindowCycles = 'h100;
  localparam int TargetCount = 512;
  localparam int CountTolerance = 3;
  localparam int A