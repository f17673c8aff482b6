// Calibration table
module calibration_table
  import ingra_pkg::*;
(
  input  logic       ref_clk,
  input  logic       rst_n,

  input  logic [4:0] write_ratio,
  input  logic       write_band,
  input  logic       write_dac,
  input  logic       write_failed,
  input  logic [4:0] band_value,
  input  logic [4:0] dac_value,
  input  logic       failed_value,

  input  logic [4:0] read_ratio,
  output logic [4:0] read_band,
  output logic [4:0] read_dac,
  output logic       read_failed,

  input  logic [4:0] scan_ratio,
  output logic [4:0] scan_band,
  output logic [4:0] scan_dac,
  output logic       scan_failed
);

  logic [4:0] band_table [RATIO_COUNT];
  logic [4:0] dac_table [RATIO_COUNT];
  logic [RATIO_COUNT-1:0] failed_table;
  logic [4:0] write_index, read_index, scan_index;
  logic read_valid, scan_valid;

  // Index from the ratio
  // Ratios reach here clamped to 14 to 28, so the index is 0 to 14.
  assign write_index = write_ratio - RATIO_MIN;
  assign read_index  = read_ratio - RATIO_MIN;

  // Store entries
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < RATIO_COUNT; i++) begin
        band_table[i] <= BAND_FIRST;
        dac_table[i]  <= DAC_NOMINAL;
      end
      failed_table <= '0;
    end else if (write_index < 5'(RATIO_COUNT)) begin
      if (write_band)
        band_table[write_index[3:0]] <= band_value;
      if (write_dac)
        dac_table[write_index[3:0]] <= dac_value;
      if (write_failed)
        failed_table[write_index[3:0]] <= failed_value;
    end

  // Read the entry of the ratio in use
  assign read_valid  = read_index < 5'(RATIO_COUNT);
  assign read_band   = read_valid ? band_table[read_index[3:0]] : BAND_FIRST;
  assign read_dac    = read_valid ? dac_table[read_index[3:0]] : DAC_NOMINAL;
  assign read_failed = !read_valid || failed_table[read_index[3:0]];

  // Read any entry for the fractional word
  assign scan_index  = scan_ratio - RATIO_MIN;
  assign scan_valid  = scan_index < 5'(RATIO_COUNT);
  assign scan_band   = scan_valid ? band_table[scan_index[3:0]] : BAND_FIRST;
  assign scan_dac    = scan_valid ? dac_table[scan_index[3:0]] : DAC_NOMINAL;
  assign scan_failed = !scan_valid || failed_table[scan_index[3:0]];

endmodule
