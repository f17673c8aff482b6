// Loop model scenarios
module model_harness;
  import model_pkg::*;
  import ingra_pkg::*;
  import bench_pkg::*;

  localparam int SWITCH_CYCLES = 10;
  localparam int FINAL_CYCLES = 10;

  plant_driver #(.NAME("model")) plant ();

  parameter_set set_a;
  parameter_set set_b;
  string out_folder;

  function automatic parameter_set read_set(input string plusarg);
    string path;
    if (!$value$plusargs({plusarg, "=%s"}, path))
      plant.fail($sformatf("+%s=FILE is missing", plusarg));
    return plant.load_set(path);
  endfunction

  function automatic real real_plusarg(input string name, input real fallback);
    string text;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    if (!parameter_set::is_number(text))
      plant.fail($sformatf("+%s=%s is not a number", name, text));
    return text.atoreal();
  endfunction

  function automatic int int_plusarg(input string name, input int fallback, input int low, input int high);
    string text;
    int value;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    if (!parameter_set::is_number(text) || text.atoreal() != real'(text.atoi()))
      plant.fail($sformatf("+%s=%s is not a whole number", name, text));
    value = text.atoi();
    if (value < low || value > high)
      plant.fail($sformatf("+%s=%0d is outside %0d to %0d", name, value, low, high));
    return value;
  endfunction

  function automatic int open_csv(input string name, input string header);
    int fd;
    fd = $fopen({out_folder, "/", name}, "w");
    if (fd == 0)
      plant.fail($sformatf("cannot write %s/%s", out_folder, name));
    $fdisplay(fd, header);
    return fd;
  endfunction

  function automatic void report(input string name, input string value);
    $display("%s = %s", name, value);
  endfunction

  function automatic string seconds(input real value);
    return value < 0.0 ? "nan" : $sformatf("%.4e", value);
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

  // Phase step from a preset, entered by the override straps
  task automatic run_step();
    int ratio, band, dac, cycles, fd, lock_cycle, switch_cycle, settle_cycle;
    real control, phase, mean_before, move, step;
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
    plant.start_step(ratio, 5'(band), 5'(dac), control, phase);
    report("first_rise_s", $sformatf("%.6e", plant.first_rise));

    // record the filter nodes at every falling edge
    fd = open_csv("step_nodes.csv", "cycle,time_s,cp_v,c1_v,vctrl_v,zero_held_v,shunt_held_v,pole_held_v,hold_v");
    for (int cycle = 1; cycle <= cycles + 1; cycle++) begin
      @(negedge plant.ref_clk);
      #(1e-15);
      $fdisplay(fd, "%0d,%.9e,%.7f,%.7f,%.7f,%.7f,%.7f,%.7f,%.7f", cycle, $realtime,
                plant.model.loop_filter.node_voltage(0), plant.model.loop_filter.node_voltage(1),
                plant.model.loop_filter.node_voltage(2), plant.model.loop_filter.node_voltage(3),
                plant.model.loop_filter.node_voltage(4), plant.model.loop_filter.node_voltage(5),
                plant.model.follower.hold);
    end
    $fclose(fd);
    while (plant.cycle_wide.size() < cycles + 1)
      @(posedge plant.ref_clk);
    plant.monitoring = 1'b0;
    plant.read_register(ADDRESS_STATUS, status);

    // phase error of every cycle
    fd = open_csv("step.csv", "cycle,ref_s,fb_s,error_s,vctrl_v,locked,wide");
    for (int k = 0; k < cycles; k++)
      if (plant.has_feedback(k))
        $fdisplay(fd, "%0d,%.9e,%.9e,%.6e,%.6f,%0d,%0d", k + 1, plant.cycle_reference[k], plant.cycle_feedback[k],
                  plant.phase_error(k), plant.cycle_control[k], plant.cycle_locked[k], plant.cycle_wide[k]);
      else
        $fdisplay(fd, "%0d,%.9e,nan,nan,%.6f,%0d,%0d", k + 1, plant.cycle_reference[k], plant.cycle_control[k],
                  plant.cycle_locked[k], plant.cycle_wide[k]);
    $fclose(fd);

    // count lock and settling from the end, as the transistor bench does
    void'(plant.cycle_reference.pop_back());
    void'(plant.cycle_feedback.pop_back());
    void'(plant.cycle_locked.pop_back());
    void'(plant.cycle_wide.pop_back());
    lock_cycle = plant.lock_held_from() + 1;
    if (lock_cycle == 0)
      lock_cycle = cycles + 1;
    settle_cycle = plant.settled_from(0.0) + 1;
    if (settle_cycle == 0)
      settle_cycle = cycles + 1;

    // cycle of the filter switch and the step of vctrl there
    // Cycle means run between falling edges, since the switch is on one.
    switch_cycle = 0;
    for (int k = 1; k < cycles && switch_cycle == 0; k++)
      if (plant.cycle_wide[k-1] && !plant.cycle_wide[k])
        switch_cycle = k + 1;
    step = 0.0;
    if (switch_cycle > 1) begin
      mean_before = (plant.cycle_fall_integral[switch_cycle - 1] - plant.cycle_fall_integral[switch_cycle - 2])
                    / PERIOD;
      for (int k = 0; k < SWITCH_CYCLES && switch_cycle + k < plant.cycle_fall_integral.size(); k++) begin
        move = (plant.cycle_fall_integral[switch_cycle + k] - plant.cycle_fall_integral[switch_cycle + k - 1])
               / PERIOD - mean_before;
        if (magnitude(move) > magnitude(step))
          step = move;
      end
    end

    foreach (plant.cycle_reference[k])
      if (k + 1 == 1 || k + 1 == 10 || k + 1 == 20 || k + 1 == 30 || k + 1 == 40)
        report($sformatf("error_ps_%0d", k + 1),
               plant.has_feedback(k) ? $sformatf("%.2f", plant.phase_error(k) * 1e12) : "nan");
    report("lock_cycle", $sformatf("%0d", lock_cycle));
    report("switch_cycle", switch_cycle > 0 ? $sformatf("%0d", switch_cycle) : "none");
    report("switch_step_mv", $sformatf("%.4f", step * 1e3));
    report("settle_cycle", $sformatf("%0d", settle_cycle));
    report("final_error_ps", $sformatf("%.2f", plant.settled_error(FINAL_CYCLES) * 1e12));
    report("late_edge_max_fs", $sformatf("%.2f", plant.model.ring.late_edge_max * 1e15));
    report("miscount_spans", $sformatf("%0d", plant.model.ring.miscount_spans));
    report("status", $sformatf("%02h", status));
  endtask

  // Time from the write to the lock that holds to the end of the window
  function automatic real lock_time(input real taken);
    if (plant.lock_held_from() < 0)
      return -1.0;
    return plant.lock_rise > taken ? plant.lock_rise - taken : 0.0;
  endfunction

  // Start cold from reset and wait for the sequencer to calibrate
  // Every capacitor starts at 0 V, as at power-up.
  task automatic cold_start(input int limit, output real finished);
    logic [7:0] status;
    real release_time;
    int waited;
    plant.preset(0.0);
    plant.strap_override = 1'b0;
    plant.strap_ratio = RATIO_MIN;
    #(RESET_FALL);
    plant.rst_n = 1'b0;
    plant.start_reference(4e-9);
    release_time = 4e-9 + 2.75 * PERIOD;
    #(release_time - $realtime);
    plant.rst_n = 1'b1;
    plant.progress("reset released, waiting for the calibration");

    // CTRL.enable resets to 1, so software only polls STATUS
    waited = 0;
    status = 8'h00;
    while (!status[1]) begin
      repeat (15) @(posedge plant.ref_clk);
      waited += 16;
      plant.read_register(ADDRESS_STATUS, status);
      if (waited > 4000 && status[7:4] == 4'(STATE_START))
        plant.fail("the RTL has no calibration: STATUS stays in Start after reset with override clear");
      if (waited > limit)
        plant.fail($sformatf("no calibration within %0d reference cycles, STATUS %02h", limit, status));
    end
    finished = $realtime - release_time;
    plant.progress($sformatf("calibrated %.1f us after release", finished * 1e6));
  endtask

  // Lock each ratio in turn by RATIO writes
  // A ratio marked failed, or not locked or settled by the end of its window,
  // is a miss. Its vctrl is written as nan, since it is no lock point.
  task automatic sweep_ratios(input string name, input int window);
    int fd, failures;
    string stem, missed;
    logic [7:0] status;
    logic miss;
    real taken, lock_s, settle_s, control, lock_worst, settle_worst, control_low, control_high;
    stem = name.substr(0, name.len() - 5);
    fd = open_csv(name, "ratio,band,dac,failed,missed,vctrl_v,lock_s,settle_s");
    lock_worst = 0.0;
    settle_worst = 0.0;
    control_low = 1e9;
    control_high = -1e9;
    failures = 0;
    missed = "";
    for (int ratio = int'(RATIO_MIN); ratio <= int'(RATIO_MAX); ratio++) begin
      plant.write_register(ADDRESS_RATIO, 8'(ratio));
      taken = plant.written_at;
      plant.monitor_window(window);
      plant.read_register(ADDRESS_STATUS, status);
      lock_s = lock_time(taken);
      settle_s = plant.settle_time(taken);
      control = plant.cycle_mean(window - 1 - SETTLED_CYCLES, window - 2);
      miss = status[2] || lock_s < 0.0 || settle_s < 0.0;
      $fdisplay(fd, "%0d,%0d,%0d,%0d,%0d,%s,%s,%s", ratio, plant.model.band, plant.model.dac, status[2], miss,
                miss ? "nan" : $sformatf("%.5f", control), seconds(lock_s), seconds(settle_s));
      plant.progress($sformatf("ratio %0d: STATUS %02h, band %0d, dac %0d, vctrl %.4f V, lock %s s, settled %s s%s",
                               ratio, status, plant.model.band, plant.model.dac, control, seconds(lock_s),
                               seconds(settle_s), miss ? ", missed" : ""));
      if (miss) begin
        failures++;
        missed = {missed, missed.len() > 0 ? "," : "", $sformatf("%0d", ratio)};
      end else begin
        lock_worst = lock_s > lock_worst ? lock_s : lock_worst;
        settle_worst = settle_s > settle_worst ? settle_s : settle_worst;
        control_low = control < control_low ? control : control_low;
        control_high = control > control_high ? control : control_high;
      end
    end
    $fclose(fd);
    report({stem, "_misses"}, $sformatf("%0d", failures));
    report({stem, "_missed_ratios"}, failures > 0 ? missed : "none");
    report({stem, "_lock_max_s"}, seconds(lock_worst));
    report({stem, "_settle_max_s"}, seconds(settle_worst));
    report({stem, "_vctrl_low_v"}, control_low <= control_high ? $sformatf("%.4f", control_low) : "nan");
    report({stem, "_vctrl_high_v"}, control_low <= control_high ? $sformatf("%.4f", control_high) : "nan");
  endtask

  // Every ordered ratio change, each measured from its write
  task automatic run_changes(input int window);
    int order[$];
    int fd, misses, worst_from, worst_to;
    real taken, lock_s, settle_s, relock, worst, sum;
    euler_circuit(int'(RATIO_MAX), order);
    fd = open_csv("changes.csv", "from,to,missed,lock_s,settle_s,relock_s");
    worst = 0.0;
    worst_from = 0;
    worst_to = 0;
    sum = 0.0;
    misses = 0;
    for (int k = 1; k < order.size(); k++) begin
      plant.write_register(ADDRESS_RATIO, 8'(order[k]));
      taken = plant.written_at;
      plant.monitor_window(window);
      lock_s = lock_time(taken);
      settle_s = plant.settle_time(taken);
      relock = lock_s < 0.0 || settle_s < 0.0 ? -1.0 : (lock_s > settle_s ? lock_s : settle_s);
      $fdisplay(fd, "%0d,%0d,%0d,%s,%s,%s", order[k-1], order[k], relock < 0.0, seconds(lock_s), seconds(settle_s),
                seconds(relock));
      if (relock < 0.0) begin
        misses++;
        plant.progress($sformatf("change %0d to %0d missed", order[k-1], order[k]));
      end
      else begin
        sum += relock;
        if (relock > worst) begin
          worst = relock;
          worst_from = order[k-1];
          worst_to = order[k];
        end
      end
      if (k % 15 == 0)
        plant.progress($sformatf("%0d of %0d changes, worst relock %.3f us", k, order.size() - 1, worst * 1e6));
    end
    $fclose(fd);
    report("changes", $sformatf("%0d", order.size() - 1));
    report("change_misses", $sformatf("%0d", misses));
    report("relock_max_s", seconds(worst));
    report("relock_mean_s", seconds(misses < order.size() - 1 ? sum / (order.size() - 1 - misses) : -1.0));
    report("relock_worst_change", $sformatf("%0d-%0d", worst_from, worst_to));
  endtask

  // Ring phase at every rising reference edge while recording
  bit phase_recording = 1'b0;
  real phase_times[$];
  real phase_counts[$];

  always @(posedge plant.ref_clk)
    if (phase_recording) begin
      real reference;
      reference = $realtime;
      #(1e-15);
      phase_times.push_back(reference);
      phase_counts.push_back(plant.model.ring.count_phase);
    end

  // Check that each divider cycle takes the modulus launched on the falling fb edge before it
  int launched = 0;
  int modulus_checks = 0;
  int modulus_mismatches = 0;

  always @(negedge plant.fb) begin
    #(1e-15);
    launched = 2 * int'(plant.model.p) + int'(plant.model.s0);
  end

  // Only in lock, since a word change switches p and s0 in the reference domain
  bit modulus_checking = 1'b0;

  always @(posedge plant.fb)
    if (modulus_checking) begin
      #(1e-15);
      modulus_checks++;
      if (plant.model.ring.ratio_applied != launched)
        modulus_mismatches++;
    end

  task automatic record_phase(input int cycles);
    phase_times.delete();
    phase_counts.delete();
    phase_recording = 1'b1;
    plant.monitor_window(cycles);
    phase_recording = 1'b0;
  endtask

  // Phase of each recorded cycle against the ideal divider, in ring cycles
  function automatic real phase_residual(input int k, input real ratio);
    return phase_counts[k] - phase_counts[0] - real'(k) * ratio;
  endfunction

  // Time from a write to the cycle from which the ring phase stays settled, or -1
  // The fb edges move by the modulator's steps, so the error is taken from
  // the ring phase, in seconds at the reference.
  function automatic real phase_settle_time(input real taken, input real ratio);
    real level, error;
    int first, last;
    last = phase_counts.size() - 1;
    if (last < SETTLED_CYCLES)
      return -1.0;
    level = 0.0;
    for (int k = last - SETTLED_CYCLES + 1; k <= last; k++)
      level -= phase_residual(k, ratio) * PERIOD / ratio / real'(SETTLED_CYCLES);
    first = -1;
    for (int k = last; k >= 0; k--) begin
      error = -phase_residual(k, ratio) * PERIOD / ratio;
      if (magnitude(error - level) > SETTLE_WINDOW)
        break;
      first = k;
    end
    return first < 0 ? -1.0 : phase_times[first] - taken;
  endfunction

  // Words of the fractional run: ratio:fraction:cycles, comma-separated
  function automatic void parse_words(input string text, output int ratios[$], output int fractions[$],
                                      output int records[$]);
    int fields[$];
    string field;
    ratios.delete();
    fractions.delete();
    records.delete();
    field = "";
    for (int k = 0; k <= text.len(); k++)
      if (k == text.len() || text[k] == ":" || text[k] == ",") begin
        if (!parameter_set::is_number(field) || field.atoreal() != real'(field.atoi()) || field.atoi() < 0)
          plant.fail($sformatf("+words=%s: %s is not a whole number", text, field));
        fields.push_back(field.atoi());
        field = "";
        if (k == text.len() || text[k] == ",") begin
          if (fields.size() != 3)
            plant.fail($sformatf("+words=%s: each word needs ratio:fraction:cycles", text));
          if (fields[0] < int'(RATIO_MIN) || fields[0] > int'(FRACTION_RATIO_MAX) || fields[1] > 65535)
            plant.fail($sformatf("+words=%s: %0d:%0d is no fractional word", text, fields[0], fields[1]));
          ratios.push_back(fields[0]);
          fractions.push_back(fields[1]);
          records.push_back(fields[2]);
          fields.delete();
        end
      end else
        field = {field, string'(text[k])};
  endfunction

  // Fractional words in turn, each from its write, then its ring phase
  // The first word enters fractional mode by a CTRL write from an integer
  // lock at its ratio. A later word is written as FRAC, as RATIO, or as both
  // with RATIO last, and its relock runs from the last write.
  task automatic run_fractional(input int window);
    int ratios[$], fractions[$], records[$];
    int fd, record_fd, misses, worst;
    string words, kind, missed;
    logic [7:0] status;
    logic miss;
    real ratio, taken, lock_s, settle_s, relock, worst_relock, control, modulus_mean, lead;
    int leads;
    longint cycles_before, sum_before;
    if (!$value$plusargs("words=%s", words))
      plant.fail("+words=RATIO:FRACTION:CYCLES,... is missing");
    parse_words(words, ratios, fractions, records);

    plant.write_register(ADDRESS_RATIO, 8'(ratios[0]));
    plant.monitor_window(window);
    fd = open_csv("fractional.csv",
                  "ratio,fraction,write,band,dac,failed,missed,vctrl_v,lock_s,settle_s,relock_s,cycles,modulus_mean,lead_s");
    misses = 0;
    worst = -1;
    worst_relock = 0.0;
    missed = "";
    foreach (ratios[k]) begin
      ratio = real'(ratios[k]) + real'(fractions[k]) / 65536.0;

      // write the word
      if (k == 0 || fractions[k] != fractions[k-1]) begin
        plant.write_register(ADDRESS_FRAC_LOW, 8'(fractions[k]));
        plant.write_register(ADDRESS_FRAC_HIGH, 8'(fractions[k] >> 8));
      end
      if (k == 0) begin
        plant.write_register(ADDRESS_CTRL, 8'h09);
        kind = "ctrl";
      end else if (ratios[k] != ratios[k-1]) begin
        plant.write_register(ADDRESS_RATIO, 8'(ratios[k]));
        kind = fractions[k] != fractions[k-1] ? "frac+ratio" : "ratio";
      end else
        kind = "frac";
      taken = plant.written_at;

      // relock from the write
      record_phase(window);
      plant.read_register(ADDRESS_STATUS, status);
      lock_s = lock_time(taken);
      settle_s = phase_settle_time(taken, ratio);
      relock = lock_s < 0.0 || settle_s < 0.0 ? -1.0 : (lock_s > settle_s ? lock_s : settle_s);
      control = plant.cycle_mean(window - 1 - SETTLED_CYCLES, window - 2);
      miss = status[2] || relock < 0.0;

      // ring phase and mean lead of the reference over the record, with lock held throughout
      modulus_mean = 0.0;
      lead = 0.0;
      if (!miss && records[k] > 0) begin
        cycles_before = plant.model.ring.cycles_counted;
        sum_before = plant.model.ring.modulus_sum;
        modulus_checking = 1'b1;
        record_phase(records[k]);
        modulus_checking = 1'b0;
        modulus_mean = real'(plant.model.ring.modulus_sum - sum_before)
                       / real'(plant.model.ring.cycles_counted - cycles_before);
        leads = 0;
        foreach (plant.cycle_reference[cycle])
          if (plant.has_feedback(cycle)) begin
            lead += plant.phase_error(cycle);
            leads++;
          end
        lead = leads > 0 ? lead / real'(leads) : 0.0;
        if (plant.lock_held_from() != 0) begin
          miss = 1'b1;
          plant.progress($sformatf("word %.6f lost lock during its record", ratio));
        end
        record_fd = open_csv($sformatf("phase_%0d_%0d.csv", ratios[k], fractions[k]), "cycle,residual_cycles");
        for (int cycle = 0; cycle < records[k]; cycle++)
          $fdisplay(record_fd, "%0d,%.9e", cycle, phase_residual(cycle, ratio));
        $fclose(record_fd);
      end

      $fdisplay(fd, "%0d,%0d,%s,%0d,%0d,%0d,%0d,%s,%s,%s,%s,%0d,%.8f,%.6e", ratios[k], fractions[k], kind,
                plant.model.band, plant.model.dac, status[2], miss, miss ? "nan" : $sformatf("%.5f", control),
                seconds(lock_s), seconds(settle_s), seconds(relock), miss ? 0 : records[k], modulus_mean, lead);
      plant.progress($sformatf("word %.6f by %s: STATUS %02h, band %0d, dac %0d, vctrl %.4f V, relock %s s%s",
                               ratio, kind, status, plant.model.band, plant.model.dac, control, seconds(relock),
                               miss ? ", missed" : ""));
      if (miss) begin
        misses++;
        missed = {missed, missed.len() > 0 ? "," : "", $sformatf("%0d:%0d", ratios[k], fractions[k])};
      end else if (relock > worst_relock) begin
        worst_relock = relock;
        worst = k;
      end
    end
    $fclose(fd);
    report("frac_words", $sformatf("%0d", ratios.size()));
    report("frac_misses", $sformatf("%0d", misses));
    report("frac_missed_words", misses > 0 ? missed : "none");
    report("frac_relock_max_s", seconds(worst_relock));
    report("frac_relock_worst_word", worst < 0 ? "none" : $sformatf("%0d:%0d", ratios[worst], fractions[worst]));
    report("frac_modulus_checks", $sformatf("%0d", modulus_checks));
    report("frac_modulus_mismatches", $sformatf("%0d", modulus_mismatches));
  endtask

  task automatic run_calibrate(input string scenario);
    int window, limit;
    real finished;
    window = int_plusarg("window", scenario == "changes" || scenario == "fractional" ? 1000 : 1500,
                         2 * SETTLED_CYCLES + 2, 1000000);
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
      plant.switch_parameters(set_b);
      plant.progress($sformatf("parameters switched to %s", set_b.path));
      sweep_ratios("drift.csv", window);
    end else if (scenario == "fractional")
      run_fractional(window);
    else begin
      sweep_ratios("calibrate.csv", window);
      if (scenario == "changes")
        run_changes(window);
    end
    report("late_edge_max_fs", $sformatf("%.2f", plant.model.ring.late_edge_max * 1e15));
    report("miscount_spans", $sformatf("%0d", plant.model.ring.miscount_spans));
  endtask

  initial begin
    string scenario;
    if (!$value$plusargs("scenario=%s", scenario))
      scenario = "step";
    if (!$value$plusargs("out=%s", out_folder))
      plant.fail("+out=FOLDER is missing");
    filter_step_s = real_plusarg("filter_step", filter_step_s);
    set_a = read_set("params");
    make_active(set_a);
    case (scenario)
      "step": run_step();
      "calibrate", "changes", "drift", "fractional": run_calibrate(scenario);
      default: plant.fail($sformatf("unknown scenario %s", scenario));
    endcase
    $finish;
  end

endmodule
