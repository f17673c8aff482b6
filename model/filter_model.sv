// Switchable loop filter
module filter_model
  import model_pkg::*;
(
  input  logic wide,
  input  logic preset,
  input  logic trim,
  input  real  pump_current,
  input  int   pump_serial,
  input  real  hold,
  input  int   ring_request,
  input  int   follower_request,
  input  int   probe,
  output real  cp,
  output real  mid,
  output real  vctrl,
  output real  vctrl_mean,
  output real  sample_time,
  output real  sample_span,
  output int   sample_serial
);

  // Nodes with a capacitor, then the follower output
  localparam int NODES = 7;
  localparam int CP = 0;
  localparam int C1 = 1;
  localparam int VCTRL = 2;
  localparam int ZERO_HELD = 3;
  localparam int SHUNT_HELD = 4;
  localparam int POLE_HELD = 5;
  localparam int MID = 6;
  localparam int HOLD = 7;
  localparam int ALL = 8;

  real capacitance[NODES];
  real rate[NODES];
  real to_node[NODES][NODES];
  real to_mode[NODES][NODES];
  real from_hold[NODES];
  real from_pump[NODES];
  real mode_state[NODES];
  real mode_integral[NODES];

  real time_last = 0.0;
  real current_applied = 0.0;
  real hold_applied = 0.0;
  logic [2:0] switches_applied = 3'b000;
  int parameters_seen = -1;
  logic tick = 1'b0;

  // Step the filter between events, on whole multiples of the step
  initial
    forever begin
      #(($floor($realtime / filter_step_s + 1e-6) + 1.0) * filter_step_s - $realtime);
      tick = !tick;
    end

  function automatic void connect(inout real laplacian[ALL][ALL], input int a, input int b, input real g);
    laplacian[a][a] += g;
    laplacian[b][b] += g;
    laplacian[a][b] -= g;
    laplacian[b][a] -= g;
  endfunction

  // Diagonalise a symmetric matrix by Jacobi rotations
  function automatic void diagonalise(inout real a[NODES][NODES], output real v[NODES][NODES]);
    real off, scale, theta, t, c, s, tau, app, aqq, apq, akp, akq;
    for (int i = 0; i < NODES; i++)
      for (int j = 0; j < NODES; j++)
        v[i][j] = (i == j) ? 1.0 : 0.0;
    for (int sweep = 0; sweep < 60; sweep++) begin
      off = 0.0;
      scale = 0.0;
      for (int i = 0; i < NODES; i++) begin
        scale += a[i][i] * a[i][i];
        for (int j = i + 1; j < NODES; j++)
          off += a[i][j] * a[i][j];
      end
      if (off <= 1e-30 * scale)
        break;
      for (int p = 0; p < NODES - 1; p++)
        for (int q = p + 1; q < NODES; q++) begin
          apq = a[p][q];
          if (apq == 0.0)
            continue;
          app = a[p][p];
          aqq = a[q][q];
          theta = (aqq - app) / (2.0 * apq);
          t = 1.0 / ((theta < 0.0 ? -theta : theta) + $sqrt(theta * theta + 1.0));
          if (theta < 0.0)
            t = -t;
          c = 1.0 / $sqrt(t * t + 1.0);
          s = t * c;
          tau = s / (1.0 + c);
          a[p][p] = app - t * apq;
          a[q][q] = aqq + t * apq;
          a[p][q] = 0.0;
          a[q][p] = 0.0;
          for (int k = 0; k < NODES; k++) begin
            if (k != p && k != q) begin
              akp = a[k][p];
              akq = a[k][q];
              a[k][p] = akp - s * (akq + tau * akp);
              a[p][k] = a[k][p];
              a[k][q] = akq + s * (akp - tau * akq);
              a[q][k] = a[k][q];
            end
            akp = v[k][p];
            akq = v[k][q];
            v[k][p] = akp - s * (akq + tau * akp);
            v[k][q] = akq + s * (akp - tau * akq);
          end
        end
    end
  endfunction

  // Node voltages from the mode state
  function automatic real node(input int index);
    real sum;
    sum = 0.0;
    for (int i = 0; i < NODES; i++)
      sum += to_node[index][i] * mode_state[i];
    return sum;
  endfunction

  function automatic void set_nodes(input real volts[NODES]);
    for (int i = 0; i < NODES; i++) begin
      mode_state[i] = 0.0;
      for (int r = 0; r < NODES; r++)
        mode_state[i] += to_mode[i][r] * volts[r];
    end
  endfunction

  // Build the modes of the network for the switch settings
  // The follower output is a source, so its column becomes an input. The few
  // femtofarads of mid make a mode of a few picoseconds, which the exact
  // solution takes at any step.
  function automatic void configure(input logic [2:0] switches);
    real laplacian[ALL][ALL];
    real symmetric[NODES][NODES];
    real vectors[NODES][NODES];
    real root[NODES];
    real volts[NODES];
    real hold_g[NODES];
    logic is_wide, is_preset, is_trim, held, joined;

    for (int i = 0; i < NODES; i++)
      volts[i] = node(i);
    {is_wide, is_preset, is_trim} = switches;
    held = is_wide || is_preset;
    joined = !held;

    capacitance[CP] = active.filter_c2 * (1.0 - active.filter_held[1]);
    capacitance[C1] = active.filter_c1 * (1.0 - active.filter_held[0]);
    capacitance[VCTRL] = active.filter_c3 * (1.0 - active.filter_held[2]);
    capacitance[ZERO_HELD] = active.filter_c1 * active.filter_held[0];
    capacitance[SHUNT_HELD] = active.filter_c2 * active.filter_held[1];
    capacitance[POLE_HELD] = active.filter_c3 * active.filter_held[2];
    capacitance[MID] = active.filter_c_mid;

    // wire the network as spice/filter.sp does
    for (int i = 0; i < ALL; i++)
      for (int j = 0; j < ALL; j++)
        laplacian[i][j] = 0.0;
    connect(laplacian, CP, MID, 1.0 / active.filter_r);
    connect(laplacian, MID, C1, 1.0 / active.filter_r2a);
    connect(laplacian, CP, VCTRL, 1.0 / active.filter_r3);
    if (joined) begin
      connect(laplacian, MID, C1, 1.0 / active.filter_lock_r[0]);
      connect(laplacian, ZERO_HELD, C1, 1.0 / active.filter_lock_r[1]);
      connect(laplacian, SHUNT_HELD, CP, 1.0 / active.filter_lock_r[2]);
      connect(laplacian, POLE_HELD, VCTRL, 1.0 / active.filter_lock_r[3]);
    end
    if (held) begin
      connect(laplacian, ZERO_HELD, HOLD, 1.0 / active.filter_hold_r[0]);
      connect(laplacian, SHUNT_HELD, HOLD, 1.0 / active.filter_hold_r[1]);
      connect(laplacian, POLE_HELD, HOLD, 1.0 / active.filter_hold_r[2]);
      connect(laplacian, CP, VCTRL, 1.0 / active.filter_hold_r[3]);
    end
    if (is_preset) begin
      connect(laplacian, CP, HOLD, 1.0 / active.filter_preset_r[0]);
      connect(laplacian, C1, HOLD, 1.0 / active.filter_preset_r[1]);
      connect(laplacian, VCTRL, HOLD, 1.0 / active.filter_preset_r[2]);
    end
    if (is_trim)
      connect(laplacian, MID, HOLD, 1.0 / active.filter_trim_r);

    // scale to a symmetric matrix and find its modes
    for (int i = 0; i < NODES; i++)
      root[i] = $sqrt(capacitance[i]);
    for (int i = 0; i < NODES; i++) begin
      for (int j = 0; j < NODES; j++) begin
        symmetric[i][j] = laplacian[i][j] / (root[i] * root[j]);
      end
      hold_g[i] = -laplacian[i][HOLD];
    end
    diagonalise(symmetric, vectors);
    for (int m = 0; m < NODES; m++) begin
      rate[m] = symmetric[m][m];
      for (int r = 0; r < NODES; r++) begin
        to_node[r][m] = vectors[r][m] / root[r];
        to_mode[m][r] = vectors[r][m] * root[r];
      end
    end
    for (int m = 0; m < NODES; m++) begin
      real hold_sum;
      hold_sum = 0.0;
      for (int r = 0; r < NODES; r++)
        hold_sum += vectors[r][m] * hold_g[r] / root[r];
      from_pump[m] = vectors[CP][m] / root[CP];
      from_hold[m] = hold_sum;
    end
    if (parameters_seen >= 0)
      set_nodes(volts);
    switches_applied = switches;
    parameters_seen = active_serial;
  endfunction

  // (1 - exp(-x)) / x and (x - 1 + exp(-x)) / x^2, with their series near 0
  function automatic real phi1(input real x);
    if (x < 1e-4 && x > -1e-4)
      return 1.0 - x / 2.0 + x * x / 6.0;
    return (1.0 - $exp(-x)) / x;
  endfunction

  function automatic real phi2(input real x);
    if (x < 1e-3 && x > -1e-3)
      return 0.5 - x / 6.0 + x * x / 24.0;
    return (x - 1.0 + $exp(-x)) / (x * x);
  endfunction

  // Advance the exact solution with the inputs held
  function automatic void advance(input real span);
    real drive, x;
    for (int m = 0; m < NODES; m++) begin
      drive = from_hold[m] * hold_applied + from_pump[m] * current_applied;
      x = rate[m] * span;
      mode_integral[m] = mode_state[m] * span * phi1(x) + drive * span * span * phi2(x);
      mode_state[m] = (x > 700.0 ? 0.0 : $exp(-x)) * mode_state[m] + drive * span * phi1(x);
    end
  endfunction

  // Set every capacitor node to one voltage, as a preset before the run
  function automatic void preset_all(input real volts);
    real all_nodes[NODES];
    if (parameters_seen < 0)
      configure({wide, preset, trim});
    for (int i = 0; i < NODES; i++)
      all_nodes[i] = volts;
    set_nodes(all_nodes);
    hold_applied = volts;
    cp = volts;
    mid = volts;
    vctrl = volts;
    vctrl_mean = volts;
  endfunction

  // Voltage of any capacitor node, for the harness
  function automatic real node_voltage(input int index);
    return node(index);
  endfunction

  // Advance to now on every event, then take the new inputs
  always @(tick or pump_serial or ring_request or follower_request or probe
           or wide or preset or trim) begin
    real now, span, mean;
    now = $realtime;
    span = now - time_last;
    if (parameters_seen < 0)
      configure({wide, preset, trim});
    if (span > 0.0) begin
      hold_applied = hold;
      advance(span);
      mean = 0.0;
      for (int i = 0; i < NODES; i++)
        mean += to_node[VCTRL][i] * mode_integral[i];
      vctrl_mean = mean / span;
      time_last = now;
    end else
      vctrl_mean = node(VCTRL);
    current_applied = pump_current;
    if ({wide, preset, trim} != switches_applied || active_serial != parameters_seen)
      configure({wide, preset, trim});
    cp = node(CP);
    mid = node(MID);
    vctrl = node(VCTRL);
    sample_time = now;
    sample_span = span;
    sample_serial++;
  end

endmodule
