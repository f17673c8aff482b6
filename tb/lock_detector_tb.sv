// Lock detector bench
`timescale 1ps/1fs

module lock_detector_tb;
  import ingra_pkg::*;

  localparam real PERIOD       = 4000.0;
  localparam real PULSE        = 500.0;
  localparam real NEAR_DELAY   = 100.0;
  localparam real NEAR_RANGE   = 100.0;
  localparam real CHECK_DELAY  = 10.0;
  localparam int  RESET_CYCLES = 3;
  localparam int  MAX_EDGES    = 4200;
  localparam int  PHASES       = 16;
  localparam int  LONG_RUN     = 2000;

  // Fractional mode: windows of 64 cycles, four equal to lock
  localparam int  FRACTION_WINDOW = 64;
  localparam int  FRACTION_RUN    = 4;
  localparam int  FRACTION_WORD   = 24248;
  localparam int  FRACTION_CYCLES = 1200;
  localparam int  FRACTION_SWEEP_CYCLES = 800;
  localparam real FRACTION_ERROR  = 0.004;

  // fb edges as the offset sink and the modulator place them: 0.8 ns after
  // the reference edge, moved up to 0.57 ns (two ring periods at 3.5 GHz)
  // either way from one cycle to the next
  localparam real FRACTION_OFFSET = 800.0;
  localparam real FRACTION_WANDER = 570.0;

  // Keep swept fb edges off the sampling edges, where the bench and the
  // synchroniser may order two events of the same instant differently.
  localparam real SWEEP_SKEW   = 0.37;

  localparam int NEAR_LOW   = 0;
  localparam int NEAR_HIGH  = 1;
  localparam int NEAR_PHASE = 2;

  logic       ref_clk = 1'b0;
  logic       fb = 1'b0;
  logic       near = 1'b0;
  logic       rst_n = 1'b0;
  logic       strap_override = 1'b1;
  logic [4:0] strap_ratio = 5'd28;
  logic [4:0] strap_band = 5'd5;
  logic [4:0] strap_dac = 5'd16;
  logic [2:0] bus_address = ADDRESS_CTRL;
  logic       bus_write = 1'b0;
  logic [7:0] bus_write_data = 8'd0;
  wire  [7:0] bus_read_data;
  wire  [4:0] band, dac;
  wire  [3:0] p;
  wire        s0, m0, m1, wide, preset, trim, tap0, tap1, frac, locked;

  ingra_logic dut (.*);

  // Case settings
  real release_lead;
  real first_rise;
  real fb_offset;
  real fb_period;
  int  fb_skip;
  int  fb_extra;
  int  near_mode;
  int  near_low_cycle;
  real fb_wander;
  int  fb_step_index;
  real fb_late_period;
  int  write_cycles [$];
  logic [2:0] write_addresses [$];
  logic [7:0] write_values [$];
  int  read_cycle;
  logic [2:0] read_address;

  real fb_offset_list [5] = '{0.0, -90.0, -50.0, 50.0, 90.0};

  // Case results
  int  failures = 0;
  int  misses = 0;
  int  lock_rises;
  int  first_lock_cycle;
  int  last_lock_cycle;
  int  unlock_cycle;
  int  locked_cycles;
  int  model_mismatches;
  bit  model_enabled;

  // Cycle of a time, cycle 1 starts at the first rising edge after release
  function automatic int cycle_of(input real time_ps);
    return $rtoi($floor((time_ps - first_rise) / PERIOD)) + 1;
  endfunction

  function automatic real rise_time(input int cycle);
    return first_rise + (cycle - 1) * PERIOD;
  endfunction

  // Fixed pseudo-random move of an fb edge, from -1 to 1
  function automatic real wander(input int index);
    int unsigned hash;
    hash = (index + 1000000) * 32'd2654435761;
    hash = hash ^ (hash >> 15);
    return 2.0 * real'(hash) / 4294967296.0 - 1.0;
  endfunction

  // fb edge time, with a step of frequency after one edge
  function automatic real fb_time(input int index);
    real base;
    if (fb_step_index >= 0 && index > fb_step_index)
      base = fb_offset + fb_step_index * fb_period + (index - fb_step_index) * fb_late_period;
    else
      base = fb_offset + index * fb_period;
    return first_rise + base + fb_wander * wander(index);
  endfunction

  // Count a failure, or a listed miss, which is printed but does not fail the bench
  task automatic check(input bit condition, input string message, input bit listed = 1'b0);
    if (!condition && listed) begin
      misses++;
      $display("    MISS (listed) %s", message);
    end else if (!condition) begin
      failures++;
      $display("    FAIL %s", message);
    end
  endtask

  task automatic wait_until(input real time_ps);
    if (time_ps > $realtime)
      #(time_ps - $realtime);
  endtask

  // Reference edges
  task automatic drive_ref(input int cycles);
    for (int cycle = 1 - RESET_CYCLES; cycle <= cycles; cycle++) begin
      wait_until(rise_time(cycle));
      ref_clk = 1'b1;
      #(PERIOD / 2);
      ref_clk = 1'b0;
    end
  endtask

  // Feedback pulses, with one dropped or one added
  task automatic drive_fb(input real start, input real stop);
    int index;
    index = $rtoi($ceil((start - fb_time(0)) / fb_period));
    while (fb_time(index) < stop) begin
      if (index != fb_skip) begin
        wait_until(fb_time(index));
        fb = 1'b1;
        #PULSE;
        fb = 1'b0;
      end
      if (index == fb_extra) begin
        wait_until(fb_time(index) + fb_period / 4);
        fb = 1'b1;
        #PULSE;
        fb = 1'b0;
      end
      index++;
    end
  endtask

  // Near flag as the PFD registers it after each reference edge
  function automatic bit phase_near(input int cycle);
    real edge_time;
    int  index;
    edge_time = rise_time(cycle);
    index = $rtoi($floor((edge_time - fb_time(0)) / fb_period + 0.5));
    if (index == fb_skip)
      return 1'b0;
    return (fb_time(index) - edge_time < NEAR_RANGE)
        && (edge_time - fb_time(index) < NEAR_RANGE);
  endfunction

  task automatic drive_near(input int cycles);
    for (int cycle = 1 - RESET_CYCLES; cycle <= cycles; cycle++) begin
      wait_until(rise_time(cycle) + NEAR_DELAY);
      case (near_mode)
        NEAR_LOW:  near = 1'b0;
        NEAR_HIGH: near = 1'b1;
        default:   near = phase_near(cycle);
      endcase
      if (cycle == near_low_cycle)
        near = 1'b0;
    end
  endtask

  // Software port, driven after the rising edge
  task automatic add_write(input int cycle, input logic [2:0] address, input logic [7:0] data);
    write_cycles.push_back(cycle);
    write_addresses.push_back(address);
    write_values.push_back(data);
  endtask

  task automatic drive_bus();
    foreach (write_cycles[k]) begin
      wait_until(rise_time(write_cycles[k]) + NEAR_DELAY);
      bus_address    = write_addresses[k];
      bus_write_data = write_values[k];
      bus_write      = 1'b1;
      wait_until(rise_time(write_cycles[k] + 1) + NEAR_DELAY);
      bus_write      = 1'b0;
    end
    if (read_cycle > 0) begin
      wait_until(rise_time(read_cycle) + NEAR_DELAY);
      bus_address = read_address;
    end
  endtask

  // Run one case from reset
  task automatic run_case(input int cycles);
    real start;
    start = $realtime;
    first_rise = start + (RESET_CYCLES + 1) * PERIOD;
    lock_rises = 0;
    first_lock_cycle = -1;
    last_lock_cycle = -1;
    unlock_cycle = -1;
    locked_cycles = 0;
    model_mismatches = 0;
    model_enabled = 1'b1;
    rst_n = 1'b0;
    fork
      drive_ref(cycles);
      drive_fb(start, rise_time(cycles + 1));
      drive_near(cycles);
      drive_bus();
      begin
        wait_until(first_rise - release_lead);
        rst_n = 1'b1;
      end
    join
    wait_until(rise_time(cycles + 1));
    if (model_mismatches > 0)
      check(1'b0, $sformatf("%0d edges differ from the window model",
                            model_mismatches));
  endtask

  task automatic default_case();
    release_lead   = 1000.0;
    fb_offset      = 0.0;
    fb_period      = PERIOD;
    fb_skip        = -1;
    fb_extra       = -1;
    near_mode      = NEAR_PHASE;
    near_low_cycle = -1000;
    fb_wander      = 0.0;
    fb_step_index  = -1;
    fb_late_period = PERIOD;
    write_cycles.delete();
    write_addresses.delete();
    write_values.delete();
    read_cycle     = -1;
    strap_override = 1'b1;
    strap_ratio    = 5'd28;
    strap_band     = 5'd5;
    strap_dac      = 5'd16;
    bus_write      = 1'b0;
    bus_address    = ADDRESS_CTRL;
  endtask

  // Watch lock
  always @(posedge locked)
    if (rst_n) begin
      lock_rises++;
      last_lock_cycle = cycle_of($realtime);
      if (first_lock_cycle < 0)
        first_lock_cycle = last_lock_cycle;
    end

  always @(negedge locked)
    if (rst_n && unlock_cycle < 0)
      unlock_cycle = cycle_of($realtime);

  always @(posedge ref_clk)
    if (rst_n && locked)
      locked_cycles++;

  // Window model
  // It counts fb edges in the bench, judges each window two falling edges
  // after it closes as the synchroniser does, and restarts on a code write,
  // a word write in fractional mode and a change of mode.
  int fb_edges = 0;
  int edge_index;
  int origin;
  int sample_count [MAX_EDGES];
  bit sample_near [MAX_EDGES];
  bit model_locked;
  bit model_equal_before;
  bit model_fractional;
  int model_run;

  always @(posedge fb)
    fb_edges++;

  always @(negedge ref_clk) begin
    int window_end, count;
    bit equal, near_all;
    if (!rst_n) begin
      edge_index = 0;
      origin = 1;
      model_locked = 1'b0;
      model_equal_before = 1'b0;
      model_fractional = 1'b0;
      model_run = 0;
    end else begin
      edge_index++;
      sample_count[edge_index] = fb_edges;
      sample_near[edge_index] = near;
      window_end = edge_index - 2;
      if (bus_write && (bus_address == ADDRESS_RATIO
                        || bus_address == ADDRESS_BAND
                        || bus_address == ADDRESS_DAC
                        || (bus_address == ADDRESS_FRAC_HIGH && model_fractional)
                        || (bus_address == ADDRESS_CTRL && bus_write_data[3] != model_fractional))) begin
        origin = edge_index;
        model_locked = 1'b0;
        model_equal_before = 1'b0;
        model_run = 0;
        if (bus_address == ADDRESS_CTRL)
          model_fractional = bus_write_data[3];
      end else if (model_fractional && window_end > origin
                   && (window_end - origin) % FRACTION_WINDOW == 0) begin
        // Four windows of exactly 64 edges in a row, near ignored
        count = sample_count[window_end] - sample_count[window_end - FRACTION_WINDOW];
        equal = (count == FRACTION_WINDOW);
        model_run = equal ? model_run + 1 : 0;
        model_locked = model_locked ? equal : model_run >= FRACTION_RUN;
      end else if (!model_fractional && window_end > origin && (window_end - origin) % 8 == 0) begin
        count = sample_count[window_end] - sample_count[window_end - 8];
        near_all = 1'b1;
        for (int k = window_end - 7; k <= window_end; k++)
          near_all &= sample_near[k];
        equal = (count == 8);
        if (model_locked)
          model_locked = equal;
        else
          model_locked = equal && model_equal_before && near_all;
        model_equal_before = equal;
      end
      if (!strap_override)
        model_locked = 1'b0;
      #CHECK_DELAY;
      if (model_enabled && locked !== model_locked)
        model_mismatches++;
      if (model_enabled && strap_override
          && {wide, preset, trim, tap1, tap0, m1, m0}
             !== {!model_locked, 6'b000001})
        model_mismatches++;
    end
  end

  // Watch for output changes away from falling edges
  real last_fall = -1.0;
  int  output_changes = 0;
  int  off_edge_changes = 0;

  always @(negedge ref_clk)
    last_fall = $realtime;

  task automatic note_change(input bit modulated);
    output_changes++;
    if ($realtime != last_fall && !modulated) begin
      off_edge_changes++;
      $display("    output changed at %0.1f ps, off the falling edge",
               $realtime);
    end
  endtask

  always @(band or dac or m0 or m1 or wide or preset or trim or tap0 or tap1
           or locked or frac)
    if (rst_n)
      note_change(1'b0);

  // p and s0 follow the modulator's falling fb edges in fractional mode
  always @(p or s0)
    if (rst_n)
      note_change(dut.modulate);

  // Fractional mode on the bring-up path
  // CTRL sets frac, and the FRAC_HIGH write two cycles later restarts the
  // detector in 64-cycle windows. The CTRL write alone restarts it with the
  // phase of an 8-cycle window, which puts the first 64-cycle window 56 edges
  // late and the lock at 314 edges. The window model leaves that out, since
  // the FRAC_HIGH write comes before any window closes.
  localparam int FRACTION_WRITE_CYCLE = 5;
  localparam int FRACTION_LOCK_CYCLE  = FRACTION_WRITE_CYCLE + 2 + FRACTION_RUN * FRACTION_WINDOW;

  task automatic fraction_case();
    default_case();
    add_write(FRACTION_WRITE_CYCLE - 2, ADDRESS_CTRL, 8'h0D);
    add_write(FRACTION_WRITE_CYCLE - 1, ADDRESS_FRAC_LOW, 8'(FRACTION_WORD));
    add_write(FRACTION_WRITE_CYCLE, ADDRESS_FRAC_HIGH, 8'(FRACTION_WORD >> 8));
    fb_offset = FRACTION_OFFSET;
    fb_wander = FRACTION_WANDER;
    near_mode = NEAR_LOW;
  endtask

  // Cycle at which the window holding a cycle's fb edge is judged
  function automatic int fraction_judged(input int cycle);
    return FRACTION_WRITE_CYCLE
           + FRACTION_WINDOW * ((cycle - FRACTION_WRITE_CYCLE + FRACTION_WINDOW - 1) / FRACTION_WINDOW) + 2;
  endfunction

  // Cases
  initial begin
    int locked_phases, longest_lock, start_failures, pump_on_cycles;
    real slow_period;
    slow_period = PERIOD / 0.97;

    $display("lock detector bench");
    default_case();

    // Check the override entry
    $display("case override entry, straps ratio 28 band 5 dac 16");
    start_failures = failures;
    fork
      run_case(40);
      begin
        #1;
        wait_until(first_rise - 2 * PERIOD + CHECK_DELAY);
        check({m1, m0} == 2'b00 && wide && !preset && !trim,
              "Start must hold the pump off in the wide filter");
        wait_until(first_rise + PERIOD / 2 - CHECK_DELAY);
        check({m1, m0} == 2'b00, "Acquire entered before cycle 1 falls");
        wait_until(first_rise + PERIOD / 2 + CHECK_DELAY);
        check({m1, m0} == 2'b01 && wide && !preset && !trim
              && {tap1, tap0} == 2'b00,
              "Acquire must use the wide filter from cycle 1");
        check(band == 5'd5 && dac == 5'd16 && p == 4'd14 && !s0,
              "codes must follow the straps");
      end
    join
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Check the strap clamp and the ratio split
    $display("case ratio straps 21, 3 and 31");
    start_failures = failures;
    strap_ratio = 5'd21;
    run_case(4);
    check(p == 4'd10 && s0, "ratio 21 must give P 10 and S 1");
    strap_ratio = 5'd3;
    run_case(4);
    check(p == 4'd7 && !s0, "ratio 3 must clamp to 14");
    strap_ratio = 5'd31;
    run_case(4);
    check(p == 4'd14 && !s0, "ratio 31 must clamp to 28");
    default_case();
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Lock on a locked input
    $display("case locked input, near from the phase comparison");
    foreach (fb_offset_list[i]) begin
      start_failures = failures;
      fb_offset = fb_offset_list[i];
      run_case(200);
      $display("  fb offset %6.1f ps: lock at cycle %0d, %0d lock edges",
               fb_offset, first_lock_cycle, lock_rises);
      check(first_lock_cycle == 19, "lock must be declared in cycle 19");
      check(lock_rises == 1 && locked_cycles == 200 - 19,
            "lock must hold to the end");
    end
    default_case();

    $display("case locked input, rst_n released in the high phase");
    start_failures = failures;
    release_lead = 3000.0;
    run_case(100);
    $display("  lock at cycle %0d", first_lock_cycle);
    check(first_lock_cycle == 18,
          "lock must come 18 falling edges after the first one");
    default_case();

    // Near held low
    $display("case locked input, near held low");
    start_failures = failures;
    near_mode = NEAR_LOW;
    run_case(LONG_RUN);
    $display("  %0d lock edges in %0d cycles", lock_rises, LONG_RUN);
    check(lock_rises == 0, "lock declared while near is low");
    default_case();

    $display("case locked input, fb 150 ps late so near stays low");
    start_failures = failures;
    fb_offset = 150.0;
    run_case(LONG_RUN);
    $display("  %0d lock edges in %0d cycles", lock_rises, LONG_RUN);
    check(lock_rises == 0, "lock declared while near is low");
    default_case();

    $display("case locked input, near low at cycle 13 only");
    start_failures = failures;
    near_low_cycle = 13;
    run_case(100);
    $display("  lock at cycle %0d", first_lock_cycle);
    check(first_lock_cycle == 27, "lock must wait one more window");
    default_case();

    // Feedback 3% slow, count alone
    $display("case fb 3%% slow, near held high, %0d start phases",
             PHASES);
    locked_phases = 0;
    longest_lock = 0;
    start_failures = failures;
    for (int phase = 0; phase < PHASES; phase++) begin
      fb_period = slow_period;
      fb_offset = phase * slow_period / PHASES + SWEEP_SKEW;
      near_mode = NEAR_HIGH;
      run_case(LONG_RUN);
      $display("  phase %2d/%0d: %3d lock edges, first at cycle %0d, %0d cycles locked",
               phase, PHASES, lock_rises, first_lock_cycle, locked_cycles);
      if (lock_rises > 0)
        locked_phases++;
      if (locked_cycles > longest_lock)
        longest_lock = locked_cycles;
    end
    $display("  count alone declares lock at %0d of %0d phases, at most %0d of %0d cycles locked",
             locked_phases, PHASES, longest_lock, LONG_RUN);
    $display("  %s", failures == start_failures
             ? "pass, every lock and loss falls where the window model puts it"
             : "FAIL");
    default_case();

    // Same stimulus as the co-simulation check
    $display("case fb 3%% slow, near held high, edges of the co-simulation check");
    start_failures = failures;
    fb_period = slow_period;
    fb_offset = -RESET_CYCLES * PERIOD;
    near_mode = NEAR_HIGH;
    run_case(100);
    $display("  lock at cycle %0d, lost at cycle %0d", first_lock_cycle,
             unlock_cycle);
    check(first_lock_cycle == 35 && unlock_cycle == 51,
          "co-simulation found lock at cycle 35 and loss at cycle 51");
    default_case();

    // Feedback 3% slow, near from the phase comparison
    $display("case fb 3%% slow, near from the phase comparison, %0d start phases",
             PHASES);
    for (int phase = 0; phase < PHASES; phase++) begin
      fb_period = slow_period;
      fb_offset = phase * slow_period / PHASES + SWEEP_SKEW;
      run_case(LONG_RUN);
      $display("  phase %2d/%0d: %0d lock edges in %0d cycles",
               phase, PHASES, lock_rises, LONG_RUN);
      check(lock_rises == 0, "lock declared on a loop 3% slow");
    end
    default_case();

    // Feedback 0.5% off either way, near from the phase comparison
    for (int sign = -1; sign <= 1; sign += 2) begin
      $display("case fb 0.5%% %s, near from the phase comparison, %0d start phases",
               sign < 0 ? "fast" : "slow", PHASES);
      for (int phase = 0; phase < PHASES; phase++) begin
        fb_period = PERIOD * (1.0 + sign * 0.005);
        fb_offset = phase * fb_period / PHASES + SWEEP_SKEW;
        run_case(LONG_RUN);
        $display("  phase %2d/%0d: %0d lock edges, locked %0d of %0d cycles",
                 phase, PHASES, lock_rises, locked_cycles, LONG_RUN);
        check(lock_rises == 0, "lock declared on a loop 0.5% off, between slips", 1'b1);
      end
    end
    default_case();

    // Feedback far too fast, where a short count would alias
    $display("case fb at 2 and 3 times ref, near held high");
    for (int ratio = 2; ratio <= 3; ratio++) begin
      fb_period = PERIOD / ratio;
      near_mode = NEAR_HIGH;
      run_case(500);
      $display("  fb at %0d times ref: %0d lock edges", ratio, lock_rises);
      check(lock_rises == 0, "lock declared on a feedback clock far too fast");
    end
    default_case();

    // One unequal window
    $display("case one fb edge missing at cycle 60");
    start_failures = failures;
    fb_skip = 59;
    run_case(200);
    $display("  lock at cycle %0d, lost at cycle %0d, back at cycle %0d",
             first_lock_cycle, unlock_cycle, last_lock_cycle);
    check(unlock_cycle == 67,
          "lock must drop when the window holding cycle 60 is judged");
    check(lock_rises == 2 && last_lock_cycle == 83,
          "lock must return after two equal windows");
    default_case();

    $display("case one extra fb edge in cycle 100");
    start_failures = failures;
    fb_extra = 99;
    run_case(200);
    $display("  lock at cycle %0d, lost at cycle %0d, back at cycle %0d",
             first_lock_cycle, unlock_cycle, last_lock_cycle);
    check(unlock_cycle == 107,
          "lock must drop when the window holding cycle 100 is judged");
    check(lock_rises == 2 && last_lock_cycle == 123,
          "lock must return after two equal windows");
    default_case();

    // Register port
    $display("case ratio write 21 at cycle 40, status read at cycle 70");
    start_failures = failures;
    add_write(40, ADDRESS_RATIO, 8'd21);
    read_cycle = 70;
    read_address = ADDRESS_STATUS;
    fork
      run_case(100);
      begin
        #1;
        wait_until(rise_time(40) + PERIOD / 2 - CHECK_DELAY);
        check(locked && p == 4'd14 && !s0, "ratio 28 and lock before the write");
        wait_until(rise_time(40) + PERIOD / 2 + CHECK_DELAY);
        check(!locked && wide && p == 4'd10 && s0,
              "the write must switch to the wide filter with ratio 21");
        wait_until(rise_time(70) + PERIOD / 2 + CHECK_DELAY);
        check(bus_read_data == {STATE_LOCKED, 4'b0001},
              $sformatf("STATUS read %02h", bus_read_data));
      end
    join
    $display("  lock lost at cycle %0d, back at cycle %0d, %0d lock edges",
             unlock_cycle, last_lock_cycle, lock_rises);
    check(unlock_cycle == 40 && last_lock_cycle == 58,
          "lock must return 18 cycles after the write");
    default_case();

    $display("case override cleared by a write at cycle 30");
    start_failures = failures;
    add_write(30, ADDRESS_CTRL, 8'd0);
    read_cycle = 40;
    read_address = ADDRESS_CTRL;
    fork
      run_case(50);
      begin
        #1;
        wait_until(rise_time(30) + PERIOD / 2 + CHECK_DELAY);
        model_enabled = 1'b0;
        wait_until(rise_time(31) + PERIOD / 2 + CHECK_DELAY);
        check({m1, m0} == 2'b00 && !locked && wide,
              "clearing override must return to Start");
        wait_until(rise_time(40) + PERIOD / 2 + CHECK_DELAY);
        check(bus_read_data == 8'd0, $sformatf("CTRL read %02h", bus_read_data));
      end
    join
    $display("  %s", failures == start_failures ? "pass" : "FAIL");
    default_case();

    $display("case override strap clear");
    start_failures = failures;
    strap_override = 1'b0;
    fork
      run_case(600);
      begin
        #1;
        pump_on_cycles = 0;
        for (int cycle = 1; cycle <= 600; cycle++) begin
          wait_until(rise_time(cycle) + PERIOD / 2 + CHECK_DELAY);
          if ({m1, m0} != 2'b00)
            pump_on_cycles++;
          if (cycle == 499)
            check(!preset && dut.state == STATE_START, "Start must hold for 500 edges");
          if (cycle == 500)
            check(preset && {tap1, tap0} == 2'b10 && p == 4'd7 && !s0,
                  "the band search must begin at edge 500 with ratio 14");
        end
      end
    join
    check(pump_on_cycles == 0 && lock_rises == 0,
          "the loop must keep the pump off through Start and the band search");
    $display("  %s", start_failures == failures ? "pass" : "FAIL");
    default_case();

    // Fractional windows
    $display("case fractional lock, fb %0.1f ns late moving %0.2f ns either way, near held low",
             FRACTION_OFFSET / 1000.0, FRACTION_WANDER / 1000.0);
    start_failures = failures;
    fraction_case();
    run_case(FRACTION_CYCLES);
    $display("  FRAC_HIGH written in cycle %0d, lock in cycle %0d, %0d lock edges, %0d of %0d cycles locked",
             FRACTION_WRITE_CYCLE, first_lock_cycle, lock_rises, locked_cycles, FRACTION_CYCLES);
    check(first_lock_cycle == FRACTION_LOCK_CYCLE,
          $sformatf("lock must follow four equal windows, in cycle %0d", FRACTION_LOCK_CYCLE));
    check(lock_rises == 1 && locked_cycles == FRACTION_CYCLES - FRACTION_LOCK_CYCLE,
          "lock must hold to the end");
    check(frac && dut.modulate, "the offset sink and the modulator must be on");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    for (int extra = 0; extra <= 1; extra++) begin
      string change;
      change = extra ? "extra" : "missing";
      $display("case fractional lock, one fb edge %s in cycle 400", change);
      start_failures = failures;
      fraction_case();
      if (extra)
        fb_extra = 399;
      else
        fb_skip = 399;
      run_case(FRACTION_CYCLES);
      $display("  lock in cycle %0d, lost in cycle %0d, back in cycle %0d", first_lock_cycle, unlock_cycle,
               last_lock_cycle);
      check(unlock_cycle == fraction_judged(400),
            $sformatf("a window of %0d edges must drop lock when judged, in cycle %0d", extra ? 65 : 63,
                      fraction_judged(400)));
      check(lock_rises == 2 && last_lock_cycle == fraction_judged(400) + FRACTION_RUN * FRACTION_WINDOW,
            "lock must return after four equal windows");
      $display("  %s", failures == start_failures ? "pass" : "FAIL");
    end

    // A steady frequency error of 0.4%, count alone
    for (int sign = -1; sign <= 1; sign += 2) begin
      $display("case fractional, fb 0.4%% %s, near held high, %0d start phases", sign < 0 ? "fast" : "slow",
               PHASES);
      start_failures = failures;
      for (int phase = 0; phase < PHASES; phase++) begin
        fraction_case();
        fb_period = PERIOD * (1.0 + sign * FRACTION_ERROR);
        fb_offset = phase * fb_period / PHASES + SWEEP_SKEW;
        fb_wander = 0.0;
        near_mode = NEAR_HIGH;
        run_case(FRACTION_SWEEP_CYCLES);
        if (lock_rises > 0)
          $display("  phase %2d/%0d: %0d lock edges", phase, PHASES, lock_rises);
        check(lock_rises == 0, "lock declared on a loop 0.4% off");
      end
      $display("  %s", failures == start_failures ? "pass, no lock at any phase" : "FAIL");
    end

    // The same with the modulator's movement
    // An edge that moves across a window boundary can be counted on either
    // side, so a loop 0.4% off shows four equal windows now and then. These
    // are listed misses. The Acquire timer ends such a loop in the failure.
    for (int sign = -1; sign <= 1; sign += 2) begin
      $display("case fractional, fb 0.4%% %s moving %0.2f ns either way, %0d start phases",
               sign < 0 ? "fast" : "slow", FRACTION_WANDER / 1000.0, PHASES);
      locked_phases = 0;
      for (int phase = 0; phase < PHASES; phase++) begin
        fraction_case();
        fb_period = PERIOD * (1.0 + sign * FRACTION_ERROR);
        fb_offset = phase * fb_period / PHASES + SWEEP_SKEW;
        run_case(FRACTION_SWEEP_CYCLES);
        $display("  phase %2d/%0d: %0d lock edges, locked %0d of %0d cycles", phase, PHASES, lock_rises,
                 locked_cycles, FRACTION_SWEEP_CYCLES);
        check(lock_rises == 0, "lock declared on a loop 0.4% off, edges moving", 1'b1);
        if (lock_rises > 0)
          locked_phases++;
      end
      $display("  lock declared at %0d of %0d phases, listed", locked_phases, PHASES);
    end

    // A locked loop whose frequency steps by 0.4%
    for (int sign = -1; sign <= 1; sign += 2) begin
      $display("case fractional lock, fb steps 0.4%% %s after cycle 500", sign < 0 ? "fast" : "slow");
      start_failures = failures;
      fraction_case();
      fb_step_index = 499;
      fb_late_period = PERIOD * (1.0 + sign * FRACTION_ERROR);
      run_case(FRACTION_CYCLES);
      $display("  lock in cycle %0d, lost in cycle %0d, %0d lock edges", first_lock_cycle, unlock_cycle,
               lock_rises);
      check(unlock_cycle > 500 && unlock_cycle <= fraction_judged(500) + FRACTION_RUN * FRACTION_WINDOW,
            $sformatf("lock must drop within the four windows after the step, by cycle %0d",
                      fraction_judged(500) + FRACTION_RUN * FRACTION_WINDOW));
      check(lock_rises == 1, "lock declared again after the step, edges moving", 1'b1);
      $display("  %s", failures == start_failures ? "pass" : "FAIL");
    end

    // Back to integer mode, where near counts again
    $display("case fractional lock, then CTRL.frac cleared in cycle 400");
    start_failures = failures;
    fraction_case();
    fb_offset = 0.0;
    fb_wander = 0.0;
    near_mode = NEAR_PHASE;
    add_write(400, ADDRESS_CTRL, 8'h05);
    run_case(600);
    $display("  fractional lock in cycle %0d, integer lock back in cycle %0d, %0d lock edges",
             first_lock_cycle, last_lock_cycle, lock_rises);
    check(first_lock_cycle == FRACTION_LOCK_CYCLE && unlock_cycle == 400,
          "the fractional lock must hold to the write");
    check(lock_rises == 2 && last_lock_cycle == 418, "integer lock must return 18 cycles after the write");
    check(!frac && !dut.modulate && p == 4'd14 && !s0, "integer mode must divide by 28 with the sink off");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");
    default_case();

    // Report edge discipline
    $display("case outputs change on falling ref edges only");
    $display("  %0d output changes, %0d off the falling edge",
             output_changes, off_edge_changes);
    check(output_changes > 0 && off_edge_changes == 0,
          "outputs must change on falling ref edges only");

    $display("listed_misses = %0d", misses);
    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "lock detector bench failed");
    $finish;
  end

endmodule
