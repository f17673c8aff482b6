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
  logic word_nonzero;
  logic [22:0] dither;
  logic dither_before;
  logic [4:0] step, step_held;
  logic [4:0] modulus, modulus_next;

  // Pipelined accumulators
  localparam int SLICES = 4;
  localparam int SLICE_BITS = 4;
  logic dither_up, dither_down;
  logic [SLICE_BITS-1:0] word_delayed [SLICES][SLICES-1];
  logic [SLICE_BITS-1:0] word_slice [SLICES];
  logic                  up_slice [SLICES], down_slice [SLICES];
  logic                  up_chain [SLICES], down_chain [SLICES];
  logic [SLICE_BITS-1:0] input_next [SLICES], input_slice [SLICES];
  logic                  input_top;
  logic [SLICE_BITS-1:0] slice1 [SLICES], slice2 [SLICES], slice3 [SLICES];
  logic                  carry_chain1 [SLICES], carry_chain2 [SLICES], carry_chain3 [SLICES];
  logic [SLICE_BITS:0]   slice_sum1 [SLICES], slice_sum2 [SLICES], slice_sum3 [SLICES];
  logic carry1, carry2, carry3;
  logic carry1_delay0, carry2_delay0, carry3_delay0;
  logic carry1_delay1, carry1_delay2, carry2_delay1, carry2_delay2;
  logic carry3_delay1, carry3_delay2;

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
      word_nonzero  <= WORD_RESET[15:0] != '0;
    end else begin
      request_meta <= request;
      request_sync <= request_meta;
      if (request_sync != acknowledge) begin
        acknowledge   <= request_sync;
        mode          <= word_sent[21];
        modulus_ratio <= word_sent[21] && word_sent[20:16] > FRACTION_RATIO_MAX
                         ? FRACTION_RATIO_MAX : word_sent[20:16];
        word_fraction <= word_sent[15:0];
        word_nonzero  <= word_sent[15:0] != '0;
      end
    end

  // Add the dither at the first input
  // The input is F + dither[22] - dither_before, one LSB either way, so the
  // dither adds nothing to the mean and N.F stays exact. A zero fraction takes
  // no dither, because a negative input could carry -1 and take y below -3.
  assign dither_up   = word_nonzero && dither[22] && !dither_before;
  assign dither_down = word_nonzero && !dither[22] && dither_before;

  // Work in slices of four bits
  // Slice i of the input and of every stage works i fb cycles behind slice 0
  // and takes its carry from a register, so no carry chain spans more than
  // four bits. The input is registered once more, and every stage's carry
  // comes out of its top slice four cycles late, so y keeps its sequence and
  // gains a fixed delay.
  assign word_slice[0] = word_fraction[SLICE_BITS-1:0];
  assign up_slice[0]   = dither_up;
  assign down_slice[0] = dither_down;
  for (genvar slice = 1; slice < SLICES; slice++) begin : skewed
    assign word_slice[slice] = word_delayed[slice][slice-1];
    assign up_slice[slice]   = up_chain[slice-1];
    assign down_slice[slice] = down_chain[slice-1];
  end

  for (genvar slice = 0; slice < SLICES; slice++) begin : slices
    assign input_next[slice] = word_slice[slice] + SLICE_BITS'(up_slice[slice]) - SLICE_BITS'(down_slice[slice]);
    assign slice_sum1[slice] = (SLICE_BITS+1)'(slice1[slice]) + (SLICE_BITS+1)'(input_slice[slice])
                               + (slice == 0 ? '0 : (SLICE_BITS+1)'(carry_chain1[slice == 0 ? 0 : slice-1]));
    assign slice_sum2[slice] = (SLICE_BITS+1)'(slice2[slice]) + (SLICE_BITS+1)'(slice1[slice])
                               + (slice == 0 ? '0 : (SLICE_BITS+1)'(carry_chain2[slice == 0 ? 0 : slice-1]));
    assign slice_sum3[slice] = (SLICE_BITS+1)'(slice3[slice]) + (SLICE_BITS+1)'(slice2[slice])
                               + (slice == 0 ? '0 : (SLICE_BITS+1)'(carry_chain3[slice == 0 ? 0 : slice-1]));
  end

  // Take the carries of the top slices
  // The input reaches 65536 only as F = 65535 plus one, whose low bits are
  // zero, so its top bit and the first stage's own carry never meet.
  assign carry1 = slice_sum1[SLICES-1][SLICE_BITS] || input_top;
  assign carry2 = slice_sum2[SLICES-1][SLICE_BITS];
  assign carry3 = slice_sum3[SLICES-1][SLICE_BITS];

  // Combine the carries
  // Every carry comes from a register, and the step is held one cycle more:
  // y = c1 z^-2 + c2 z^-1 (1 - z^-1) + c3 (1 - z^-1)^2, delayed by six.
  // Both sums wrap at 32, and N + y lands within 11 to 31.
  assign step = 5'(carry1_delay2)
                + 5'(carry2_delay1) - 5'(carry2_delay2)
                + 5'(carry3_delay0) - {3'd0, carry3_delay1, 1'b0} + 5'(carry3_delay2);

  assign modulus_next = mode ? modulus_ratio + step_held : modulus_ratio;

  // Step once a divider cycle, launching P and S on the falling edge
  // The counter samples them while fb is high, so a change on the falling
  // edge has the whole low part of the cycle to settle.
  always_ff @(negedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      dither        <= DITHER_SEED;
      dither_before <= 1'b0;
      for (int slice = 0; slice < SLICES; slice++) begin
        slice1[slice]       <= '0;
        slice2[slice]       <= '0;
        slice3[slice]       <= '0;
        carry_chain1[slice] <= 1'b0;
        carry_chain2[slice] <= 1'b0;
        carry_chain3[slice] <= 1'b0;
        input_slice[slice]  <= '0;
        up_chain[slice]     <= 1'b0;
        down_chain[slice]   <= 1'b0;
        for (int delay = 0; delay < SLICES - 1; delay++)
          word_delayed[slice][delay] <= '0;
      end
      input_top     <= 1'b0;
      carry1_delay0 <= 1'b0;
      carry2_delay0 <= 1'b0;
      carry3_delay0 <= 1'b0;
      carry1_delay1 <= 1'b0;
      carry1_delay2 <= 1'b0;
      carry2_delay1 <= 1'b0;
      carry2_delay2 <= 1'b0;
      carry3_delay1 <= 1'b0;
      carry3_delay2 <= 1'b0;
      step_held     <= '0;
      modulus       <= RATIO_MIN;
    end else begin
      modulus <= modulus_next;
      if (mode) begin
        dither        <= {dither[21:0], dither[22] ^ dither[17]};
        dither_before <= dither[22];
        for (int slice = 0; slice < SLICES; slice++) begin
          slice1[slice]       <= slice_sum1[slice][SLICE_BITS-1:0];
          slice2[slice]       <= slice_sum2[slice][SLICE_BITS-1:0];
          slice3[slice]       <= slice_sum3[slice][SLICE_BITS-1:0];
          carry_chain1[slice] <= slice_sum1[slice][SLICE_BITS];
          input_slice[slice]  <= input_next[slice];
          up_chain[slice]     <= up_slice[slice] && word_slice[slice] == '1;
          down_chain[slice]   <= down_slice[slice] && word_slice[slice] == '0;
          carry_chain2[slice] <= slice_sum2[slice][SLICE_BITS];
          carry_chain3[slice] <= slice_sum3[slice][SLICE_BITS];
        end
        // Skew the word, slice i by i cycles
        for (int slice = 0; slice < SLICES; slice++) begin
          word_delayed[slice][0] <= word_fraction[slice*SLICE_BITS +: SLICE_BITS];
          for (int delay = 1; delay < SLICES - 1; delay++)
            word_delayed[slice][delay] <= word_delayed[slice][delay-1];
        end
        input_top <= up_slice[SLICES-1] && word_slice[SLICES-1] == '1;
        carry1_delay0 <= carry1;
        carry2_delay0 <= carry2;
        carry3_delay0 <= carry3;
        carry1_delay1 <= carry1_delay0;
        carry1_delay2 <= carry1_delay1;
        carry2_delay1 <= carry2_delay0;
        carry2_delay2 <= carry2_delay1;
        carry3_delay1 <= carry3_delay0;
        carry3_delay2 <= carry3_delay1;
        step_held     <= step;
      end
    end

  assign {p, s0} = modulus;

endmodule
