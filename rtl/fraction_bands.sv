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
    STEP_OFFSET,
    STEP_DIVIDE,
    STEP_FINISH
  } step_t;

  localparam int ERROR_LIMIT = BAND_ERROR_LIMIT;
  localparam int TAP_BITS    = 14;
  localparam logic [TAP_BITS-1:0] TAP_FULL = '1;

  // Tap counts
  // Each entry holds count x N of the band's last count at the tap, which is
  // the ring frequency at the tap in units of f_ref / 256 and so compares
  // across ratios.
  logic [TAP_BITS-1:0] tap_count [32];
  logic [31:0] tap_counted;
  logic [20:0] tap_product;

  step_t step;
  logic [4:0] code;
  logic [TAP_BITS-1:0] target;
  logic [20:0] word;
  logic have_above, have_below;
  logic [4:0] above_band, below_band;
  logic [TAP_BITS-1:0] above_count, below_count;
  logic [4:0] gap;
  logic [18:0] walk_error;
  logic [TAP_BITS-1:0] walk_step;
  logic [4:0] ratio_index;
  logic have_ratio;
  logic [4:0] best_ratio;
  logic [20:0] best_distance, ratio_distance;
  logic [4:0] best_dac;
  logic [11:0] dac_weight;
  logic [3:0] weight_bit;
  logic [20:0] product;
  logic [21:0] product_sum;
  logic [16:0] scaled, offset;
  logic [11:0] ratio_weight;
  logic [17:0] trial;
  logic [2:0] quotient_bit;
  logic [6:0] quotient;
  logic [TAP_BITS-1:0] end_error;
  logic [20:0] ratio_word;

  // Record the tap count of each band counted
  // The entries take no reset, because tap_counted resets and gates every
  // read. Fourteen bits hold every count: a search starts at band 16 and then
  // counts bands within 1.5 times of its target, at most 7168, so an entry
  // saturates only with band 16 above 16 GHz at the tap.
  assign tap_product = count_value * count_ratio;

  always_ff @(negedge ref_clk)
    if (count_write)
      tap_count[count_band] <= tap_product > 21'(TAP_FULL) ? TAP_FULL : tap_product[TAP_BITS-1:0];

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      tap_counted <= '0;
    else if (clear)
      tap_counted <= '0;
    else if (count_write)
      tap_counted[count_band] <= 1'b1;

  // Target of the word in the same units, 256 N.F
  assign word   = {ratio, fraction};
  assign target = {1'b0, word[20:8]};

  // Distance of a table ratio from N.F
  assign ratio_word     = {ratio_index, 16'd0};
  assign ratio_distance = ratio_word > word ? ratio_word - word : word - ratio_word;

  // Pump weight of the chosen ratio, 100 (2.82 + code)
  assign dac_weight = 12'(DAC_OFFSET_CENTI) + 12'd100 * {7'd0, best_dac};

  // Shift and add one bit of the weight
  // The sum is halved every step and its low bit dropped, which leaves
  // floor(weight x N.F / 4096) after twelve steps.
  assign product_sum = {1'b0, product} + (dac_weight[weight_bit] ? {1'b0, word} : 22'd0);

  // Offset and divisor in units of one ratio
  assign scaled       = product[20:4];
  assign offset       = 17'(DAC_OFFSET_CENTI - 50) * {12'd0, best_ratio};
  assign ratio_weight = 12'd100 * {7'd0, best_ratio};
  assign trial        = {6'd0, ratio_weight} << quotient_bit;

  assign table_ratio = ratio_index;

  // Error of an end band against the target
  assign end_error = have_above ? above_count - target : target - below_count;

  // Hold the working values without reset
  // Each is written by the step before the one that reads it, and step,
  // have_above, have_below and have_ratio reset.
  always_ff @(negedge ref_clk)
    case (step)
      STEP_SCAN: begin
        if (tap_counted[code] && tap_count[code] >= target) begin
          above_band  <= code;
          above_count <= tap_count[code];
        end else if (tap_counted[code] && !have_below) begin
          below_band  <= code;
          below_count <= tap_count[code];
        end
        gap <= '0;
      end

      STEP_WALK: begin
        best_distance <= '1;
        if (have_above && have_below && gap == '0) begin
          gap        <= below_band - above_band;
          walk_error <= 19'(below_band - above_band) * 19'(above_count - target);
          walk_step  <= above_count - below_count;
        end else if (walk_error >= 19'(walk_step)) begin
          walk_error <= walk_error - 19'(walk_step);
        end
      end

      STEP_RATIOS: begin
        if (table_band == band && !table_failed && ratio_distance < best_distance) begin
          best_ratio    <= ratio_index;
          best_dac      <= table_dac;
          best_distance <= ratio_distance;
        end
        product    <= '0;
        weight_bit <= '0;
      end

      STEP_MULTIPLY:
        if (!have_ratio) begin
          best_ratio <= ratio_index;
          best_dac   <= table_dac;
        end else begin
          product    <= product_sum[21:1];
          weight_bit <= weight_bit + 1'b1;
        end

      STEP_OFFSET: begin
        product  <= scaled > offset ? 21'(scaled - offset) : '0;
        quotient <= '0;
      end

      STEP_DIVIDE:
        if (21'(trial) <= product) begin
          product                <= product - 21'(trial);
          quotient[quotient_bit] <= 1'b1;
        end

      default: ;
    endcase

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      step         <= STEP_IDLE;
      code         <= '0;
      have_above   <= 1'b0;
      have_below   <= 1'b0;
      ratio_index  <= RATIO_MIN;
      have_ratio   <= 1'b0;
      quotient_bit <= '0;
      ready        <= 1'b0;
      band         <= BAND_FIRST;
      dac          <= DAC_NOMINAL;
      failed       <= 1'b0;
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
            have_above <= 1'b1;
            have_below <= 1'b0;
          end else if (tap_counted[code] && !have_below) begin
            have_below <= 1'b1;
          end
          code <= code + 1'b1;
          if (code == 5'd31)
            step <= STEP_WALK;
        end

        STEP_WALK:
          if (!have_above && !have_below) begin
            // Nothing counted
            band        <= BAND_FIRST;
            failed      <= 1'b1;
            step        <= STEP_RATIOS;
            ratio_index <= RATIO_MIN;
            have_ratio  <= 1'b0;
          end else if (!have_above || !have_below) begin
            // Take the end band, failing beyond the search's limit
            band        <= have_above ? above_band : below_band;
            failed      <= 32'(end_error) * 32'(SEARCH_TARGET)
                           > 32'(ERROR_LIMIT) * 32'(target);
            step        <= STEP_RATIOS;
            ratio_index <= RATIO_MIN;
            have_ratio  <= 1'b0;
          end else if (gap == '0) begin
            // Interpolate between the two, one code a step
            code   <= above_band;
            failed <= 1'b0;
          end else if (walk_error < 19'(walk_step)) begin
            band        <= 2 * walk_error <= 20'(walk_step) ? code : code + 1'b1;
            step        <= STEP_RATIOS;
            ratio_index <= RATIO_MIN;
            have_ratio  <= 1'b0;
          end else begin
            code <= code + 1'b1;
          end

        STEP_RATIOS: begin
          // Take the ratio stored on the band that lies nearest N.F
          if (table_band == band && !table_failed && ratio_distance < best_distance)
            have_ratio <= 1'b1;
          if (ratio_index == RATIO_MAX) begin
            step        <= STEP_MULTIPLY;
            ratio_index <= ratio + {4'd0, fraction[15]};
          end else begin
            ratio_index <= ratio_index + 1'b1;
          end
        end

        STEP_MULTIPLY:
          // Fall back on the ratio nearest N.F when no ratio sits on the band
          // Then scale the code by N.F over the ratio
          // code = round((2.82 + c) N.F / r - 2.82), found as the quotient
          // floor((floor(100 (2.82 + c) N.F / 65536) - 232 r) / (100 r)),
          // which equals the quotient with every term in 1/65536.
          if (!have_ratio)
            have_ratio <= 1'b1;
          else if (weight_bit == 4'd11)
            step <= STEP_OFFSET;

        STEP_OFFSET: begin
          quotient_bit <= 3'd6;
          step         <= STEP_DIVIDE;
        end

        STEP_DIVIDE:
          if (quotient_bit == 3'd0)
            step <= STEP_FINISH;
          else
            quotient_bit <= quotient_bit - 1'b1;

        STEP_FINISH: begin
          dac   <= quotient > 7'd31 ? 5'd31 : quotient[4:0];
          ready <= 1'b1;
          step  <= STEP_IDLE;
        end

        default:
          step <= STEP_IDLE;
      endcase

endmodule
