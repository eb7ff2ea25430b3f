package txpll_pkg;

  // timing in clk_logic cycles
  localparam int StartupCycles = 256;
  localparam int TrimCompareCycles = 16;
  localparam int SettleCycles = 5'd16;
  localparam int WindowCycles = 'h100;
  localparam int TargetCount = 512;
  localparam int CountTolerance = 3;
  localparam int AckTimeoutCycles = 32;
  localparam int GapReadCycles = 3'd4;
  localparam int LockTimeoutCycles = 'd512;
  localparam int LossFbCycles = 6;
  localparam int ReturnFbCycles = 8;
  localparam int ResetBandCode = 16;
  localparam int ResetTrimCode = 3'b100;
  localparam int CountWidth = 10;

endpackage
