// Fractional accumulator, divider ratio and DTC code of the feedback path.
`timescale 1ns / 1ps

module grainclk_frac (
    input  logic        fb_clk,            // DTC output edge
    input  logic        ref_clk,           // buffered reference
    input  logic        rst_n,
    input  logic        frac_en,
    input  logic [4:0]  n_int,
    input  logic [15:0] f_frac,
    input  logic [16:0] gain,              // fine steps per output period, 11.6
    input  logic [11:0] k_ratio,           // fine steps per coarse tap, 6.6
    input  logic        sign_in,           // bang-bang sampler decision
    output logic [4:0]  ratio,
    output logic [4:0]  coarse,
    output logic [5:0]  fine,              // binary fine count
    output logic        sign_captured,
    output logic [15:0] residue_captured,
    output logic [5:0]  fine_captured      // fine count of the same edge
);

  localparam int GAIN_FRACTION = 6;
  localparam int K_RATIO_FRACTION = 6;
  localparam int CODE_FRACTION = 12;
  localparam int CODE_WIDTH = 11 + CODE_FRACTION;
  localparam int PRODUCT_SHIFT = 16 + GAIN_FRACTION - CODE_FRACTION;
  localparam int TAP_MAX = 31;
  localparam int FINE_MAX = 63;

  // PHASE ACCUMULATOR
  // The accumulator runs six edges ahead of the DTC edge it serves. The
  // divider takes its ratio at its own edge j+1 for the period that ends at
  // edge j+3, so that ratio and the code for edge j+1 both leave flops at edge j.
  // The code takes five edges from the accumulator (product and four split
  // stages), so the carry is delayed by three edges to stay with its residue.

  logic [15:0] accumulator;
  logic [16:0] accumulator_sum;
  logic        carry_ahead;
  logic [2:0]  carry_delay;

  assign accumulator_sum = {1'b0, accumulator} + {1'b0, f_frac};

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= '0;
      carry_ahead <= 1'b0;
      carry_delay <= '0;
    end else if (frac_en) begin
      accumulator <= accumulator_sum[15:0];
      carry_ahead <= accumulator_sum[16];
      carry_delay <= {carry_delay[1:0], carry_ahead};
    end else begin
      carry_ahead <= 1'b0;
      carry_delay <= '0;
    end
  end

  assign ratio = n_int + {4'b0, carry_delay[2]};

  // CODE PRODUCT

  logic [32:0]           product_full;
  logic [CODE_WIDTH-1:0] product;          // fine steps, 11.12
  logic [15:0]           product_residue;

  assign product_full = accumulator * gain;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      product         <= '0;
      product_residue <= '0;
    end else if (frac_en) begin
      product         <= product_full[32:PRODUCT_SHIFT];
      product_residue <= accumulator;
    end else begin
      product         <= '0;
      product_residue <= '0;
    end
  end

  // COARSE AND FINE SPLIT
  // Restoring division for the five tap bits. A product of 32 taps or more
  // takes the last tap and leaves the rest to the fine clamp (so does K = 0).
  // The division runs over three stages (the top check with tap bit 4, bits
  // 3 and 2, bits 1 and 0) and the rounding takes a fourth, so that each
  // fits one fb period at the slow corner. K travels with its product, so one
  // code is never split with two values of K. A cleared stage is marked
  // done, so a zero step there cannot set tap bits.

  typedef struct packed {
    logic [CODE_WIDTH:0] remainder;
    logic [CODE_WIDTH:0] step;
    logic [4:0]          tap;
    logic                done;
    logic [15:0]         residue;
  } split_t;

  localparam split_t SPLIT_CLEARED = {{(2 * CODE_WIDTH + 2){1'b0}}, 5'd0, 1'b1, 16'd0};

  function automatic split_t divide_bits(input split_t stage, input int high_bit,
                                         input int low_bit);
    split_t              result = stage;
    logic [CODE_WIDTH:0] remainder = stage.remainder;
    logic [4:0]          tap = stage.tap;
    if (!stage.done) begin
      for (int bit_index = high_bit; bit_index >= low_bit; bit_index--) begin
        if (remainder >= (stage.step << bit_index)) begin
          remainder      = remainder - (stage.step << bit_index);
          tap[bit_index] = 1'b1;
        end
      end
    end
    result.remainder = remainder;
    result.tap       = tap;
    return result;
  endfunction

  logic [CODE_WIDTH:0] tap_step;
  split_t              high_split;
  split_t              split_high, split_middle, split_low;

  assign tap_step = (CODE_WIDTH + 1)'(k_ratio) << (CODE_FRACTION - K_RATIO_FRACTION);

  always_comb begin
    high_split.step    = tap_step;
    high_split.residue = product_residue;
    high_split.done    = {1'b0, product} >= (tap_step << 5);
    if (high_split.done) begin
      high_split.tap       = 5'(TAP_MAX);
      high_split.remainder = {1'b0, product} - (tap_step << 5) + tap_step;
    end else begin
      high_split.tap       = '0;
      high_split.remainder = {1'b0, product};
    end
  end

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      split_high   <= SPLIT_CLEARED;
      split_middle <= SPLIT_CLEARED;
      split_low    <= SPLIT_CLEARED;
    end else if (frac_en) begin
      split_high   <= divide_bits(high_split, 4, 4);
      split_middle <= divide_bits(split_high, 3, 2);
      split_low    <= divide_bits(split_middle, 1, 0);
    end else begin
      split_high   <= SPLIT_CLEARED;
      split_middle <= SPLIT_CLEARED;
      split_low    <= SPLIT_CLEARED;
    end
  end

  // Round to the nearest fine step, half up. Error feedback would lower the
  // mean error but let the code error jump by two steps from one edge to the
  // next, and the loop's per-period frequency needs steps of one at most.

  logic [CODE_WIDTH+1:0]               fine_sum;
  logic [CODE_WIDTH+1-CODE_FRACTION:0] fine_whole;
  logic [5:0]                          fine_count;

  assign fine_sum   = {1'b0, split_low.remainder} + (CODE_WIDTH + 2)'(1 << (CODE_FRACTION - 1));
  assign fine_whole = fine_sum[CODE_WIDTH+1:CODE_FRACTION];
  assign fine_count = (fine_whole > FINE_MAX) ? 6'(FINE_MAX) : fine_whole[5:0];

  // CODE REGISTERS
  // The DTC loads coarse and fine at the falling edge out of its last tap,
  // a few ns after fb_clk, so both come straight from flops.

  logic [15:0] code_residue;
  logic [15:0] edge_residue;
  logic [5:0]  edge_fine;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse       <= '0;
      fine         <= '0;
      code_residue <= '0;
    end else if (frac_en) begin
      coarse       <= split_low.tap;
      fine         <= fine_count;
      code_residue <= split_low.residue;
    end else begin
      coarse       <= '0;
      fine         <= '0;
      code_residue <= '0;
    end
  end

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      edge_residue <= '0;
      edge_fine    <= '0;
    end else begin
      edge_residue <= code_residue;
      edge_fine    <= fine;
    end
  end

  // SAMPLER CAPTURE
  // Captured on the falling reference edge, 10 ns clear of the reference and,
  // in lock, of the fb edge, so the sign, the residue and the fine count
  // belong to the same edge. edge_residue and edge_fine cross from the fb
  // domain unsynchronised on purpose, which holds only in lock (the only
  // time they are used).

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sign_captured    <= 1'b0;
      residue_captured <= '0;
      fine_captured    <= '0;
    end else begin
      sign_captured    <= sign_in;
      residue_captured <= edge_residue;
      fine_captured    <= edge_fine;
    end
  end

endmodule
