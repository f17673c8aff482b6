// Start-up sequencer, band search and pump trim
module sequencer
  import ingra_pkg::*;
(
  input  logic        ref_clk,
  input  logic        rst_n,

  input  logic        straps_loading,
  input  logic [4:0]  strap_band,
  input  logic [4:0]  strap_dac,

  input  logic        enable,
  input  logic        recalibrate,
  input  logic        override,
  input  logic [4:0]  ratio,
  input  logic [4:0]  ratio_next,
  input  logic        write_ratio,
  input  logic        write_band,
  input  logic        write_dac,
  input  logic [4:0]  write_code,
  input  logic        fractional,
  input  logic [15:0] fraction,
  input  logic        write_fraction,

  input  logic [5:0]  edge_count,
  input  logic        lock_next,

  output loop_state_t state,
  output loop_state_t state_next,
  output logic        restart,
  output logic        recalibrate_taken,
  output logic [4:0]  band,
  output logic [4:0]  dac,
  output logic [4:0]  ratio_in_use,
  output logic        modulate,
  output logic        calibrated,
  output logic        failed
);

  localparam int TIMER_BITS = 11;
  localparam logic [TIMER_BITS-1:0] BIAS_WAIT  = TIMER_BITS'(BIAS_WAIT_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] PRESET     = TIMER_BITS'(PRESET_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] FIRST_WAIT = TIMER_BITS'(PRESET_CYCLES + SYNC_DELAY_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] BAND_WAIT  = TIMER_BITS'(BAND_SETTLE_CYCLES + SYNC_DELAY_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] TRIM_WAIT  = TIMER_BITS'(TRIM_SETTLE_CYCLES + SYNC_DELAY_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] SEARCH_WINDOW = TIMER_BITS'(SEARCH_WINDOW_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] TRIM_WINDOW   = TIMER_BITS'(TRIM_WINDOW_CYCLES - 1);
  localparam logic [9:0] ACQUIRE_LAST = 10'(ACQUIRE_TIMER_CYCLES - 1);
  localparam logic [9:0] LOCK_HOLD    = 10'(LOCK_HOLD_CYCLES);
  localparam logic [15:0] TARGET      = 16'(SEARCH_TARGET);
  localparam logic [8:0] ERROR_LIMIT  = 9'(BAND_ERROR_LIMIT);

  // Registers
  logic bring_up, bring_up_next;
  logic [TIMER_BITS-1:0] wait_timer, wait_timer_next;
  logic counting, counting_next;
  logic [15:0] edges, edges_next;
  logic [5:0] edge_last;
  logic [4:0] calibrate_ratio, calibrate_ratio_next;
  logic [2:0] search_bit, search_bit_next;
  logic search_extra, search_extra_next;
  logic [4:0] search_result, search_result_next;
  logic [4:0] best_band, best_band_next;
  logic [8:0] best_error, best_error_next;
  logic [15:0] count_up, count_up_next;
  logic [9:0] acquire_timer, acquire_timer_next;
  logic [9:0] lock_held, lock_held_next;
  logic retried, retried_next;
  logic word_failed, word_failed_next;
  logic calibrated_next;
  logic [4:0] band_next, dac_next, ratio_in_use_next;

  // Window count and its error
  logic [5:0] edge_delta;
  logic [15:0] window_count;
  logic [16:0] window_offset;
  logic [8:0] window_error;
  logic window_done, too_fast;
  logic measuring, trimming;
  logic [TIMER_BITS-1:0] window_last;

  // Events that restart the detector
  logic mode_change, operating, code_write, reentry, begin_pass, timer_out;

  // Table access
  logic [4:0] table_ratio, table_band_value, table_dac_value;
  logic table_write_band, table_write_dac, table_write_failed, table_failed_value;
  logic [4:0] entry_band, entry_dac;
  logic entry_failed;

  // Steps shared by several states
  logic start_pass, start_search, start_preset, finish_ratio;

  // Divider
  logic divide_start, divide_done, divide_out_of_range;
  logic [4:0] divide_code;

  // Fractional word
  logic count_write;
  logic [4:0] scan_ratio, scan_band, scan_dac;
  logic scan_failed;
  logic fraction_ready, fraction_failed;
  logic [4:0] fraction_band, fraction_dac;

  // Measure fb edges
  // The window count is the detector count at the closing edge less the
  // count at the opening edge, summed one edge at a time.
  assign edge_delta    = edge_count - edge_last;
  assign window_count  = edges + {10'd0, edge_delta};
  assign trimming      = state == STATE_TRIM_UP || state == STATE_TRIM_DOWN;
  assign measuring     = trimming || state == STATE_SEARCH || state == STATE_RESEARCH;
  assign window_last   = trimming ? TRIM_WINDOW : SEARCH_WINDOW;
  assign window_done   = counting && wait_timer == '0;
  assign too_fast      = window_count > TARGET;
  assign window_offset = too_fast ? {1'b0, window_count - TARGET}
                                  : {1'b0, TARGET - window_count};
  assign window_error  = window_offset > 17'd511 ? 9'd511 : window_offset[8:0];

  // Find the events
  assign mode_change = override != bring_up;
  assign operating   = state == STATE_PRESET || state == STATE_ACQUIRE
                       || state == STATE_LOCKED || state == STATE_RESEARCH
                       || state == STATE_FAILED;
  assign code_write  = calibrated && (write_band || write_dac);
  assign reentry     = !override && operating && (write_ratio || code_write || write_fraction);
  assign begin_pass  = !override && recalibrate && state != STATE_START;
  assign timer_out   = !override && state == STATE_ACQUIRE && acquire_timer == ACQUIRE_LAST;

  // Restart the detector
  // Every state but Acquire and Locked holds it at its first window, so a
  // window opens on the edge that releases the filter.
  assign restart = !(state == STATE_ACQUIRE || state == STATE_LOCKED)
                   || !enable || mode_change || reentry || begin_pass || timer_out
                   || (override && (write_ratio || write_band || write_dac || write_fraction));

  // Report the ratio or word in use
  assign failed = !override && calibrated && (fractional ? word_failed : entry_failed);

  // Divide by the modulator's moduli wherever the loop runs on the word
  assign modulate = fractional && operating && state != STATE_RESEARCH;

  // Choose the next state
  always_comb begin
    state_next           = state;
    bring_up_next        = override;
    wait_timer_next      = wait_timer;
    counting_next        = counting;
    edges_next           = window_count;
    calibrate_ratio_next = calibrate_ratio;
    search_bit_next      = search_bit;
    search_extra_next    = search_extra;
    search_result_next   = search_result;
    best_band_next       = best_band;
    best_error_next      = best_error;
    count_up_next        = count_up;
    retried_next         = retried;
    word_failed_next     = word_failed;
    calibrated_next      = calibrated;
    band_next            = band;
    dac_next             = dac;
    ratio_in_use_next    = ratio_next;
    recalibrate_taken    = 1'b0;
    divide_start         = 1'b0;
    start_pass           = 1'b0;
    start_search         = 1'b0;
    start_preset         = 1'b0;
    finish_ratio         = 1'b0;
    table_ratio          = ratio;
    table_write_band     = 1'b0;
    table_write_dac      = 1'b0;
    table_write_failed   = 1'b0;
    table_band_value     = band;
    table_dac_value      = DAC_NOMINAL;
    table_failed_value   = 1'b0;

    // Time Acquire, and restart after a held lock
    if (state == STATE_PRESET || state == STATE_ACQUIRE || state == STATE_LOCKED)
      acquire_timer_next = acquire_timer == ACQUIRE_LAST ? acquire_timer
                                                         : acquire_timer + 1'b1;
    else
      acquire_timer_next = '0;
    if (state == STATE_LOCKED)
      lock_held_next = lock_held == LOCK_HOLD ? lock_held : lock_held + 1'b1;
    else
      lock_held_next = '0;
    if (lock_held_next == LOCK_HOLD) begin
      acquire_timer_next = '0;
      retried_next       = 1'b0;
    end

    // Load the straps
    if (straps_loading) begin
      band_next = strap_band;
      dac_next  = strap_dac;
    end

    // Store a code written in normal operation
    if (!override && code_write) begin
      table_write_band   = write_band;
      table_write_dac    = write_dac;
      table_write_failed = 1'b1;
      table_band_value   = write_code;
      table_dac_value    = write_code;
      table_failed_value = 1'b0;
    end

    if (!enable) begin
      // Hold in Start
      state_next      = STATE_START;
      wait_timer_next = BIAS_WAIT;

    end else if (override) begin
      // Bring-up path, codes from BAND and DAC
      if (write_band)
        band_next = write_code;
      if (write_dac)
        dac_next = write_code;
      if (lock_next)
        state_next = STATE_LOCKED;
      else
        state_next = STATE_ACQUIRE;

    end else if (mode_change) begin
      // Leave the bring-up path through Start
      state_next      = STATE_START;
      wait_timer_next = BIAS_WAIT;

    end else if (begin_pass) begin
      start_pass = 1'b1;

    end else if (reentry) begin
      start_preset = 1'b1;
      retried_next = 1'b0;

    end else begin
      // Settle, then count fb over one window
      // The window's close is handled by the state below.
      if (measuring && !window_done) begin
        if (counting || wait_timer != '0) begin
          wait_timer_next = wait_timer - 1'b1;
        end else begin
          counting_next   = 1'b1;
          wait_timer_next = window_last;
          edges_next      = '0;
        end
      end

      case (state)
        STATE_START:
          if (wait_timer != '0) begin
            wait_timer_next = wait_timer - 1'b1;
          end else if (!calibrated || recalibrate) begin
            start_pass = 1'b1;
          end else begin
            start_preset = 1'b1;
            retried_next = 1'b0;
          end

        STATE_SEARCH, STATE_RESEARCH: begin
          if (state == STATE_SEARCH)
            ratio_in_use_next = calibrate_ratio;
          if (window_done) begin
            // Keep the count nearest the target
            if (window_error < best_error) begin
              best_band_next  = band;
              best_error_next = window_error;
            end
            counting_next   = 1'b0;
            wait_timer_next = BAND_WAIT;

            // Step the search
            // A count above the target means the band is too fast, so the
            // bit stays set and a slower, higher code follows.
            if (!search_extra && search_bit != 3'd0) begin
              search_result_next = search_result | (too_fast ? 5'd1 << search_bit : 5'd0);
              search_bit_next    = search_bit - 1'b1;
              band_next          = search_result_next | 5'd1 << search_bit_next;
            end else if (!search_extra && !too_fast && search_result == 5'd0) begin
              // Count code 0 as well, the one neighbour the search never tried
              search_extra_next = 1'b1;
              band_next         = 5'd0;
            end else begin
              // End the search on the best count
              table_ratio        = state == STATE_SEARCH ? calibrate_ratio : ratio;
              table_write_band   = 1'b1;
              table_write_failed = 1'b1;
              table_band_value   = best_band_next;
              table_failed_value = best_error_next > ERROR_LIMIT;
              band_next          = best_band_next;
              if (state == STATE_RESEARCH && table_failed_value) begin
                state_next = STATE_FAILED;
              end else if (state == STATE_RESEARCH) begin
                start_preset = 1'b1;
              end else if (table_failed_value) begin
                table_write_dac = 1'b1;
                finish_ratio    = 1'b1;
              end else begin
                state_next      = STATE_TRIM_UP;
                dac_next        = TRIM_DAC;
                wait_timer_next = TRIM_WAIT;
              end
            end
          end
        end

        STATE_TRIM_UP, STATE_TRIM_DOWN: begin
          ratio_in_use_next = calibrate_ratio;
          if (window_done && state == STATE_TRIM_UP) begin
            count_up_next   = window_count;
            counting_next   = 1'b0;
            state_next      = STATE_TRIM_DOWN;
            wait_timer_next = TRIM_WAIT;
          end else if (window_done) begin
            counting_next = 1'b0;
            divide_start  = 1'b1;
            state_next    = STATE_TRIM_STORE;
          end
        end

        STATE_TRIM_STORE: begin
          ratio_in_use_next = calibrate_ratio;
          if (divide_done) begin
            table_ratio        = calibrate_ratio;
            table_write_band   = 1'b1;
            table_write_dac    = 1'b1;
            table_write_failed = 1'b1;
            table_band_value   = best_band;
            table_dac_value    = divide_out_of_range ? DAC_NOMINAL : divide_code;
            table_failed_value = divide_out_of_range;
            finish_ratio       = 1'b1;
          end
        end

        STATE_PRESET:
          if (fractional) begin
            // Derive the codes of the word, then preset
            // The preset's edges count from the codes, so the derivation
            // only lengthens it.
            if (fraction_ready) begin
              band_next = fraction_band;
              dac_next  = fraction_dac;
              if (fraction_failed || ratio > FRACTION_RATIO_MAX) begin
                word_failed_next = 1'b1;
                state_next       = STATE_FAILED;
              end else if (wait_timer != '0) begin
                wait_timer_next = wait_timer - 1'b1;
              end else begin
                state_next = STATE_ACQUIRE;
              end
            end
          end else begin
            // Load the stored codes of the ratio
            band_next = entry_band;
            dac_next  = entry_dac;
            if (entry_failed)
              state_next = STATE_FAILED;
            else if (wait_timer != '0)
              wait_timer_next = wait_timer - 1'b1;
            else
              state_next = STATE_ACQUIRE;
          end

        STATE_ACQUIRE:
          if (timer_out && fractional) begin
            // Give up on the word
            // Its codes come from the stored counts, so a word relocks with
            // no new search and fails on the first run-out.
            word_failed_next = 1'b1;
            state_next       = STATE_FAILED;
          end else if (timer_out && retried) begin
            // Give up on the ratio
            table_write_failed = 1'b1;
            table_failed_value = 1'b1;
            state_next         = STATE_FAILED;
          end else if (timer_out) begin
            // Search the band of this ratio once more
            retried_next = 1'b1;
            state_next   = STATE_RESEARCH;
            start_search = 1'b1;
          end else if (lock_next) begin
            state_next = STATE_LOCKED;
          end

        STATE_LOCKED:
          if (!lock_next)
            state_next = STATE_ACQUIRE;

        STATE_FAILED:
          state_next = STATE_FAILED;

        default:
          state_next = STATE_START;
      endcase
    end

    // Go on to the next ratio, or end the pass
    if (finish_ratio && calibrate_ratio == RATIO_MAX) begin
      calibrated_next = 1'b1;
      start_preset    = 1'b1;
      retried_next    = 1'b0;
    end else if (finish_ratio) begin
      calibrate_ratio_next = calibrate_ratio + 1'b1;
      ratio_in_use_next    = calibrate_ratio + 1'b1;
      state_next           = STATE_SEARCH;
      start_search         = 1'b1;
    end

    // Begin a pass at ratio 14
    if (start_pass) begin
      recalibrate_taken    = recalibrate;
      calibrated_next      = 1'b0;
      calibrate_ratio_next = RATIO_MIN;
      ratio_in_use_next    = RATIO_MIN;
      state_next           = STATE_SEARCH;
      start_search         = 1'b1;
    end

    // Begin a search at band 16, preset to the tap
    if (start_search) begin
      band_next          = BAND_FIRST;
      search_bit_next    = 3'd4;
      search_extra_next  = 1'b0;
      search_result_next = '0;
      best_error_next    = '1;
      counting_next      = 1'b0;
      wait_timer_next    = FIRST_WAIT;
    end

    // Begin the preset of Acquire
    if (start_preset) begin
      state_next         = STATE_PRESET;
      wait_timer_next    = PRESET;
      acquire_timer_next = '0;
      word_failed_next   = 1'b0;
    end
  end

  // Step the registers
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state           <= STATE_START;
      bring_up        <= 1'b0;
      wait_timer      <= BIAS_WAIT;
      counting        <= 1'b0;
      edges           <= '0;
      edge_last       <= '0;
      calibrate_ratio <= RATIO_MIN;
      search_bit      <= 3'd4;
      search_extra    <= 1'b0;
      search_result   <= '0;
      best_band       <= BAND_FIRST;
      best_error      <= '1;
      count_up        <= '0;
      acquire_timer   <= '0;
      lock_held       <= '0;
      retried         <= 1'b0;
      word_failed     <= 1'b0;
      calibrated      <= 1'b0;
      band            <= BAND_FIRST;
      dac             <= DAC_NOMINAL;
      ratio_in_use    <= RATIO_MIN;
    end else begin
      state           <= state_next;
      bring_up        <= bring_up_next;
      wait_timer      <= wait_timer_next;
      counting        <= counting_next;
      edges           <= edges_next;
      edge_last       <= edge_count;
      calibrate_ratio <= calibrate_ratio_next;
      search_bit      <= search_bit_next;
      search_extra    <= search_extra_next;
      search_result   <= search_result_next;
      best_band       <= best_band_next;
      best_error      <= best_error_next;
      count_up        <= count_up_next;
      acquire_timer   <= acquire_timer_next;
      lock_held       <= lock_held_next;
      retried         <= retried_next;
      word_failed     <= word_failed_next;
      calibrated      <= calibrated_next;
      band            <= band_next;
      dac             <= dac_next;
      ratio_in_use    <= ratio_in_use_next;
    end

  // Calibration table
  calibration_table codes (
    .ref_clk,
    .rst_n,
    .write_ratio  (table_ratio),
    .write_band   (table_write_band),
    .write_dac    (table_write_dac),
    .write_failed (table_write_failed),
    .band_value   (table_band_value),
    .dac_value    (table_dac_value),
    .failed_value (table_failed_value),
    .read_ratio   (ratio),
    .read_band    (entry_band),
    .read_dac     (entry_dac),
    .read_failed  (entry_failed),
    .scan_ratio,
    .scan_band,
    .scan_dac,
    .scan_failed
  );

  // Band and code of the fractional word
  // Every band count of a search or re-search is kept with its ratio.
  assign count_write = window_done && (state == STATE_SEARCH || state == STATE_RESEARCH);

  fraction_bands word_codes (
    .ref_clk,
    .rst_n,
    .clear        (start_pass),
    .count_write,
    .count_band   (band),
    .count_ratio  (ratio_in_use),
    .count_value  (window_count),
    .start        (start_preset),
    .ratio,
    .fraction,
    .table_ratio  (scan_ratio),
    .table_band   (scan_band),
    .table_dac    (scan_dac),
    .table_failed (scan_failed),
    .ready        (fraction_ready),
    .band         (fraction_band),
    .dac          (fraction_dac),
    .failed       (fraction_failed)
  );

  // Trim code
  trim_divider divider (
    .ref_clk,
    .rst_n,
    .start        (divide_start),
    .count_up,
    .count_down   (window_count),
    .done         (divide_done),
    .out_of_range (divide_out_of_range),
    .code         (divide_code)
  );

endmodule
