// Tri-state phase-frequency detector with the near flag
module pfd_model
  import model_pkg::*;
(
  input  logic ref_clk,
  input  logic fb,
  input  logic m1,
  input  logic m0,
  output logic up,
  output logic dn,
  output logic near
);

  // near is judged this long after the reference edge
  localparam real NEAR_DELAY = 100e-12;

  real last_fb = -1.0;
  logic resetting = 1'b0;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    near = 1'b0;
  end

  function automatic logic up_armed();
    return {m1, m0} == 2'b01 || {m1, m0} == 2'b10;
  endfunction

  function automatic logic dn_armed();
    return {m1, m0} == 2'b01 || {m1, m0} == 2'b11;
  endfunction

  // Clear both outputs a reset width after both are high
  task automatic both_high();
    if (up && dn && !resetting) begin
      resetting = 1'b1;
      fork
        begin
          #(active.pfd_reset_s);
          up = 1'b0;
          dn = 1'b0;
          resetting = 1'b0;
        end
      join_none
    end
  endtask

  // Set up and dn after their own path delays
  // pfd_skew_s is the dn path less the up path, so the later path carries it.
  task automatic set_up();
    if (active.pfd_skew_s < 0.0)
      #(-active.pfd_skew_s);
    if (up_armed() && !resetting) begin
      up = 1'b1;
      both_high();
    end
  endtask

  task automatic set_dn();
    if (active.pfd_skew_s > 0.0)
      #(active.pfd_skew_s);
    if (dn_armed() && !resetting) begin
      dn = 1'b1;
      both_high();
    end
  endtask

  always @(posedge ref_clk) begin
    if (up_armed() && !resetting)
      fork
        set_up();
      join_none
    fork
      judge_near();
    join_none
  end

  always @(posedge fb) begin
    last_fb = $realtime;
    if (dn_armed() && !resetting)
      fork
        set_dn();
      join_none
  end

  // Disarming clears the output at once, as the disable devices do
  always @(m1 or m0) begin
    if (!up_armed())
      up = 1'b0;
    if (!dn_armed())
      dn = 1'b0;
  end

  // Set near from the feedback edge nearest the reference edge
  // In normal mode the window edges are the fitted ones. With the outputs held
  // or off, near follows the outputs, as the gate in the schematic does.
  task automatic judge_near();
    real reference, delay;
    reference = $realtime;
    delay = active.pfd_near_late_s + 1e-12 > NEAR_DELAY ? active.pfd_near_late_s + 1e-12 : NEAR_DELAY;
    #(delay);
    if ({m1, m0} == 2'b01)
      near = last_fb >= reference - model_pkg::parameter_set::abs(active.pfd_near_early_s)
             && last_fb <= reference + active.pfd_near_late_s;
    else
      near = !(up || dn);
  endtask

endmodule
