module txpll_registers
  import txpll_pkg::*;
(
  input  logic                    clock,
  input  logic                    reset_n,
  input  logic [AddressWidth-1:0] address,
  input  logic [DataWidth-1:0]    write_data,
  input  logic                    write,
  output logic [DataWidth-1:0]    read_data,
  input  logic                    lock,
  input  logic                    cal_fail,
  input  logic                    ref_lost,
  input  logic                    busy,
  input  logic [CountWidth-1:0]   count,
  input  logic [4:0]              band,
  input  logic [2:0]              trim,
  output logic                    enable,
  output logic                    start,
  output logic                    manual_band,
  output logic                    out_en,
  output logic                    trim_override,
  output logic [2:0]              trim_value,
  output logic [4:0]              band_override
);

  // writes
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      enable <= 1'b1;
      start <= 1'b0;
      manual_band <= 1'b0;
      out_en <= 1'b0;
      trim_override <= 1'b0;
      trim_value <= 3'(ResetTrimCode);
      band_override <= 5'(ResetBandCode);
    end else begin
      start <= write && address == AddressWidth'(CtrlAddress) && write_data[1];
      if (write && address == AddressWidth'(CtrlAddress)) begin
        enable <= write_data[0];
        manual_band <= write_data[2];
        out_en <= write_data[3];
        trim_override <= write_data[4];
        trim_value <= write_data[7:5];
      end
      if (write && address == AddressWidth'(BandAddress)) band_override <= write_data[4:0];
    end

  // reads
  always_comb begin
    read_data = '0;
    case (address)
      AddressWidth'(CtrlAddress): begin
        read_data[0] = enable;
        read_data[2] = manual_band;
        read_data[3] = out_en;
        read_data[4] = trim_override;
        read_data[7:5] = trim_value;
        read_data[10:8] = trim;
      end
      AddressWidth'(BandAddress): begin
        read_data[4:0] = band_override;
        read_data[12:8] = band;
      end
      AddressWidth'(StatusAddress): begin
        read_data[0] = lock;
        read_data[1] = cal_fail;
        read_data[2] = ref_lost;
        read_data[3] = busy;
        read_data[15:6] = count;
      end
      default: ;
    endcase
  end

endmodule
