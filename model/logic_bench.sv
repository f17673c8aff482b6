// Logic bench around the loop model
module logic_bench;
  import model_pkg::*;
  import ingra_pkg::*;

  localparam real PERIOD = 4e-9;
  localparam real REFERENCE_HZ = 250e6;
  localparam real FIRST_FALL = 50e-12;
  localparam real RESET_FALL = 20e-12;
  localparam int RATIOS = int'(RATIO_MAX) - int'(RATIO_MIN) + 1;

  // Limits
  localparam real RELOCK_LIMIT_S = 3e-6;
  localparam real SETTLE_BAND_S = 20e-12;
  localparam real CONTROL_LOW_V = 0.25;
  localparam real CONTROL_HIGH_V = 0.45;
  localparam int OVERRIDE_LOCK_CYCLE = 19;
  localparam int TIMER_EDGES = 1000;
  localparam int START_WAIT_EDGES = 500;
  localparam int PASS_LIMIT_EDGES = 60000;

  // A band count resolves 1 in 256, so a band that lies within one count
  // of the nearest is as good a pick.
  localparam real COUNT_RESOLUTION = 1.0 / 256.0;

  // Plant settings and lengths of the cases
  // A change is watched past the 1000-edge Acquire timer, so that a re-search
  // it would cause shows within its own window.
  localparam real SLIP_OFFSET = 0.005;
  localparam real FAR_OFFSET = 0.03;
  localparam int OVERRIDE_PHASE_PS = 200;
  localparam int OVERRIDE_CYCLES = 40;
  localparam int SWEEP_CYCLES = 1500;
  localparam int SETTLED_CYCLES = 50;
  localparam int CHANGE_CYCLES = 1010;
  localparam int STEP_COUNT = 20;
  localparam int HOLD_CYCLES = 1100;
  localparam int CLOSE_WRITE_EDGES = 975;
  localparam int FORCED_CYCLES = 5000;
  localparam int FAILED_HOLD_CYCLES = 300;
  localparam int RESET_HOLD_EDGES = 10;

  // Band 0 of the slowed ring sits between the search limits of ratios 26 and 27
  localparam int UNREACHED_LOW = 27;
  localparam real SEARCH_PASS_LIMIT = real'(SEARCH_TARGET - BAND_ERROR_LIMIT) / real'(SEARCH_TARGET);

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

  parameter_set fitted;
  string set_name;

  // Case results
  string case_name = "";
  int case_checks = 0;
  int case_failures = 0;
  int checks = 0;
  int failures = 0;

  function automatic void fail(input string message);
    $fdisplay(32'h8000_0002, "logic: %s", message);
    $fatal(1, "logic: stopped");
  endfunction

  function automatic void progress(input string message);
    $display("logic: %s", message);
  endfunction

  function automatic void begin_case(input string name);
    case_name = name;
    case_checks = 0;
    case_failures = 0;
    progress($sformatf("case %s", name));
  endfunction

  function automatic void check(input bit pass, input string what);
    case_checks++;
    checks++;
    if (!pass) begin
      case_failures++;
      failures++;
      $display("miss %s: %s", case_name, what);
    end
  endfunction

  function automatic void end_case();
    $display("case %s = %s, %0d checks, %0d failed", case_name, case_failures == 0 ? "pass" : "FAIL",
             case_checks, case_failures);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic string microseconds(input real value);
    return value < 0.0 ? "none" : $sformatf("%.3f us", value * 1e6);
  endfunction

  // Events of the logic
  int research_entries = 0;
  real research_entry = -1.0;
  int failed_rises = 0;
  real failed_rise = -1.0;
  int lock_rises = 0;
  real lock_rise = -1.0;
  real calibrated_rise = -1.0;
  real vctrl_integral = 0.0;
  real fb_recent[$];

  // Sample the state just after each falling edge, where it changes
  loop_state_t state_before = STATE_START;

  always @(negedge ref_clk) begin
    #(1e-15);
    if (model.logic_core.state == STATE_RESEARCH && state_before != STATE_RESEARCH) begin
      research_entries++;
      research_entry = $realtime - 1e-15;
    end
    state_before = model.logic_core.state;
  end

  always @(posedge model.logic_core.failed) begin
    failed_rises++;
    failed_rise = $realtime;
  end

  always @(posedge locked) begin
    lock_rises++;
    lock_rise = $realtime;
  end

  always @(posedge model.logic_core.calibrated)
    calibrated_rise = $realtime;

  // Record the trim difference of each ratio, mid-cycle
  int trim_difference[RATIOS];

  always @(posedge ref_clk)
    if (model.logic_core.control.divide_start)
      trim_difference[4'(model.logic_core.control.calibrate_ratio - RATIO_MIN)]
        = int'(model.logic_core.control.count_up) - int'(model.logic_core.control.window_count);

  always @(sample_serial)
    vctrl_integral += vctrl_mean * sample_span;

  always @(posedge fb) begin
    fb_recent.push_back($realtime);
    if (fb_recent.size() > 16)
      void'(fb_recent.pop_front());
  end

  // Reset values of the outputs
  int reset_samples = 0;
  int reset_wrong = 0;

  function automatic bit outputs_at_reset();
    return model.band == strap_band && model.dac == strap_dac
           && {model.p, model.s0} == clamp_ratio(strap_ratio)
           && {wide, model.preset, model.trim, model.tap1, model.tap0, model.m1, model.m0} == 7'b1000000
           && !locked && bus_read_data == 8'd0;
  endfunction

  // Read the outputs 1 fs after a change, once every net of the time step has settled.
  always @(model.band or model.dac or model.p or model.s0 or wide or model.preset or model.trim
           or model.tap1 or model.tap0 or model.m1 or model.m0 or locked or bus_read_data or rst_n) begin
    #(1e-15);
    if (!rst_n) begin
      reset_samples++;
      if (!outputs_at_reset())
        reset_wrong++;
    end
  end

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

  task automatic wait_edges(input int edges);
    repeat (edges) @(negedge ref_clk);
  endtask

  task automatic take_sample();
    probe++;
  endtask

  // Reference clock from its first rising edge, a sample at every edge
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

  // Record each cycle (fb edge nearest the reference edge, vctrl, locked)
  bit monitoring = 1'b0;
  real cycle_reference[$];
  real cycle_feedback[$];
  real cycle_integral[$];
  bit cycle_locked[$];

  task automatic monitor_cycles();
    real reference, nearest, integral;
    forever begin
      @(posedge ref_clk);
      reference = $realtime;
      #(1e-15);
      integral = vctrl_integral;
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
        cycle_integral.push_back(integral);
      end

      // locked is read 0.1 ns before the next rising edge
      #(PERIOD / 2.0 - 0.1e-9 - 1e-15);
      if (monitoring)
        cycle_locked.push_back(locked);
    end
  endtask

  task automatic monitor_window(input int cycles);
    cycle_reference.delete();
    cycle_feedback.delete();
    cycle_integral.delete();
    cycle_locked.delete();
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

  // First cycle from which locked holds to the end of the window, or -1
  function automatic int lock_held_from(input int cycles);
    int first;
    first = -1;
    for (int k = cycles - 1; k >= 0 && cycle_locked[k]; k--)
      first = k;
    return first;
  endfunction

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

  function automatic int settled_from(input real level);
    int first;
    first = -1;
    for (int k = cycle_feedback.size() - 1;
         k >= 0 && has_feedback(k) && magnitude(phase_error(k) - level) <= SETTLE_BAND_S; k--)
      first = k;
    return first;
  endfunction

  // Mean vctrl over whole cycles, between rising edges
  function automatic real cycle_mean(input int first, input int last);
    return (cycle_integral[last + 1] - cycle_integral[first])
           / (cycle_reference[last + 1] - cycle_reference[first]);
  endfunction

  // Time from a write to the lock that holds to the end of the window
  function automatic real lock_time(input real taken);
    if (!locked || lock_rise < taken)
      return -1.0;
    return lock_rise - taken;
  endfunction

  // Wait for a lock declared after an event, up to the relock limit
  task automatic wait_lock(input real since, output real lock_s);
    lock_s = -1.0;
    while (lock_s < 0.0 && $realtime - since < RELOCK_LIMIT_S) begin
      @(negedge ref_clk);
      #(1e-15);
      if (locked && lock_rise >= since)
        lock_s = lock_rise - since;
    end
  endtask

  function automatic int edges_between(input real from, input real to);
    return int'((to - from) / PERIOD);
  endfunction

  // Ring frequency at the search voltage, the 1/2 tap as the follower holds it
  function automatic real search_hz(input logic [4:0] band);
    return 1.0 / active.ring_period(active.tap_volts[1] + active.follower_offset_v, active.units(band));
  endfunction

  function automatic int nearest_band(input real target_hz);
    int best;
    best = 0;
    for (int code = 1; code < 32; code++)
      if (magnitude(search_hz(5'(code)) - target_hz) < magnitude(search_hz(5'(best)) - target_hz))
        best = code;
    return best;
  endfunction

  // Test plant: switch every block to another set, a sample on each side
  task automatic switch_parameters(input parameter_set set);
    take_sample();
    #(1e-15);
    make_active(set);
    take_sample();
    #(1e-15);
  endtask

  function automatic parameter_set reload(input parameter_set base);
    parameter_set set;
    string error;
    set = new;
    error = set.load(base.path);
    if (error != "")
      fail(error);
    return set;
  endfunction

  // Test plant: a ring held at one frequency whatever vctrl and band
  function automatic parameter_set forced_ring(input parameter_set base, input real frequency);
    parameter_set set;
    string error;
    set = reload(base);
    for (int k = 0; k < TABLE_POINTS; k++) begin
      set.ring_t0[k] = 1.0 / frequency;
      set.ring_unit[k] = 1.0 / frequency;
    end
    for (int k = 0; k < BAND_BITS; k++)
      set.ring_weights[k] = 0.0;
    error = set.check();
    if (error != "")
      fail(error);
    return set;
  endfunction

  // Test plant: a ring slowed until band 0 at the search voltage is too slow for ratio 27
  function automatic parameter_set slowed_ring(input parameter_set base, output real band0_hz);
    parameter_set set;
    string error;
    real scale;
    band0_hz = (real'(UNREACHED_LOW) - 0.5) * REFERENCE_HZ * SEARCH_PASS_LIMIT;
    scale = search_hz(0) / band0_hz;
    set = reload(base);
    for (int k = 0; k < TABLE_POINTS; k++) begin
      set.ring_t0[k] *= scale;
      set.ring_unit[k] *= scale;
    end
    error = set.check();
    if (error != "")
      fail(error);
    return set;
  endfunction

  // Reset with straps, every filter node and the follower at 0 V as at power-up
  task automatic power_up(input logic [4:0] ratio, input logic [4:0] band, input logic [4:0] dac,
                          output real release_time);
    @(posedge ref_clk);
    #(0.5e-9);
    strap_override = 1'b0;
    strap_ratio = ratio;
    strap_band = band;
    strap_dac = dac;
    rst_n = 1'b0;
    take_sample();
    #(1e-15);
    model.loop_filter.preset_all(0.0);
    model.follower.preset_all(0.0);
    repeat (3) @(negedge ref_clk);
    #(1e-9);
    rst_n = 1'b1;
    release_time = $realtime;
  endtask

  // Poll STATUS until calibrated, giving up after a count of edges
  task automatic wait_calibrated(input real since, output real taken_s);
    logic [7:0] status;
    int waited;
    waited = 0;
    status = 8'h00;
    while (!status[1]) begin
      repeat (15) @(posedge ref_clk);
      waited += 16;
      read_register(ADDRESS_STATUS, status);
      if (waited > PASS_LIMIT_EDGES)
        fail($sformatf("%s: no calibration within %0d edges, STATUS %02h", case_name, PASS_LIMIT_EDGES, status));
    end
    taken_s = calibrated_rise - since;
  endtask

  // Codes and failed mark of every ratio, read through RATIO writes
  int clean_band[RATIOS];
  int clean_dac[RATIOS];
  int clean_difference[RATIOS];
  bit clean_read = 1'b0;

  task automatic read_codes(output int bands[RATIOS], output int dacs[RATIOS], output bit marks[RATIOS]);
    logic [7:0] data;
    for (int k = 0; k < RATIOS; k++) begin
      write_register(ADDRESS_RATIO, 8'(k + int'(RATIO_MIN)));
      wait_edges(2);
      read_register(ADDRESS_BAND, data);
      bands[k] = int'(data);
      read_register(ADDRESS_DAC, data);
      dacs[k] = int'(data);
      read_register(ADDRESS_STATUS, data);
      marks[k] = data[2];
    end
  endtask

  // Compare a pass with the clean one
  // A 1024-cycle trim count can differ by one fb edge with the phase at its
  // start, so where a code boundary falls inside that spread two passes keep
  // neighbouring DAC codes. Likewise a band within one count of the nearest is
  // as good a pick, and a pass that keeps such a band trims on it, so its code
  // may move by one step more.
  function automatic void check_codes(input int bands[RATIOS], input int dacs[RATIOS], input bit marks[RATIOS]);
    for (int k = 0; k < RATIOS; k++) begin
      real target;
      bit same_band, near_band;
      int spread;
      target = real'(k + int'(RATIO_MIN)) * REFERENCE_HZ;
      same_band = clean_read && bands[k] == clean_band[k];
      near_band = clean_read && magnitude(search_hz(5'(bands[k])) - target)
                  <= magnitude(search_hz(5'(nearest_band(target))) - target) + target * COUNT_RESOLUTION;
      spread = same_band ? 1 : 2;
      check(!marks[k], $sformatf("ratio %0d is marked failed", k + int'(RATIO_MIN)));
      check((same_band || near_band) && dacs[k] >= clean_dac[k] - spread && dacs[k] <= clean_dac[k] + spread,
            $sformatf("ratio %0d: band %0d, dac %0d (trim difference %0d), against %0d, %0d (%0d) in the clean run",
                      k + int'(RATIO_MIN), bands[k], dacs[k], trim_difference[k], clean_band[k], clean_dac[k],
                      clean_difference[k]));
    end
  endfunction

  // Pump off and no lock over a number of edges
  task automatic watch_failed(input int edges, output int pump_on, output int locked_edges);
    pump_on = 0;
    locked_edges = 0;
    repeat (edges) begin
      @(negedge ref_clk);
      #(1e-15);
      if ({model.m1, model.m0} != 2'b00)
        pump_on++;
      if (locked)
        locked_edges++;
    end
  endtask

  // Override entry from time zero, with a preset and a phase step
  task automatic case_override_entry();
    int band, lock_cycle, wrong_codes;
    real control, phase, first_rise, predicted, previous, release_time;
    logic [7:0] status;

    begin_case("override_entry");
    band = nearest_band(real'(RATIO_MAX) * REFERENCE_HZ);
    control = active.control_for(PERIOD / real'(RATIO_MAX), active.units(5'(band)));
    phase = real'(OVERRIDE_PHASE_PS) * 1e-12;
    model.loop_filter.preset_all(control);
    model.follower.preset_all(control);
    strap_override = 1'b1;
    strap_ratio = RATIO_MAX;
    strap_band = 5'(band);
    strap_dac = DAC_NOMINAL;

    // load the straps on one falling edge in reset
    #(RESET_FALL);
    rst_n = 1'b0;
    #(FIRST_FALL - RESET_FALL);
    ref_clk = 1'b0;
    #(10e-12);
    take_sample();
    #(1e-15);

    // place the first rising edge the phase step ahead of an fb edge
    first_rise = -1.0;
    previous = -1.0;
    for (int k = 1; k < 100 && first_rise < 0.0; k++) begin
      predicted = $realtime + (real'(k * int'(RATIO_MAX)) - model.count_phase) / model.count_rate;
      release_time = predicted - phase - PERIOD / 4.0;
      if (release_time > FIRST_FALL + 0.4e-9 && (previous < 0.0 || previous < release_time - 0.1e-9))
        first_rise = predicted - phase;
      previous = predicted;
    end
    if (first_rise < 0.0)
      fail("no fb edge leaves room for the reference and the release");

    fork
      run_reference(first_rise);
      monitor_cycles();
    join_none
    monitoring = 1'b1;
    #(first_rise - PERIOD / 4.0 - $realtime);
    rst_n = 1'b1;

    // count cycles from the first rising edge
    wrong_codes = 0;
    while (cycle_locked.size() < OVERRIDE_CYCLES) begin
      @(negedge ref_clk);
      #(1e-15);
      if (model.band != 5'(band) || model.dac != DAC_NOMINAL)
        wrong_codes++;
    end
    monitoring = 1'b0;
    lock_cycle = lock_held_from(OVERRIDE_CYCLES) + 1;
    read_register(ADDRESS_STATUS, status);
    progress($sformatf("ratio %0d, band %0d, dac %0d, vctrl %.4f V preset, %.4f V at the end, lock cycle %0d, STATUS %02h",
                       RATIO_MAX, band, DAC_NOMINAL, control, vctrl, lock_cycle, status));
    check(lock_cycle > 0 && lock_cycle <= OVERRIDE_LOCK_CYCLE,
          $sformatf("lock held from cycle %0d, limit %0d", lock_cycle, OVERRIDE_LOCK_CYCLE));
    check(wrong_codes == 0, $sformatf("codes off the straps at %0d edges", wrong_codes));
    check(status == {STATE_LOCKED, 4'b0001}, $sformatf("STATUS %02h at the end, expected 31", status));
    end_case();
  endtask

  // Cold start, calibration and a sweep of every ratio
  task automatic case_cold_start();
    real release_time, calibration_s, taken, lock_s, settle_s, control, target, kept_error, best_error;
    int ratio, nearest, first;
    logic [7:0] status, data;

    begin_case("cold_start");
    power_up(RATIO_MIN, BAND_FIRST, DAC_NOMINAL, release_time);
    wait_calibrated(release_time, calibration_s);
    progress($sformatf("calibrated %.2f us after release", calibration_s * 1e6));
    check(calibration_s > 0.0, "STATUS.calibrated did not rise");

    for (int index = 0; index < RATIOS; index++) begin
      ratio = index + int'(RATIO_MIN);
      write_register(ADDRESS_RATIO, 8'(ratio));
      taken = written_at;
      monitor_window(SWEEP_CYCLES);
      read_register(ADDRESS_STATUS, status);
      read_register(ADDRESS_BAND, data);
      clean_band[index] = int'(data);
      read_register(ADDRESS_DAC, data);
      clean_dac[index] = int'(data);
      lock_s = lock_held_from(SWEEP_CYCLES) < 0 ? -1.0 : lock_time(taken);
      first = settled_from(settled_error(SETTLED_CYCLES));
      settle_s = first < 0 ? -1.0 : cycle_reference[first] - taken;
      control = cycle_mean(SWEEP_CYCLES - 1 - SETTLED_CYCLES, SWEEP_CYCLES - 2);
      target = real'(ratio) * REFERENCE_HZ;
      nearest = nearest_band(target);
      kept_error = magnitude(search_hz(5'(clean_band[index])) - target);
      best_error = magnitude(search_hz(5'(nearest)) - target);
      progress($sformatf("ratio %0d: STATUS %02h, band %0d at %.3f GHz (nearest %0d), dac %0d, vctrl %.4f V, lock %s, settled %s",
                         ratio, status, clean_band[index], search_hz(5'(clean_band[index])) * 1e-9, nearest,
                         clean_dac[index], control, microseconds(lock_s), microseconds(settle_s)));
      check(!status[2], $sformatf("ratio %0d marked failed", ratio));
      check(lock_s >= 0.0 && lock_s <= RELOCK_LIMIT_S,
            $sformatf("ratio %0d lock %s after its write, limit 3 us", ratio, microseconds(lock_s)));
      check(settle_s >= 0.0 && settle_s <= RELOCK_LIMIT_S,
            $sformatf("ratio %0d settled %s after its write, limit 3 us", ratio, microseconds(settle_s)));
      check(control >= CONTROL_LOW_V && control <= CONTROL_HIGH_V,
            $sformatf("ratio %0d vctrl %.4f V, limits 0.25 to 0.45 V", ratio, control));
      check(kept_error <= best_error + target * COUNT_RESOLUTION,
            $sformatf("ratio %0d kept band %0d at %.4f GHz, nearest band %0d at %.4f GHz", ratio,
                      clean_band[index], search_hz(5'(clean_band[index])) * 1e-9, nearest, search_hz(5'(nearest)) * 1e-9));
    end
    clean_difference = trim_difference;
    clean_read = 1'b1;
    end_case();
  endtask

  // Ratios of an Eulerian circuit through every ordered pair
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

  // Every ordered ratio change, each given the timer's length and more
  task automatic case_changes();
    int order[$];
    int researches, failed_before, worst_from, worst_to;
    real taken, lock_s, worst;

    begin_case("changes");
    euler_circuit(int'(RATIO_MAX), order);
    worst = 0.0;
    worst_from = 0;
    worst_to = 0;
    for (int k = 1; k < order.size(); k++) begin
      researches = research_entries;
      failed_before = failed_rises;
      write_register(ADDRESS_RATIO, 8'(order[k]));
      taken = written_at;
      wait_edges(CHANGE_CYCLES);
      lock_s = lock_time(taken);
      check(lock_s >= 0.0 && lock_s <= RELOCK_LIMIT_S,
            $sformatf("%0d to %0d: lock %s after the write, limit 3 us", order[k-1], order[k], microseconds(lock_s)));
      check(failed_rises == failed_before, $sformatf("%0d to %0d: STATUS.failed set", order[k-1], order[k]));
      check(research_entries == researches, $sformatf("%0d to %0d: band re-search", order[k-1], order[k]));
      if (lock_s > worst) begin
        worst = lock_s;
        worst_from = order[k-1];
        worst_to = order[k];
      end
      if (k % 30 == 0)
        progress($sformatf("%0d of %0d changes, slowest lock %s (%0d to %0d)", k, order.size() - 1,
                           microseconds(worst), worst_from, worst_to));
    end
    progress($sformatf("%0d changes, slowest lock %s (%0d to %0d)", order.size() - 1, microseconds(worst),
                       worst_from, worst_to));
    end_case();
  endtask

  // A new ratio written as soon as each lock is declared
  task automatic case_step_at_lock();
    int ratio, direction, researches, failed_before;
    real taken, lock_s, worst;

    begin_case("step_at_lock");
    researches = research_entries;
    failed_before = failed_rises;
    ratio = 21;
    direction = 1;
    worst = 0.0;
    for (int step = 0; step < STEP_COUNT; step++) begin
      if (ratio + direction > int'(RATIO_MAX) || ratio + direction < int'(RATIO_MIN))
        direction = -direction;
      ratio += direction;
      write_register(ADDRESS_RATIO, 8'(ratio));
      taken = written_at;
      wait_lock(taken, lock_s);
      check(lock_s >= 0.0, $sformatf("step %0d to ratio %0d: no lock within 3 us", step + 1, ratio));
      worst = lock_s > worst ? lock_s : worst;
      if (lock_s < 0.0)
        break;
    end

    // hold the last lock past the timer
    wait_edges(HOLD_CYCLES);
    progress($sformatf("%0d steps, slowest lock %s, %0d re-searches", STEP_COUNT, microseconds(worst),
                       research_entries - researches));
    check(locked, "lock lost after the last step");
    check(research_entries == researches, $sformatf("%0d band re-searches", research_entries - researches));
    check(failed_rises == failed_before, "STATUS.failed set");
    end_case();
  endtask

  // A second RATIO write 3.9 us after the first
  task automatic case_close_writes();
    int researches, failed_before;
    real first_taken, taken, lock_s;

    begin_case("close_writes");
    write_register(ADDRESS_RATIO, 8'd20);
    first_taken = written_at;
    wait_edges(CLOSE_WRITE_EDGES - 1);
    researches = research_entries;
    failed_before = failed_rises;
    write_register(ADDRESS_RATIO, 8'd24);
    taken = written_at;
    wait_edges(CHANGE_CYCLES);
    lock_s = lock_time(taken);
    progress($sformatf("second write %.3f us after the first, lock %s after it, %0d re-searches",
                       (taken - first_taken) * 1e6, microseconds(lock_s), research_entries - researches));
    check(lock_s >= 0.0 && lock_s <= RELOCK_LIMIT_S,
          $sformatf("lock %s after the second write, limit 3 us", microseconds(lock_s)));
    check(research_entries == researches, "band re-search after the second write");
    check(failed_rises == failed_before, "STATUS.failed set");
    end_case();
  endtask

  // CTRL.enable cleared, then set again
  task automatic case_enable();
    int pump_on, not_start, start_edges, researches, searches;
    real taken, lock_s;
    logic [7:0] status;

    begin_case("enable");
    researches = research_entries;
    write_register(ADDRESS_CTRL, 8'h00);
    taken = written_at;
    not_start = 0;
    pump_on = 0;
    repeat (200) begin
      @(negedge ref_clk);
      #(1e-15);
      if (model.logic_core.state != STATE_START)
        not_start++;
      if ({model.m1, model.m0} != 2'b00)
        pump_on++;
    end
    read_register(ADDRESS_STATUS, status);
    check(not_start == 0 && pump_on == 0,
          $sformatf("with enable clear: %0d edges out of Start, %0d with the pump on", not_start, pump_on));
    check(status[7:4] == STATE_START && status[2:0] == 3'b010,
          $sformatf("STATUS %02h with enable clear, expected 02", status));

    // set enable and time Start from the write
    write_register(ADDRESS_CTRL, 8'h01);
    taken = written_at;
    searches = 0;
    for (int k = 0; k < 2 * START_WAIT_EDGES && model.logic_core.state == STATE_START; k++) begin
      @(negedge ref_clk);
      #(1e-15);
    end
    start_edges = edges_between(taken, $realtime);
    if (model.logic_core.state == STATE_SEARCH)
      searches++;
    wait_lock($realtime, lock_s);
    progress($sformatf("Start held %0d edges after the write, lock %s after it ended", start_edges,
                       microseconds(lock_s)));
    check(start_edges == START_WAIT_EDGES, $sformatf("Start held %0d edges, expected %0d", start_edges,
                                                     START_WAIT_EDGES));
    check(searches == 0, "a pass began after enable was set");
    check(lock_s >= 0.0, "no lock within 3 us of the end of Start");
    check(research_entries == researches, "band re-search");
    end_case();
  endtask

  // CTRL.override set and cleared by writes
  task automatic case_override_write();
    int start_edges, preset_edges;
    real taken, lock_s;
    logic [3:0] entered;
    logic [7:0] status;

    begin_case("override_write");
    write_register(ADDRESS_CTRL, 8'h05);
    taken = written_at;
    @(negedge ref_clk);
    #(1e-15);
    entered = model.logic_core.state;
    preset_edges = 0;
    lock_s = -1.0;
    for (int k = 0; k < int'(RELOCK_LIMIT_S / PERIOD) && lock_s < 0.0; k++) begin
      @(negedge ref_clk);
      #(1e-15);
      if (model.preset)
        preset_edges++;
      if (locked)
        lock_s = lock_rise - taken;
    end
    read_register(ADDRESS_STATUS, status);
    progress($sformatf("override set: state %0d one edge after the write, lock %s, STATUS %02h", entered,
                       microseconds(lock_s), status));
    check(entered == STATE_ACQUIRE, $sformatf("state %0d one edge after the write, expected Acquire", entered));
    check(preset_edges == 0, "a preset on the bring-up path");
    check(lock_s >= 0.0, "no lock within 3 us of setting override");
    check(!status[2], "STATUS.failed with override set");

    // clear override and wait for Start to end
    write_register(ADDRESS_CTRL, 8'h01);
    taken = written_at;
    for (int k = 0; k < 2 * START_WAIT_EDGES && model.logic_core.state != STATE_PRESET; k++) begin
      @(negedge ref_clk);
      #(1e-15);
    end
    start_edges = edges_between(taken, $realtime);
    wait_lock($realtime, lock_s);
    progress($sformatf("override cleared: preset %0d edges after the write, lock %s after it", start_edges,
                       microseconds(lock_s)));
    check(start_edges >= START_WAIT_EDGES && start_edges <= START_WAIT_EDGES + 2,
          $sformatf("preset %0d edges after the write, expected Start of %0d", start_edges, START_WAIT_EDGES));
    check(lock_s >= 0.0, "no lock within 3 us of the preset");
    end_case();
  endtask

  // Ring forced off frequency after calibration
  task automatic case_forced(input string name, input int ratio, input real offset, input int recovery);
    int researches, failed_before, rises_before, pump_on, locked_edges;
    real taken, lock_s;
    logic [7:0] status;

    begin_case(name);
    researches = research_entries;
    failed_before = failed_rises;
    rises_before = lock_rises;
    write_register(ADDRESS_RATIO, 8'(ratio));
    taken = written_at;
    switch_parameters(forced_ring(fitted, (1.0 + offset) * real'(ratio) * REFERENCE_HZ));
    wait_edges(FORCED_CYCLES - FAILED_HOLD_CYCLES);
    watch_failed(FAILED_HOLD_CYCLES, pump_on, locked_edges);
    read_register(ADDRESS_STATUS, status);
    progress($sformatf("ratio %0d, ring %.1f%%: re-search %s, failed %s after the write, %0d lock declarations, STATUS %02h",
                       ratio, offset * 100.0, microseconds(research_entry - taken),
                       microseconds(failed_rise - taken), lock_rises - rises_before, status));
    check(research_entries - researches == 1,
          $sformatf("%0d band re-searches, expected 1", research_entries - researches));
    check(research_entries > researches && edges_between(taken, research_entry) >= TIMER_EDGES,
          $sformatf("re-search %s after the write, before the timer", microseconds(research_entry - taken)));
    check(failed_rises - failed_before == 1 && research_entries > researches
          && edges_between(research_entry, failed_rise) >= TIMER_EDGES,
          $sformatf("STATUS.failed %s after the write, expected after the re-search and the timer",
                    microseconds(failed_rise - taken)));
    check(status[2] && status[7:4] == STATE_FAILED,
          $sformatf("STATUS %02h at the end, expected the flagged failure", status));
    check(pump_on == 0, $sformatf("pump on at %0d of the last %0d edges", pump_on, FAILED_HOLD_CYCLES));
    check(locked_edges == 0 && !locked, "locked at the end");
    if (magnitude(offset) >= FAR_OFFSET)
      check(lock_rises == rises_before, $sformatf("%0d lock declarations", lock_rises - rises_before));

    // restore the ring and acquire a good ratio, or the same one by a BAND write
    switch_parameters(fitted);
    if (recovery == ratio) begin
      write_register(ADDRESS_BAND, 8'(clean_band[ratio - int'(RATIO_MIN)]));
      taken = written_at;
      wait_lock(taken, lock_s);
      read_register(ADDRESS_STATUS, status);
      progress($sformatf("BAND %0d written for ratio %0d: lock %s, STATUS %02h",
                         clean_band[ratio - int'(RATIO_MIN)], ratio, microseconds(lock_s), status));
      check(lock_s >= 0.0 && !status[2], "no lock within 3 us of the BAND write that clears the mark");
    end else begin
      write_register(ADDRESS_RATIO, 8'(recovery));
      taken = written_at;
      wait_lock(taken, lock_s);
      read_register(ADDRESS_STATUS, status);
      progress($sformatf("ratio %0d written: lock %s, STATUS %02h", recovery, microseconds(lock_s), status));
      check(lock_s >= 0.0 && !status[2], $sformatf("ratio %0d: no lock within 3 us of its write", recovery));
    end
    end_case();
  endtask

  // CTRL.recalibrate after calibration
  task automatic case_recalibrate();
    int bands[RATIOS];
    int dacs[RATIOS];
    bit marks[RATIOS];
    real taken, pass_s, lock_s;
    logic [7:0] status;

    begin_case("recalibrate");
    write_register(ADDRESS_RATIO, 8'd22);
    taken = written_at;
    wait_edges(2);
    write_register(ADDRESS_CTRL, 8'h03);
    taken = written_at;
    wait_edges(1);
    read_register(ADDRESS_STATUS, status);
    check(!status[1] && status[7:4] == STATE_SEARCH && model.logic_core.ratio_in_use == RATIO_MIN,
          $sformatf("STATUS %02h after the write, expected a search of ratio 14", status));
    wait_calibrated(taken, pass_s);
    wait_lock(calibrated_rise, lock_s);
    progress($sformatf("pass of %.2f us, ratio 22 locked %s after it", pass_s * 1e6, microseconds(lock_s)));
    check(lock_s >= 0.0 && {model.p, model.s0} == 5'd22, "no lock at RATIO within 3 us of the pass");
    read_codes(bands, dacs, marks);
    check_codes(bands, dacs, marks);
    end_case();
  endtask

  // Reset asserted in the middle of a pass
  task automatic case_reset_in_pass();
    int bands[RATIOS];
    int dacs[RATIOS];
    bit marks[RATIOS];
    real release_time, calibration_s, lock_s;
    int samples_before, wrong_before;

    begin_case("reset_in_pass");
    power_up(21, 5, 9, release_time);
    for (int k = 0; k < PASS_LIMIT_EDGES && model.logic_core.control.calibrate_ratio != 5'd21; k++)
      @(negedge ref_clk);
    if (model.logic_core.control.calibrate_ratio != 5'd21)
      fail($sformatf("%s: the pass did not reach ratio 21 within %0d edges", case_name, PASS_LIMIT_EDGES));
    wait_edges(1000);

    // assert in the high half, away from both edges, and check at once
    @(posedge ref_clk);
    #(1.3e-9);
    samples_before = reset_samples;
    wrong_before = reset_wrong;
    strap_ratio = 5'd19;
    strap_band = 5'd3;
    strap_dac = 5'd27;
    rst_n = 1'b0;
    #(1e-15);
    reset_samples++;
    if (!outputs_at_reset())
      reset_wrong++;
    repeat (RESET_HOLD_EDGES) begin
      @(negedge ref_clk);
      #(1e-15);
      reset_samples++;
      if (!outputs_at_reset())
        reset_wrong++;
    end
    progress($sformatf("reset held %0d edges in the pass of ratio 21: %0d output checks, %0d wrong",
                       RESET_HOLD_EDGES, reset_samples - samples_before, reset_wrong - wrong_before));
    check(reset_wrong == wrong_before, $sformatf("%0d outputs off their reset values", reset_wrong - wrong_before));
    #(1e-9);
    rst_n = 1'b1;
    release_time = $realtime;
    wait_calibrated(release_time, calibration_s);
    wait_lock(calibrated_rise, lock_s);
    progress($sformatf("calibrated %.2f us after release, ratio 19 locked %s after it", calibration_s * 1e6,
                       microseconds(lock_s)));
    check(lock_s >= 0.0 && {model.p, model.s0} == 5'd19, "no lock at the strapped ratio within 3 us of the pass");
    read_codes(bands, dacs, marks);
    check_codes(bands, dacs, marks);
    end_case();
  endtask

  // A ring too slow for the top ratios
  task automatic case_unreachable();
    int bands[RATIOS];
    int dacs[RATIOS];
    bit marks[RATIOS];
    parameter_set slowed;
    real band0_hz, release_time, calibration_s, taken, lock_s;
    int pump_on, locked_edges;
    bit pump_on_at_write;
    logic [7:0] status;

    begin_case("unreachable");
    slowed = slowed_ring(fitted, band0_hz);
    progress($sformatf("ring slowed to %.4f GHz at band 0 and the search voltage", band0_hz * 1e-9));
    switch_parameters(slowed);
    power_up(RATIO_MIN, BAND_FIRST, DAC_NOMINAL, release_time);
    wait_calibrated(release_time, calibration_s);
    progress($sformatf("calibrated %.2f us after release", calibration_s * 1e6));
    read_codes(bands, dacs, marks);
    for (int k = 0; k < RATIOS; k++) begin
      progress($sformatf("ratio %0d: band %0d, dac %0d, %s", k + int'(RATIO_MIN), bands[k], dacs[k],
                         marks[k] ? "failed" : "good"));
      check(marks[k] == (k + int'(RATIO_MIN) >= UNREACHED_LOW),
            $sformatf("ratio %0d marked %s", k + int'(RATIO_MIN), marks[k] ? "failed" : "good"));
    end

    // write every ratio, good and failed
    for (int ratio = int'(RATIO_MIN); ratio <= int'(RATIO_MAX); ratio++) begin
      write_register(ADDRESS_RATIO, 8'(ratio));
      taken = written_at;
      if (ratio < UNREACHED_LOW) begin
        wait_lock(taken, lock_s);
        check(lock_s >= 0.0, $sformatf("ratio %0d: no lock within 3 us of its write", ratio));
      end else begin
        pump_on_at_write = {model.m1, model.m0} != 2'b00;
        read_register(ADDRESS_STATUS, status);
        watch_failed(FAILED_HOLD_CYCLES, pump_on, locked_edges);
        check(!pump_on_at_write, $sformatf("ratio %0d: pump on at the write edge", ratio));
        progress($sformatf("ratio %0d: STATUS %02h after the write, pump on at %0d edges", ratio, status, pump_on));
        check(status[2], $sformatf("ratio %0d: STATUS.failed clear after the write", ratio));
        check(pump_on == 0 && locked_edges == 0 && model.logic_core.state == STATE_FAILED,
              $sformatf("ratio %0d: pump on at %0d edges, locked at %0d, state %0d", ratio, pump_on,
                        locked_edges, model.logic_core.state));
      end
    end
    write_register(ADDRESS_RATIO, 8'd20);
    taken = written_at;
    wait_lock(taken, lock_s);
    read_register(ADDRESS_STATUS, status);
    progress($sformatf("ratio 20 after the failed ones: lock %s, STATUS %02h", microseconds(lock_s), status));
    check(lock_s >= 0.0 && !status[2], "ratio 20: no lock within 3 us after the failed ratios");
    end_case();
  endtask

  initial begin
    string path, error, text;
    if (!$value$plusargs("params=%s", path))
      fail("+params=FILE is missing");
    if (!$value$plusargs("set=%s", set_name))
      set_name = path;
    if ($value$plusargs("filter_step=%s", text)) begin
      if (!parameter_set::is_number(text))
        fail($sformatf("+filter_step=%s is not a number", text));
      filter_step_s = text.atoreal();
    end
    fitted = new;
    error = fitted.load(path);
    if (error != "")
      fail(error);
    make_active(fitted);
    $display("set = %s", set_name);
    $display("parameters = %s", path);

    case_override_entry();
    case_cold_start();
    case_changes();
    case_step_at_lock();
    case_close_writes();
    case_enable();
    case_override_write();
    case_forced("slip_fast", 28, SLIP_OFFSET, 28);
    case_forced("slip_slow", 14, -SLIP_OFFSET, 15);
    case_forced("far_fast", 21, FAR_OFFSET, 22);
    case_forced("far_slow", 17, -FAR_OFFSET, 18);
    case_recalibrate();
    case_reset_in_pass();
    case_unreachable();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
