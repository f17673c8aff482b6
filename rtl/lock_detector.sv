// Frequency lock detector
module lock_detector
  import ingra_pkg::*;
(
  input  logic ref_clk,
  input  logic fb,
  input  logic rst_n,
  input  logic near,
  input  logic fractional,
  input  logic restart,
  output logic lock_next,
  output logic locked,
  output logic [5:0] edge_count
);

  // An integer window of 8 cycles reads its count modulo 64, so it reads 8
  // again only at 72 fb edges, a rate that no divider setting can reach. A
  // fractional window of 64 cycles reads modulo 256 and would read 64 again
  // only at 320 edges, five times the reference, while fb averages at most
  // 14.6 GHz / 14, 4.2 times.
  localparam int COUNT_BITS = 8;
  localparam logic [5:0] EDGES_PER_WINDOW = 6'd8;
  localparam logic [COUNT_BITS-1:0] FRACTION_EDGES = COUNT_BITS'(FRACTION_WINDOW_CYCLES);
  localparam logic [1:0] FRACTION_RUN = 2'(FRACTION_LOCK_WINDOWS - 1);

  // Restart two edges short of a boundary, since the synchroniser delays
  // the count sampled at the restart edge by two edges.
  localparam logic [5:0] PHASE_AT_RESTART = 6'd6;
  localparam logic [5:0] FRACTION_PHASE_AT_RESTART = 6'(FRACTION_WINDOW_CYCLES - 2);

  logic [COUNT_BITS-1:0] fb_count, fb_gray;
  logic [COUNT_BITS-1:0] gray_meta, gray_sync, count_sync, count_base;
  logic [COUNT_BITS-1:0] window_count;
  logic near_meta, near_sync, near_all;
  logic [5:0] phase;
  logic [1:0] equal_run;
  logic primed, equal_before;
  logic boundary, window_equal, window_near;

  // Count fb edges in Gray code
  // One Gray bit changes per edge, so a reset released near an fb edge can
  // only lose that one count.
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count + 1'b1;
      fb_gray  <= (fb_count + 1'b1) ^ ((fb_count + 1'b1) >> 1);
    end

  // Synchronise count and near
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      near_meta <= 1'b0;
      near_sync <= 1'b0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
      near_meta <= near;
      near_sync <= near_meta;
    end

  function automatic logic [COUNT_BITS-1:0] gray_to_binary(
      input logic [COUNT_BITS-1:0] gray);
    logic [COUNT_BITS-1:0] binary;
    for (int i = 0; i < COUNT_BITS; i++)
      binary[i] = ^(gray >> i);
    return binary;
  endfunction

  // Convert Gray to binary
  assign count_sync = gray_to_binary(gray_sync);
  assign edge_count = count_sync[5:0];

  // Judge the window that closed two edges ago
  // In fractional mode the feedback edge moves by up to two ring periods,
  // so near means nothing and lock rests on four exact counts in a row.
  assign boundary     = fractional ? phase == 6'(FRACTION_WINDOW_CYCLES - 1)
                                   : phase[2:0] == 3'd7;
  assign window_count = count_sync - count_base;
  assign window_equal = fractional ? window_count == FRACTION_EDGES
                                   : window_count[5:0] == EDGES_PER_WINDOW;
  assign window_near  = near_all & near_sync;

  always_comb begin
    lock_next = locked;
    if (restart)
      lock_next = 1'b0;
    else if (boundary && primed && fractional)
      lock_next = window_equal && (locked || equal_run == FRACTION_RUN);
    else if (boundary && primed)
      lock_next = locked ? window_equal
                         : window_equal & equal_before & window_near;
  end

  // Step the window
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= PHASE_AT_RESTART;
      count_base   <= '0;
      primed       <= 1'b0;
      equal_before <= 1'b0;
      equal_run    <= '0;
      near_all     <= 1'b1;
      locked       <= 1'b0;
    end else begin
      locked <= lock_next;
      if (restart) begin
        phase        <= fractional ? FRACTION_PHASE_AT_RESTART : PHASE_AT_RESTART;
        primed       <= 1'b0;
        equal_before <= 1'b0;
        equal_run    <= '0;
        near_all     <= 1'b1;
      end else begin
        phase <= boundary ? '0 : phase + 1'b1;
        if (boundary) begin
          count_base   <= count_sync;
          primed       <= 1'b1;
          equal_before <= primed & window_equal;
          equal_run    <= !(primed && window_equal) ? '0
                          : equal_run == FRACTION_RUN ? equal_run : equal_run + 1'b1;
          near_all     <= 1'b1;
        end else begin
          near_all <= near_all & near_sync;
        end
      end
    end

endmodule
