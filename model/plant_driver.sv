// Loop model plant and its reference
module plant_driver #(
  parameter string NAME = "model"
);
  import model_pkg::*;
  import ingra_pkg::*;
  import bench_pkg::*;

  logic ref_clk = 1'b1;
  logic rst_n = 1'b1;
  logic strap_override = 1'b0;
  logic [4:0] strap_ratio = 5'd28;
  logic [4:0] strap_band = 5'd16;
  logic [4:0] strap_dac = 5'd16;
  logic [2:0] bus_address = ADDRESS_STATUS;
  logic bus_write = 1'b0;
  logic [7:0] bus_write_data = 8'd0;
  logic [7:0] bus_read_data;
  int probe = 0;
  logic fb, locked, wide;
  real vctrl, vctrl_mean, sample_span;
  int sample_serial;

  ingra_model model (
    .ref_clk,
    .rst_n,
    .strap_override,
    .strap_ratio,
    .strap_band,
    .strap_dac,
    .bus_address,
    .bus_write,
    .bus_write_data,
    .bus_read_data,
    .probe,
    .fb,
    .locked,
    .wide,
    .vctrl,
    .vctrl_mean,
    .sample_span,
    .sample_serial
  );

  // Running integral of vctrl and the latest fb edges
  real vctrl_integral = 0.0;
  real fb_recent[$];
  real lock_rise = -1.0;

  always @(sample_serial)
    vctrl_integral += vctrl_mean * sample_span;

  always @(posedge fb) begin
    fb_recent.push_back($realtime);
    if (fb_recent.size() > 16)
      void'(fb_recent.pop_front());
  end

  always @(posedge locked)
    lock_rise = $realtime;

  // One record a reference cycle while monitoring
  bit monitoring = 1'b0;
  real cycle_reference[$];
  real cycle_feedback[$];
  real cycle_control[$];
  real cycle_rise_integral[$];
  real cycle_fall_integral[$];
  bit cycle_locked[$];
  bit cycle_wide[$];

  // Stop with a message and a non-zero exit
  function automatic void fail(input string message);
    $fdisplay(32'h8000_0002, "%s: %s", NAME, message);
    $fatal(1, "%s: stopped", NAME);
  endfunction

  function automatic void progress(input string message);
    $display("%s: %s", NAME, message);
  endfunction

  // Read a parameter file, stopping at its first error
  function automatic parameter_set load_set(input string path);
    parameter_set set;
    string error;
    set = new;
    error = set.load(path);
    if (error != "")
      fail(error);
    return set;
  endfunction

  // Switch every block to another set
  // A sample on each side of the switch keeps the spans before it on the old set.
  task automatic switch_parameters(input parameter_set set);
    take_sample();
    #(1e-15);
    make_active(set);
    take_sample();
    #(1e-15);
  endtask

  // Preset every filter node and the follower
  function automatic void preset(input real volts);
    model.loop_filter.preset_all(volts);
    model.follower.preset_all(volts);
  endfunction

  function automatic void set_straps(input logic override, input logic [4:0] ratio, input logic [4:0] band,
                                     input logic [4:0] dac);
    strap_override = override;
    strap_ratio = ratio;
    strap_band = band;
    strap_dac = dac;
  endfunction

  // Software access, driven after the rising edge and taken on the falling one
  real written_at = 0.0;

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(posedge ref_clk);
    #(0.5e-9);
    bus_address = address;
    bus_write_data = data;
    bus_write = 1'b1;
    @(negedge ref_clk);
    written_at = $realtime;
    #(0.5e-9);
    bus_write = 1'b0;
    bus_address = ADDRESS_STATUS;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(posedge ref_clk);
    #(0.5e-9);
    bus_address = address;
    @(negedge ref_clk);
    #(0.5e-9);
    data = bus_read_data;
    bus_address = ADDRESS_STATUS;
  endtask

  // Wait for a count of falling edges
  task automatic wait_edges(input int edges);
    repeat (edges) @(negedge ref_clk);
  endtask

  // Ask the filter for a sample now
  task automatic take_sample();
    probe++;
  endtask

  // Run the reference from its first rising edge, with a sample at every edge
  task automatic run_reference(input real rise_time);
    #(rise_time - $realtime);
    forever begin
      ref_clk = 1'b1;
      take_sample();
      #(PERIOD / 2.0);
      ref_clk = 1'b0;
      take_sample();
      #(PERIOD / 2.0);
    end
  endtask

  // Record each cycle: fb edge nearest the reference edge, vctrl, flags
  // locked and wide are read 0.1 ns before the next rising edge, as the
  // transistor bench reads them.
  task automatic monitor_cycles();
    real reference, nearest, rise_integral, control;
    forever begin
      @(posedge ref_clk);
      reference = $realtime;
      #(1e-15);
      rise_integral = vctrl_integral;
      control = vctrl;
      @(negedge ref_clk);
      #(1e-15);
      nearest = -1.0;
      foreach (fb_recent[k])
        if (magnitude(fb_recent[k] - reference) < PERIOD / 2.0
            && (nearest < 0.0 || magnitude(fb_recent[k] - reference) < magnitude(nearest - reference)))
          nearest = fb_recent[k];
      if (monitoring) begin
        cycle_reference.push_back(reference);
        cycle_feedback.push_back(nearest);
        cycle_control.push_back(control);
        cycle_rise_integral.push_back(rise_integral);
        cycle_fall_integral.push_back(vctrl_integral);
      end
      #(PERIOD / 2.0 - 0.1e-9 - 1e-15);
      if (monitoring) begin
        cycle_locked.push_back(locked);
        cycle_wide.push_back(wide);
      end
    end
  endtask

  // Start the reference and the cycle records
  task automatic start_reference(input real rise_time);
    fork
      run_reference(rise_time);
      monitor_cycles();
    join_none
  endtask

  // Record a number of whole cycles from the next rising edge
  task automatic monitor_window(input int cycles);
    cycle_reference.delete();
    cycle_feedback.delete();
    cycle_control.delete();
    cycle_rise_integral.delete();
    cycle_fall_integral.delete();
    cycle_locked.delete();
    cycle_wide.delete();
    @(negedge ref_clk);
    monitoring = 1'b1;
    while (cycle_locked.size() < cycles)
      @(posedge ref_clk);
    monitoring = 1'b0;
  endtask

  function automatic bit has_feedback(input int k);
    return cycle_feedback[k] >= 0.0;
  endfunction

  function automatic real phase_error(input int k);
    return cycle_feedback[k] - cycle_reference[k];
  endfunction

  // First 0-based cycle from which locked holds to the end, or -1
  function automatic int lock_held_from();
    int first;
    first = -1;
    for (int k = cycle_locked.size() - 1; k >= 0 && cycle_locked[k]; k--)
      first = k;
    return first;
  endfunction

  // Mean phase error of the last cycles, as the settled value
  function automatic real settled_error(input int cycles);
    real sum;
    int counted;
    sum = 0.0;
    counted = 0;
    for (int k = cycle_feedback.size() - cycles; k < cycle_feedback.size(); k++)
      if (k >= 0 && has_feedback(k)) begin
        sum += phase_error(k);
        counted++;
      end
    return counted > 0 ? sum / counted : 0.0;
  endfunction

  // First 0-based cycle from which the error stays within the window of a level, or -1
  function automatic int settled_from(input real level);
    int first;
    first = -1;
    for (int k = cycle_feedback.size() - 1;
         k >= 0 && has_feedback(k) && magnitude(phase_error(k) - level) <= SETTLE_WINDOW; k--)
      first = k;
    return first;
  endfunction

  // Time from an event to the cycle from which the error stays settled, or -1
  function automatic real settle_time(input real taken);
    int first;
    first = settled_from(settled_error(SETTLED_CYCLES));
    return first < 0 ? -1.0 : cycle_reference[first] - taken;
  endfunction

  // Mean vctrl over whole cycles, between rising edges
  function automatic real cycle_mean(input int first, input int last);
    return (cycle_rise_integral[last + 1] - cycle_rise_integral[first])
           / (cycle_reference[last + 1] - cycle_reference[first]);
  endfunction

  // Phase step from a preset, entered by the override straps
  real first_rise = -1.0;

  task automatic start_step(input int ratio, input logic [4:0] band, input logic [4:0] dac, input real control,
                            input real phase);
    real predicted, previous, release_time;
    preset(control);
    set_straps(1'b1, 5'(ratio), band, dac);

    // load the straps on one falling edge in reset
    #(RESET_FALL);
    rst_n = 1'b0;
    #(FIRST_FALL - RESET_FALL);
    ref_clk = 1'b0;
    #(10e-12);
    take_sample();
    #(1e-15);

    // place the first reference edge ahead of an fb edge
    // vctrl holds still with the pump off, so the count rate gives the edges.
    first_rise = -1.0;
    previous = -1.0;
    for (int k = 1; k < 100 && first_rise < 0.0; k++) begin
      predicted = $realtime + (real'(k * ratio) - model.count_phase) / model.count_rate;
      release_time = predicted - phase - PERIOD / 4.0;
      if (release_time > FIRST_FALL + 0.4e-9 && (previous < 0.0 || previous < release_time - 0.1e-9))
        first_rise = predicted - phase;
      previous = predicted;
    end
    if (first_rise < 0.0)
      fail("no fb edge leaves room for the reference and the release");

    // run the reference, releasing reset a quarter period before it
    start_reference(first_rise);
    monitoring = 1'b1;
    #(first_rise - PERIOD / 4.0 - $realtime);
    rst_n = 1'b1;
  endtask

endmodule
