// Loop model scenarios
module model_harness;
  import model_pkg::*;
  import ingra_pkg::*;

  localparam real PERIOD = 4e-9;
  localparam real FIRST_FALL = 50e-12;
  localparam real RESET_FALL = 20e-12;
  localparam real SETTLE_WINDOW = 20e-12;
  localparam int SWITCH_CYCLES = 10;
  localparam int FINAL_CYCLES = 10;
  localparam int SETTLED_CYCLES = 50;
  localparam int RATIOS = int'(RATIO_MAX) - int'(RATIO_MIN) + 1;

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

  parameter_set set_a;
  parameter_set set_b;
  string out_folder;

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
    $fdisplay(32'h8000_0002, "model: %s", message);
    $fatal(1, "model: stopped");
  endfunction

  function automatic parameter_set read_set(input string plusarg);
    parameter_set set;
    string path, error;
    if (!$value$plusargs({plusarg, "=%s"}, path))
      fail($sformatf("+%s=FILE is missing", plusarg));
    set = new;
    error = set.load(path);
    if (error != "")
      fail(error);
    return set;
  endfunction

  function automatic real real_plusarg(input string name, input real fallback);
    string text;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    if (!parameter_set::is_number(text))
      fail($sformatf("+%s=%s is not a number", name, text));
    return text.atoreal();
  endfunction

  function automatic int int_plusarg(input string name, input int fallback, input int low, input int high);
    string text;
    int value;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    if (!parameter_set::is_number(text) || text.atoreal() != real'(text.atoi()))
      fail($sformatf("+%s=%s is not a whole number", name, text));
    value = text.atoi();
    if (value < low || value > high)
      fail($sformatf("+%s=%0d is outside %0d to %0d", name, value, low, high));
    return value;
  endfunction

  function automatic int open_csv(input string name, input string header);
    int fd;
    fd = $fopen({out_folder, "/", name}, "w");
    if (fd == 0)
      fail($sformatf("cannot write %s/%s", out_folder, name));
    $fdisplay(fd, header);
    return fd;
  endfunction

  function automatic void report(input string name, input string value);
    $display("%s = %s", name, value);
  endfunction

  function automatic void progress(input string message);
    $display("model: %s", message);
  endfunction

  function automatic string seconds(input real value);
    return value < 0.0 ? "nan" : $sformatf("%.4e", value);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Band whose frequency at the middle tap is nearest a target
  function automatic int nearest_band(input real target_hz);
    int best;
    real error, best_error;
    best = 0;
    best_error = 1e30;
    for (int code = 0; code < 32; code++) begin
      error = magnitude(1.0 / active.ring_period(active.tap_volts[1], active.units(5'(code))) - target_hz);
      if (error < best_error) begin
        best_error = error;
        best = code;
      end
    end
    return best;
  endfunction

  // Software access, driven after the rising edge and taken on the falling one
  task automatic write_register(input logic [2:0] address, input logic [7:0] data, output real taken);
    @(posedge ref_clk);
    #(0.5e-9);
    bus_address = address;
    bus_write_data = data;
    bus_write = 1'b1;
    @(negedge ref_clk);
    taken = $realtime;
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

  // Ask the filter for a sample now
  task automatic take_sample();
    probe++;
  endtask

  // Run the reference from its first rising edge, with a sample at every edge
  task automatic run_reference(input real first_rise);
    #(first_rise - $realtime);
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

  task automatic monitor_clear();
    cycle_reference.delete();
    cycle_feedback.delete();
    cycle_control.delete();
    cycle_rise_integral.delete();
    cycle_fall_integral.delete();
    cycle_locked.delete();
    cycle_wide.delete();
  endtask

  // Record a number of whole cycles from the next rising edge
  task automatic monitor_window(input int cycles);
    monitor_clear();
    @(negedge ref_clk);
    monitoring = 1'b1;
    while (cycle_wide.size() < cycles)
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

  // Mean vctrl over whole cycles, between rising edges
  function automatic real cycle_mean(input int first, input int last);
    return (cycle_rise_integral[last + 1] - cycle_rise_integral[first])
           / (cycle_reference[last + 1] - cycle_reference[first]);
  endfunction

  // Phase step from a preset, entered by the override straps
  task automatic run_step();
    int ratio, band, dac, cycles, fd, lock_cycle, switch_cycle, settle_cycle;
    real control, phase, first_rise, release_time, predicted, previous;
    real mean_before, move, step;
    logic [7:0] status;

    ratio = int_plusarg("ratio", 28, int'(RATIO_MIN), int'(RATIO_MAX));
    band = int_plusarg("band", nearest_band(real'(ratio) / PERIOD), 0, 31);
    dac = int_plusarg("dac", 16, 0, 31);
    control = real_plusarg("vctrl", active.control_for(PERIOD / real'(ratio), active.units(5'(band))));
    phase = real_plusarg("phase", 200e-12);
    cycles = int_plusarg("cycles", 40, 1, 1000000);
    report("scenario", "step");
    report("parameters", set_a.path);
    report("ratio", $sformatf("%0d", ratio));
    report("band", $sformatf("%0d", band));
    report("dac", $sformatf("%0d", dac));
    report("vctrl_v", $sformatf("%.5f", control));

    // preset every capacitor and the follower, strap the codes
    model.loop_filter.preset_all(control);
    model.follower.preset_all(control);
    strap_override = 1'b1;
    strap_ratio = 5'(ratio);
    strap_band = 5'(band);
    strap_dac = 5'(dac);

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
    report("first_rise_s", $sformatf("%.6e", first_rise));

    // run the reference, releasing reset a quarter period before it
    fork
      run_reference(first_rise);
      monitor_cycles();
    join_none
    monitoring = 1'b1;
    #(first_rise - PERIOD / 4.0 - $realtime);
    rst_n = 1'b1;
    fd = open_csv("step_nodes.csv", "cycle,time_s,cp_v,c1_v,vctrl_v,zero_held_v,shunt_held_v,pole_held_v,hold_v");
    for (int cycle = 1; cycle <= cycles + 1; cycle++) begin
      @(negedge ref_clk);
      #(1e-15);
      $fdisplay(fd, "%0d,%.9e,%.7f,%.7f,%.7f,%.7f,%.7f,%.7f,%.7f", cycle, $realtime,
                model.loop_filter.node_voltage(0), model.loop_filter.node_voltage(1),
                model.loop_filter.node_voltage(2), model.loop_filter.node_voltage(3),
                model.loop_filter.node_voltage(4), model.loop_filter.node_voltage(5), model.follower.hold);
    end
    $fclose(fd);
    while (cycle_wide.size() < cycles + 1)
      @(posedge ref_clk);
    monitoring = 1'b0;
    read_register(ADDRESS_STATUS, status);

    // phase error of every cycle
    fd = open_csv("step.csv", "cycle,ref_s,fb_s,error_s,vctrl_v,locked,wide");
    for (int k = 0; k < cycles; k++)
      if (has_feedback(k))
        $fdisplay(fd, "%0d,%.9e,%.9e,%.6e,%.6f,%0d,%0d", k + 1, cycle_reference[k], cycle_feedback[k],
                  phase_error(k), cycle_control[k], cycle_locked[k], cycle_wide[k]);
      else
        $fdisplay(fd, "%0d,%.9e,nan,nan,%.6f,%0d,%0d", k + 1, cycle_reference[k], cycle_control[k],
                  cycle_locked[k], cycle_wide[k]);
    $fclose(fd);

    // count lock and settling from the end, as the transistor bench does
    void'(cycle_reference.pop_back());
    void'(cycle_feedback.pop_back());
    void'(cycle_locked.pop_back());
    void'(cycle_wide.pop_back());
    lock_cycle = lock_held_from() + 1;
    if (lock_cycle == 0)
      lock_cycle = cycles + 1;
    settle_cycle = settled_from(0.0) + 1;
    if (settle_cycle == 0)
      settle_cycle = cycles + 1;

    // cycle of the filter switch and the step of vctrl there
    // Cycle means run between falling edges, since the switch is on one.
    switch_cycle = 0;
    for (int k = 1; k < cycles && switch_cycle == 0; k++)
      if (cycle_wide[k-1] && !cycle_wide[k])
        switch_cycle = k + 1;
    step = 0.0;
    if (switch_cycle > 1) begin
      mean_before = (cycle_fall_integral[switch_cycle - 1] - cycle_fall_integral[switch_cycle - 2]) / PERIOD;
      for (int k = 0; k < SWITCH_CYCLES && switch_cycle + k < cycle_fall_integral.size(); k++) begin
        move = (cycle_fall_integral[switch_cycle + k] - cycle_fall_integral[switch_cycle + k - 1]) / PERIOD
               - mean_before;
        if (magnitude(move) > magnitude(step))
          step = move;
      end
    end

    foreach (cycle_reference[k])
      if (k + 1 == 1 || k + 1 == 10 || k + 1 == 20 || k + 1 == 30 || k + 1 == 40)
        report($sformatf("error_ps_%0d", k + 1), has_feedback(k) ? $sformatf("%.2f", phase_error(k) * 1e12) : "nan");
    report("lock_cycle", $sformatf("%0d", lock_cycle));
    report("switch_cycle", switch_cycle > 0 ? $sformatf("%0d", switch_cycle) : "none");
    report("switch_step_mv", $sformatf("%.4f", step * 1e3));
    report("settle_cycle", $sformatf("%0d", settle_cycle));
    report("final_error_ps", $sformatf("%.2f", settled_error(FINAL_CYCLES) * 1e12));
    report("late_edge_max_fs", $sformatf("%.2f", model.ring.late_edge_max * 1e15));
    report("miscount_spans", $sformatf("%0d", model.ring.miscount_spans));
    report("status", $sformatf("%02h", status));
  endtask

  // Time from the write to the lock that holds to the end of the window
  function automatic real lock_time(input real taken);
    if (lock_held_from() < 0)
      return -1.0;
    return lock_rise > taken ? lock_rise - taken : 0.0;
  endfunction

  function automatic real settle_time(input real taken);
    int first;
    first = settled_from(settled_error(SETTLED_CYCLES));
    return first < 0 ? -1.0 : cycle_reference[first] - taken;
  endfunction

  // Start cold from reset and wait for the sequencer to calibrate
  // Every capacitor starts at 0 V, as at power-up.
  task automatic cold_start(input int limit, output real finished);
    logic [7:0] status;
    real release_time;
    int waited;
    model.loop_filter.preset_all(0.0);
    model.follower.preset_all(0.0);
    strap_override = 1'b0;
    strap_ratio = RATIO_MIN;
    #(RESET_FALL);
    rst_n = 1'b0;
    fork
      run_reference(4e-9);
      monitor_cycles();
    join_none
    release_time = 4e-9 + 2.75 * PERIOD;
    #(release_time - $realtime);
    rst_n = 1'b1;
    progress("reset released, waiting for the calibration");

    // CTRL.enable resets to 1, so software only polls STATUS
    waited = 0;
    status = 8'h00;
    while (!status[1]) begin
      repeat (15) @(posedge ref_clk);
      waited += 16;
      read_register(ADDRESS_STATUS, status);
      if (waited > 4000 && status[7:4] == 4'(STATE_START))
        fail("the RTL has no calibration: STATUS stays in Start after reset with override clear");
      if (waited > limit)
        fail($sformatf("no calibration within %0d reference cycles, STATUS %02h", limit, status));
    end
    finished = $realtime - release_time;
    progress($sformatf("calibrated %.1f us after release", finished * 1e6));
  endtask

  // Lock each ratio in turn by RATIO writes
  task automatic sweep_ratios(input string name, input int window);
    int fd, failures;
    logic [7:0] status;
    real taken, lock_s, settle_s, control, lock_worst, settle_worst, control_low, control_high;
    fd = open_csv(name, "ratio,band,dac,failed,vctrl_v,lock_s,settle_s");
    lock_worst = 0.0;
    settle_worst = 0.0;
    control_low = 1e9;
    control_high = -1e9;
    failures = 0;
    for (int ratio = int'(RATIO_MIN); ratio <= int'(RATIO_MAX); ratio++) begin
      write_register(ADDRESS_RATIO, 8'(ratio), taken);
      monitor_window(window);
      read_register(ADDRESS_STATUS, status);
      lock_s = lock_time(taken);
      settle_s = settle_time(taken);
      control = cycle_mean(window - 1 - SETTLED_CYCLES, window - 2);
      $fdisplay(fd, "%0d,%0d,%0d,%0d,%.5f,%s,%s", ratio, model.band, model.dac, status[2], control,
                seconds(lock_s), seconds(settle_s));
      progress($sformatf("ratio %0d: STATUS %02h, band %0d, dac %0d, vctrl %.4f V, lock %s s, settled %s s",
                         ratio, status, model.band, model.dac, control, seconds(lock_s), seconds(settle_s)));
      if (status[2] || lock_s < 0.0 || settle_s < 0.0)
        failures++;
      else begin
        lock_worst = lock_s > lock_worst ? lock_s : lock_worst;
        settle_worst = settle_s > settle_worst ? settle_s : settle_worst;
        control_low = control < control_low ? control : control_low;
        control_high = control > control_high ? control : control_high;
      end
    end
    $fclose(fd);
    report($sformatf("%s_misses", name.substr(0, name.len() - 5)), $sformatf("%0d", failures));
    report($sformatf("%s_lock_max_s", name.substr(0, name.len() - 5)), seconds(lock_worst));
    report($sformatf("%s_settle_max_s", name.substr(0, name.len() - 5)), seconds(settle_worst));
    report($sformatf("%s_vctrl_low_v", name.substr(0, name.len() - 5)), $sformatf("%.4f", control_low));
    report($sformatf("%s_vctrl_high_v", name.substr(0, name.len() - 5)), $sformatf("%.4f", control_high));
  endtask

  // Ratios of an Eulerian circuit through every ordered pair, from one start
  function automatic void euler_circuit(input int start, output int order[$]);
    int next_to[RATIOS];
    int stack[$];
    int here, there;
    order.delete();
    foreach (next_to[k])
      next_to[k] = 0;
    stack.push_back(start - int'(RATIO_MIN));
    while (stack.size() > 0) begin
      here = stack[stack.size() - 1];
      if (next_to[here] == here)
        next_to[here]++;
      if (next_to[here] < RATIOS) begin
        there = next_to[here];
        next_to[here]++;
        stack.push_back(there);
      end else begin
        order.push_front(here + int'(RATIO_MIN));
        void'(stack.pop_back());
      end
    end
  endfunction

  // Every ordered ratio change, each measured from its write
  task automatic run_changes(input int window);
    int order[$];
    int fd, misses, worst_from, worst_to;
    real taken, lock_s, settle_s, relock, worst, sum;
    euler_circuit(int'(RATIO_MAX), order);
    fd = open_csv("changes.csv", "from,to,lock_s,settle_s,relock_s");
    worst = 0.0;
    worst_from = 0;
    worst_to = 0;
    sum = 0.0;
    misses = 0;
    for (int k = 1; k < order.size(); k++) begin
      write_register(ADDRESS_RATIO, 8'(order[k]), taken);
      monitor_window(window);
      lock_s = lock_time(taken);
      settle_s = settle_time(taken);
      relock = lock_s < 0.0 || settle_s < 0.0 ? -1.0 : (lock_s > settle_s ? lock_s : settle_s);
      $fdisplay(fd, "%0d,%0d,%s,%s,%s", order[k-1], order[k], seconds(lock_s), seconds(settle_s), seconds(relock));
      if (relock < 0.0)
        misses++;
      else begin
        sum += relock;
        if (relock > worst) begin
          worst = relock;
          worst_from = order[k-1];
          worst_to = order[k];
        end
      end
      if (k % 15 == 0)
        progress($sformatf("%0d of %0d changes, worst relock %.3f us", k, order.size() - 1, worst * 1e6));
    end
    $fclose(fd);
    report("changes", $sformatf("%0d", order.size() - 1));
    report("change_misses", $sformatf("%0d", misses));
    report("relock_max_s", seconds(worst));
    report("relock_mean_s", seconds(misses < order.size() - 1 ? sum / (order.size() - 1 - misses) : -1.0));
    report("relock_worst_change", $sformatf("%0d-%0d", worst_from, worst_to));
  endtask

  // Switch every block to the other parameter set
  // A sample on each side of the switch keeps the spans before it on the old set.
  task automatic switch_parameters(input parameter_set set);
    take_sample();
    #(1e-15);
    make_active(set);
    take_sample();
    #(1e-15);
  endtask

  task automatic run_calibrate(input string scenario);
    int window, limit;
    real finished;
    window = int_plusarg("window", scenario == "changes" ? 1000 : 1500, 2 * SETTLED_CYCLES + 2, 1000000);
    limit = int_plusarg("calibration_cycles", 200000, 1000, 10000000);
    report("scenario", scenario);
    report("parameters", set_a.path);
    if (scenario == "drift") begin
      set_b = read_set("params_b");
      report("parameters_b", set_b.path);
    end
    cold_start(limit, finished);
    report("calibration_s", seconds(finished));
    if (scenario == "drift") begin
      sweep_ratios("drift_calibrate.csv", window);
      switch_parameters(set_b);
      progress($sformatf("parameters switched to %s", set_b.path));
      sweep_ratios("drift.csv", window);
    end else begin
      sweep_ratios("calibrate.csv", window);
      if (scenario == "changes")
        run_changes(window);
    end
    report("late_edge_max_fs", $sformatf("%.2f", model.ring.late_edge_max * 1e15));
    report("miscount_spans", $sformatf("%0d", model.ring.miscount_spans));
  endtask

  initial begin
    string scenario;
    if (!$value$plusargs("scenario=%s", scenario))
      scenario = "step";
    if (!$value$plusargs("out=%s", out_folder))
      fail("+out=FOLDER is missing");
    filter_step_s = real_plusarg("filter_step", filter_step_s);
    set_a = read_set("params");
    make_active(set_a);
    case (scenario)
      "step": run_step();
      "calibrate", "changes", "drift": run_calibrate(scenario);
      default: fail($sformatf("unknown scenario %s", scenario));
    endcase
    $finish;
  end

endmodule
