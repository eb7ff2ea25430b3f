`timescale 1ps / 1fs

module reset_bench;
  import txpll_pkg::*;

  logic        clk_logic = 1'b0, cnt_clk = 1'b0, fb = 1'b0;
  logic        rstb = 1'b1, wide = 1'b0, trim_high = 1'b0, gap = 1'b0, reg_write = 1'b0;
  logic [1:0]  reg_address = '0;
  logic [15:0] reg_write_data = '0;
  wire  [15:0] reg_read_data;
  wire  [6:0]  t;
  wire  [2:0]  trim;
  wire         b1, b0, pfd_en, clear, park, trim_check, clear_gap, bias_en, out_en, lock, ref_lost;

  txpll_ctrl dut (
    .clk_logic, .cnt_clk, .fb, .rstb, .wide, .trim_high, .gap,
    .reg_address, .reg_write_data, .reg_write, .reg_read_data,
    .t, .b1, .b0, .pfd_en, .clear, .park, .trim, .trim_check, .clear_gap, .bias_en, .out_en, .lock, .ref_lost
  );

  // every output bit, and the read data at each address
  localparam int Pins = 21;
  localparam int Outputs = Pins + 4 * DataWidth;

  bit unknown [0:Outputs-1];
  int count = 0;

  task automatic sample();
    logic [Pins-1:0] pins;
    for (int address = 0; address < 4; address++) begin
      reg_address = address;
      #1;
      for (int i = 0; i < DataWidth; i++) if ($isunknown(reg_read_data[i])) unknown[Pins + address * DataWidth + i] = 1'b1;
    end
    reg_address = '0;
    pins = {t, b1, b0, pfd_en, clear, park, trim, trim_check, clear_gap, bias_en, out_en, lock, ref_lost};
    for (int i = 0; i < Pins; i++) if ($isunknown(pins[i])) unknown[i] = 1'b1;
  endtask

  task automatic clocks(input int cycles);
    repeat (cycles) begin
      #2000 fb = 1'b1;
      #2000 fb = 1'b0;
      cnt_clk = !cnt_clk;
      #1000 clk_logic = 1'b1;
      #2000 fb = 1'b1;
      #2000 fb = 1'b0;
      cnt_clk = !cnt_clk;
      #1000 clk_logic = 1'b0;
    end
  endtask

  initial begin
    #5000 rstb = 1'b0;
    #1000 sample();
    clocks(4);
    sample();
    rstb = 1'b1;
    clocks(8);
    sample();
    for (int i = 0; i < Outputs; i++) count += unknown[i];
    $display("outputs_checked = %0d", Outputs);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
