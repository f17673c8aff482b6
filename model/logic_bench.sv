// Logic bench around the loop model
module logic_bench;
  import model_pkg::*;
  import ingra_pkg::*;
  import bench_pkg::*;

  localparam real REFERENCE_HZ = 250e6;

  // Limits
  localparam real RELOCK_LIMIT_S = 3e-6;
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
  localparam int CHANGE_CYCLES = 1010;
  localparam int STEP_COUNT = 20;
  localparam int HOLD_CYCLES = 1100;
  localparam int CLOSE_WRITE_EDGES = 975;
  localparam int FORCED_CYCLES = 5000;
  localparam int FAILED_HOLD_CYCLES = 300;
  localparam int RESET_HOLD_EDGES = 10;

  // Fractional words, F in 1/65536
  // The mean ring frequency is fitted over 2048 cycles that begin 1024 cycles
  // after the lock, because the loop still settles after the filter switch.
  // Fitted from the lock, the same 2048 cycles read up to 4.2 kHz off at tt,
  // more than the 3.8 kHz step of the word.
  localparam real FRACTION_STEPS = 65536.0;
  localparam int FRACTION_037 = 24248;
  localparam int TEST_FRACTIONS [5] = '{1, 256, 16384, 32768, FRACTION_037};
  localparam int TEST_RATIOS [2] = '{27, 14};
  localparam int MEAN_CYCLES = 2048;
  localparam int MEAN_SETTLE_CYCLES = 1024;
  localparam real FREQUENCY_TOLERANCE_HZ = 500.0;
  localparam int RESET_WORD_RATIO = 20;
  localparam int RESET_WORD_FRACTION = 1311;
  localparam int ACQUIRE_WAIT_EDGES = 20;
  localparam int OUT_OF_REACH_CYCLES = 2000;

  // Both modes run the same pass, but a search that ends at code 0 counts it
  // a sixth time, so a count that falls the other way moves the pass by one
  // count of a search.
  localparam int SEARCH_COUNT_EDGES = 264;

  // A word's codes take 55 to 90 edges to derive, and a word beyond the
  // search limit of its end band fails when they are ready.
  localparam int WORD_FAIL_EDGES = 120;

  // Words about the slowed ring's band 0, inside and beyond the 30% search
  // limit (N.F 26.1 and 26.9)
  localparam int ARRAY_END_RATIO = 26;
  localparam int ARRAY_END_INSIDE = 6554;
  localparam int ARRAY_END_BEYOND = 58982;

  // Band 0 of the slowed ring sits between the search limits of ratios 26 and 27
  localparam int UNREACHED_LOW = 27;
  localparam real SEARCH_PASS_LIMIT = real'(SEARCH_TARGET - BAND_ERROR_LIMIT) / real'(SEARCH_TARGET);

  plant_driver #(.NAME("logic")) plant ();

  parameter_set fitted;
  string set_name;

  // Case results
  string case_name = "";
  int case_checks = 0;
  int case_failures = 0;
  int checks = 0;
  int failures = 0;

  function automatic void begin_case(input string name);
    case_name = name;
    case_checks = 0;
    case_failures = 0;
    plant.progress($sformatf("case %s", name));
  endfunction

  // Count a failed check, or a listed miss, which is printed but fails nothing
  // A listed miss names a check that the model as it stands can't meet, so
  // it stays in the bench and in its log until the model can.
  int listed_misses = 0;

  function automatic void check(input bit pass, input string what, input bit listed = 1'b0);
    case_checks++;
    checks++;
    if (!pass && listed) begin
      listed_misses++;
      $display("listed miss %s: %s", case_name, what);
    end else if (!pass) begin
      case_failures++;
      failures++;
      $display("miss %s: %s", case_name, what);
    end
  endfunction

  function automatic void end_case();
    $display("case %s = %s, %0d checks, %0d failed", case_name, case_failures == 0 ? "pass" : "FAIL",
             case_checks, case_failures);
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
  real calibrated_rise = -1.0;
  real integer_calibration_s = -1.0;

  // Sample the state just after each falling edge, where it changes
  loop_state_t state_before = STATE_START;

  always @(negedge plant.ref_clk) begin
    #(1e-15);
    if (plant.model.logic_core.state == STATE_RESEARCH && state_before != STATE_RESEARCH) begin
      research_entries++;
      research_entry = $realtime - 1e-15;
    end
    state_before = plant.model.logic_core.state;
  end

  always @(posedge plant.model.logic_core.failed) begin
    failed_rises++;
    failed_rise = $realtime;
  end

  always @(posedge plant.locked)
    lock_rises++;

  always @(posedge plant.model.logic_core.calibrated)
    calibrated_rise = $realtime;

  // Record the trim difference of each ratio, mid-cycle
  int trim_difference[RATIOS];

  always @(posedge plant.ref_clk)
    if (plant.model.logic_core.control.divide_start)
      trim_difference[4'(plant.model.logic_core.control.calibrate_ratio - RATIO_MIN)]
        = int'(plant.model.logic_core.control.count_up) - int'(plant.model.logic_core.control.window_count);

  // Reset values of the outputs
  int reset_samples = 0;
  int reset_wrong = 0;

  function automatic bit outputs_at_reset();
    return plant.model.band == plant.strap_band && plant.model.dac == plant.strap_dac
           && {plant.model.p, plant.model.s0} == clamp_ratio(plant.strap_ratio)
           && {plant.wide, plant.model.preset, plant.model.trim, plant.model.tap1, plant.model.tap0, plant.model.m1,
               plant.model.m0} == 7'b1000000
           && !plant.locked && plant.bus_read_data == 8'd0;
  endfunction

  // Read the outputs 1 fs after a change, once every net of the time step has settled.
  always @(plant.model.band or plant.model.dac or plant.model.p or plant.model.s0 or plant.wide or plant.model.preset
           or plant.model.trim or plant.model.tap1 or plant.model.tap0 or plant.model.m1 or plant.model.m0
           or plant.locked or plant.bus_read_data or plant.rst_n) begin
    #(1e-15);
    if (!plant.rst_n) begin
      reset_samples++;
      if (!outputs_at_reset())
        reset_wrong++;
    end
  end

  // Time from a write to the lock that holds to the end of the window
  function automatic real lock_time(input real taken);
    if (!plant.locked || plant.lock_rise < taken)
      return -1.0;
    return plant.lock_rise - taken;
  endfunction

  // Wait for a lock declared after an event, up to the relock limit
  task automatic wait_lock(input real since, output real lock_s);
    lock_s = -1.0;
    while (lock_s < 0.0 && $realtime - since < RELOCK_LIMIT_S) begin
      @(negedge plant.ref_clk);
      #(1e-15);
      if (plant.locked && plant.lock_rise >= since)
        lock_s = plant.lock_rise - since;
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

  // Test plant: a ring held at one frequency whatever vctrl and band
  function automatic parameter_set forced_ring(input parameter_set base, input real frequency);
    parameter_set set;
    string error;
    set = plant.load_set(base.path);
    for (int k = 0; k < TABLE_POINTS; k++) begin
      set.ring_t0[k] = 1.0 / frequency;
      set.ring_unit[k] = 1.0 / frequency;
    end
    for (int k = 0; k < BAND_BITS; k++)
      set.ring_weights[k] = 0.0;
    error = set.check();
    if (error != "")
      plant.fail(error);
    return set;
  endfunction

  // Test plant: a ring slowed until band 0 at the search voltage is too slow for ratio 27
  function automatic parameter_set slowed_ring(input parameter_set base, output real band0_hz);
    parameter_set set;
    string error;
    real scale;
    band0_hz = (real'(UNREACHED_LOW) - 0.5) * REFERENCE_HZ * SEARCH_PASS_LIMIT;
    scale = search_hz(0) / band0_hz;
    set = plant.load_set(base.path);
    for (int k = 0; k < TABLE_POINTS; k++) begin
      set.ring_t0[k] *= scale;
      set.ring_unit[k] *= scale;
    end
    error = set.check();
    if (error != "")
      plant.fail(error);
    return set;
  endfunction

  // Reset with straps, every filter node and the follower at 0 V as at power-up
  task automatic power_up(input logic [4:0] ratio, input logic [4:0] band, input logic [4:0] dac,
                          output real release_time);
    @(posedge plant.ref_clk);
    #(0.5e-9);
    plant.set_straps(1'b0, ratio, band, dac);
    plant.rst_n = 1'b0;
    plant.take_sample();
    #(1e-15);
    plant.preset(0.0);
    repeat (3) @(negedge plant.ref_clk);
    #(1e-9);
    plant.rst_n = 1'b1;
    release_time = $realtime;
  endtask

  // Poll STATUS until calibrated, giving up after a count of edges
  task automatic wait_calibrated(input real since, output real taken_s);
    logic [7:0] status;
    int waited;
    waited = 0;
    status = 8'h00;
    while (!status[1]) begin
      repeat (15) @(posedge plant.ref_clk);
      waited += 16;
      plant.read_register(ADDRESS_STATUS, status);
      if (waited > PASS_LIMIT_EDGES)
        plant.fail($sformatf("%s: no calibration within %0d edges, STATUS %02h", case_name, PASS_LIMIT_EDGES,
                             status));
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
      plant.write_register(ADDRESS_RATIO, 8'(k + int'(RATIO_MIN)));
      plant.wait_edges(2);
      plant.read_register(ADDRESS_BAND, data);
      bands[k] = int'(data);
      plant.read_register(ADDRESS_DAC, data);
      dacs[k] = int'(data);
      plant.read_register(ADDRESS_STATUS, data);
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
      @(negedge plant.ref_clk);
      #(1e-15);
      if ({plant.model.m1, plant.model.m0} != 2'b00)
        pump_on++;
      if (plant.locked)
        locked_edges++;
    end
  endtask

  // Override entry from time zero, with a preset and a phase step
  task automatic case_override_entry();
    int band, lock_cycle, wrong_codes;
    real control;
    logic [7:0] status;

    begin_case("override_entry");
    band = nearest_band(real'(RATIO_MAX) * REFERENCE_HZ);
    control = active.control_for(PERIOD / real'(RATIO_MAX), active.units(5'(band)));
    plant.start_step(int'(RATIO_MAX), 5'(band), DAC_NOMINAL, control, real'(OVERRIDE_PHASE_PS) * 1e-12);

    // count cycles from the first rising edge
    wrong_codes = 0;
    while (plant.cycle_locked.size() < OVERRIDE_CYCLES) begin
      @(negedge plant.ref_clk);
      #(1e-15);
      if (plant.model.band != 5'(band) || plant.model.dac != DAC_NOMINAL)
        wrong_codes++;
    end
    plant.monitoring = 1'b0;
    lock_cycle = plant.lock_held_from() + 1;
    plant.read_register(ADDRESS_STATUS, status);
    plant.progress($sformatf("ratio %0d, band %0d, dac %0d, vctrl %.4f V preset, %.4f V at the end, lock cycle %0d, STATUS %02h",
                             RATIO_MAX, band, DAC_NOMINAL, control, plant.vctrl, lock_cycle, status));
    check(lock_cycle > 0 && lock_cycle <= OVERRIDE_LOCK_CYCLE,
          $sformatf("lock held from cycle %0d, limit %0d", lock_cycle, OVERRIDE_LOCK_CYCLE));
    check(wrong_codes == 0, $sformatf("codes off the straps at %0d edges", wrong_codes));
    check(status == {STATE_LOCKED, 4'b0001}, $sformatf("STATUS %02h at the end, expected 31", status));
    end_case();
  endtask

  // Cold start, calibration and a sweep of every ratio
  task automatic case_cold_start();
    real release_time, calibration_s, taken, lock_s, settle_s, control, target, kept_error, best_error;
    int ratio, nearest;
    logic [7:0] status, data;

    begin_case("cold_start");
    power_up(RATIO_MIN, BAND_FIRST, DAC_NOMINAL, release_time);
    wait_calibrated(release_time, calibration_s);
    integer_calibration_s = calibration_s;
    plant.progress($sformatf("calibrated %.2f us after release", calibration_s * 1e6));
    check(calibration_s > 0.0, "STATUS.calibrated did not rise");

    for (int index = 0; index < RATIOS; index++) begin
      ratio = index + int'(RATIO_MIN);
      plant.write_register(ADDRESS_RATIO, 8'(ratio));
      taken = plant.written_at;
      plant.monitor_window(SWEEP_CYCLES);
      plant.read_register(ADDRESS_STATUS, status);
      plant.read_register(ADDRESS_BAND, data);
      clean_band[index] = int'(data);
      plant.read_register(ADDRESS_DAC, data);
      clean_dac[index] = int'(data);
      lock_s = plant.lock_held_from() < 0 ? -1.0 : lock_time(taken);
      settle_s = plant.settle_time(taken);
      control = plant.cycle_mean(SWEEP_CYCLES - 1 - SETTLED_CYCLES, SWEEP_CYCLES - 2);
      target = real'(ratio) * REFERENCE_HZ;
      nearest = nearest_band(target);
      kept_error = magnitude(search_hz(5'(clean_band[index])) - target);
      best_error = magnitude(search_hz(5'(nearest)) - target);
      plant.progress($sformatf("ratio %0d: STATUS %02h, band %0d at %.3f GHz (nearest %0d), dac %0d, vctrl %.4f V, lock %s, settled %s",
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
      plant.write_register(ADDRESS_RATIO, 8'(order[k]));
      taken = plant.written_at;
      plant.wait_edges(CHANGE_CYCLES);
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
        plant.progress($sformatf("%0d of %0d changes, slowest lock %s (%0d to %0d)", k, order.size() - 1,
                                 microseconds(worst), worst_from, worst_to));
    end
    plant.progress($sformatf("%0d changes, slowest lock %s (%0d to %0d)", order.size() - 1, microseconds(worst),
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
      plant.write_register(ADDRESS_RATIO, 8'(ratio));
      taken = plant.written_at;
      wait_lock(taken, lock_s);
      check(lock_s >= 0.0, $sformatf("step %0d to ratio %0d: no lock within 3 us", step + 1, ratio));
      worst = lock_s > worst ? lock_s : worst;
      if (lock_s < 0.0)
        break;
    end

    // hold the last lock past the timer
    plant.wait_edges(HOLD_CYCLES);
    plant.progress($sformatf("%0d steps, slowest lock %s, %0d re-searches", STEP_COUNT, microseconds(worst),
                             research_entries - researches));
    check(plant.locked, "lock lost after the last step");
    check(research_entries == researches, $sformatf("%0d band re-searches", research_entries - researches));
    check(failed_rises == failed_before, "STATUS.failed set");
    end_case();
  endtask

  // A second RATIO write 3.9 us after the first
  task automatic case_close_writes();
    int researches, failed_before;
    real first_taken, taken, lock_s;

    begin_case("close_writes");
    plant.write_register(ADDRESS_RATIO, 8'd20);
    first_taken = plant.written_at;
    plant.wait_edges(CLOSE_WRITE_EDGES - 1);
    researches = research_entries;
    failed_before = failed_rises;
    plant.write_register(ADDRESS_RATIO, 8'd24);
    taken = plant.written_at;
    plant.wait_edges(CHANGE_CYCLES);
    lock_s = lock_time(taken);
    plant.progress($sformatf("second write %.3f us after the first, lock %s after it, %0d re-searches",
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
    plant.write_register(ADDRESS_CTRL, 8'h00);
    taken = plant.written_at;
    not_start = 0;
    pump_on = 0;
    repeat (200) begin
      @(negedge plant.ref_clk);
      #(1e-15);
      if (plant.model.logic_core.state != STATE_START)
        not_start++;
      if ({plant.model.m1, plant.model.m0} != 2'b00)
        pump_on++;
    end
    plant.read_register(ADDRESS_STATUS, status);
    check(not_start == 0 && pump_on == 0,
          $sformatf("with enable clear: %0d edges out of Start, %0d with the pump on", not_start, pump_on));
    check(status[7:4] == STATE_START && status[2:0] == 3'b010,
          $sformatf("STATUS %02h with enable clear, expected 02", status));

    // set enable and time Start from the write
    plant.write_register(ADDRESS_CTRL, 8'h01);
    taken = plant.written_at;
    searches = 0;
    for (int k = 0; k < 2 * START_WAIT_EDGES && plant.model.logic_core.state == STATE_START; k++) begin
      @(negedge plant.ref_clk);
      #(1e-15);
    end
    start_edges = edges_between(taken, $realtime);
    if (plant.model.logic_core.state == STATE_SEARCH)
      searches++;
    wait_lock($realtime, lock_s);
    plant.progress($sformatf("Start held %0d edges after the write, lock %s after it ended", start_edges,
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
    plant.write_register(ADDRESS_CTRL, 8'h05);
    taken = plant.written_at;
    @(negedge plant.ref_clk);
    #(1e-15);
    entered = plant.model.logic_core.state;
    preset_edges = 0;
    lock_s = -1.0;
    for (int k = 0; k < int'(RELOCK_LIMIT_S / PERIOD) && lock_s < 0.0; k++) begin
      @(negedge plant.ref_clk);
      #(1e-15);
      if (plant.model.preset)
        preset_edges++;
      if (plant.locked)
        lock_s = plant.lock_rise - taken;
    end
    plant.read_register(ADDRESS_STATUS, status);
    plant.progress($sformatf("override set: state %0d one edge after the write, lock %s, STATUS %02h", entered,
                             microseconds(lock_s), status));
    check(entered == STATE_ACQUIRE, $sformatf("state %0d one edge after the write, expected Acquire", entered));
    check(preset_edges == 0, "a preset on the bring-up path");
    check(lock_s >= 0.0, "no lock within 3 us of setting override");
    check(!status[2], "STATUS.failed with override set");

    // clear override and wait for Start to end
    plant.write_register(ADDRESS_CTRL, 8'h01);
    taken = plant.written_at;
    for (int k = 0; k < 2 * START_WAIT_EDGES && plant.model.logic_core.state != STATE_PRESET; k++) begin
      @(negedge plant.ref_clk);
      #(1e-15);
    end
    start_edges = edges_between(taken, $realtime);
    wait_lock($realtime, lock_s);
    plant.progress($sformatf("override cleared: preset %0d edges after the write, lock %s after it", start_edges,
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
    plant.write_register(ADDRESS_RATIO, 8'(ratio));
    taken = plant.written_at;
    plant.switch_parameters(forced_ring(fitted, (1.0 + offset) * real'(ratio) * REFERENCE_HZ));
    plant.wait_edges(FORCED_CYCLES - FAILED_HOLD_CYCLES);
    watch_failed(FAILED_HOLD_CYCLES, pump_on, locked_edges);
    plant.read_register(ADDRESS_STATUS, status);
    plant.progress($sformatf("ratio %0d, ring %.1f%%: re-search %s, failed %s after the write, %0d lock declarations, STATUS %02h",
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
    check(locked_edges == 0 && !plant.locked, "locked at the end");
    if (magnitude(offset) >= FAR_OFFSET)
      check(lock_rises == rises_before, $sformatf("%0d lock declarations", lock_rises - rises_before));

    // restore the ring and acquire a good ratio, or the same one by a BAND write
    plant.switch_parameters(fitted);
    if (recovery == ratio) begin
      plant.write_register(ADDRESS_BAND, 8'(clean_band[ratio - int'(RATIO_MIN)]));
      taken = plant.written_at;
      wait_lock(taken, lock_s);
      plant.read_register(ADDRESS_STATUS, status);
      plant.progress($sformatf("BAND %0d written for ratio %0d: lock %s, STATUS %02h",
                               clean_band[ratio - int'(RATIO_MIN)], ratio, microseconds(lock_s), status));
      check(lock_s >= 0.0 && !status[2], "no lock within 3 us of the BAND write that clears the mark");
    end else begin
      plant.write_register(ADDRESS_RATIO, 8'(recovery));
      taken = plant.written_at;
      wait_lock(taken, lock_s);
      plant.read_register(ADDRESS_STATUS, status);
      plant.progress($sformatf("ratio %0d written: lock %s, STATUS %02h", recovery, microseconds(lock_s), status));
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
    plant.write_register(ADDRESS_RATIO, 8'd22);
    taken = plant.written_at;
    plant.wait_edges(2);
    plant.write_register(ADDRESS_CTRL, 8'h03);
    taken = plant.written_at;
    plant.wait_edges(1);
    plant.read_register(ADDRESS_STATUS, status);
    check(!status[1] && status[7:4] == STATE_SEARCH && plant.model.logic_core.ratio_in_use == RATIO_MIN,
          $sformatf("STATUS %02h after the write, expected a search of ratio 14", status));
    wait_calibrated(taken, pass_s);
    wait_lock(calibrated_rise, lock_s);
    plant.progress($sformatf("pass of %.2f us, ratio 22 locked %s after it", pass_s * 1e6, microseconds(lock_s)));
    check(lock_s >= 0.0 && {plant.model.p, plant.model.s0} == 5'd22, "no lock at RATIO within 3 us of the pass");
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
    for (int k = 0; k < PASS_LIMIT_EDGES && plant.model.logic_core.control.calibrate_ratio != 5'd21; k++)
      @(negedge plant.ref_clk);
    if (plant.model.logic_core.control.calibrate_ratio != 5'd21)
      plant.fail($sformatf("%s: the pass did not reach ratio 21 within %0d edges", case_name, PASS_LIMIT_EDGES));
    plant.wait_edges(1000);

    // assert in the high half, away from both edges, and check at once
    @(posedge plant.ref_clk);
    #(1.3e-9);
    samples_before = reset_samples;
    wrong_before = reset_wrong;
    plant.strap_ratio = 5'd19;
    plant.strap_band = 5'd3;
    plant.strap_dac = 5'd27;
    plant.rst_n = 1'b0;
    #(1e-15);
    reset_samples++;
    if (!outputs_at_reset())
      reset_wrong++;
    repeat (RESET_HOLD_EDGES) begin
      @(negedge plant.ref_clk);
      #(1e-15);
      reset_samples++;
      if (!outputs_at_reset())
        reset_wrong++;
    end
    plant.progress($sformatf("reset held %0d edges in the pass of ratio 21: %0d output checks, %0d wrong",
                             RESET_HOLD_EDGES, reset_samples - samples_before, reset_wrong - wrong_before));
    check(reset_wrong == wrong_before, $sformatf("%0d outputs off their reset values", reset_wrong - wrong_before));
    #(1e-9);
    plant.rst_n = 1'b1;
    release_time = $realtime;
    wait_calibrated(release_time, calibration_s);
    wait_lock(calibrated_rise, lock_s);
    plant.progress($sformatf("calibrated %.2f us after release, ratio 19 locked %s after it", calibration_s * 1e6,
                             microseconds(lock_s)));
    check(lock_s >= 0.0 && {plant.model.p, plant.model.s0} == 5'd19,
          "no lock at the strapped ratio within 3 us of the pass");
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
    plant.progress($sformatf("ring slowed to %.4f GHz at band 0 and the search voltage", band0_hz * 1e-9));
    plant.switch_parameters(slowed);
    power_up(RATIO_MIN, BAND_FIRST, DAC_NOMINAL, release_time);
    wait_calibrated(release_time, calibration_s);
    plant.progress($sformatf("calibrated %.2f us after release", calibration_s * 1e6));
    read_codes(bands, dacs, marks);
    for (int k = 0; k < RATIOS; k++) begin
      plant.progress($sformatf("ratio %0d: band %0d, dac %0d, %s", k + int'(RATIO_MIN), bands[k], dacs[k],
                               marks[k] ? "failed" : "good"));
      check(marks[k] == (k + int'(RATIO_MIN) >= UNREACHED_LOW),
            $sformatf("ratio %0d marked %s", k + int'(RATIO_MIN), marks[k] ? "failed" : "good"));
    end

    // write every ratio, good and failed
    for (int ratio = int'(RATIO_MIN); ratio <= int'(RATIO_MAX); ratio++) begin
      plant.write_register(ADDRESS_RATIO, 8'(ratio));
      taken = plant.written_at;
      if (ratio < UNREACHED_LOW) begin
        wait_lock(taken, lock_s);
        check(lock_s >= 0.0, $sformatf("ratio %0d: no lock within 3 us of its write", ratio));
      end else begin
        pump_on_at_write = {plant.model.m1, plant.model.m0} != 2'b00;
        plant.read_register(ADDRESS_STATUS, status);
        watch_failed(FAILED_HOLD_CYCLES, pump_on, locked_edges);
        check(!pump_on_at_write, $sformatf("ratio %0d: pump on at the write edge", ratio));
        plant.progress($sformatf("ratio %0d: STATUS %02h after the write, pump on at %0d edges", ratio, status,
                                 pump_on));
        check(status[2], $sformatf("ratio %0d: STATUS.failed clear after the write", ratio));
        check(pump_on == 0 && locked_edges == 0 && plant.model.logic_core.state == STATE_FAILED,
              $sformatf("ratio %0d: pump on at %0d edges, locked at %0d, state %0d", ratio, pump_on,
                        locked_edges, plant.model.logic_core.state));
      end
    end
    plant.write_register(ADDRESS_RATIO, 8'd20);
    taken = plant.written_at;
    wait_lock(taken, lock_s);
    plant.read_register(ADDRESS_STATUS, status);
    plant.progress($sformatf("ratio 20 after the failed ones: lock %s, STATUS %02h", microseconds(lock_s), status));
    check(lock_s >= 0.0 && !status[2], "ratio 20: no lock within 3 us after the failed ratios");
    end_case();
  endtask

  // Fractional words
  function automatic real word_value(input int ratio, input int fraction);
    return real'(ratio) + real'(fraction) / FRACTION_STEPS;
  endfunction

  function automatic string word_text(input int ratio, input int fraction);
    return $sformatf("%0d + %0d/65536", ratio, fraction);
  endfunction

  // Write FRAC, low byte first, then RATIO, each only where it changes
  task automatic write_word(input int ratio, input int fraction, output real taken);
    taken = -1.0;
    if (fraction != int'(plant.model.logic_core.fraction)) begin
      plant.write_register(ADDRESS_FRAC_LOW, 8'(fraction));
      plant.write_register(ADDRESS_FRAC_HIGH, 8'(fraction >> 8));
      taken = plant.written_at;
    end
    if (ratio != int'(plant.model.logic_core.ratio)) begin
      plant.write_register(ADDRESS_RATIO, 8'(ratio));
      taken = plant.written_at;
    end
    if (taken < 0.0)
      plant.fail($sformatf("%s: word %s is already in use", case_name, word_text(ratio, fraction)));
  endtask

  // Mean ring frequency and vctrl after a settling time, with the flags and phase seen throughout
  // A straight line through the ring's phase at every rising reference edge
  // gives the mean frequency, free of the phase that the modulator leaves at
  // either end of the window.
  task automatic measure_word(input int settle, input int cycles, output real hz, output real control, output int unlocked,
                              output real offset_mean, output real offset_low, output real offset_high);
    real times[$];
    real phases[$];
    real reference, nearest, first_integral, time_mean, phase_mean, moment, spread;
    int counted;
    unlocked = 0;
    offset_mean = 0.0;
    offset_low = 1.0;
    offset_high = -1.0;
    counted = 0;
    first_integral = 0.0;
    for (int k = 0; k <= settle + cycles; k++) begin
      @(posedge plant.ref_clk);
      reference = $realtime;
      #(1e-15);
      if (k >= settle) begin
        times.push_back(plant.model.sample_time);
        phases.push_back(plant.model.count_phase);
      end
      if (k == settle)
        first_integral = plant.vctrl_integral;
      if (k == settle + cycles) begin
        control = (plant.vctrl_integral - first_integral) / (times[cycles] - times[0]);
        break;
      end

      // fb edge nearest the reference edge, and lock at the falling edge
      @(negedge plant.ref_clk);
      #(1e-15);
      if (!plant.locked)
        unlocked++;
      nearest = -1.0;
      for (int j = 0; j < plant.fb_recent.size(); j++)
        if (magnitude(plant.fb_recent[j] - reference) < PERIOD / 2.0
            && (nearest < 0.0 || magnitude(plant.fb_recent[j] - reference) < magnitude(nearest - reference)))
          nearest = plant.fb_recent[j];
      if (nearest >= 0.0) begin
        offset_mean += nearest - reference;
        offset_low = counted == 0 || nearest - reference < offset_low ? nearest - reference : offset_low;
        offset_high = counted == 0 || nearest - reference > offset_high ? nearest - reference : offset_high;
        counted++;
      end
    end
    offset_mean = counted > 0 ? offset_mean / counted : 0.0;

    // fit the phase against time
    time_mean = 0.0;
    phase_mean = 0.0;
    foreach (times[k]) begin
      time_mean += times[k] - times[0];
      phase_mean += phases[k] - phases[0];
    end
    time_mean /= times.size();
    phase_mean /= times.size();
    moment = 0.0;
    spread = 0.0;
    foreach (times[k]) begin
      moment += (times[k] - times[0] - time_mean) * (phases[k] - phases[0] - phase_mean);
      spread += (times[k] - times[0] - time_mean) * (times[k] - times[0] - time_mean);
    end
    hz = moment / spread;
  endtask

  // Wait for the lock of a word, then check it as a user of the clock would
  // The test words get the settling time and the frequency window, which
  // run past the Acquire timer. A shorter hold checks lock alone. word_lock_s
  // keeps the time from the event to the lock that holds to the end.
  real word_lock_s = -1.0;

  task automatic check_word(input int ratio, input int fraction, input bit fractional, input real taken,
                            input int window, input bit control_checked);
    real first_lock, lock_s, hz, expected, control, offset_mean, offset_low, offset_high;
    int unlocked, nearest;
    logic [7:0] status;
    string label;

    label = fractional ? word_text(ratio, fraction) : $sformatf("ratio %0d", ratio);
    expected = (fractional ? word_value(ratio, fraction) : real'(ratio)) * REFERENCE_HZ;
    wait_lock(taken, first_lock);
    if (window >= MEAN_CYCLES)
      measure_word(MEAN_SETTLE_CYCLES, window, hz, control, unlocked, offset_mean, offset_low, offset_high);
    else
      measure_word(0, window, hz, control, unlocked, offset_mean, offset_low, offset_high);
    lock_s = lock_time(taken);
    word_lock_s = lock_s;
    plant.read_register(ADDRESS_STATUS, status);
    nearest = nearest_band(expected);
    if (first_lock >= 0.0 && lock_s != first_lock)
      plant.progress($sformatf("%s: first lock %s, lost before the window", label, microseconds(first_lock)));
    plant.progress($sformatf("%s: lock %s, band %0d (nearest %0d), dac %0d, %s, vctrl %.4f V, fb %.0f ps (%.0f to %.0f), STATUS %02h",
                             label, microseconds(lock_s), plant.model.band, nearest, plant.model.dac,
                             window >= MEAN_CYCLES ? $sformatf("mean %.6f GHz, %.1f Hz off", hz * 1e-9, hz - expected)
                                                   : $sformatf("held %0d cycles", window),
                             control, offset_mean * 1e12, offset_low * 1e12, offset_high * 1e12, status));
    check(lock_s >= 0.0 && lock_s <= RELOCK_LIMIT_S,
          $sformatf("%s: lock %s after the event, limit 3 us", label, microseconds(lock_s)));
    check(unlocked == 0, $sformatf("%s: unlocked at %0d edges after the lock", label, unlocked));
    if (window >= MEAN_CYCLES)
      check(magnitude(hz - expected) <= FREQUENCY_TOLERANCE_HZ,
            $sformatf("%s: mean %.6f GHz, %.1f Hz from %.6f GHz, limit %.0f Hz", label, hz * 1e-9, hz - expected,
                      expected * 1e-9, FREQUENCY_TOLERANCE_HZ));
    if (control_checked)
      check(control >= CONTROL_LOW_V && control <= CONTROL_HIGH_V,
            $sformatf("%s: vctrl %.4f V, limits 0.25 to 0.45 V", label, control));
    check(status == {STATE_LOCKED, 4'b0011}, $sformatf("%s: STATUS %02h, expected 33", label, status));
    check(plant.model.logic_core.frac == fractional && plant.model.logic_core.modulate == fractional,
          $sformatf("%s: offset sink %0d and modulator %0d", label, plant.model.logic_core.frac,
                    plant.model.logic_core.modulate));
  endtask

  // Failed word: pump and sink off, not locked
  task automatic watch_word_failed(input int edges, output int active_edges);
    active_edges = 0;
    repeat (edges) begin
      @(negedge plant.ref_clk);
      #(1e-15);
      if ({plant.model.m1, plant.model.m0} != 2'b00 || plant.model.logic_core.frac || plant.locked)
        active_edges++;
    end
  endtask

  // Words about band 0 of the slowed ring, the end of the array
  task automatic case_frac_array_end();
    int researches, active_edges, failed_edges;
    real taken;
    logic [7:0] status;

    begin_case("frac_array_end");
    researches = research_entries;
    plant.write_register(ADDRESS_FRAC_LOW, 8'(ARRAY_END_INSIDE));
    plant.write_register(ADDRESS_FRAC_HIGH, 8'(ARRAY_END_INSIDE >> 8));
    plant.write_register(ADDRESS_RATIO, 8'(ARRAY_END_RATIO));
    plant.wait_edges(2);
    plant.write_register(ADDRESS_CTRL, 8'h09);
    taken = plant.written_at;
    check_word(ARRAY_END_RATIO, ARRAY_END_INSIDE, 1'b1, taken, MEAN_CYCLES, 1'b0);
    check(plant.model.band == 5'd0, $sformatf("band %0d in use, expected band 0", plant.model.band));

    // a word beyond the search limit of band 0
    write_word(ARRAY_END_RATIO, ARRAY_END_BEYOND, taken);
    failed_edges = 0;
    while (plant.model.logic_core.state != STATE_FAILED && failed_edges < 4 * WORD_FAIL_EDGES) begin
      @(negedge plant.ref_clk);
      #(1e-15);
      failed_edges++;
    end
    plant.read_register(ADDRESS_STATUS, status);
    watch_word_failed(FAILED_HOLD_CYCLES, active_edges);
    plant.progress($sformatf("%s: Failed %0d edges after the write, STATUS %02h, pump, sink or lock on at %0d of %0d edges",
                             word_text(ARRAY_END_RATIO, ARRAY_END_BEYOND), failed_edges, status, active_edges,
                             FAILED_HOLD_CYCLES));
    check(failed_edges <= WORD_FAIL_EDGES,
          $sformatf("Failed %0d edges after the write, limit %0d", failed_edges, WORD_FAIL_EDGES));
    check(status == {STATE_FAILED, 4'b0110}, $sformatf("STATUS %02h, expected 96", status));
    check(active_edges == 0, $sformatf("pump, sink or lock on at %0d edges", active_edges));
    check(research_entries == researches, "band re-search in fractional mode");
    end_case();
  endtask

  // Cold start with the word and CTRL.frac written in Start
  task automatic case_frac_cold_start();
    real release_time, calibration_s;
    logic [7:0] data, high;

    begin_case("frac_cold_start");
    plant.switch_parameters(fitted);
    power_up(5'(TEST_RATIOS[0]), BAND_FIRST, DAC_NOMINAL, release_time);
    plant.wait_edges(10);
    plant.write_register(ADDRESS_FRAC_LOW, 8'(FRACTION_037));
    plant.write_register(ADDRESS_FRAC_HIGH, 8'(FRACTION_037 >> 8));
    plant.write_register(ADDRESS_CTRL, 8'h09);
    plant.read_register(ADDRESS_CTRL, data);
    check(data == 8'h09, $sformatf("CTRL reads %02h, expected 09", data));
    plant.read_register(ADDRESS_FRAC_LOW, data);
    plant.read_register(ADDRESS_FRAC_HIGH, high);
    check({high, data} == 16'(FRACTION_037), $sformatf("FRAC reads %0d, expected %0d", {high, data}, FRACTION_037));
    check(plant.model.logic_core.state == STATE_START, "the writes left Start");

    wait_calibrated(release_time, calibration_s);
    plant.progress($sformatf("calibrated %.2f us after release, %.2f us in integer mode", calibration_s * 1e6,
                             integer_calibration_s * 1e6));
    check(magnitude(calibration_s - integer_calibration_s) <= real'(SEARCH_COUNT_EDGES) * PERIOD,
          $sformatf("pass of %.3f us, %.3f us in integer mode", calibration_s * 1e6, integer_calibration_s * 1e6));
    check_word(TEST_RATIOS[0], FRACTION_037, 1'b1, calibrated_rise, HOLD_CYCLES, 1'b1);
    end_case();
  endtask

  // Every test word, written in lock, FRAC alone or RATIO alone where only one changes
  task automatic case_frac_words();
    int researches, failed_before, fraction, worst_ratio, worst_fraction;
    real taken, worst;

    begin_case("frac_words");
    researches = research_entries;
    failed_before = failed_rises;
    worst = 0.0;
    worst_ratio = 0;
    worst_fraction = 0;
    for (int r = 0; r < 2; r++)
      for (int k = 0; k < 5; k++) begin
        fraction = TEST_FRACTIONS[r == 0 ? k : 4 - k];
        write_word(TEST_RATIOS[r], fraction, taken);
        check_word(TEST_RATIOS[r], fraction, 1'b1, taken, MEAN_CYCLES, 1'b1);
        if (word_lock_s > worst) begin
          worst = word_lock_s;
          worst_ratio = TEST_RATIOS[r];
          worst_fraction = fraction;
        end
      end
    plant.progress($sformatf("10 words, slowest relock %s (%s), %0d re-searches", microseconds(worst),
                             word_text(worst_ratio, worst_fraction), research_entries - researches));
    check(research_entries == researches, $sformatf("%0d band re-searches", research_entries - researches));
    check(failed_rises == failed_before, "STATUS.failed set");
    end_case();
  endtask

  // Integer mode and back by CTRL writes
  task automatic case_frac_integer();
    int ratio, fraction;
    real taken;

    begin_case("frac_integer");
    ratio = int'(plant.model.logic_core.ratio);
    fraction = int'(plant.model.logic_core.fraction);
    plant.write_register(ADDRESS_CTRL, 8'h01);
    taken = plant.written_at;
    check_word(ratio, 0, 1'b0, taken, HOLD_CYCLES, 1'b1);
    check(plant.model.band == plant.model.logic_core.control.entry_band
          && plant.model.dac == plant.model.logic_core.control.entry_dac,
          $sformatf("codes %0d, %0d in integer mode, table entry %0d, %0d", plant.model.band, plant.model.dac,
                    plant.model.logic_core.control.entry_band, plant.model.logic_core.control.entry_dac));
    plant.write_register(ADDRESS_CTRL, 8'h09);
    taken = plant.written_at;
    check_word(ratio, fraction, 1'b1, taken, HOLD_CYCLES, 1'b1);
    end_case();
  endtask

  // Ring forced off the word, flagged once the Acquire timer runs out
  task automatic case_frac_out_of_reach(input string name, input int ratio, input int fraction, input real offset);
    int researches, failed_before, rises_before, active_edges;
    real taken;
    logic [7:0] status;

    begin_case(name);
    researches = research_entries;
    failed_before = failed_rises;
    rises_before = lock_rises;
    write_word(ratio, fraction, taken);
    plant.switch_parameters(forced_ring(fitted, (1.0 + offset) * word_value(ratio, fraction) * REFERENCE_HZ));
    plant.wait_edges(OUT_OF_REACH_CYCLES - FAILED_HOLD_CYCLES);
    watch_word_failed(FAILED_HOLD_CYCLES, active_edges);
    plant.read_register(ADDRESS_STATUS, status);
    plant.progress($sformatf("%s, ring %.1f%%: failed %s after the write, %0d lock declarations, %0d re-searches, STATUS %02h",
                             word_text(ratio, fraction), offset * 100.0, microseconds(failed_rise - taken),
                             lock_rises - rises_before, research_entries - researches, status));
    check(lock_rises == rises_before, $sformatf("%0d lock declarations", lock_rises - rises_before));
    check(failed_rises - failed_before == 1 && edges_between(taken, failed_rise) >= TIMER_EDGES
          && edges_between(taken, failed_rise) <= TIMER_EDGES + 2,
          $sformatf("STATUS.failed %s after the write, expected the Acquire timer of %0d edges",
                    microseconds(failed_rise - taken), TIMER_EDGES));
    check(research_entries == researches, "band re-search in fractional mode");
    check(status == {STATE_FAILED, 4'b0110}, $sformatf("STATUS %02h at the end, expected 96", status));
    check(active_edges == 0, $sformatf("pump, sink or lock on at %0d of the last %0d edges", active_edges,
                                       FAILED_HOLD_CYCLES));

    // restore the ring and write the same ratio again
    plant.switch_parameters(fitted);
    plant.write_register(ADDRESS_RATIO, 8'(ratio));
    taken = plant.written_at;
    check_word(ratio, fraction, 1'b1, taken, HOLD_CYCLES, 1'b1);
    end_case();
  endtask

  // Reset asserted while a word is acquiring
  // It runs on the slowed ring's pass, and the cold start that follows runs
  // the pass after a reset.
  task automatic case_frac_reset();
    int samples_before, wrong_before, sink_on, waited, search_edges;
    real taken, asserted, release_time;
    logic [7:0] data, high, status;

    begin_case("frac_reset");
    write_word(RESET_WORD_RATIO, RESET_WORD_FRACTION, taken);
    waited = 0;
    while (plant.model.logic_core.state != STATE_ACQUIRE && waited < 4 * WORD_FAIL_EDGES) begin
      @(negedge plant.ref_clk);
      waited++;
    end
    plant.wait_edges(ACQUIRE_WAIT_EDGES);
    #(1e-15);
    check(plant.model.logic_core.state == STATE_ACQUIRE && plant.model.logic_core.modulate && !plant.locked,
          $sformatf("state %0d, modulator %0d, locked %0d before reset, expected a fractional acquisition",
                    plant.model.logic_core.state, plant.model.logic_core.modulate, plant.locked));

    // assert in the high half and check the outputs at once
    @(posedge plant.ref_clk);
    #(1.3e-9);
    samples_before = reset_samples;
    wrong_before = reset_wrong;
    sink_on = 0;
    plant.set_straps(1'b0, 5'd19, 5'd3, 5'd27);
    plant.rst_n = 1'b0;
    asserted = $realtime;
    #(1e-15);
    reset_samples++;
    if (!outputs_at_reset())
      reset_wrong++;
    if (plant.model.logic_core.frac)
      sink_on++;
    repeat (RESET_HOLD_EDGES) begin
      @(negedge plant.ref_clk);
      #(1e-15);
      reset_samples++;
      if (!outputs_at_reset())
        reset_wrong++;
      if (plant.model.logic_core.frac)
        sink_on++;
    end
    plant.progress($sformatf("reset %0d edges after the write, held %0d edges in the acquisition of %s: %0d output checks, %0d wrong, sink on at %0d",
                             edges_between(taken, asserted), RESET_HOLD_EDGES,
                             word_text(RESET_WORD_RATIO, RESET_WORD_FRACTION),
                             reset_samples - samples_before, reset_wrong - wrong_before, sink_on));
    check(reset_wrong == wrong_before && sink_on == 0,
          $sformatf("%0d outputs off their reset values, sink on at %0d", reset_wrong - wrong_before, sink_on));
    #(1e-9);
    plant.rst_n = 1'b1;
    release_time = $realtime;

    // registers at their reset values, then Start and a search in integer mode
    plant.wait_edges(2);
    plant.read_register(ADDRESS_CTRL, data);
    check(data == 8'h01, $sformatf("CTRL reads %02h after reset, expected 01", data));
    plant.read_register(ADDRESS_FRAC_LOW, data);
    plant.read_register(ADDRESS_FRAC_HIGH, high);
    check({high, data} == 16'd0, $sformatf("FRAC reads %0d after reset, expected 0", {high, data}));
    plant.read_register(ADDRESS_STATUS, status);
    check(status == 8'h00, $sformatf("STATUS %02h after reset, expected 00", status));
    while (plant.model.logic_core.state == STATE_START && edges_between(release_time, $realtime) < 2 * START_WAIT_EDGES) begin
      @(negedge plant.ref_clk);
      #(1e-15);
    end
    search_edges = edges_between(release_time, $realtime);
    plant.progress($sformatf("released: CTRL 01, FRAC 0, STATUS %02h, search of ratio %0d from edge %0d, P %0d S %0d, sink %0d",
                             status, plant.model.logic_core.ratio_in_use, search_edges, plant.model.p, plant.model.s0,
                             plant.model.logic_core.frac));
    check(plant.model.logic_core.state == STATE_SEARCH && search_edges == START_WAIT_EDGES
          && {plant.model.p, plant.model.s0} == RATIO_MIN && !plant.model.logic_core.modulate
          && !plant.model.logic_core.frac,
          $sformatf("state %0d at edge %0d after release, expected the search of ratio 14 in integer mode at edge %0d",
                    plant.model.logic_core.state, search_edges, START_WAIT_EDGES));
    end_case();
  endtask

  initial begin
    string path, text;
    if (!$value$plusargs("params=%s", path))
      plant.fail("+params=FILE is missing");
    if (!$value$plusargs("set=%s", set_name))
      set_name = path;
    if ($value$plusargs("filter_step=%s", text)) begin
      if (!parameter_set::is_number(text))
        plant.fail($sformatf("+filter_step=%s is not a number", text));
      filter_step_s = text.atoreal();
    end
    fitted = plant.load_set(path);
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

    case_frac_array_end();
    case_frac_reset();
    case_frac_cold_start();
    case_frac_words();
    case_frac_integer();
    case_frac_out_of_reach("frac_fast", 27, FRACTION_037, SLIP_OFFSET);
    case_frac_out_of_reach("frac_slow", 14, FRACTION_037, -SLIP_OFFSET);

    $display("checks = %0d", checks);
    $display("listed_misses = %0d", listed_misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
