// Logic reset test
`timescale 1ps/1fs

module reset_test;
  import ingra_pkg::*;

  localparam real PERIOD = 4000.0;

  logic       ref_clk = 1'b0;
  logic       fb = 1'b0;
  logic       near = 1'b0;
  logic       rst_n;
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
  wire        s0, m0, m1, wide, preset, trim, tap0, tap1, locked;

  ingra_logic dut (.*);

  int unknowns = 0;

  always #(PERIOD / 2) ref_clk = !ref_clk;

  // Count unknown output bits
  task automatic sample(input string when);
    logic [39:0] outputs;
    int bits;
    outputs = {bus_read_data, band, dac, p, s0, m0, m1, wide, preset, trim,
               tap0, tap1, locked};
    bits = 0;
    foreach (outputs[i])
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        bits++;
    $display("  %s: outputs %b, %0d unknown", when, outputs, bits);
    unknowns += bits;
  endtask

  initial begin
    $display("reset test");

    // Assert reset, fb idle
    rst_n = 1'b0;

    // Sample after the one falling edge that reset needs
    @(negedge ref_clk);
    #(PERIOD / 4);
    sample("one falling edge into reset");

    // Release in the low phase and run
    @(negedge ref_clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    repeat (20) @(negedge ref_clk);
    #10;
    sample("20 cycles after release");

    $display("reset_unknowns = %0d", unknowns);
    if (unknowns > 0)
      $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
