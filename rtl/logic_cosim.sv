// Logic wrapper for d_cosim
module logic_cosim
  import ingra_pkg::*;
(
  input  logic [19:0] pins_in,
  output logic [22:0] pins_out
);

  // The software port is idle in co-simulation
  ingra_logic core (
    .ref_clk        (pins_in[19]),
    .fb             (pins_in[18]),
    .near           (pins_in[17]),
    .rst_n          (pins_in[16]),
    .strap_override (pins_in[15]),
    .strap_ratio    (pins_in[14:10]),
    .strap_band     (pins_in[9:5]),
    .strap_dac      (pins_in[4:0]),
    .bus_address    (ADDRESS_CTRL),
    .bus_write      (1'b0),
    .bus_write_data (8'd0),
    .bus_read_data  (),
    .band           (pins_out[22:18]),
    .dac            (pins_out[17:13]),
    .p              (pins_out[12:9]),
    .s0             (pins_out[8]),
    .m0             (pins_out[7]),
    .m1             (pins_out[6]),
    .wide           (pins_out[5]),
    .preset         (pins_out[4]),
    .trim           (pins_out[3]),
    .tap0           (pins_out[2]),
    .tap1           (pins_out[1]),
    .locked         (pins_out[0])
  );

endmodule
