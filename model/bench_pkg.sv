// Model bench constants
package bench_pkg;
  import ingra_pkg::*;

  localparam real PERIOD = 4e-9;
  localparam real RESET_FALL = 20e-12;
  localparam real FIRST_FALL = 50e-12;
  localparam int RATIOS = int'(RATIO_MAX) - int'(RATIO_MIN) + 1;

  // Settling, phase error within the window of the mean of the last cycles
  localparam real SETTLE_WINDOW = 20e-12;
  localparam int SETTLED_CYCLES = 50;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Ratios of an Eulerian circuit through every ordered pair, from one start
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

endpackage
