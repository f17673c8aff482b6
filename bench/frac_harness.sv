// Loop model with register writes
module frac_harness;
  import ingra_pkg::*;

  localparam int WAIT_EDGES = 400;

  model_harness harness ();

  typedef struct {
    int edge_number;
    logic [2:0] address;
    logic [7:0] data;
  } bus_write_t;

  bus_write_t writes[$];
  int cycle;
  int moduli[int];
  int first_modulated;
  int fb_edges;
  bit stepping;

  // Parse +writes=EDGE:ADDRESS:DATA,... in rising edge order
  function automatic void parse_writes(input string text);
    bus_write_t entry;
    string field;
    int start, edge_number, address, data;
    start = 0;
    for (int k = 0; k <= text.len(); k++)
      if (k == text.len() || text[k] == ",") begin
        field = text.substr(start, k - 1);
        if ($sscanf(field, "%d:%d:%d", edge_number, address, data) != 3 || address < 0 || address > 7
            || data < 0 || data > 255 || edge_number < 2
            || (writes.size() > 0 && edge_number <= writes[writes.size() - 1].edge_number))
          harness.plant.fail($sformatf("+writes: %s is not EDGE:ADDRESS:DATA after the last edge", field));
        entry.edge_number = edge_number;
        entry.address = 3'(address);
        entry.data = 8'(data);
        writes.push_back(entry);
        start = k + 1;
      end
  endfunction

  // Count reference cycles from the release
  task automatic count_cycles();
    forever begin
      @(posedge harness.plant.ref_clk);
      cycle++;
    end
  endtask

  // Record the modulus at every fb edge from the release
  task automatic record_moduli();
    int modulus;
    forever begin
      @(posedge harness.plant.fb);
      modulus = int'({harness.plant.model.p, harness.plant.model.s0});
      fb_edges++;
      moduli[modulus] = 1;
      if (first_modulated == 0 && modulus != int'(harness.plant.strap_ratio))
        first_modulated = cycle;
    end
  endtask

  // Write each word on its falling edge, counting from the next rising edge as cycle 1
  // write_register waits for the rising edge of the cycle it writes in.
  task automatic write_all();
    int here;
    here = 0;
    foreach (writes[k]) begin
      while (here < writes[k].edge_number - 1) begin
        @(posedge harness.plant.ref_clk);
        here++;
      end
      harness.plant.write_register(writes[k].address, writes[k].data);
      here++;
    end
  endtask

  initial begin
    string text, mode;
    logic [7:0] status;
    if (!$value$plusargs("writes=%s", text))
      harness.plant.fail("+writes=EDGE:ADDRESS:DATA,... is missing");
    parse_writes(text);
    if (!$value$plusargs("frac_mode=%s", mode))
      mode = "step";

    cycle = 0;
    first_modulated = 0;
    fb_edges = 0;
    stepping = mode == "step";

    if (mode == "step") begin
      // Write during the step from the override entry
      @(posedge harness.plant.rst_n);
      fork
        count_cycles();
        record_moduli();
      join_none
      write_all();

    end else if (mode == "codes") begin
      // Write once the first ratio of the sweep is taken, then read the codes
      // The harness runs its calibrate scenario with a long window, so the
      // bus is idle once its first RATIO write has been taken.
      wait (harness.plant.written_at > 0.0);
      repeat (10) @(posedge harness.plant.ref_clk);
      write_all();
      repeat (WAIT_EDGES) @(posedge harness.plant.ref_clk);
      harness.plant.read_register(ADDRESS_STATUS, status);
      $display("frac_band = %0d", harness.plant.model.band);
      $display("frac_dac = %0d", harness.plant.model.dac);
      $display("frac_status = %02h", status);
      $display("frac_sink = %0d", harness.plant.model.logic_core.frac);
      $finish;

    end else
      harness.plant.fail($sformatf("unknown +frac_mode=%s", mode));
  end

  // Report what the divider ran at
  final
    if (stepping) begin
      $display("moduli = %0d", moduli.num());
      $display("modulation_cycle = %0d", first_modulated);
      $display("fb_edges = %0d", fb_edges);
    end

endmodule
