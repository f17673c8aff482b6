// Charge pump with its current DAC and offset sink
module pump_model
  import model_pkg::*;
(
  input  logic       up,
  input  logic       dn,
  input  logic       frac,
  input  logic [4:0] dac,
  input  real        cp,
  input  int         sample_serial,
  output real        current,
  output int         serial
);

  real up_rise = -1.0;
  real overlap_scale = 0.0;
  logic overlap = 1'b0;

  initial begin
    current = 0.0;
    serial = 0;
  end

  // Set the overlap current of a cycle from the charge curve
  // With the sink on, the net charge of a cycle in which up leads is the
  // fitted curve at the lead of the reference edge over the fb edge, in
  // seconds of the up current in use. The sink takes its own part over the
  // whole cycle, the up pulse its width, and the overlap of both pulses,
  // which lasts pfd_reset_s, carries the rest.
  always @(posedge up)
    up_rise = $realtime;

  always @(posedge dn)
    if (frac && up && up_rise >= 0.0) begin
      real lead, width;
      width = $realtime - up_rise;
      lead = width - active.pfd_skew_s;
      overlap_scale = (active.charge.value(lead) + active.sink_s - width) / active.pfd_reset_s;
      overlap = 1'b1;
    end

  always @(negedge up or negedge dn) begin
    overlap = 1'b0;
    if (!up)
      up_rise = -1.0;
  end

  // Update the current on every input edge and on each new cp voltage
  // A change below a part in 1e9 is dropped, so the filter and the pump
  // do not wake each other without end.
  always @(up or dn or frac or overlap or dac or sample_serial or active_serial) begin
    real next, change, up_now;
    next = active.pump_leak_a;
    up_now = active.up_current(dac, cp);
    if (frac && overlap)
      next += up_now * overlap_scale;
    else begin
      if (up)
        next += up_now;
      if (dn)
        next -= active.dn_current(dac, cp);
    end
    if (frac)
      next -= up_now * active.sink_s / REFERENCE_PERIOD;
    change = next - current;
    if (change > 1e-9 * (current < 0.0 ? -current : current) + 1e-18
        || change < -1e-9 * (current < 0.0 ? -current : current) - 1e-18) begin
      current = next;
      serial++;
    end
  end

endmodule
