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
  // The accumulator runs five edges ahead of the DTC edge it serves. The
  // divider takes its ratio at its own edge j+1 for the period that ends at
  // edge j+3, so that ratio and the code for edge j+1 both leave flops at edge j.
  // The code takes four edges from the accumulator (product and three split
  // stages), so the carry is delayed by two edges to stay with its residue.

  logic [15:0] accumulator;
  logic [16:0] accumulator_sum;
  logic        carry_ahead;
  logic        carry_product;               // carry at the product stage
  logic        carry_split;                 // carry at the first split stage

  assign accumulator_sum = {1'b0, accumulator} + {1'b0, f_frac};

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator   <= '0;
      carry_ahead   <= 1'b0;
      carry_product <= 1'b0;
      carry_split   <= 1'b0;
    end else if (frac_en) begin
      accumulator   <= accumulator_sum[15:0];
      carry_ahead   <= accumulator_sum[16];
      carry_product <= carry_ahead;
      carry_split   <= carry_product;
    end else begin
      carry_ahead   <= 1'b0;
      carry_product <= 1'b0;
      carry_split   <= 1'b0;
    end
  end

  assign ratio = n_int + {4'b0, carry_split};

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
  // The division runs over two stages (the top check with bits 4 and 3, then
  // bits 2 to 0), and the rounding takes a third, so that each fits one fb
  // period at the slow corner. K travels with its product, so one code is
  // never split with two values of K. A cleared stage is marked done, so a
  // zero step there cannot set the low tap bits.

  logic [CODE_WIDTH:0] tap_step;
  logic [CODE_WIDTH:0] high_remainder;
  logic [4:0]          high_tap;
  logic                high_done;

  assign tap_step = (CODE_WIDTH + 1)'(k_ratio) << (CODE_FRACTION - K_RATIO_FRACTION);

  always_comb begin
    high_remainder = {1'b0, product};
    high_tap       = '0;
    high_done      = {1'b0, product} >= (tap_step << 5);
    if (high_done) begin
      high_tap       = 5'(TAP_MAX);
      high_remainder = {1'b0, product} - (tap_step << 5) + tap_step;
    end else begin
      for (int bit_index = 4; bit_index >= 3; bit_index--) begin
        if (high_remainder >= (tap_step << bit_index)) begin
          high_remainder      = high_remainder - (tap_step << bit_index);
          high_tap[bit_index] = 1'b1;
        end
      end
    end
  end

  logic [CODE_WIDTH:0] split_remainder;
  logic [CODE_WIDTH:0] split_step;
  logic [4:0]          split_tap;
  logic                split_done;
  logic [15:0]         split_residue;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      split_remainder <= '0;
      split_step      <= '0;
      split_tap       <= '0;
      split_done      <= 1'b1;
      split_residue   <= '0;
    end else if (frac_en) begin
      split_remainder <= high_remainder;
      split_step      <= tap_step;
      split_tap       <= high_tap;
      split_done      <= high_done;
      split_residue   <= product_residue;
    end else begin
      split_remainder <= '0;
      split_step      <= '0;
      split_tap       <= '0;
      split_done      <= 1'b1;
      split_residue   <= '0;
    end
  end

  logic [CODE_WIDTH:0] low_remainder;
  logic [4:0]          low_tap;

  always_comb begin
    low_remainder = split_remainder;
    low_tap       = split_tap;
    if (!split_done) begin
      for (int bit_index = 2; bit_index >= 0; bit_index--) begin
        if (low_remainder >= (split_step << bit_index)) begin
          low_remainder      = low_remainder - (split_step << bit_index);
          low_tap[bit_index] = 1'b1;
        end
      end
    end
  end

  logic [CODE_WIDTH:0] round_remainder;
  logic [4:0]          round_tap;
  logic [15:0]         round_residue;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      round_remainder <= '0;
      round_tap       <= '0;
      round_residue   <= '0;
    end else if (frac_en) begin
      round_remainder <= low_remainder;
      round_tap       <= low_tap;
      round_residue   <= split_residue;
    end else begin
      round_remainder <= '0;
      round_tap       <= '0;
      round_residue   <= '0;
    end
  end

  // Round to the nearest fine step, half up. Error feedback would lower the
  // mean error but let the code error jump by two steps from one edge to the
  // next, and the loop's per-period frequency needs steps of one at most.

  logic [CODE_WIDTH+1:0]               fine_sum;
  logic [CODE_WIDTH+1-CODE_FRACTION:0] fine_whole;
  logic [5:0]                          fine_count;

  assign fine_sum   = {1'b0, round_remainder} + (CODE_WIDTH + 2)'(1 << (CODE_FRACTION - 1));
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
      coarse       <= round_tap;
      fine         <= fine_count;
      code_residue <= round_residue;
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
