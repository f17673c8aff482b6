// Filter and pump state control
module filter_control
  import ingra_pkg::*;
(
  input  logic        ref_clk,
  input  logic        rst_n,
  input  loop_state_t state_next,
  input  logic        fractional,
  output logic        wide,
  output logic        preset,
  output logic        trim,
  output logic        tap1,
  output logic        tap0,
  output logic        m1,
  output logic        m0,
  output logic        frac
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
  // The offset sink of fractional mode runs only with the pump in normal mode.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      settings <= 7'b1000000;
      frac     <= 1'b0;
    end else begin
      settings <= settings_next;
      frac     <= fractional && settings_next[1:0] == 2'b01;
    end

  assign {wide, preset, trim, tap1, tap0, m1, m0} = settings;

endmodule
