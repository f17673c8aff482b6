// INGRA loop logic
module ingra_logic
  import ingra_pkg::*;
(
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       near,
  input  logic       rst_n,

  input  logic       strap_override,
  input  logic [4:0] strap_ratio,
  input  logic [4:0] strap_band,
  input  logic [4:0] strap_dac,

  input  logic [2:0] bus_address,
  input  logic       bus_write,
  input  logic [7:0] bus_write_data,
  output logic [7:0] bus_read_data,

  output logic [4:0] band,
  output logic [4:0] dac,
  output logic [3:0] p,
  output logic       s0,
  output logic       m0,
  output logic       m1,
  output logic       wide,
  output logic       preset,
  output logic       trim,
  output logic       tap0,
  output logic       tap1,
  output logic       locked
);

  loop_state_t state, state_next;
  logic override, codes_written;
  logic restart, lock_next;
  logic [4:0] ratio;

  // Registers
  ingra_registers registers (
    .ref_clk,
    .rst_n,
    .strap_override,
    .strap_ratio,
    .strap_band,
    .strap_dac,
    .bus_address,
    .bus_write,
    .bus_write_data,
    .bus_read_data,
    .locked,
    .calibrated (1'b0),
    .failed     (1'b0),
    .state,
    .override,
    .ratio,
    .band,
    .dac,
    .codes_written
  );

  // Split the ratio, N = 2P + S
  assign p  = ratio[4:1];
  assign s0 = ratio[0];

  // Lock detector
  // Any state but Acquire and Locked holds the detector at its first window,
  // so the window opens on the edge that enters Acquire.
  assign restart = !(state == STATE_ACQUIRE || state == STATE_LOCKED)
                   || !override || codes_written;

  lock_detector detector (
    .ref_clk,
    .fb,
    .rst_n,
    .near,
    .restart,
    .lock_next,
    .locked
  );

  // Choose the next state
  // With override clear the loop waits in Start with the pump off.
  always_comb begin
    state_next = state;
    case (state)
      STATE_START:
        if (override)
          state_next = STATE_ACQUIRE;
      STATE_ACQUIRE, STATE_LOCKED:
        if (!override)
          state_next = STATE_START;
        else if (codes_written)
          state_next = STATE_ACQUIRE;
        else if (lock_next)
          state_next = STATE_LOCKED;
        else
          state_next = STATE_ACQUIRE;
      default:
        state_next = STATE_START;
    endcase
  end

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      state <= STATE_START;
    else
      state <= state_next;

  // Filter and pump settings
  filter_control control (
    .ref_clk,
    .rst_n,
    .state_next,
    .wide,
    .preset,
    .trim,
    .tap1,
    .tap0,
    .m1,
    .m0
  );

endmodule
