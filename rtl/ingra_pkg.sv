// INGRA logic constants
package ingra_pkg;

  // Loop states
  // Code 1 is kept for Calibrate and codes 4 to 15 for the steps of the
  // sequencer, band search and pump trim, so these codes never move.
  typedef enum logic [3:0] {
    STATE_START   = 4'd0,
    STATE_ACQUIRE = 4'd2,
    STATE_LOCKED  = 4'd3
  } loop_state_t;

  // Register addresses
  localparam logic [2:0] ADDRESS_CTRL   = 3'd0;
  localparam logic [2:0] ADDRESS_RATIO  = 3'd1;
  localparam logic [2:0] ADDRESS_BAND   = 3'd2;
  localparam logic [2:0] ADDRESS_DAC    = 3'd3;
  localparam logic [2:0] ADDRESS_STATUS = 3'd4;

  // Ratio range
  localparam logic [4:0] RATIO_MIN = 5'd14;
  localparam logic [4:0] RATIO_MAX = 5'd28;

endpackage
