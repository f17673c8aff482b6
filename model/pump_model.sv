// Charge pump with its current DAC
module pump_model
  import model_pkg::*;
(
  input  logic       up,
  input  logic       dn,
  input  logic [4:0] dac,
  input  real        cp,
  input  int         sample_serial,
  output real        current,
  output int         serial
);

  initial begin
    current = 0.0;
    serial = 0;
  end

  // Update the current on every input edge and on each new cp voltage
  // A change below a part in 1e9 is dropped, so the filter and the pump
  // do not wake each other without end.
  always @(up or dn or dac or sample_serial or active_serial) begin
    real next, change;
    next = active.pump_leak_a;
    if (up)
      next += active.up_current(dac, cp);
    if (dn)
      next -= active.dn_current(dac, cp);
    change = next - current;
    if (change > 1e-9 * (current < 0.0 ? -current : current) + 1e-18
        || change < -1e-9 * (current < 0.0 ? -current : current) - 1e-18) begin
      current = next;
      serial++;
    end
  end

endmodule
