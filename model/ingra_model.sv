// INGRA loop model with its logic
module ingra_model (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       strap_override,
  input  logic [4:0] strap_ratio,
  input  logic [4:0] strap_band,
  input  logic [4:0] strap_dac,
  input  logic [2:0] bus_address,
  input  logic       bus_write,
  input  logic [7:0] bus_write_data,
  output logic [7:0] bus_read_data,
  input  int         probe,
  output logic       fb,
  output logic       locked,
  output logic       wide,
  output real        vctrl,
  output real        vctrl_mean,
  output real        sample_span,
  output int         sample_serial
);

  logic near, up, dn;
  logic [4:0] band, dac;
  logic [3:0] p;
  logic s0, m1, m0, preset, trim, tap1, tap0, frac;
  int ring_request, follower_request;
  real sample_time, cp, mid, hold, pump_current, count_phase, count_rate;
  int pump_serial;

  ingra_logic logic_core (
    .ref_clk,
    .fb,
    .near,
    .rst_n,
    .strap_override,
    .strap_ratio,
    .strap_band,
    .strap_dac,
    .bus_address,
    .bus_write,
    .bus_write_data,
    .bus_read_data,
    .band,
    .dac,
    .p,
    .s0,
    .m0,
    .m1,
    .wide,
    .preset,
    .trim,
    .tap0,
    .tap1,
    .frac,
    .locked
  );

  pfd_model detector (
    .ref_clk,
    .fb,
    .m1,
    .m0,
    .up,
    .dn,
    .near
  );

  pump_model pump (
    .up,
    .dn,
    .frac,
    .dac,
    .cp,
    .sample_serial,
    .current (pump_current),
    .serial  (pump_serial)
  );

  filter_model loop_filter (
    .wide,
    .preset,
    .trim,
    .pump_current,
    .pump_serial,
    .hold,
    .ring_request,
    .follower_request,
    .probe,
    .cp,
    .mid,
    .vctrl,
    .vctrl_mean,
    .sample_time,
    .sample_span,
    .sample_serial
  );

  follower_model follower (
    .tap1,
    .tap0,
    .vin (mid),
    .sample_time,
    .sample_span,
    .sample_serial,
    .hold,
    .request (follower_request)
  );

  ring_model ring (
    .band,
    .p,
    .s0,
    .vctrl,
    .vctrl_mean,
    .sample_time,
    .sample_span,
    .sample_serial,
    .fb,
    .request (ring_request),
    .count_phase,
    .count_rate
  );

endmodule
