// INGRA loop logic
module ingra_logic
  import ingra_pkg::*;
(
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       near,
  input  logic       rst_n,

  input  logic       strap_override,
  input  logic [4:0] strap_ratio,
  input  logic [4:0] strap_band,
  input  logic [4:0] strap_dac,

  input  logic [2:0] bus_address,
  input  logic       bus_write,
  input  logic [7:0] bus_write_data,
  output logic [7:0] bus_read_data,

  output logic [4:0] band,
  output logic [4:0] dac,
  output logic [3:0] p,
  output logic       s0,
  output logic       m0,
  output logic       m1,
  output logic       wide,
  output logic       preset,
  output logic       trim,
  output logic       tap0,
  output logic       tap1,
  output logic       frac,
  output logic       locked
);

  loop_state_t state, state_next;
  logic straps_loading, straps_selected;
  logic enable, recalibrate, override, recalibrate_taken;
  logic [4:0] ratio, ratio_next, ratio_in_use, write_code;
  logic write_ratio, write_band, write_dac;
  logic calibrated, failed;
  logic restart, lock_next, detector_locked;
  logic [5:0] edge_count;
  logic [4:0] band_code, dac_code, strap_ratio_clamped;
  logic [7:0] read_data;
  logic [6:0] settings;
  logic fractional, write_fraction, modulate, frac_setting;
  logic [15:0] fraction;
  logic [3:0] modulated_p;
  logic modulated_s0;
  logic [4:0] divider_integer;
  logic divider_modulated;

  // Registers
  ingra_registers registers (
    .ref_clk,
    .rst_n,
    .strap_override,
    .strap_ratio,
    .bus_address,
    .bus_write,
    .bus_write_data,
    .bus_read_data (read_data),
    .band          (band_code),
    .dac           (dac_code),
    .locked        (detector_locked),
    .calibrated,
    .failed,
    .state,
    .recalibrate_taken,
    .straps_loading,
    .enable,
    .recalibrate,
    .override,
    .ratio,
    .ratio_next,
    .write_ratio,
    .write_band,
    .write_dac,
    .write_code,
    .fractional,
    .fraction,
    .write_fraction
  );

  // Lock detector
  lock_detector detector (
    .ref_clk,
    .fb,
    .rst_n,
    .near,
    .fractional,
    .restart,
    .lock_next,
    .locked (detector_locked),
    .edge_count
  );

  // Sequencer
  sequencer control (
    .ref_clk,
    .rst_n,
    .straps_loading,
    .strap_band,
    .strap_dac,
    .enable,
    .recalibrate,
    .override,
    .ratio,
    .ratio_next,
    .write_ratio,
    .write_band,
    .write_dac,
    .write_code,
    .fractional,
    .fraction,
    .write_fraction,
    .edge_count,
    .lock_next,
    .state,
    .state_next,
    .restart,
    .recalibrate_taken,
    .band         (band_code),
    .dac          (dac_code),
    .ratio_in_use,
    .modulate,
    .calibrated,
    .failed
  );

  // Filter and pump settings
  filter_control settings_control (
    .ref_clk,
    .rst_n,
    .state_next,
    .fractional,
    .wide     (settings[6]),
    .preset   (settings[5]),
    .trim     (settings[4]),
    .tap1     (settings[3]),
    .tap0     (settings[2]),
    .m1       (settings[1]),
    .m0       (settings[0]),
    .frac     (frac_setting)
  );

  // Fractional-N modulator
  frac_modulator modulator (
    .ref_clk,
    .fb,
    .rst_n,
    .fractional,
    .ratio,
    .fraction,
    .p  (modulated_p),
    .s0 (modulated_s0)
  );

  // Drive the outputs from the straps in reset
  // rst_n selects directly, so every output is known from the assertion of
  // reset, before any edge. The registers hold the same values from the
  // first edge after release, so the switch back makes no step.
  assign strap_ratio_clamped = clamp_ratio(strap_ratio);
  assign straps_selected = !rst_n || straps_loading;

  // Put the modulator's P and S one multiplexer from the ports
  // Their settling after the falling fb edge is the tightest path in the fb
  // domain, so the strap and integer choices are made ahead of it.
  assign divider_integer   = straps_selected ? strap_ratio_clamped : ratio_in_use;
  assign divider_modulated = !straps_selected && modulate;

  assign band          = straps_selected ? strap_band : band_code;
  assign dac           = straps_selected ? strap_dac : dac_code;
  assign {p, s0}       = divider_modulated ? {modulated_p, modulated_s0} : divider_integer;
  assign {wide, preset, trim, tap1, tap0, m1, m0}
                       = straps_selected ? 7'b1000000 : settings;
  assign frac          = !straps_selected && frac_setting;
  assign locked        = !straps_selected && detector_locked;
  assign bus_read_data = straps_selected ? 8'd0 : read_data;

endmodule
