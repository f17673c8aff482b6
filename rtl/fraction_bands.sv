// Band and pump code of a fractional word
module fraction_bands
  import ingra_pkg::*;
(
  input  logic        ref_clk,
  input  logic        rst_n,

  input  logic        clear,
  input  logic        count_write,
  input  logic [4:0]  count_band,
  input  logic [4:0]  count_ratio,
  input  logic [15:0] count_value,

  input  logic        start,
  input  logic [4:0]  ratio,
  input  logic [15:0] fraction,

  output logic [4:0]  table_ratio,
  input  logic [4:0]  table_band,
  input  logic [4:0]  table_dac,
  input  logic        table_failed,

  output logic        ready,
  output logic [4:0]  band,
  output logic [4:0]  dac,
  output logic        failed
);

  typedef enum logic [2:0] {
    STEP_IDLE,
    STEP_SCAN,
    STEP_WALK,
    STEP_RATIOS,
    STEP_MULTIPLY,
    STEP_DIVIDE,
    STEP_FINISH
  } step_t;

  localparam int ERROR_LIMIT = BAND_ERROR_LIMIT;

  // Tap counts
  // Each entry holds count x N of the band's last count at the tap, which is
  // the ring frequency at the tap in units of f_ref / 256 and so compares
  // across ratios.
  logic [15:0] tap_count [32];
  logic [31:0] tap_counted;
  logic [20:0] tap_product;

  step_t step;
  logic [4:0] code;
  logic [15:0] target;
  logic [20:0] word;
  logic have_above, have_below;
  logic [4:0] above_band, below_band;
  logic [15:0] above_count, below_count;
  logic [4:0] gap;
  logic [20:0] walk_error, walk_step;
  logic [4:0] ratio_index;
  logic have_ratio;
  logic [4:0] best_ratio;
  logic [20:0] best_distance, ratio_distance;
  logic [4:0] best_dac;
  logic [33:0] remainder;
  logic [27:0] divisor;
  logic [2:0] quotient_bit;
  logic [6:0] quotient;
  logic [33:0] trial;
  logic [15:0] end_error;
  logic [11:0] dac_weight;
  logic [20:0] ratio_word;

  // Record the tap count of each band counted
  assign tap_product = count_value * count_ratio;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 32; i++)
        tap_count[i] <= '0;
      tap_counted <= '0;
    end else if (clear) begin
      tap_counted <= '0;
    end else if (count_write) begin
      tap_count[count_band]   <= tap_product > 21'hFFFF ? 16'hFFFF : tap_product[15:0];
      tap_counted[count_band] <= 1'b1;
    end

  // Target of the word in the same units, 256 N.F
  assign word   = {ratio, fraction};
  assign target = word[20:8] > 13'd0 ? {3'd0, word[20:8]} : 16'd0;

  // Distance of a table ratio from N.F
  assign ratio_word     = {ratio_index, 16'd0};
  assign ratio_distance = ratio_word > word ? ratio_word - word : word - ratio_word;

  // Pump weight of the chosen ratio, 100 (2.82 + code)
  assign dac_weight = 12'(DAC_OFFSET_CENTI) + 12'd100 * {7'd0, best_dac};

  assign trial = {6'd0, divisor} << quotient_bit;

  assign table_ratio = ratio_index;

  // Error of an end band against the target
  assign end_error = have_above ? above_count - target : target - below_count;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      step          <= STEP_IDLE;
      code          <= '0;
      have_above    <= 1'b0;
      have_below    <= 1'b0;
      above_band    <= '0;
      below_band    <= '0;
      above_count   <= '0;
      below_count   <= '0;
      gap           <= '0;
      walk_error    <= '0;
      walk_step     <= '0;
      ratio_index   <= RATIO_MIN;
      have_ratio    <= 1'b0;
      best_ratio    <= RATIO_MIN;
      best_distance <= '1;
      best_dac      <= DAC_NOMINAL;
      remainder     <= '0;
      divisor       <= '0;
      quotient_bit  <= '0;
      quotient      <= '0;
      ready         <= 1'b0;
      band          <= BAND_FIRST;
      dac           <= DAC_NOMINAL;
      failed        <= 1'b0;
    end else if (start) begin
      step       <= STEP_SCAN;
      code       <= '0;
      have_above <= 1'b0;
      have_below <= 1'b0;
      ready      <= 1'b0;
    end else
      case (step)
        STEP_SCAN: begin
          // Find the counted bands on either side of the target
          // Frequency falls as the code rises, so the last band at or above
          // the target and the first counted after it below the target
          // bound it.
          if (tap_counted[code] && tap_count[code] >= target) begin
            have_above  <= 1'b1;
            above_band  <= code;
            above_count <= tap_count[code];
            have_below  <= 1'b0;
          end else if (tap_counted[code] && !have_below) begin
            have_below  <= 1'b1;
            below_band  <= code;
            below_count <= tap_count[code];
          end
          code <= code + 1'b1;
          if (code == 5'd31)
            step <= STEP_WALK;
          gap <= '0;
        end

        STEP_WALK:
          if (!have_above && !have_below) begin
            // Nothing counted
            band          <= BAND_FIRST;
            failed        <= 1'b1;
            step          <= STEP_RATIOS;
            ratio_index   <= RATIO_MIN;
            have_ratio    <= 1'b0;
            best_distance <= '1;
          end else if (!have_above || !have_below) begin
            // Take the end band, failing beyond the search's limit
            band          <= have_above ? above_band : below_band;
            failed        <= 32'(end_error) * 32'(SEARCH_TARGET)
                             > 32'(ERROR_LIMIT) * 32'(target);
            step          <= STEP_RATIOS;
            ratio_index   <= RATIO_MIN;
            have_ratio    <= 1'b0;
            best_distance <= '1;
          end else if (gap == '0) begin
            // Interpolate between the two, one code a step
            gap        <= below_band - above_band;
            walk_error <= 21'(below_band - above_band) * 21'(above_count - target);
            walk_step  <= {5'd0, above_count - below_count};
            code       <= above_band;
            failed     <= 1'b0;
          end else if (walk_error < walk_step) begin
            band          <= 2 * walk_error <= walk_step ? code : code + 1'b1;
            step          <= STEP_RATIOS;
            ratio_index   <= RATIO_MIN;
            have_ratio    <= 1'b0;
            best_distance <= '1;
          end else begin
            walk_error <= walk_error - walk_step;
            code       <= code + 1'b1;
          end

        STEP_RATIOS: begin
          // Take the ratio stored on the band that lies nearest N.F
          if (table_band == band && !table_failed && ratio_distance < best_distance) begin
            have_ratio    <= 1'b1;
            best_ratio    <= ratio_index;
            best_dac      <= table_dac;
            best_distance <= ratio_distance;
          end
          if (ratio_index == RATIO_MAX) begin
            step        <= STEP_MULTIPLY;
            ratio_index <= ratio + {4'd0, fraction[15]};
          end else begin
            ratio_index <= ratio_index + 1'b1;
          end
        end

        STEP_MULTIPLY: begin
          // Fall back on the ratio nearest N.F when no ratio sits on the band
          if (!have_ratio) begin
            best_ratio <= ratio_index;
            best_dac   <= table_dac;
            have_ratio <= 1'b1;
          end else begin
            // Scale the code by N.F over the ratio
            // code = round((2.82 + c) N.F / r - 2.82), found as the quotient
            // floor((100 (2.82 + c) N.F - 232 r) / (100 r)) with N.F and r
            // both in 1/65536.
            remainder <= 34'(dac_weight) * 34'(word) > 34'(DAC_OFFSET_CENTI - 50) * {best_ratio, 16'd0}
                         ? 34'(dac_weight) * 34'(word) - 34'(DAC_OFFSET_CENTI - 50) * {best_ratio, 16'd0}
                         : '0;
            divisor      <= 28'(100 * {best_ratio, 16'd0});
            quotient     <= '0;
            quotient_bit <= 3'd6;
            step         <= STEP_DIVIDE;
          end
        end

        STEP_DIVIDE: begin
          if (remainder >= trial) begin
            remainder              <= remainder - trial;
            quotient[quotient_bit] <= 1'b1;
          end
          if (quotient_bit == 3'd0)
            step <= STEP_FINISH;
          else
            quotient_bit <= quotient_bit - 1'b1;
        end

        STEP_FINISH: begin
          dac   <= quotient > 7'd31 ? 5'd31 : quotient[4:0];
          ready <= 1'b1;
          step  <= STEP_IDLE;
        end

        default:
          step <= STEP_IDLE;
      endcase

endmodule
