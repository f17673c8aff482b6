// Software registers
module ingra_registers
  import ingra_pkg::*;
(
  input  logic        ref_clk,
  input  logic        rst_n,

  input  logic        strap_override,
  input  logic [4:0]  strap_ratio,

  input  logic [2:0]  bus_address,
  input  logic        bus_write,
  input  logic [7:0]  bus_write_data,
  output logic [7:0]  bus_read_data,

  input  logic [4:0]  band,
  input  logic [4:0]  dac,
  input  logic        locked,
  input  logic        calibrated,
  input  logic        failed,
  input  loop_state_t state,
  input  logic        recalibrate_taken,

  output logic        straps_loading,
  output logic        enable,
  output logic        recalibrate,
  output logic        override,
  output logic [4:0]  ratio,
  output logic [4:0]  ratio_next,
  output logic        write_ratio,
  output logic        write_band,
  output logic        write_dac,
  output logic [4:0]  write_code
);

  logic enable_q, recalibrate_q, override_q;
  logic [4:0] ratio_q;
  logic write_ctrl;

  // Mark the first edge after release
  // Registers reset to constants and copy the straps on this edge, while the
  // straps stand in for them from the assertion of reset up to it.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      straps_loading <= 1'b1;
    else
      straps_loading <= 1'b0;

  // Decode writes
  // No write is taken on the edge that loads the straps.
  assign write_ctrl  = bus_write && !straps_loading && bus_address == ADDRESS_CTRL;
  assign write_ratio = bus_write && !straps_loading && bus_address == ADDRESS_RATIO;
  assign write_band  = bus_write && !straps_loading && bus_address == ADDRESS_BAND;
  assign write_dac   = bus_write && !straps_loading && bus_address == ADDRESS_DAC;
  assign write_code  = bus_write_data[4:0];

  // Present the straps until they are loaded
  assign enable      = enable_q;
  assign recalibrate = recalibrate_q;
  assign override    = straps_loading ? strap_override : override_q;
  assign ratio       = straps_loading ? clamp_ratio(strap_ratio) : ratio_q;
  assign ratio_next  = write_ratio ? clamp_ratio(bus_write_data[4:0]) : ratio;

  // Load straps, then take writes
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      enable_q      <= 1'b1;
      recalibrate_q <= 1'b0;
      override_q    <= 1'b0;
      ratio_q       <= RATIO_MIN;
    end else begin
      override_q <= override;
      ratio_q    <= ratio_next;
      if (write_ctrl) begin
        enable_q   <= bus_write_data[0];
        override_q <= bus_write_data[2];
      end
      if (write_ctrl && bus_write_data[1])
        recalibrate_q <= 1'b1;
      else if (recalibrate_taken)
        recalibrate_q <= 1'b0;
    end

  // Register the read data
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      bus_read_data <= '0;
    else
      case (bus_address)
        ADDRESS_CTRL:   bus_read_data <= {5'd0, override, recalibrate, enable};
        ADDRESS_RATIO:  bus_read_data <= {3'd0, ratio};
        ADDRESS_BAND:   bus_read_data <= {3'd0, band};
        ADDRESS_DAC:    bus_read_data <= {3'd0, dac};
        ADDRESS_STATUS: bus_read_data <= {state, 1'b0, failed, calibrated, locked};
        default:        bus_read_data <= '0;
      endcase

endmodule
