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
  output logic [4:0]  write_code,

  output logic        fractional,
  output logic [15:0] fraction,
  output logic        write_fraction
);

  logic enable_q, recalibrate_q, override_q;
  logic [4:0] ratio_q;
  logic [7:0] fraction_low_q;
  logic [15:0] fraction_q;
  logic [3:0] spread_q;
  logic fractional_q;
  logic write_ctrl, write_fraction_low, write_fraction_high, write_spread;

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
  assign write_fraction_low  = bus_write && !straps_loading && bus_address == ADDRESS_FRAC_LOW;
  assign write_fraction_high = bus_write && !straps_loading && bus_address == ADDRESS_FRAC_HIGH;
  assign write_spread        = bus_write && !straps_loading && bus_address == ADDRESS_SSC;

  // Report a change of the fractional word
  // FRAC takes effect with its high byte, so the two bytes arrive together.
  // A CTRL write that changes the mode counts as a word change, and a FRAC
  // write in integer mode is only stored.
  assign write_fraction = (write_fraction_high && fractional_q)
                          || (write_ctrl && bus_write_data[3] != fractional_q);
  assign fractional     = fractional_q;
  assign fraction       = fraction_q;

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
      fractional_q   <= 1'b0;
      fraction_low_q <= '0;
      fraction_q     <= '0;
      spread_q       <= '0;
    end else begin
      override_q <= override;
      ratio_q    <= ratio_next;
      if (write_ctrl) begin
        enable_q     <= bus_write_data[0];
        override_q   <= bus_write_data[2];
        fractional_q <= bus_write_data[3];
      end
      if (write_fraction_low)
        fraction_low_q <= bus_write_data;
      if (write_fraction_high)
        fraction_q <= {bus_write_data, fraction_low_q};
      if (write_spread)
        spread_q <= bus_write_data[3:0] > SSC_MAX ? SSC_MAX : bus_write_data[3:0];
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
        ADDRESS_CTRL:      bus_read_data <= {4'd0, fractional_q, override, recalibrate, enable};
        ADDRESS_RATIO:     bus_read_data <= {3'd0, ratio};
        ADDRESS_BAND:      bus_read_data <= {3'd0, band};
        ADDRESS_DAC:       bus_read_data <= {3'd0, dac};
        ADDRESS_STATUS:    bus_read_data <= {state, 1'b0, failed, calibrated, locked};
        ADDRESS_FRAC_LOW:  bus_read_data <= fraction_q[7:0];
        ADDRESS_FRAC_HIGH: bus_read_data <= fraction_q[15:8];
        ADDRESS_SSC:       bus_read_data <= {4'd0, spread_q};
        default:           bus_read_data <= '0;
      endcase

endmodule
