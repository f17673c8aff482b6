// Ring oscillator, prescaler and pulse-swallow counter
module ring_model
  import model_pkg::*;
(
  input  logic [4:0] band,
  input  logic [3:0] p,
  input  logic       s0,
  input  real        vctrl,
  input  real        vctrl_mean,
  input  real        sample_time,
  input  real        sample_span,
  input  int         sample_serial,
  output logic       fb,
  output int         request,
  output real        count_phase,
  output real        count_rate
);

  // An fb edge this close in time is taken as due
  localparam real EDGE_TOLERANCE = 5e-15;

  // fb stays high for one prescaler period, about two ring periods
  localparam real HIGH_PERIODS = 2.0;

  real units_applied = 0.0;
  real target = 0.0;
  int ratio_applied = 0;
  real request_due = -1.0;
  real late_edge_max = 0.0;
  int miscount_spans = 0;

  // Divider cycles and the sum of their moduli, for the mean ratio
  longint cycles_counted = 0;
  longint modulus_sum = 0;

  initial begin
    fb = 1'b0;
    request = 0;
    count_phase = 0.0;
    count_rate = 0.0;
  end

  // Count rate of the dividers
  // Above the highest frequency they were seen to count at, the prescaler is
  // taken to miss every other ring edge, so fb slows and the loop runs away
  // upwards, as the dividers do on transistors.
  function automatic real rate_at(input real volts, output real ring_hz);
    ring_hz = 1.0 / active.ring_period(volts, units_applied);
    return ring_hz > active.divider_max_hz ? 0.5 * ring_hz : ring_hz;
  endfunction

  task automatic ask_at(input real delay);
    fork
      begin
        #(delay);
        request++;
      end
    join_none
  endtask

  // Integrate the count over each sample, then fire or plan the next edge
  always @(sample_serial) begin
    real now, ring_hz, mean_rate, remaining, due, next_tick;
    int ratio;
    now = sample_time;
    if (sample_span > 0.0) begin
      mean_rate = rate_at(vctrl_mean, ring_hz);
      if (ring_hz > active.divider_max_hz)
        miscount_spans++;
      count_phase += mean_rate * sample_span;
    end

    // take the codes of the coming span
    units_applied = active.units(band);
    ratio = 2 * int'(p) + int'(s0);
    if (ratio_applied < 2 && ratio >= 2) begin
      ratio_applied = ratio;
      target = count_phase < real'(ratio) ? real'(ratio) : count_phase + real'(ratio);
    end
    count_rate = rate_at(vctrl, ring_hz);
    if (ratio_applied >= 2) begin
      remaining = (target - count_phase) / count_rate;
      if (remaining <= EDGE_TOLERANCE) begin
        if (-remaining > late_edge_max)
          late_edge_max = -remaining;
        fb = 1'b1;
        fork
          begin
            #(HIGH_PERIODS / ring_hz);
            fb = 1'b0;
          end
        join_none
        // A new modulus takes effect at this edge, so one that the modulator
        // launched on the falling edge before divides the cycle starting here.
        if (ratio >= 2)
          ratio_applied = ratio;
        target += real'(ratio_applied);
        cycles_counted++;
        modulus_sum += longint'(ratio_applied);
        remaining = (target - count_phase) / count_rate;
      end

      // Aim short of an edge due before the next step and refine, since vctrl
      // may bend the rate by some percent over a step while the pump runs.
      next_tick = ($floor(now / filter_step_s + 1e-6) + 1.0) * filter_step_s;
      if (now + 0.9 * remaining < next_tick + 1e-12) begin
        due = remaining < 10e-12 ? remaining : 0.95 * remaining;
        if (due < 1e-15)
          due = 1e-15;
        if (!(request_due > now + 1e-15 && request_due <= now + due)) begin
          request_due = now + due;
          ask_at(due);
        end
      end
    end
  end

  // Ask for a sample when the codes change, so the count splits there
  always @(band or p or s0)
    request++;

endmodule
