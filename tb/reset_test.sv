// Logic reset test
`timescale 1ps/1fs

module reset_test;
  import ingra_pkg::*;

  localparam real PERIOD = 4000.0;
  localparam real GRID   = 50.0;
  localparam real SETTLE = 0.001;
  localparam real FB_PERIOD = 3300.0;

  // rst_n and the straps hold their values from time zero without an event,
  // so no register of the logic sees a reset edge and every one starts
  // unknown until the first falling reference edge.
  logic       ref_clk = 1'b0;
  logic       fb = 1'b0;
  logic       near = 1'b0;
  logic       rst_n = 1'b0;
  logic       strap_override = 1'b1;
  logic [4:0] strap_ratio = 5'd21;
  logic [4:0] strap_band = 5'd9;
  logic [4:0] strap_dac = 5'd16;
  logic [2:0] bus_address = ADDRESS_STATUS;
  logic       bus_write = 1'b0;
  logic [7:0] bus_write_data = 8'd0;
  wire  [7:0] bus_read_data;
  wire  [4:0] band, dac;
  wire  [3:0] p;
  wire        s0, m0, m1, wide, preset, trim, tap0, tap1, frac, locked;

  ingra_logic dut (.*);

  wire [31:0] outputs = {bus_read_data, band, dac, p, s0, m0, m1, wide, preset, trim,
                         tap0, tap1, locked, frac};

  // Registers of the fb domain, checked from the first assertion with fb stopped
  wire [27:0] fb_registers = {dut.modulator.modulus, dut.modulator.mode,
                              dut.modulator.modulus_ratio, dut.modulator.word_fraction,
                              dut.modulator.acknowledge};
  bit  watching_fb = 1'b0;

  int  unknowns = 0;
  int  wrong = 0;
  int  samples = 0;
  int  changes = 0;
  bit  watching = 1'b0;
  real stop_time = 0.0;

  // Count unknown and floating bits
  function automatic int unknown_bits(input logic [31:0] value);
    int bits = 0;
    foreach (value[i])
      if (value[i] === 1'bx || value[i] === 1'bz)
        bits++;
    return bits;
  endfunction

  // Outputs expected while rst_n is low
  function automatic logic [31:0] reset_outputs();
    logic [4:0] ratio;
    ratio = strap_ratio < 5'd14 ? 5'd14 : strap_ratio > 5'd28 ? 5'd28 : strap_ratio;
    return {8'd0, strap_band, strap_dac, ratio, 2'b00, 1'b1, 6'b000000};
  endfunction

  task automatic sample_outputs(input string when);
    int bits;
    bits = unknown_bits(outputs);
    if (watching_fb)
      bits += unknown_bits({4'd0, fb_registers});
    samples++;
    unknowns += bits;
    if (bits > 0)
      $display("    %0.1f ps, %s: outputs %b, %0d unknown", $realtime, when, outputs, bits);
    if (rst_n === 1'b0 && outputs !== reset_outputs()) begin
      wrong++;
      if (wrong < 10)
        $display("    %0.1f ps, %s: outputs %b in reset, expected %b", $realtime, when,
                 outputs, reset_outputs());
    end
  endtask

  // Check at every output change
  // Each check waits 1 fs for the change to settle, because within one time
  // step a net passes through the values of its evaluation order.
  always @(outputs)
    if (watching) begin
      changes++;
      #(SETTLE);
      sample_outputs("change");
    end

  // Check on a fine grid
  initial begin
    wait (watching);
    #(SETTLE);
    while ($realtime <= stop_time || stop_time == 0.0) begin
      sample_outputs("grid");
      #(GRID);
    end
  end

  // Reference clock, first falling edge at 2 ns
  always #(PERIOD / 2) ref_clk = !ref_clk;

  // Feedback clock, started and stopped by the cases
  bit fb_running = 1'b0;

  always #(FB_PERIOD / 2)
    if (fb_running)
      fb = !fb;

  // Write a register after the rising edge
  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(posedge ref_clk);
    #(PERIOD / 8);
    bus_address    = address;
    bus_write_data = data;
    bus_write      = 1'b1;
    @(posedge ref_clk);
    #(PERIOD / 8);
    bus_write      = 1'b0;
    bus_address    = ADDRESS_STATUS;
  endtask

  task automatic run_cycles(input int cycles);
    repeat (cycles) @(negedge ref_clk);
  endtask

  initial begin
    $display("reset test");

    // Assert reset at time zero
    $display("case rst_n low from time zero, override strap set, ratio 21");
    watching = 1'b1;
    #(SETTLE);
    sample_outputs("time zero");
    $display("  at time zero: state %b, band register %b, settings %b", dut.state,
             dut.band_code, dut.settings);

    // Hold over three falling edges, release in the low half
    run_cycles(3);
    #(PERIOD / 4);
    rst_n = 1'b1;
    #(SETTLE);
    sample_outputs("release");
    run_cycles(20);
    $display("  %0d samples, %0d changes so far", samples, changes);

    // Assert reset in the high half, while the loop is in Acquire
    $display("case rst_n asserted in Acquire, override strap clear, ratio 3");
    strap_override = 1'b0;
    strap_ratio    = 5'd3;
    @(posedge ref_clk);
    #(PERIOD / 8);
    rst_n = 1'b0;
    #(SETTLE);
    sample_outputs("assertion");
    run_cycles(2);
    @(posedge ref_clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    #(SETTLE);
    sample_outputs("release");
    run_cycles(20);
    $display("  %0d samples, %0d changes so far", samples, changes);

    // Assert reset during the band search
    $display("case rst_n asserted in the band search, ratio 31");
    run_cycles(600);
    $display("  state %0d, preset %b, before the assertion", dut.state, preset);
    strap_ratio = 5'd31;
    #(PERIOD / 3);
    rst_n = 1'b0;
    #(SETTLE);
    sample_outputs("assertion");
    run_cycles(1);
    #(PERIOD / 4);
    rst_n = 1'b1;
    run_cycles(20);
    $display("  %0d samples, %0d changes so far", samples, changes);

    // Fractional mode with fb running
    $display("case fractional bring-up at N.F 21.37, then rst_n asserted with fb stopped");
    strap_override = 1'b1;
    strap_ratio    = 5'd21;
    #(PERIOD / 3);
    rst_n = 1'b0;
    run_cycles(1);
    #(PERIOD / 4);
    rst_n = 1'b1;
    fb_running = 1'b1;
    write_register(ADDRESS_FRAC_LOW, 8'hb8);
    write_register(ADDRESS_FRAC_HIGH, 8'h5e);
    write_register(ADDRESS_CTRL, 8'h0d);
    run_cycles(50);
    $display("  moduli on p and s0: %0d, fb side in fractional mode: %b", 2 * p + s0,
             dut.modulator.mode);
    if (dut.modulator.mode !== 1'b1 || !dut.modulate) begin
      wrong++;
      $display("    the modulator must run the word");
    end

    // Stop fb, then assert reset
    fb_running = 1'b0;
    run_cycles(5);
    watching_fb = 1'b1;
    @(posedge ref_clk);
    #(PERIOD / 8);
    rst_n = 1'b0;
    #(SETTLE);
    sample_outputs("assertion, fb stopped");
    $display("  fb side at the assertion: modulus %0d, mode %b, word %0d + %0d",
             dut.modulator.modulus, dut.modulator.mode, dut.modulator.modulus_ratio,
             dut.modulator.word_fraction);
    if (fb_registers !== {5'd14, 1'b0, 5'd14, 16'd0, 1'b0}) begin
      wrong++;
      $display("    the fb side must reset with fb stopped");
    end
    run_cycles(2);
    #(PERIOD / 4);
    rst_n = 1'b1;
    run_cycles(20);

    // Fractional mode again before fb restarts
    write_register(ADDRESS_FRAC_HIGH, 8'h40);
    write_register(ADDRESS_CTRL, 8'h0d);
    run_cycles(20);
    $display("  fb stopped, fractional mode set: p, s0 give %0d", 2 * p + s0);
    fb_running = 1'b1;
    run_cycles(50);
    $display("  fb running again: fb side mode %b, word %0d + %0d", dut.modulator.mode,
             dut.modulator.modulus_ratio, dut.modulator.word_fraction);
    if (dut.modulator.mode !== 1'b1 || dut.modulator.word_fraction !== 16'h4000) begin
      wrong++;
      $display("    the word must cross once fb runs");
    end
    stop_time = $realtime + 20 * PERIOD;
    run_cycles(20);
    #(GRID);
    $display("  %0d samples, %0d changes", samples, changes);

    $display("reset_wrong = %0d", wrong);
    $display("reset_unknowns = %0d", unknowns);
    if (unknowns > 0 || wrong > 0)
      $fatal(1, "outputs unknown or wrong in reset");
    $finish;
  end

endmodule
