// INGRA logic constants
package ingra_pkg;

  // Loop states
  // Codes 0 to 3 are the main states. The steps of Calibrate and Acquire
  // take codes from 4 up, so software reads the step in STATUS.
  typedef enum logic [3:0] {
    STATE_START      = 4'd0,
    STATE_SEARCH     = 4'd1,
    STATE_ACQUIRE    = 4'd2,
    STATE_LOCKED     = 4'd3,
    STATE_TRIM_UP    = 4'd4,
    STATE_TRIM_DOWN  = 4'd5,
    STATE_TRIM_STORE = 4'd6,
    STATE_PRESET     = 4'd7,
    STATE_RESEARCH   = 4'd8,
    STATE_FAILED     = 4'd9
  } loop_state_t;

  // Register addresses
  localparam logic [2:0] ADDRESS_CTRL   = 3'd0;
  localparam logic [2:0] ADDRESS_RATIO  = 3'd1;
  localparam logic [2:0] ADDRESS_BAND   = 3'd2;
  localparam logic [2:0] ADDRESS_DAC    = 3'd3;
  localparam logic [2:0] ADDRESS_STATUS = 3'd4;
  localparam logic [2:0] ADDRESS_FRAC_LOW  = 3'd5;
  localparam logic [2:0] ADDRESS_FRAC_HIGH = 3'd6;
  localparam logic [2:0] ADDRESS_SSC       = 3'd7;

  // Spread depth in steps of 0.05%
  localparam logic [3:0] SSC_MAX = 4'd10;

  // Ratio range
  localparam logic [4:0] RATIO_MIN = 5'd14;
  localparam logic [4:0] RATIO_MAX = 5'd28;
  localparam int RATIO_COUNT = 15;

  // N + y stays within the divider's 11 to 31 only for N of 14 to 27
  localparam logic [4:0] FRACTION_RATIO_MAX = 5'd27;

  function automatic logic [4:0] clamp_ratio(input logic [4:0] value);
    if (value < RATIO_MIN)
      return RATIO_MIN;
    else if (value > RATIO_MAX)
      return RATIO_MAX;
    else
      return value;
  endfunction

  // Sequencer timing in reference cycles
  localparam int BIAS_WAIT_CYCLES     = 500;
  localparam int PRESET_CYCLES        = 25;
  localparam int BAND_SETTLE_CYCLES   = 6;
  localparam int TRIM_SETTLE_CYCLES   = 32;
  localparam int SEARCH_WINDOW_CYCLES = 256;
  localparam int TRIM_WINDOW_CYCLES   = 1024;
  localparam int ACQUIRE_TIMER_CYCLES = 1000;
  localparam int LOCK_HOLD_CYCLES     = 1000;

  // The count that the detector hands over is two edges old, so a window
  // opens this many edges after its wait to count from the end of the wait.
  localparam int SYNC_DELAY_CYCLES = 2;

  // Band search
  // A search whose best count is further than this from 256 (30%) fails.
  // The end bands meet this limit only at the extreme corners, where the ring
  // tunes 30 to 40% from the tap toward the target (band 31 at fast, 0 at slow).
  localparam int SEARCH_TARGET      = 256;
  localparam int BAND_ERROR_LIMIT   = 77;
  localparam logic [4:0] BAND_FIRST = 5'd16;

  // Pump trim
  // TRIM_K sets the trimmed loop gain 2% below the 4 MHz design point
  // (code 15.7 at the typical corner's mean difference of 134.5 with code 8).
  // A loop calibrated hot and run cold at slow sees the ring gain rise 36 to
  // 45%, and the lower target keeps 42.1 degrees of locked margin there (model
  // bench at slow and -40 C). Keep it within about 2470 to 2500: above, ratio
  // 28 at slow and cold trims one code higher and keeps 41.2 degrees; below,
  // ratio 14 at fast trims one code lower and its bandwidth falls to 3.19 MHz.
  localparam logic [4:0] TRIM_DAC    = 5'd8;
  localparam logic [4:0] DAC_NOMINAL = 5'd16;
  localparam int TRIM_K              = 2485;
  localparam int DAC_OFFSET_CENTI    = 282;

  // Accept a difference whose clamped code keeps the loop gain within 0.8
  // to 1.25 of nominal.
  localparam int TRIM_DIFFERENCE_MIN = (80 * TRIM_K + 100 * 31 + DAC_OFFSET_CENTI - 1)
                                       / (100 * 31 + DAC_OFFSET_CENTI);
  localparam int TRIM_DIFFERENCE_MAX = 125 * TRIM_K / DAC_OFFSET_CENTI;

  // Fractional lock windows
  localparam int FRACTION_WINDOW_CYCLES = 64;
  localparam int FRACTION_LOCK_WINDOWS  = 4;

endpackage
