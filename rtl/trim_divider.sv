// Pump trim divider
module trim_divider
  import ingra_pkg::*;
(
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] count_up,
  input  logic [15:0] count_down,
  output logic        done,
  output logic        out_of_range,
  output logic [4:0]  code
);

  // The code is round(TRIM_K / D - 2.82), found as the quotient
  // floor((100 TRIM_K - 232 D) / (100 D)) one bit at a time.
  localparam int NUMERATOR      = 100 * TRIM_K;
  localparam int OFFSET_CENTI   = DAC_OFFSET_CENTI - 50;
  localparam int DIVISOR_BITS   = $clog2(100 * TRIM_DIFFERENCE_MAX + 1);
  localparam int REMAINDER_BITS = DIVISOR_BITS + 6;
  localparam logic signed [16:0] DIFFERENCE_MIN = 17'(TRIM_DIFFERENCE_MIN);
  localparam logic signed [16:0] DIFFERENCE_MAX = 17'(TRIM_DIFFERENCE_MAX);

  logic signed [16:0] difference;
  logic [15:0] limited;
  logic [31:0] product;
  logic [DIVISOR_BITS-1:0] divisor;
  logic [REMAINDER_BITS-1:0] remainder, trial;
  logic [5:0] quotient;
  logic [2:0] quotient_bit;
  logic running;

  // Limit the difference to the accepted range
  // An out-of-range difference fails the ratio, and the division then only
  // has to stay within its widths.
  assign difference = $signed({1'b0, count_up}) - $signed({1'b0, count_down});

  assign limited = difference < DIFFERENCE_MIN ? DIFFERENCE_MIN[15:0]
                   : difference > DIFFERENCE_MAX ? DIFFERENCE_MAX[15:0]
                   : difference[15:0];
  assign product = 32'(OFFSET_CENTI) * {16'd0, limited};

  assign trial = REMAINDER_BITS'({{(REMAINDER_BITS-DIVISOR_BITS){1'b0}}, divisor} << quotient_bit);

  // Divide
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      divisor      <= '0;
      remainder    <= '0;
      quotient     <= '0;
      quotient_bit <= '0;
      running      <= 1'b0;
      done         <= 1'b0;
      out_of_range <= 1'b0;
    end else if (start) begin
      out_of_range <= difference < DIFFERENCE_MIN || difference > DIFFERENCE_MAX;
      divisor      <= DIVISOR_BITS'(32'd100 * {16'd0, limited});
      remainder    <= product > 32'(NUMERATOR) ? '0
                      : REMAINDER_BITS'(32'(NUMERATOR) - product);
      quotient     <= '0;
      quotient_bit <= 3'd5;
      running      <= 1'b1;
      done         <= 1'b0;
    end else if (running) begin
      if (remainder >= trial) begin
        remainder              <= remainder - trial;
        quotient[quotient_bit] <= 1'b1;
      end
      if (quotient_bit == 3'd0) begin
        running <= 1'b0;
        done    <= 1'b1;
      end else begin
        quotient_bit <= quotient_bit - 1'b1;
      end
    end else begin
      done <= 1'b0;
    end

  // Clamp to the DAC range
  assign code = quotient > 6'd31 ? 5'd31 : quotient[4:0];

endmodule
