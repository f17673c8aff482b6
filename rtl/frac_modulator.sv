// Fractional-N modulator
module frac_modulator
  import ingra_pkg::*;
(
  input  logic        ref_clk,
  input  logic        fb,
  input  logic        rst_n,

  input  logic        fractional,
  input  logic [4:0]  ratio,
  input  logic [15:0] fraction,

  output logic [3:0]  p,
  output logic        s0
);

  localparam int WORD_BITS = 22;
  localparam logic [WORD_BITS-1:0] WORD_RESET = {1'b0, RATIO_MIN, 16'd0};

  // Maximal 23-bit sequence, taps 23 and 18
  localparam logic [22:0] DITHER_SEED = 23'h2B5C3D;

  // Word handshake, reference side
  logic [WORD_BITS-1:0] word, word_sent;
  logic request, acknowledge, acknowledge_meta, acknowledge_sync;

  // Word handshake and modulator, fb side
  logic [1:0] fb_reset_chain;
  logic fb_rst_n;
  logic request_meta, request_sync;
  logic mode;
  logic [4:0] modulus_ratio;
  logic [15:0] word_fraction;
  logic [22:0] dither;
  logic dither_before;
  logic [16:0] first_input;
  logic [15:0] accumulator1, accumulator2, accumulator3;
  logic [16:0] sum1, sum2, sum3;
  logic carry1, carry2, carry3;
  logic carry1_delay1, carry1_delay2, carry2_delay1, carry2_delay2;
  logic carry3_delay1, carry3_delay2;
  logic [4:0] step;
  logic [4:0] modulus, modulus_next;

  // Send the word once per change
  // The word is held in word_sent from the request until the acknowledge
  // returns, so the fb side may take it at any fb edge in between.
  assign word = {fractional, ratio, fraction};

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      word_sent        <= WORD_RESET;
      request          <= 1'b0;
      acknowledge_meta <= 1'b0;
      acknowledge_sync <= 1'b0;
    end else begin
      acknowledge_meta <= acknowledge;
      acknowledge_sync <= acknowledge_meta;
      if (request == acknowledge_sync && word != word_sent) begin
        word_sent <= word;
        request   <= !request;
      end
    end

  // Release the fb domain on its own edges
  // Reset asserts at once, with fb running or stopped, and ends two falling
  // fb edges after rst_n rises.
  always_ff @(negedge fb or negedge rst_n)
    if (!rst_n)
      fb_reset_chain <= 2'b00;
    else
      fb_reset_chain <= {fb_reset_chain[0], 1'b1};

  assign fb_rst_n = fb_reset_chain[1];

  // Take the word
  // N is kept to 27 at most, so that N + y never passes the divider's 31.
  always_ff @(negedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      request_meta  <= 1'b0;
      request_sync  <= 1'b0;
      acknowledge   <= 1'b0;
      mode          <= WORD_RESET[21];
      modulus_ratio <= WORD_RESET[20:16];
      word_fraction <= WORD_RESET[15:0];
    end else begin
      request_meta <= request;
      request_sync <= request_meta;
      if (request_sync != acknowledge) begin
        acknowledge   <= request_sync;
        mode          <= word_sent[21];
        modulus_ratio <= word_sent[21] && word_sent[20:16] > FRACTION_RATIO_MAX
                         ? FRACTION_RATIO_MAX : word_sent[20:16];
        word_fraction <= word_sent[15:0];
      end
    end

  // Add the dither at the first input
  // The input takes the difference of two successive dither bits, one LSB
  // either way, so the dither adds nothing to the mean and N.F stays exact. A
  // zero fraction takes no dither, because a negative input could carry -1
  // and take y below -3.
  assign first_input = word_fraction == '0
                       ? 17'd0
                       : {1'b0, word_fraction} + {16'd0, dither[22]} - {16'd0, dither_before};

  // Three first-order stages
  // Each stage adds the registered residue of the one before, so no carry
  // chain runs through more than one adder.
  assign sum1   = {1'b0, accumulator1} + first_input;
  assign sum2   = {1'b0, accumulator2} + {1'b0, accumulator1};
  assign sum3   = {1'b0, accumulator3} + {1'b0, accumulator2};
  assign carry1 = sum1[16];
  assign carry2 = sum2[16];
  assign carry3 = sum3[16];

  // Combine the carries
  // The delays match the one-cycle lag of each stage behind the one before:
  // y = c1 z^-2 + c2 z^-1 (1 - z^-1) + c3 (1 - z^-1)^2.
  // Both sums wrap at 32, and N + y lands within 11 to 31.
  assign step = 5'(carry1_delay2)
                + 5'(carry2_delay1) - 5'(carry2_delay2)
                + 5'(carry3) - {3'd0, carry3_delay1, 1'b0} + 5'(carry3_delay2);

  assign modulus_next = mode ? modulus_ratio + step : modulus_ratio;

  // Step once a divider cycle, launching P and S on the falling edge
  // The counter samples them while fb is high, so a change on the falling
  // edge has the whole low part of the cycle to settle.
  always_ff @(negedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      dither        <= DITHER_SEED;
      dither_before <= 1'b0;
      accumulator1  <= '0;
      accumulator2  <= '0;
      accumulator3  <= '0;
      carry1_delay1 <= 1'b0;
      carry1_delay2 <= 1'b0;
      carry2_delay1 <= 1'b0;
      carry2_delay2 <= 1'b0;
      carry3_delay1 <= 1'b0;
      carry3_delay2 <= 1'b0;
      modulus       <= RATIO_MIN;
    end else begin
      modulus <= modulus_next;
      if (mode) begin
        dither        <= {dither[21:0], dither[22] ^ dither[17]};
        dither_before <= dither[22];
        accumulator1  <= sum1[15:0];
        accumulator2  <= sum2[15:0];
        accumulator3  <= sum3[15:0];
        carry1_delay1 <= carry1;
        carry1_delay2 <= carry1_delay1;
        carry2_delay1 <= carry2;
        carry2_delay2 <= carry2_delay1;
        carry3_delay1 <= carry3;
        carry3_delay2 <= carry3_delay1;
      end
    end

  assign {p, s0} = modulus;

endmodule
