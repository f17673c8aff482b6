// Pump charge per cycle against the lead
module pump_check;
  import model_pkg::*;

  localparam real VOLTS = 0.35;
  localparam logic [4:0] CODE = 5'd16;

  logic up = 1'b0;
  logic dn = 1'b0;
  logic frac = 1'b0;
  logic [4:0] dac = CODE;
  real cp = VOLTS;
  int sample_serial = 0;
  real current;
  int serial;

  pump_model pump (
    .up,
    .dn,
    .frac,
    .dac,
    .cp,
    .sample_serial,
    .current,
    .serial
  );

  // Integrate the current, which holds between its changes
  real charge = 0.0;
  real changed_at = 0.0;
  real held = 0.0;

  function automatic void bring_up_to_date();
    charge += held * ($realtime - changed_at);
    changed_at = $realtime;
    held = current;
  endfunction

  always @(serial)
    bring_up_to_date();

  // Run one reference cycle with the fb edge a lead after the reference edge
  // The reference edge comes 0.5 ns into the cycle, so that an fb edge ahead
  // of it still falls inside. The PFD's paths are as pfd_model gives them:
  // the later one carries pfd_skew_s, and both outputs clear pfd_reset_s
  // after the second rises.
  task automatic run_cycle(input real lead, output real cycle_charge);
    real start, up_delay, dn_delay;
    bring_up_to_date();
    start = charge;
    up_delay = 0.5e-9 + (active.pfd_skew_s < 0.0 ? -active.pfd_skew_s : 0.0);
    dn_delay = 0.5e-9 + lead + (active.pfd_skew_s > 0.0 ? active.pfd_skew_s : 0.0);
    fork
      begin
        #(up_delay);
        up = 1'b1;
      end
      begin
        #(dn_delay);
        dn = 1'b1;
      end
    join
    #(active.pfd_reset_s);
    up = 1'b0;
    dn = 1'b0;
    #(REFERENCE_PERIOD - (up_delay > dn_delay ? up_delay : dn_delay) - active.pfd_reset_s);
    bring_up_to_date();
    cycle_charge = charge - start;
  endtask

  initial begin
    parameter_set set;
    string path, error;
    real lead, cycle_charge, up_current, dn_current;
    if (!$value$plusargs("params=%s", path)) begin
      $display("pump_check: +params=FILE is missing");
      $fatal(1, "pump_check: stopped");
    end
    set = new;
    error = set.load(path);
    if (error != "") begin
      $display("pump_check: %s", error);
      $fatal(1, "pump_check: stopped");
    end
    make_active(set);
    #(1e-9);
    up_current = active.up_current(CODE, VOLTS);
    dn_current = active.dn_current(CODE, VOLTS);
    $display("pump_check: code %0d at %.2f V, up %.4e A, down %.4e A, sink %.4e s", CODE, VOLTS, up_current,
             dn_current, active.sink_s);

    // print the charge of a cycle less the leakage, in seconds of up current
    for (int k = -4; k <= 20; k++) begin
      lead = real'(k) * 0.1e-9;
      frac = 1'b0;
      run_cycle(lead, cycle_charge);
      $display("integer %.4e %.9e", lead, (cycle_charge - active.pump_leak_a * REFERENCE_PERIOD) / up_current);
      frac = 1'b1;
      run_cycle(lead, cycle_charge);
      $display("fractional %.4e %.9e", lead, (cycle_charge - active.pump_leak_a * REFERENCE_PERIOD) / up_current);
    end
    $display("down_over_up %.9e", dn_current / up_current);
    $finish;
  end

endmodule
