// Logic wrapper for d_cosim
module logic_cosim (
  input  logic [31:0] pins_in,
  output logic [23:0] pins_out
);

  ingra_logic core (
    .ref_clk        (pins_in[31]),
    .fb             (pins_in[30]),
    .near           (pins_in[29]),
    .rst_n          (pins_in[28]),
    .strap_override (pins_in[27]),
    .strap_ratio    (pins_in[26:22]),
    .strap_band     (pins_in[21:17]),
    .strap_dac      (pins_in[16:12]),
    .bus_address    (pins_in[11:9]),
    .bus_write      (pins_in[8]),
    .bus_write_data (pins_in[7:0]),
    .bus_read_data  (),
    .band           (pins_out[23:19]),
    .dac            (pins_out[18:14]),
    .p              (pins_out[13:10]),
    .s0             (pins_out[9]),
    .m0             (pins_out[8]),
    .m1             (pins_out[7]),
    .wide           (pins_out[6]),
    .preset         (pins_out[5]),
    .trim           (pins_out[4]),
    .tap0           (pins_out[3]),
    .tap1           (pins_out[2]),
    .locked         (pins_out[1]),
    .frac           (pins_out[0])
  );

endmodule
