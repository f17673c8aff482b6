// Software registers
module ingra_registers
  import ingra_pkg::*;
(
  input  logic        ref_clk,
  input  logic        rst_n,

  input  logic        strap_override,
  input  logic [4:0]  strap_ratio,
  input  logic [4:0]  strap_band,
  input  logic [4:0]  strap_dac,

  input  logic [2:0]  bus_address,
  input  logic        bus_write,
  input  logic [7:0]  bus_write_data,
  output logic [7:0]  bus_read_data,

  input  logic        locked,
  input  logic        calibrated,
  input  logic        failed,
  input  loop_state_t state,

  output logic        override,
  output logic [4:0]  ratio,
  output logic [4:0]  band,
  output logic [4:0]  dac,
  output logic        codes_written
);

  logic enable, recalibrate;
  logic write_ctrl, write_ratio, write_band, write_dac;

  function automatic logic [4:0] clamp_ratio(input logic [4:0] value);
    if (value < RATIO_MIN)
      return RATIO_MIN;
    else if (value > RATIO_MAX)
      return RATIO_MAX;
    else
      return value;
  endfunction

  // Decode writes
  assign write_ctrl    = bus_write && bus_address == ADDRESS_CTRL;
  assign write_ratio   = bus_write && bus_address == ADDRESS_RATIO;
  assign write_band    = bus_write && bus_address == ADDRESS_BAND;
  assign write_dac     = bus_write && bus_address == ADDRESS_DAC;
  assign codes_written = rst_n && (write_ratio || write_band || write_dac);

  // Load straps in reset, else take writes
  // These registers have no asynchronous reset. They copy the straps on
  // every falling ref edge while rst_n is low, so ref must run in reset.
  always_ff @(negedge ref_clk)
    if (!rst_n) begin
      enable      <= 1'b0;
      recalibrate <= 1'b0;
      override    <= strap_override;
      ratio       <= clamp_ratio(strap_ratio);
      band        <= strap_band;
      dac         <= strap_dac;
    end else begin
      if (write_ctrl)
        {override, recalibrate, enable} <= bus_write_data[2:0];
      if (write_ratio)
        ratio <= clamp_ratio(bus_write_data[4:0]);
      if (write_band)
        band <= bus_write_data[4:0];
      if (write_dac)
        dac <= bus_write_data[4:0];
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
