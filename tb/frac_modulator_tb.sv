// Modulator bench
`timescale 1ps/1fs

module frac_modulator_tb;
  import ingra_pkg::*;

  localparam real REF_PERIOD  = 4000.0;
  localparam real FB_PERIOD   = 2900.0;
  localparam real CHECK_DELAY = 10.0;
  localparam int  SAMPLES     = 1 << 18;
  localparam int  MODULUS     = 65536;
  localparam int  HASHED      = 20000;
  localparam int  WORDS       = 7;

  // The pipelined accumulators put six steps between a step's input and
  // the y that carries it, against none in the plain modulator.
  localparam int  LATENCY     = 6;

  // The sum of y over n steps differs from n F / 65536 by less than 2 from
  // the third stage's residue and 2 F / 65536 + 1 / 65536 from the two-step
  // lag and the dither, so the mean lies within 4 / n of the fraction. The
  // mean starts after the first LATENCY outputs, which precede the first step.
  localparam real MEAN_TOLERANCE = 4.0 / SAMPLES;

  logic        ref_clk = 1'b0;
  logic        fb = 1'b0;
  logic        rst_n = 1'b0;
  logic        fractional = 1'b0;
  logic [4:0]  ratio = 5'd20;
  logic [15:0] fraction = 16'd0;
  wire  [3:0]  p;
  wire         s0;

  frac_modulator dut (.*);

  int failures = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("    FAIL %s", message);
    end
  endtask

  // Clocks
  always #(REF_PERIOD / 2) ref_clk = !ref_clk;

  bit fb_running = 1'b1;

  initial
    forever begin
      #(FB_PERIOD / 2);
      if (fb_running)
        fb = !fb;
    end

  // Step record
  // Each falling fb edge with the fb side in fractional mode is one step.
  // The input of the step is read before the edge, y after it.
  bit      recording = 1'b0;
  bit      first_step;
  int      steps;
  int      ratio_now;
  int      y_low, y_high, modulus_low, modulus_high;
  longint  y_sum;
  int      mean_steps;
  longint  inputs [$];
  logic [15:0] third_residues [$];
  longint  sum1, sum2, sum3;
  longint  sum1_peak, sum2_peak, sum3_peak;
  int      residue_errors;
  int      hash;

  task automatic clear_record();
    steps = 0;
    y_low = 100;
    y_high = -100;
    modulus_low = 100;
    modulus_high = -100;
    y_sum = 0;
    mean_steps = 0;
    inputs.delete();
    third_residues.delete();
    sum1 = 0;
    sum2 = 0;
    sum3 = 0;
    sum1_peak = 0;
    sum2_peak = 0;
    sum3_peak = 0;
    residue_errors = 0;
    hash = 0;
    first_step = 1'b1;
  endtask

  function automatic longint magnitude(input longint value);
    return value < 0 ? -value : value;
  endfunction

  // Input and third residue of the step that y carries
  // The input of step k is read at edge k. The third stage's slice i holds
  // its part of the residue after step k - i - 2 at edge k, so the residue
  // after the step of the y read at edge k is gathered from four edges.
  function automatic longint input_before(input int edges);
    return inputs.size() >= edges ? inputs[inputs.size() - edges] : 0;
  endfunction

  function automatic longint third_residue();
    longint residue = 0;
    logic [15:0] slices;
    for (int slice = 0; slice < 4; slice++) begin
      int edges = LATENCY - 1 - slice;
      slices = third_residues.size() >= edges ? third_residues[third_residues.size() - edges] : '0;
      residue += longint'((slices >> (4 * slice)) & 16'hF) << (4 * slice);
    end
    return residue;
  endfunction

  // Check the noise shaping
  // For a MASH 1-1-1 the error e = 65536 y[n] - u[n-2] is the third
  // difference of the last residue, so its third running sum equals minus
  // that residue and stays within one modulus. A carry taken from the wrong
  // stage leaves a lower-order error whose sums run away.
  // Each falling edge reads the input of the step it takes and the y of
  // step k - 1 - LATENCY, both still unchanged.
  always @(negedge fb)
    if (recording && dut.mode === 1'b1) begin
      longint error;
      int y, modulus;
      if (!first_step) begin
        modulus = 2 * p + s0;
        y = modulus - ratio_now;
        steps++;
        if (steps > LATENCY) begin
          y_sum += y;
          mean_steps++;
        end
        if (y < y_low) y_low = y;
        if (y > y_high) y_high = y;
        if (modulus < modulus_low) modulus_low = modulus;
        if (modulus > modulus_high) modulus_high = modulus;
        error = longint'(MODULUS) * y - input_before(LATENCY + 3);
        sum1 += error;
        sum2 += sum1;
        sum3 += sum2;
        if (magnitude(sum1) > sum1_peak) sum1_peak = magnitude(sum1);
        if (magnitude(sum2) > sum2_peak) sum2_peak = magnitude(sum2);
        if (magnitude(sum3) > sum3_peak) sum3_peak = magnitude(sum3);
        if (sum3 != -third_residue())
          residue_errors++;
        if (steps <= HASHED)
          hash = hash * 31 + y + 3;
      end
      first_step = 1'b0;
      inputs.push_back(longint'(dut.word_fraction) + dut.dither_up - dut.dither_down);
      third_residues.push_back({dut.slice3[3], dut.slice3[2], dut.slice3[1], dut.slice3[0]});
      if (inputs.size() > LATENCY + 3)
        void'(inputs.pop_front());
      if (third_residues.size() > LATENCY)
        void'(third_residues.pop_front());
    end

  // Reset, then hand the word to the fb side
  task automatic start_word(input int word_ratio, input int word_fraction);
    rst_n = 1'b0;
    recording = 1'b0;
    fractional = 1'b0;
    ratio = 5'(word_ratio);
    fraction = 16'(word_fraction);
    repeat (3) @(negedge ref_clk);
    #(REF_PERIOD / 4);
    rst_n = 1'b1;
    ratio_now = word_ratio > 27 ? 27 : word_ratio;
    clear_record();
    recording = 1'b1;
    fractional = 1'b1;
  endtask

  task automatic run_steps(input int count);
    wait (steps >= count);
    recording = 1'b0;
  endtask

  int     word_fraction [WORDS] = '{1, 256, 16384, 32768, 24248, 65535, 0};
  string  word_name [WORDS] = '{"2^-16", "2^-8", "1/4", "1/2", "0.37", "65535/65536", "0"};
  int     word_ratio [WORDS] = '{14, 27, 20, 14, 27, 14, 21};

  initial begin
    int start_failures, first_hash, delay_edges;
    real mean, target, error;

    $display("modulator bench");

    // Mean, range and shaping of each word
    for (int i = 0; i < WORDS; i++) begin
      $display("case N %0d, fraction %s (%0d), %0d steps", word_ratio[i], word_name[i],
               word_fraction[i], SAMPLES);
      start_failures = failures;
      start_word(word_ratio[i], word_fraction[i]);
      run_steps(SAMPLES);
      mean = real'(y_sum) / mean_steps;
      target = real'(word_fraction[i]) / MODULUS;
      error = mean - target;
      $display("  mean of y %.9f, target %.9f, error %.2e (tolerance %.2e, %.3f of one LSB)",
               mean, target, error, MEAN_TOLERANCE, error * MODULUS);
      $display("  y from %0d to %0d, moduli from %0d to %0d", y_low, y_high, modulus_low,
               modulus_high);
      $display("  largest running sums of the error: %0d, %0d, %0d (one modulus is %0d)",
               sum1_peak, sum2_peak, sum3_peak, MODULUS);
      check(error < MEAN_TOLERANCE && -error < MEAN_TOLERANCE, "mean of y off the fraction");
      check(y_low >= -3 && y_high <= 4, "y outside -3 to +4");
      check(modulus_low >= 11 && modulus_high <= 31, "modulus outside 11 to 31");
      check(sum3_peak < MODULUS, "third running sum of the error beyond one modulus");
      check(residue_errors == 0,
            $sformatf("third running sum differs from the residue at %0d steps", residue_errors));
      $display("  %s", failures == start_failures ? "pass" : "FAIL");
    end

    // Same sequence on every run
    $display("case fraction 0.37 twice from reset, first %0d outputs", HASHED);
    start_failures = failures;
    start_word(20, 24248);
    run_steps(HASHED);
    first_hash = hash;
    start_word(20, 24248);
    run_steps(HASHED);
    $display("  hashes %08h and %08h", first_hash, hash);
    check(first_hash == hash, "the sequence differs between two runs");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Word change crosses once
    $display("case word change while running");
    start_failures = failures;
    start_word(20, 16384);
    run_steps(1000);
    recording = 1'b0;
    @(posedge ref_clk);
    #(REF_PERIOD / 4);
    ratio = 5'd22;
    fraction = 16'd100;
    wait (dut.request != dut.acknowledge_sync);
    delay_edges = 0;
    while (!(dut.modulus_ratio == 5'd22 && dut.word_fraction == 16'd100) && delay_edges < 20) begin
      @(negedge fb);
      #(CHECK_DELAY);
      delay_edges++;
    end
    $display("  word taken on the fb side at falling fb edge %0d after the request",
             delay_edges);
    check(delay_edges == 3, "the word must cross at the third fb edge, after two synchroniser edges");
    repeat (20) @(negedge ref_clk);
    check(dut.request == dut.acknowledge_sync, "the handshake must come to rest");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Ratio 28 in fractional mode
    $display("case RATIO 28 in fractional mode");
    start_failures = failures;
    start_word(28, 65535);
    run_steps(100000);
    $display("  moduli from %0d to %0d", modulus_low, modulus_high);
    check(modulus_low >= 11 && modulus_high <= 31, "modulus outside 11 to 31");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    // Reset with fb stopped
    $display("case reset asserted with fb stopped");
    start_failures = failures;
    start_word(20, 24248);
    run_steps(1000);
    fb_running = 1'b0;
    #(10 * REF_PERIOD);
    rst_n = 1'b0;
    #(CHECK_DELAY);
    check({p, s0} === 5'd14 && dut.mode === 1'b0
          && {dut.slice1[3], dut.slice1[2], dut.slice1[1], dut.slice1[0]} === 16'd0,
          $sformatf("fb side not reset at once: modulus %0d", 2 * p + s0));
    #(5 * REF_PERIOD);
    rst_n = 1'b1;
    #(10 * REF_PERIOD);
    check({p, s0} === 5'd14, "fb side must stay in reset while fb is stopped");
    fb_running = 1'b1;
    #(20 * FB_PERIOD);
    check(dut.mode === 1'b1 && 2 * p + s0 >= 17 && 2 * p + s0 <= 24,
          "the word must cross once fb runs again");
    $display("  %s", failures == start_failures ? "pass" : "FAIL");

    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "modulator bench failed");
    $finish;
  end

endmodule
