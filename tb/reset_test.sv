// Logic reset test
`timescale 1ps/1fs

module reset_test;
  import ingra_pkg::*;

  localparam real PERIOD = 4000.0;
  localparam real GRID   = 50.0;
  localparam real SETTLE = 0.001;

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

  wire [30:0] outputs = {bus_read_data, band, dac, p, s0, m0, m1, wide, preset, trim,
                         tap0, tap1, locked};

  int  unknowns = 0;
  int  wrong = 0;
  int  samples = 0;
  int  changes = 0;
  bit  watching = 1'b0;
  real stop_time = 0.0;

  // Count unknown and floating bits
  function automatic int unknown_bits(input logic [30:0] value);
    int bits = 0;
    foreach (value[i])
      if (value[i] === 1'bx || value[i] === 1'bz)
        bits++;
    return bits;
  endfunction

  // Outputs expected while rst_n is low
  function automatic logic [30:0] reset_outputs();
    logic [4:0] ratio;
    ratio = strap_ratio < 5'd14 ? 5'd14 : strap_ratio > 5'd28 ? 5'd28 : strap_ratio;
    return {8'd0, strap_band, strap_dac, ratio, 2'b00, 1'b1, 5'b00000};
  endfunction

  task automatic sample_outputs(input string when);
    int bits;
    bits = unknown_bits(outputs);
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
