// Sequencer bench
`timescale 1ps/1fs

module sequencer_tb;
  import ingra_pkg::*;

  localparam real PERIOD      = 4000.0;
  localparam real PULSE       = 500.0;
  localparam real NEAR_DELAY  = 100.0;
  localparam real NEAR_RANGE  = 100.0;
  localparam real CHECK_DELAY = 10.0;
  localparam real TAP_V       = 0.35;
  localparam int  HISTORY     = 4096;

  logic       ref_clk = 1'b0;
  logic       fb = 1'b0;
  logic       near = 1'b0;
  logic       rst_n = 1'b0;
  logic       strap_override = 1'b0;
  logic [4:0] strap_ratio = 5'd21;
  logic [4:0] strap_band = 5'd5;
  logic [4:0] strap_dac = 5'd3;
  logic [2:0] bus_address = ADDRESS_STATUS;
  logic       bus_write = 1'b0;
  logic [7:0] bus_write_data = 8'd0;
  wire  [7:0] bus_read_data;
  wire  [4:0] band, dac;
  wire  [3:0] p;
  wire        s0, m0, m1, wide, preset, trim, tap0, tap1, frac, locked;

  ingra_logic dut (.*);

  int failures = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("    FAIL %s", message);
    end
  endtask

  // Ring, dividers and loop stand-in
  // The ring runs at ring_top_hz at band 0 and the tap, each band code is
  // band_step slower in ln f, and ln f moves gain_per_volt per volt.
  real ring_top_hz;
  real band_step;
  real gain_per_volt;
  real pump_unit_a;
  real filter_r;
  real acquire_offset;
  real vctrl = TAP_V;
  bit  phase_locked = 1'b0;
  bit  skip_fb = 1'b0;

  function automatic int ratio_out();
    return 2 * p + s0;
  endfunction

  function automatic real ring_hz(input int code, input real volts);
    return ring_top_hz * $exp(-band_step * code + gain_per_volt * (volts - TAP_V));
  endfunction

  // Divide by the modulus of the moment, and aim the loop at its mean
  // In fractional mode the modulus changes every fb cycle, so the loop
  // stand-in steers and locks on the word N.F.
  function automatic real mean_ratio();
    if (dut.modulate)
      return dut.ratio + dut.fraction / 65536.0;
    return ratio_out();
  endfunction

  function automatic real fb_hz();
    return ring_hz(band, vctrl) / ratio_out();
  endfunction

  function automatic real mean_fb_hz();
    return ring_hz(band, vctrl) / mean_ratio();
  endfunction

  function automatic real pump_amps(input int code);
    return pump_unit_a * (2.82 + code);
  endfunction

  // Move the control voltage once a cycle
  // Preset and trim drive it to their targets. With the pump on, the loop
  // stand-in settles at acquire_offset from the reference frequency and
  // phase-locks only at zero offset.
  always @(negedge ref_clk) begin
    real target, tau, goal;
    #CHECK_DELAY;
    tau = 0.0;
    target = vctrl;
    if (preset) begin
      target = TAP_V;
      tau = 20e3;
    end else if (trim && {m1, m0} == 2'b10) begin
      target = TAP_V + pump_amps(dac) * filter_r;
      tau = 5e3;
    end else if (trim && {m1, m0} == 2'b11) begin
      target = TAP_V - pump_amps(dac) * filter_r;
      tau = 5e3;
    end else if ({m1, m0} == 2'b01) begin
      goal = 250e6 * (1.0 + acquire_offset) * mean_ratio();
      target = TAP_V + ($ln(goal / ring_top_hz) + band_step * band) / gain_per_volt;
      if (target > 0.6) target = 0.6;
      if (target < 0.1) target = 0.1;
      tau = 100e3;
    end
    if (tau > 0.0)
      vctrl = vctrl + (target - vctrl) * (1.0 - $exp(-PERIOD / tau));
    if ({m1, m0} == 2'b01 && acquire_offset == 0.0 && rst_n
        && (mean_fb_hz() / 250e6 - 1.0 < 1e-4) && (1.0 - mean_fb_hz() / 250e6 < 1e-4))
      phase_locked = 1'b1;
    else if ({m1, m0} != 2'b01)
      phase_locked = 1'b0;
  end

  // Feedback edges
  // Free-running edges follow the frequency of the moment. Locked edges sit
  // 1 ps after the rising reference edge, away from the sampling edge.
  real last_fb = -1e9;
  real previous_fb = -1e9;
  real next_fb = 1e9;
  int  fb_edges = 0;

  initial begin
    real period;
    #(PERIOD / 3);
    forever begin
      if (phase_locked) begin
        @(posedge ref_clk);
        if (skip_fb) begin
          skip_fb = 1'b0;
          @(posedge ref_clk);
        end
        #1.0;
      end else begin
        period = 1e12 / fb_hz();
        if (last_fb + period > $realtime + PULSE / 2) begin
          next_fb = last_fb + period;
          #(next_fb - $realtime);
        end
      end
      previous_fb = last_fb;
      last_fb = $realtime;
      fb = 1'b1;
      fb_edges++;
      #(PULSE);
      fb = 1'b0;
    end
  end

  // Reference clock
  initial
    forever begin
      #(PERIOD / 2);
      ref_clk = 1'b1;
      #(PERIOD / 2);
      ref_clk = 1'b0;
    end

  // Near flag, as the PFD registers it after each rising edge
  always @(posedge ref_clk) begin
    real edge_time, nearest;
    edge_time = $realtime;
    #(NEAR_DELAY);
    nearest = edge_time - last_fb;
    if (nearest < 0.0) nearest = -nearest;
    if (edge_time - previous_fb < nearest) nearest = edge_time - previous_fb;
    if (next_fb - edge_time < nearest && next_fb > edge_time) nearest = next_fb - edge_time;
    near = phase_locked || nearest < NEAR_RANGE;
  end

  // Edge count and history
  int  edge_index = 0;
  int  fb_history [HISTORY];
  loop_state_t state_before;

  always @(negedge ref_clk)
    if (rst_n) begin
      edge_index++;
      fb_history[edge_index % HISTORY] = fb_edges;
      state_before = dut.state;
    end

  // Settings of every state
  function automatic logic [6:0] settings_of(input loop_state_t state);
    case (state)
      STATE_SEARCH, STATE_TRIM_STORE, STATE_PRESET, STATE_RESEARCH:
                       return 7'b1101000;
      STATE_TRIM_UP:   return 7'b1011010;
      STATE_TRIM_DOWN: return 7'b1011011;
      STATE_ACQUIRE:   return 7'b1000001;
      STATE_LOCKED:    return 7'b0000001;
      default:         return 7'b1000000;
    endcase
  endfunction

  int settings_errors = 0;
  int state_visits [16];

  always @(negedge ref_clk)
    if (rst_n) begin
      #CHECK_DELAY;
      state_visits[dut.state]++;
      if ({wide, preset, trim, tap1, tap0, m1, m0} !== settings_of(dut.state)) begin
        settings_errors++;
        if (settings_errors < 5)
          $display("    settings %b in state %0d at edge %0d",
                   {wide, preset, trim, tap1, tap0, m1, m0}, dut.state, edge_index);
      end
    end

  // Reference model of the search and trim
  // Each window is counted here from the fb history at the edges that the
  // README gives, and each step of the search and the stored codes are
  // predicted from these counts.
  logic [4:0]  last_band;
  logic [4:0]  last_ratio;
  logic [6:0]  last_settings;
  int  change_edge;
  int  change_wait;
  int  window_checks = 0;
  int  window_errors = 0;
  int  search_checks = 0;
  int  search_errors = 0;
  int  trim_checks = 0;
  int  trim_errors = 0;
  int  model_bit;
  bit  model_extra;
  int  model_result;
  int  model_best_band;
  int  model_best_error;
  int  model_count_up;
  int  model_difference;
  int  expect_band;
  int  expect_code;
  bit  expect_done;
  int  trials;
  int  trials_total = 0;
  int  searched_ratios = 0;
  int  trimmed_ratios = 0;

  function automatic bit trim_out_of_range(input int difference);
    return difference < TRIM_DIFFERENCE_MIN || difference > TRIM_DIFFERENCE_MAX;
  endfunction

  function automatic int expected_code(input int difference);
    real value;
    int code;
    if (trim_out_of_range(difference))
      return 16;
    value = real'(TRIM_K) / difference - 2.82;
    code = $rtoi($floor(value + 0.5));
    if (code < 0) code = 0;
    if (code > 31) code = 31;
    return code;
  endfunction

  function automatic int table_index(input int ratio);
    return ratio - 14;
  endfunction

  always @(negedge ref_clk)
    if (rst_n) begin
      int count, window, error, close_edge, index;
      bit fast, out_of_range;
      loop_state_t state;
      state = dut.state;

      // Close a window on this edge, before the registers move
      if (dut.control.window_done) begin
        window = (state == STATE_TRIM_UP || state == STATE_TRIM_DOWN) ? 1024 : 256;
        close_edge = change_edge + change_wait + window + 2;
        count = fb_history[(change_edge + change_wait + window) % HISTORY]
                - fb_history[(change_edge + change_wait) % HISTORY];
        window_checks++;
        if (edge_index != close_edge || count != dut.control.window_count) begin
          window_errors++;
          if (window_errors < 5)
            $display("    window at edge %0d (expected %0d): count %0d, logic %0d",
                     edge_index, close_edge, count, dut.control.window_count);
        end
        if (state == STATE_SEARCH || state == STATE_RESEARCH) begin
          trials++;
          error = count > 256 ? count - 256 : 256 - count;
          if (error > 511) error = 511;
          fast = count > 256;
          if (error < model_best_error) begin
            model_best_error = error;
            model_best_band = band;
          end
          if (!model_extra && model_bit != 0) begin
            if (fast) model_result |= 1 << model_bit;
            model_bit--;
            expect_band = model_result | (1 << model_bit);
            expect_done = 1'b0;
          end else if (!model_extra && !fast && model_result == 0) begin
            model_extra = 1'b1;
            expect_band = 0;
            expect_done = 1'b0;
          end else begin
            expect_band = model_best_band;
            expect_done = 1'b1;
          end
          #CHECK_DELAY;
          search_checks++;
          index = table_index(last_ratio);
          if (!expect_done) begin
            if (band != expect_band || dut.state != state) begin
              search_errors++;
              $display("    search step to band %0d, expected %0d", band, expect_band);
            end
          end else begin
            searched_ratios++;
            trials_total += trials;
            if (dut.control.codes.band_table[index] != model_best_band
                || dut.control.codes.failed_table[index] != (model_best_error > BAND_ERROR_LIMIT)) begin
              search_errors++;
              $display("    ratio %0d stored band %0d failed %0d, expected band %0d error %0d",
                       last_ratio, dut.control.codes.band_table[index],
                       dut.control.codes.failed_table[index], model_best_band,
                       model_best_error);
            end
            if (state == STATE_SEARCH && model_best_error <= BAND_ERROR_LIMIT
                && (dut.state != STATE_TRIM_UP || band != model_best_band || dac != 5'd8)) begin
              search_errors++;
              $display("    ratio %0d did not go on to the trim at band %0d", last_ratio,
                       model_best_band);
            end
          end
        end else if (state == STATE_TRIM_UP) begin
          model_count_up = count;
        end else begin
          model_difference = model_count_up - count;
        end
      end

      // Check the stored trim as the logic leaves the store step
      if (state == STATE_TRIM_STORE && dut.control.divide_done) begin
        #CHECK_DELAY;
        trim_checks++;
        trimmed_ratios++;
        index = table_index(last_ratio);
        expect_code = expected_code(model_difference);
        out_of_range = trim_out_of_range(model_difference);
        if (dut.control.codes.dac_table[index] != expect_code
            || dut.control.codes.failed_table[index] != out_of_range
            || dut.control.codes.band_table[index] != model_best_band) begin
          trim_errors++;
          $display("    ratio %0d difference %0d: stored dac %0d failed %0d, expected %0d %0d",
                   last_ratio, model_difference, dut.control.codes.dac_table[index],
                   dut.control.codes.failed_table[index], expect_code, out_of_range);
        end
      end
    end

  // Track the change that each window waits for
  always @(negedge ref_clk)
    if (rst_n) begin
      logic [6:0] settings;
      #(2 * CHECK_DELAY);
      settings = {wide, preset, trim, tap1, tap0, m1, m0};
      if (settings[5] && !last_settings[5] || ratio_out() != last_ratio) begin
        change_edge = edge_index;
        change_wait = 25;
        if (dut.state == STATE_SEARCH || dut.state == STATE_RESEARCH) begin
          model_bit = 4;
          model_extra = 1'b0;
          model_result = 0;
          model_best_error = 1000;
          trials = 0;
        end
      end else if (settings[1:0] != last_settings[1:0]) begin
        change_edge = edge_index;
        change_wait = 32;
      end else if (band != last_band) begin
        change_edge = edge_index;
        change_wait = 6;
      end
      last_settings = settings;
      last_band = band;
      last_ratio = 5'(ratio_out());
    end

  // Watch output changes against the falling edge
  real last_fall = -1.0;
  int  output_changes = 0;
  int  off_edge_changes = 0;

  always @(negedge ref_clk)
    last_fall = $realtime;

  // In fractional mode P and S change on the falling fb edge instead.
  logic [18:0] last_others = '0;

  always @(band or dac or p or s0 or m0 or m1 or wide or preset or trim
           or tap0 or tap1 or locked or frac)
    if (rst_n) begin
      output_changes++;
      if ($realtime != last_fall
          && (!dut.modulate || {band, dac, m0, m1, wide, preset, trim, tap0, tap1, locked}
                               != last_others[18:1] || frac != last_others[0]))
        off_edge_changes++;
      last_others = {band, dac, m0, m1, wide, preset, trim, tap0, tap1, locked, frac};
    end

  // Count lock declarations
  int lock_rises = 0;

  always @(posedge locked)
    if (rst_n)
      lock_rises++;

  // Software port
  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(posedge ref_clk);
    #(NEAR_DELAY);
    bus_address    = address;
    bus_write_data = data;
    bus_write      = 1'b1;
    @(negedge ref_clk);
    #(CHECK_DELAY);
    bus_write      = 1'b0;
    bus_address    = ADDRESS_STATUS;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(posedge ref_clk);
    #(NEAR_DELAY);
    bus_address = address;
    @(negedge ref_clk);
    #(CHECK_DELAY);
    data = bus_read_data;
    bus_address = ADDRESS_STATUS;
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(negedge ref_clk);
    #(3 * CHECK_DELAY);
  endtask

  // Wait for a state, give the edges waited or -1
  task automatic wait_state(input loop_state_t wanted, input int limit, output int cycles);
    cycles = 0;
    while (dut.state != wanted && cycles < limit) begin
      @(negedge ref_clk);
      #(3 * CHECK_DELAY);
      cycles++;
    end
    if (dut.state != wanted)
      cycles = -1;
  endtask

  // Reset and release, straps set beforehand
  task automatic reset_logic();
    rst_n = 1'b0;
    phase_locked = 1'b0;
    vctrl = TAP_V;
    repeat (3) @(negedge ref_clk);
    @(posedge ref_clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    edge_index = 0;
  endtask

  task automatic default_ring();
    ring_top_hz    = 12.3e9;
    band_step      = 0.052;
    gain_per_volt  = 1.73;
    pump_unit_a    = 35e-6 / 18.82;
    filter_r       = 1.8e3;
    acquire_offset = 0.0;
  endtask

  // Run a whole pass from release and check its length
  int pass_end;

  task automatic run_pass(input string name, input int start_edge, output int pass_edges);
    int cycles, first_trials, first_searched, first_trimmed, expected;
    logic [7:0] status;
    first_trials = trials_total;
    first_searched = searched_ratios;
    first_trimmed = trimmed_ratios;
    if (start_edge < 0) begin
      wait_state(STATE_SEARCH, 1000, cycles);
      check(cycles >= 0, "no band search after Start");
      start_edge = edge_index;
    end
    pass_edges = start_edge;
    while (!dut.calibrated && edge_index < pass_edges + 60000) begin
      @(negedge ref_clk);
      #(3 * CHECK_DELAY);
    end
    pass_edges = edge_index - pass_edges;
    pass_end = edge_index;
    expected = 283 * (searched_ratios - first_searched)
               + 264 * (trials_total - first_trials - (searched_ratios - first_searched))
               + (2 * 1058 + 7) * (trimmed_ratios - first_trimmed);
    $display("  %s: pass of %0d edges (%.1f us), %0d ratios searched in %0d counts, %0d trimmed",
             name, pass_edges, pass_edges * PERIOD * 1e-6, searched_ratios - first_searched,
             trials_total - first_trials, trimmed_ratios - first_trimmed);
    check(dut.calibrated && searched_ratios - first_searched == 15,
          "the pass must search every ratio from 14 to 28");
    check(pass_edges == expected,
          $sformatf("pass length %0d, the timing gives %0d", pass_edges, expected));
    read_register(ADDRESS_STATUS, status);
    check(status[1], "STATUS.calibrated must be set after the pass");
  endtask

  // Wait for lock after an entry into Acquire, give the cycles or -1
  task automatic wait_lock(input int limit, output int cycles);
    wait_state(STATE_LOCKED, limit, cycles);
  endtask


  // Reference model of the fractional word's codes
  // It takes the stored tap counts and table, interpolates in real numbers
  // and scales the pump code as round((2.82 + c) N.F / r - 2.82).
  int word_checks = 0;
  int word_errors = 0;

  task automatic word_model(input int ratio, input int fraction, output int model_band,
                            output int model_dac, output bit model_failed);
    int target, above, below, chosen, best_ratio, index;
    real nf, best_distance, value, best_error, distance;
    bit have_ratio;
    target = (ratio * 65536 + fraction) >> 8;
    nf = ratio + fraction / 65536.0;
    above = -1;
    below = -1;
    for (int code = 0; code < 32; code++)
      if (dut.control.word_codes.tap_counted[code]) begin
        if (dut.control.word_codes.tap_count[code] >= target) begin
          above = code;
          below = -1;
        end else if (below < 0) begin
          below = code;
        end
      end
    model_failed = 1'b0;
    if (above < 0 && below < 0) begin
      chosen = 16;
      model_failed = 1'b1;
    end else if (above < 0 || below < 0) begin
      chosen = above < 0 ? below : above;
      value = dut.control.word_codes.tap_count[chosen];
      model_failed = (value > target ? value - target : target - value) * 256.0 > 77.0 * target;
    end else begin
      best_error = 1e9;
      chosen = above;
      for (int code = above; code <= below; code++) begin
        value = dut.control.word_codes.tap_count[above]
                + (real'(dut.control.word_codes.tap_count[below])
                   - dut.control.word_codes.tap_count[above]) * (code - above) / (below - above);
        distance = value > target ? value - target : target - value;
        if (distance < best_error) begin
          best_error = distance;
          chosen = code;
        end
      end
    end
    model_band = chosen;
    have_ratio = 1'b0;
    best_distance = 1e9;
    best_ratio = ratio + (fraction >= 32768);
    for (int r = 14; r <= 28; r++) begin
      index = table_index(r);
      distance = r > nf ? r - nf : nf - r;
      if (dut.control.codes.band_table[index] == chosen && !dut.control.codes.failed_table[index]
          && distance < best_distance) begin
        best_distance = distance;
        best_ratio = r;
      end
    end
    index = table_index(best_ratio);
    value = (2.82 + (index <= 14 ? dut.control.codes.dac_table[index] : 16)) * nf / best_ratio
            - 2.82;
    model_dac = $rtoi($floor(value + 0.5));
    if (model_dac < 0) model_dac = 0;
    if (model_dac > 31) model_dac = 31;
    if (ratio > 27)
      model_failed = 1'b1;
  endtask

  // Check the codes that the preset of a word loads
  task automatic check_word(input int ratio, input int fraction);
    int model_band, model_dac;
    bit model_failed;
    word_model(ratio, fraction, model_band, model_dac, model_failed);
    word_checks++;
    if (dut.control.word_failed != model_failed
        || !model_failed && (band != model_band || dac != model_dac)) begin
      word_errors++;
      $display("    word %0d + %0d/65536: band %0d dac %0d failed %0d, expected %0d %0d %0d",
               ratio, fraction, band, dac, dut.control.word_failed, model_band, model_dac,
               model_failed);
    end
    $display("  word %.5f: band %0d, dac %0d, failed %0d (model %0d, %0d, %0d)",
             ratio + fraction / 65536.0, band, dac, dut.control.word_failed, model_band,
             model_dac, model_failed);
  endtask

  // Write a fractional word, low byte first
  task automatic write_word(input int ratio, input int fraction);
    write_register(ADDRESS_FRAC_LOW, 8'(fraction));
    write_register(ADDRESS_FRAC_HIGH, 8'(fraction >> 8));
    if (ratio > 0)
      write_register(ADDRESS_RATIO, 8'(ratio));
  endtask

  // Wait for the end of a word's preset
  task automatic wait_word(output int cycles);
    cycles = 0;
    while (dut.state == STATE_PRESET && cycles < 1000) begin
      @(negedge ref_clk);
      #(3 * CHECK_DELAY);
      cycles++;
    end
  endtask

  // Divider sweep
  logic        divide_start = 1'b0;
  logic [15:0] divide_up = 16'd0, divide_down = 16'd0;
  wire         divide_done, divide_out_of_range;
  wire  [4:0]  divide_code;

  trim_divider divider (
    .ref_clk,
    .rst_n,
    .start        (divide_start),
    .count_up     (divide_up),
    .count_down   (divide_down),
    .done         (divide_done),
    .out_of_range (divide_out_of_range),
    .code         (divide_code)
  );

  initial begin
    int cycles, pass_edges, start_failures, research_visits, lock_cycles, worst_relock;
    int divide_errors, code, index, first_band;
    bit out_of_range;
    logic [7:0] status, value;

    $display("sequencer bench");
    default_ring();
    last_settings = '0;
    last_band = '0;
    last_ratio = '0;

    // Sweep the trim division
    $display("case trim division, differences -5 to 1100");
    reset_logic();
    divide_errors = 0;
    for (int difference = -5; difference <= 1100; difference++) begin
      @(posedge ref_clk);
      divide_up = 16'(3000 + difference);
      divide_down = 16'd3000;
      divide_start = 1'b1;
      @(negedge ref_clk);
      #(CHECK_DELAY);
      divide_start = 1'b0;
      wait (divide_done);
      #(CHECK_DELAY);
      code = expected_code(difference);
      out_of_range = trim_out_of_range(difference);
      if (divide_out_of_range != out_of_range || (!out_of_range && divide_code != code)) begin
        divide_errors++;
        if (divide_errors < 5)
          $display("    difference %0d: code %0d out %0d, expected %0d %0d", difference,
                   divide_code, divide_out_of_range, code, out_of_range);
      end
    end
    $display("  %0d wrong codes of 1106, typical difference 117 gives code %0d",
             divide_errors, expected_code(117));
    check(divide_errors == 0, "the divider must give round(TRIM_K / D - 2.82)");

    // Start, calibration and acquisition on the typical stand-in
    $display("case typical ring, straps ratio 21, no override");
    start_failures = failures;
    reset_logic();
    wait_cycles(1);
    read_register(ADDRESS_CTRL, value);
    check(value == 8'h01, $sformatf("CTRL after reset reads %02h, expected 01", value));
    wait_cycles(100);
    read_register(ADDRESS_STATUS, status);
    check(status == 8'h00, $sformatf("STATUS in Start reads %02h", status));
    wait_state(STATE_SEARCH, 1000, cycles);
    $display("  Start held %0d edges with the pump off", edge_index);
    check(edge_index == 500, "Start must last 500 edges");
    check(ratio_out() == 14 && preset && {tap1, tap0} == 2'b10 && band == 5'd16,
          "the pass must begin with ratio 14 at band 16, preset to the 1/2 tap");
    run_pass("typical", -1, pass_edges);
    check(pass_end == 500 + pass_edges, "the pass must end where the timing puts it");
    check(dut.state == STATE_PRESET && ratio_out() == 21,
          "Acquire for RATIO must follow the pass");
    index = table_index(21);
    wait_cycles(1);
    check(band == dut.control.codes.band_table[index] && dac == dut.control.codes.dac_table[index],
          "Acquire must load the stored codes of ratio 21");
    wait_state(STATE_ACQUIRE, 100, cycles);
    $display("  preset for %0d edges, then released", edge_index - pass_end);
    check(edge_index - pass_end == 25, "the preset must last 25 edges");
    wait_lock(2000, cycles);
    $display("  lock %0d edges after release", cycles);
    check(cycles > 0, "ratio 21 must lock");
    read_register(ADDRESS_STATUS, status);
    check(status == 8'h33, $sformatf("STATUS locked reads %02h, expected 33", status));
    read_register(ADDRESS_BAND, value);
    check(value == {3'd0, dut.control.codes.band_table[index]}, "BAND must read the code in use");
    read_register(ADDRESS_DAC, value);
    check(value == {3'd0, dut.control.codes.dac_table[index]}, "DAC must read the code in use");
    $display("  ratio 21: band %0d, dac %0d", band, dac);
    research_visits = state_visits[STATE_RESEARCH];
    lock_cycles = 0;
    for (int cycle = 0; cycle < 3000; cycle++) begin
      @(negedge ref_clk);
      #(3 * CHECK_DELAY);
      if (locked) lock_cycles++;
    end
    check(lock_cycles == 3000 && state_visits[STATE_RESEARCH] == research_visits,
          "a held lock must never run the Acquire timer out");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // One slip after a long lock
    $display("case one fb edge dropped after a long lock");
    start_failures = failures;
    lock_cycles = lock_rises;
    skip_fb = 1'b1;
    wait_state(STATE_ACQUIRE, 100, cycles);
    check(cycles > 0, "a dropped edge must lose lock");
    wait_lock(100, cycles);
    $display("  lock lost and back after %0d edges", cycles);
    wait_cycles(3000);
    check(dut.state == STATE_LOCKED && lock_rises == lock_cycles + 1
          && state_visits[STATE_RESEARCH] == research_visits,
          "one slip after a long lock must relock without a re-search");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Calibration table against the stand-in
    $display("case stored codes");
    for (int ratio = 14; ratio <= 28; ratio++)
      $display("  ratio %0d: band %2d, dac %2d, failed %0d", ratio,
               dut.control.codes.band_table[table_index(ratio)],
               dut.control.codes.dac_table[table_index(ratio)],
               dut.control.codes.failed_table[table_index(ratio)]);
    check(dut.control.codes.failed_table == '0, "no ratio may fail on the typical stand-in");

    // Ratio write
    $display("case ratio write 14");
    start_failures = failures;
    write_register(ADDRESS_RATIO, 8'd14);
    check(dut.state == STATE_PRESET && !locked && ratio_out() == 14,
          "a RATIO write must enter the preset at once");
    wait_cycles(1);
    check(band == dut.control.codes.band_table[0] && dac == dut.control.codes.dac_table[0],
          "the stored codes of ratio 14 must follow");
    wait_lock(2000, cycles);
    $display("  lock %0d edges after the write", cycles + 1);
    check(cycles > 0, "ratio 14 must lock");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Ratio stepped at each lock
    $display("case ratio stepped at each lock, 12 steps");
    start_failures = failures;
    research_visits = state_visits[STATE_RESEARCH];
    worst_relock = 0;
    for (int step = 0; step < 12; step++) begin
      write_register(ADDRESS_RATIO, step % 2 ? 8'd22 : 8'd20);
      wait_lock(2000, cycles);
      check(cycles > 0, $sformatf("no lock after step %0d", step));
      if (cycles + 1 > worst_relock) worst_relock = cycles + 1;
    end
    $display("  slowest lock %0d edges after its write, %0d re-searches", worst_relock,
             state_visits[STATE_RESEARCH] - research_visits);
    check(state_visits[STATE_RESEARCH] == research_visits,
          "writes at each lock must never run the timer out");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Two writes 3.9 us apart, the second on a loop that cannot lock
    $display("case second write 975 edges after the first, loop 0.2%% fast");
    start_failures = failures;
    write_register(ADDRESS_RATIO, 8'd23);
    wait_cycles(973);
    acquire_offset = 0.002;
    research_visits = state_visits[STATE_RESEARCH];
    write_register(ADDRESS_RATIO, 8'd24);
    cycles = edge_index;
    first_band = lock_rises;
    wait_state(STATE_RESEARCH, 1500, lock_cycles);
    $display("  timer ran out %0d edges after the second write, %0d lock declarations between slips",
             edge_index - cycles, lock_rises - first_band);
    check(edge_index - cycles >= 1000, "the timer must run 1000 edges from the second write");

    // Loop just too fast: re-search once, then fail
    $display("case ratio 24, loop 0.2%% fast: re-search, then failure");
    first_band = dut.control.codes.band_table[table_index(24)];
    wait_state(STATE_PRESET, 3000, cycles);
    $display("  re-search of %0d edges, band %0d before, %0d after", cycles,
             first_band, dut.control.codes.band_table[table_index(24)]);
    check(cycles > 0, "the re-search must return to Acquire");
    cycles = edge_index;
    research_visits = lock_rises;
    wait_state(STATE_FAILED, 3000, lock_cycles);
    $display("  failed %0d edges after the re-search, %0d lock declarations between slips",
             edge_index - cycles, lock_rises - research_visits);
    check(lock_cycles > 0 && edge_index - cycles >= 1000,
          "the ratio must fail 1000 edges or more after the re-search");
    read_register(ADDRESS_STATUS, status);
    check(status == 8'h96, $sformatf("STATUS after the failure reads %02h, expected 96", status));
    check({m1, m0} == 2'b00 && dut.control.codes.failed_table[table_index(24)],
          "the pump must be off and ratio 24 marked failed");
    wait_cycles(2000);
    check(dut.state == STATE_FAILED, "the loop must stay in the failure");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Ratio marked failed requested again
    $display("case request for a ratio marked failed");
    start_failures = failures;
    acquire_offset = 0.0;
    write_register(ADDRESS_RATIO, 8'd19);
    wait_lock(2000, cycles);
    check(cycles > 0, "ratio 19 must lock");
    write_register(ADDRESS_RATIO, 8'd24);
    read_register(ADDRESS_STATUS, status);
    check(status[2] && !status[0], $sformatf("STATUS reads %02h, failed expected at once", status));
    wait_cycles(2);
    check(dut.state == STATE_FAILED && {m1, m0} == 2'b00, "the loop must fail at once");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Code write clears the mark
    $display("case BAND write to the failed ratio 24");
    start_failures = failures;
    write_register(ADDRESS_BAND, {3'd0, 5'(first_band)});
    check(dut.state == STATE_PRESET && !dut.control.codes.failed_table[table_index(24)],
          "a BAND write must store the code, clear the mark and enter Acquire");
    wait_lock(2000, cycles);
    read_register(ADDRESS_STATUS, status);
    check(cycles > 0 && status == 8'h33, $sformatf("ratio 24 must lock, STATUS %02h", status));
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Enable
    $display("case enable cleared and set");
    start_failures = failures;
    write_register(ADDRESS_CTRL, 8'h00);
    wait_cycles(1);
    check(dut.state == STATE_START && {m1, m0} == 2'b00 && !locked,
          "clearing enable must hold Start with the pump off");
    wait_cycles(1000);
    check(dut.state == STATE_START, "Start must hold while enable is clear");
    write_register(ADDRESS_CTRL, 8'h01);
    cycles = edge_index;
    wait_state(STATE_PRESET, 1000, lock_cycles);
    $display("  Acquire %0d edges after enable, no new pass", edge_index - cycles);
    check(edge_index - cycles == 500 && dut.calibrated, "Start must wait 500 edges, then acquire");
    wait_lock(2000, cycles);
    check(cycles > 0, "the loop must lock after enable");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Override by software
    $display("case override set and cleared by writes");
    start_failures = failures;
    first_band = band;
    write_register(ADDRESS_CTRL, 8'h05);
    wait_cycles(1);
    check(dut.state == STATE_ACQUIRE && !preset && band == first_band,
          "setting override must enter Acquire with the codes in use, no preset");
    wait_lock(100, cycles);
    check(cycles > 0, "the loop must lock in override");
    write_register(ADDRESS_CTRL, 8'h01);
    wait_cycles(1);
    check(dut.state == STATE_START, "clearing override must return to Start");
    wait_state(STATE_PRESET, 1000, cycles);
    wait_lock(2000, cycles);
    check(cycles > 0 && state_visits[STATE_SEARCH] > 0, "the loop must acquire after Start");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Recalibrate
    $display("case recalibrate");
    start_failures = failures;
    write_register(ADDRESS_CTRL, 8'h03);
    wait_cycles(1);
    first_band = edge_index;
    check(dut.state == STATE_SEARCH && !dut.calibrated && ratio_out() == 14,
          "recalibrate must start a pass at once");
    read_register(ADDRESS_CTRL, value);
    check(value == 8'h01, $sformatf("CTRL reads %02h during the pass", value));
    run_pass("recalibration", first_band, pass_edges);
    wait_lock(2000, cycles);
    check(cycles > 0 && ratio_out() == 24, "the loop must lock at RATIO after the pass");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Slow ring: ratios 27 and 28 out of reach
    // Band 0 sits between the search limits of ratios 26 and 27.
    $display("case slow ring, band 0 at 4.63 GHz, straps ratio 28");
    start_failures = failures;
    default_ring();
    ring_top_hz = 4.63e9;
    strap_ratio = 5'd28;
    reset_logic();
    run_pass("slow ring", -1, pass_edges);
    for (int ratio = 24; ratio <= 28; ratio++)
      $display("  ratio %0d: band %2d, dac %2d, failed %0d", ratio,
               dut.control.codes.band_table[table_index(ratio)],
               dut.control.codes.dac_table[table_index(ratio)],
               dut.control.codes.failed_table[table_index(ratio)]);
    check(dut.control.codes.failed_table == 15'b110000000000000,
          "exactly ratios 27 and 28 must fail");
    wait_cycles(2);
    read_register(ADDRESS_STATUS, status);
    check(dut.state == STATE_FAILED && status == 8'h96 && {m1, m0} == 2'b00,
          $sformatf("ratio 28 must end in the failure, STATUS %02h", status));
    write_register(ADDRESS_RATIO, 8'd20);
    wait_lock(2000, cycles);
    read_register(ADDRESS_STATUS, status);
    check(cycles > 0 && status == 8'h33, "ratio 20 must still lock");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Weak pump: every trim out of range
    $display("case pump at 0.3 of its current, every trim fails");
    start_failures = failures;
    default_ring();
    pump_unit_a = 0.3 * pump_unit_a;
    strap_ratio = 5'd21;
    reset_logic();
    run_pass("weak pump", -1, pass_edges);
    check(dut.control.codes.failed_table == '1, "every ratio must fail its trim");
    wait_cycles(2);
    check(dut.state == STATE_FAILED, "ratio 21 must end in the failure");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");


    // Fractional mode, typical stand-in
    // The word is written in Start, so the pass ends in the word's preset.
    $display("case cold start in fractional mode, N.F 21.37, typical ring");
    start_failures = failures;
    default_ring();
    strap_ratio = 5'd21;
    reset_logic();
    wait_cycles(10);
    write_word(0, 24248);
    write_register(ADDRESS_CTRL, 8'h09);
    read_register(ADDRESS_CTRL, value);
    check(value == 8'h09, $sformatf("CTRL reads %02h, expected 09", value));
    read_register(ADDRESS_FRAC_LOW, value);
    read_register(ADDRESS_FRAC_HIGH, status);
    check({status, value} == 16'd24248, "FRAC must read the word written");
    write_register(ADDRESS_SSC, 8'd15);
    read_register(ADDRESS_SSC, value);
    check(value == 8'd10, $sformatf("SSC written 15 reads %0d, expected 10", value));
    check(dut.state == STATE_START, "the writes must leave Start running");
    run_pass("fractional start", -1, pass_edges);
    wait_word(cycles);
    $display("  preset of %0d edges with the codes derived", cycles + 1);
    check_word(21, 24248);
    check(dut.state == STATE_ACQUIRE && frac, "the word must be released with the offset sink on");
    wait_lock(2000, cycles);
    $display("  lock %0d edges after release", cycles);
    check(cycles > 0, "the word must lock");
    read_register(ADDRESS_STATUS, status);
    check(status == 8'h33, $sformatf("STATUS reads %02h, expected 33", status));
    lock_cycles = 0;
    for (int cycle = 0; cycle < 2000; cycle++) begin
      @(negedge ref_clk);
      #(3 * CHECK_DELAY);
      if (locked) lock_cycles++;
    end
    check(lock_cycles == 2000, "lock must hold");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Word writes in lock
    $display("case FRAC and RATIO writes in lock, no new search");
    start_failures = failures;
    research_visits = state_visits[STATE_RESEARCH] + state_visits[STATE_SEARCH];
    worst_relock = 0;
    for (int step = 0; step < 6; step++) begin
      index = step % 3 == 0 ? 14 : step % 3 == 1 ? 27 : 20;
      code = step % 2 ? 65535 : step * 9000 + 1;
      write_word(step % 2 ? index : 0, code);
      cycles = edge_index;
      wait_word(lock_cycles);
      check_word(dut.ratio, code);
      wait_lock(2000, lock_cycles);
      check(lock_cycles > 0, $sformatf("no lock after word %0d", step));
      $display("  word %.5f locked %0d edges after its last write", dut.ratio + code / 65536.0,
               edge_index - cycles);
      if (edge_index - cycles > worst_relock) worst_relock = edge_index - cycles;
    end
    $display("  slowest relock %0d edges (%.2f us)", worst_relock, worst_relock * PERIOD * 1e-6);
    check(state_visits[STATE_RESEARCH] + state_visits[STATE_SEARCH] == research_visits,
          "a word write must relock from stored data with no search");
    check(worst_relock <= 750, "relock must stay within 3 us");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Integer and back
    $display("case fractional to integer and back");
    start_failures = failures;
    write_register(ADDRESS_RATIO, 8'd22);
    wait_lock(2000, cycles);
    write_register(ADDRESS_CTRL, 8'h01);
    wait_cycles(1);
    check(dut.state == STATE_PRESET && !dut.modulate && ratio_out() == 22,
          "clearing frac must preset at the integer ratio");
    check(band == dut.control.codes.band_table[table_index(22)]
          && dac == dut.control.codes.dac_table[table_index(22)],
          "integer mode must load the table entry");
    wait_lock(2000, cycles);
    $display("  integer lock %0d edges after the write, frac %0d", cycles + 1, frac);
    check(cycles > 0 && !frac, "ratio 22 must lock in integer mode with the sink off");
    write_register(ADDRESS_CTRL, 8'h09);
    wait_word(cycles);
    check_word(22, 65535);
    wait_lock(2000, cycles);
    $display("  fractional lock %0d edges after release", cycles);
    check(cycles > 0 && frac, "the word must lock again with the sink on");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Word out of reach
    $display("case N.F 20.5, loop 0.5%% fast");
    start_failures = failures;
    acquire_offset = 0.005;
    write_word(20, 32768);
    cycles = edge_index;
    first_band = lock_rises;
    wait_state(STATE_FAILED, 3000, lock_cycles);
    $display("  failed %0d edges after the write, %0d lock declarations, %0d re-searches",
             edge_index - cycles, lock_rises - first_band,
             state_visits[STATE_RESEARCH] + state_visits[STATE_SEARCH] - research_visits);
    check(lock_cycles > 0, "the word must end flagged");
    read_register(ADDRESS_STATUS, status);
    check(status == 8'h96, $sformatf("STATUS reads %02h, expected 96", status));
    check({m1, m0} == 2'b00 && !frac, "the pump and sink must be off");
    wait_cycles(2000);
    check(dut.state == STATE_FAILED, "the loop must stay in the failure");
    acquire_offset = 0.0;
    write_word(20, 32768);
    wait_lock(2000, cycles);
    read_register(ADDRESS_STATUS, status);
    check(cycles > 0 && status == 8'h33, "the same word must lock once in reach");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Reset during an acquisition
    $display("case reset during a fractional acquisition");
    start_failures = failures;
    write_word(25, 1000);
    wait_state(STATE_ACQUIRE, 1000, cycles);
    wait_cycles(20);
    check(dut.state == STATE_ACQUIRE && dut.modulate, "the word must be acquiring");
    rst_n = 1'b0;
    #(CHECK_DELAY);
    check(ratio_out() == 21 && band == strap_band && dac == strap_dac && !frac
          && {m1, m0} == 2'b00, "reset must drive the straps at once");
    reset_logic();
    wait_cycles(2);
    read_register(ADDRESS_CTRL, value);
    check(value == 8'h01, $sformatf("CTRL reads %02h after reset", value));
    read_register(ADDRESS_FRAC_HIGH, value);
    check(value == 8'h00, "FRAC must clear in reset");
    run_pass("after reset", -1, pass_edges);
    wait_lock(2000, cycles);
    check(cycles > 0 && !dut.modulate && ratio_out() == 21, "ratio 21 must lock in integer mode");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Bands at the end of the array
    $display("case slow ring, words near the fastest band");
    start_failures = failures;
    ring_top_hz = 4.63e9;
    reset_logic();
    wait_cycles(10);
    write_word(25, 32768);
    write_register(ADDRESS_CTRL, 8'h09);
    run_pass("slow ring", -1, pass_edges);
    wait_word(cycles);
    check_word(25, 32768);
    check(band == 5'd0, "N.F 25.5 must take band 0");
    wait_lock(2000, cycles);
    $display("  N.F 25.5 at band 0: lock %0d edges after release", cycles);
    check(cycles > 0, "N.F 25.5 must lock on band 0");
    write_word(26, 60000);
    wait_word(cycles);
    check_word(26, 60000);
    read_register(ADDRESS_STATUS, status);
    $display("  N.F 26.92: STATUS %02h, %0d edges of preset", status, cycles);
    check(dut.state == STATE_FAILED && status == 8'h96,
          "a word beyond the search limit of band 0 must fail at once");
    write_register(ADDRESS_RATIO, 8'd28);
    wait_word(cycles);
    read_register(ADDRESS_STATUS, status);
    check(dut.state == STATE_FAILED && status == 8'h96, "RATIO 28 in fractional mode must fail");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    $display("case fractional reference model");
    $display("  %0d words, %0d wrong", word_checks, word_errors);
    check(word_errors == 0, "word codes must match the reference model");

    // Summary
    $display("case reference model");
    $display("  %0d windows, %0d wrong; %0d search steps, %0d wrong; %0d trims, %0d wrong",
             window_checks, window_errors, search_checks, search_errors, trim_checks,
             trim_errors);
    check(window_errors == 0 && search_errors == 0 && trim_errors == 0,
          "windows, search and trim must match the reference model");
    $display("case settings and edges");
    $display("  %0d settings wrong, %0d output changes, %0d off the falling edge",
             settings_errors, output_changes, off_edge_changes);
    check(settings_errors == 0, "every state must drive its settings");
    check(off_edge_changes == 0, "outputs must change on falling edges only");
    $display("  states visited:");
    for (int state = 0; state < 10; state++)
      $display("    %0d: %0d edges", state, state_visits[state]);

    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "sequencer bench failed");
    $finish;
  end

endmodule
