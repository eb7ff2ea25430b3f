package txpll_pkg;

  // sequencer timing, in clk_logic cycles unless named for fb
  localparam int StartupCycles = 256;
  localparam int TrimCompareCycles = 16;
  localparam int SettleCycles = 16;
  localparam int WindowCycles = 256;
  localparam int TargetCount = 512;
  localparam int CountTolerance = 3;
  localparam int AckTimeoutCycles = 32;
  localparam int GapReadCycles = 4;
  localparam int OpenCheckCycles = 8;
  localparam int LockCycles = 32;
  localparam int LockTimeoutCycles = 512;
  localparam int LossFbCycles = 6;
  localparam int ReturnFbCycles = 8;
  localparam int ResetBandCode = 16;
  localparam int ResetTrimCode = 4;

  // widths
  localparam int CountWidth = 10;
  localparam int DataWidth = 16;
  localparam int AddressWidth = 2;

  // register addresses
  localparam int CtrlAddress = 0;
  localparam int BandAddress = 1;
  localparam int StatusAddress = 2;

endpackage
