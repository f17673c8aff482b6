// Filter and pump state control
module filter_control
  import ingra_pkg::*;
(
  input  logic        ref_clk,
  input  logic        rst_n,
  input  loop_state_t state_next,
  output logic        wide,
  output logic        preset,
  output logic        trim,
  output logic        tap1,
  output logic        tap0,
  output logic        m1,
  output logic        m0
);

  logic [6:0] settings, settings_next;

  // Decode the state being entered
  // Order: wide preset trim tap1 tap0 m1 m0
  always_comb
    case (state_next)
      STATE_SEARCH,
      STATE_TRIM_STORE,
      STATE_PRESET,
      STATE_RESEARCH:  settings_next = 7'b1101000;
      STATE_TRIM_UP:   settings_next = 7'b1011010;
      STATE_TRIM_DOWN: settings_next = 7'b1011011;
      STATE_ACQUIRE:   settings_next = 7'b1000001;
      STATE_LOCKED:    settings_next = 7'b0000001;
      default:         settings_next = 7'b1000000;
    endcase

  // Change on the falling edge, away from the pump pulses
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      settings <= 7'b1000000;
    else
      settings <= settings_next;

  assign {wide, preset, trim, tap1, tap0, m1, m0} = settings;

endmodule
