// Fractional accumulator, divider ratio and DTC code of the feedback path.
`timescale 1ns / 1ps

module grainclk_frac (
    input  logic        fb_clk,            // DTC output edge
    input  logic        rst_n,
    input  logic        frac_en,
    input  logic [4:0]  n_int,
    input  logic [15:0] f_frac,
    input  logic [16:0] gain,              // fine steps per output period, 11.6
    input  logic [11:0] k_ratio,           // K in use, fine steps per coarse tap, 6.6
    input  logic [7:0]  k_reciprocal,      // floor((2^18 - 1) / k_ratio)
    output logic [4:0]  ratio,
    output logic [4:0]  coarse,
    output logic [5:0]  fine,              // binary fine count
    output logic [15:0] edge_residue,      // residue of the code now in the DTC, 0.16
    output logic [5:0]  edge_fine          // fine count of the same code
);

  localparam int PRODUCT_WIDTH = 33;       // residue times gain, 11.22
  localparam int CODE_WIDTH = 17;          // code in fine steps, 11.6
  localparam int LOW_WIDTH = 15;           // code bits the remainder needs
  localparam int DIGITS = 9;               // Booth digits of the residue
  localparam int TAP_MAX = 31;
  localparam int FINE_MAX = 63;

  typedef logic [PRODUCT_WIDTH-1:0] product_row_t;
  typedef logic [15:0]              estimate_row_t;
  typedef logic [LOW_WIDTH-1:0]     remainder_row_t;

  // PHASE ACCUMULATOR
  // The accumulator runs four edges ahead of the DTC edge it serves, one more
  // than the divider needs, so the code path has three register stages. Until
  // the first enabled edge it holds F, the residue one step after reset. It
  // takes F on the fb edges while reset is held (the fb reset synchroniser
  // gives two), so it has no reset of its own.
  //
  // Each even bit is stored as its XOR with the odd bit below it. That bit is
  // the single-step select of its Booth digit, and the binary residue is one
  // XOR away. The double-step selects are stored beside it, so the product
  // stage starts from flops.

  logic [15:0] accumulator;                // Booth-coded residue
  logic [7:0]  double_step;                // Booth digit is +-2
  logic [15:0] residue;
  logic [16:0] accumulator_sum;
  logic [15:0] accumulator_next;
  logic        starting;                   // no enabled edge since reset
  logic        carry;                      // carry of period j+3 after edge j
  logic        carry_delayed;              // carry of period j+2
  logic        running;                    // frac_en at the last edge

  // The same XOR codes and decodes.
  function automatic logic [15:0] booth_code(input logic [15:0] value);
    return value ^ ({value[14:0], 1'b0} & 16'h5555);
  endfunction

  function automatic logic [7:0] booth_double(input logic [15:0] value);
    logic [7:0] double;
    double[0] = value[1] && !value[0];
    for (int digit = 1; digit < 8; digit++)
      double[digit] = value[2*digit+1] != value[2*digit-1] && value[2*digit] == value[2*digit-1];
    return double;
  endfunction

  assign residue          = booth_code(accumulator);
  assign accumulator_sum  = {1'b0, residue} + {1'b0, f_frac};
  assign accumulator_next = (!rst_n || (starting && !frac_en)) ? f_frac : accumulator_sum[15:0];

  always_ff @(posedge fb_clk) begin
    if (!rst_n || starting || frac_en) begin
      accumulator <= booth_code(accumulator_next);
      double_step <= booth_double(accumulator_next);
    end
  end

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      starting      <= 1'b1;
      carry         <= 1'b0;
      carry_delayed <= 1'b0;
      running       <= 1'b0;
    end else begin
      if (frac_en) begin
        starting <= 1'b0;
        carry    <= accumulator_sum[16];
      end
      carry_delayed <= frac_en && carry;
      running       <= frac_en;
    end
  end

  assign edge_residue = starting ? 16'd0 : residue - {f_frac[13:0], 2'b00};

  // RATIO
  // N passes the same two registers as the carry, so a new word reaches the
  // ratio together with the first carry of its own F. Neither register has a
  // reset: until an enabled edge has passed, the ratio is n_int, and by then
  // the edges under reset have loaded both.

  logic [4:0] n_accumulated;               // N of the accumulator's last step
  logic [4:0] n_delayed;

  always_ff @(posedge fb_clk) begin
    n_accumulated <= n_int;
    n_delayed     <= n_accumulated;
  end

  assign ratio = running ? n_delayed + {4'b0, carry_delayed} : n_int;

  // CODE PRODUCT
  // Radix-4 Booth digits of the residue select +-gain or +-2 gain. A negative
  // row is inverted, and its +1 sits in the free low bits of the next row.
  // The sign extension is folded into the top bits of each row and the
  // constant bits beside them, so no row reaches past bit 32.

  function automatic product_row_t booth_row(input int row, input logic [15:0] coded,
                                             input logic [7:0] doubled,
                                             input logic [16:0] multiplicand);
    product_row_t value;
    logic         single, double, negative, below_negative;
    logic [17:0]  selected;

    single         = (row < DIGITS - 1) ? coded[2*row] : coded[15];
    double         = (row < DIGITS - 1) ? doubled[row] : 1'b0;
    negative       = (row < DIGITS - 1) ? coded[2*row+1] : 1'b0;
    below_negative = (row > 0) ? coded[2*row-1] : 1'b0;
    selected       = (single ? {1'b0, multiplicand} : double ? {multiplicand, 1'b0} : 18'b0)
                     ^ {18{negative}};

    value = '0;
    if (row == 0) begin
      value[17:0]  = selected;
      value[20:18] = {!negative, negative, negative};
    end else if (row < DIGITS - 1) begin
      value[2*row-2]     = below_negative;
      value[2*row +: 18] = selected;
      value[2*row+18]    = !negative;
      if (2 * row + 19 < PRODUCT_WIDTH) value[2*row+19] = 1'b1;
    end else begin
      value[2*row-2]               = below_negative;
      value[PRODUCT_WIDTH-1 -: 17] = selected[16:0];
    end
    return value;
  endfunction

  product_row_t booth_rows [DIGITS];

  for (genvar row = 0; row < DIGITS; row++) begin : booth
    assign booth_rows[row] = booth_row(row, accumulator, double_step, gain);
  end

  product_row_t product_sum [6];
  product_row_t product_carry [6];

  grainclk_frac_carry_save #(PRODUCT_WIDTH) product_1 (
      booth_rows[0], booth_rows[1], booth_rows[2], product_sum[0], product_carry[0]);
  grainclk_frac_carry_save #(PRODUCT_WIDTH) product_2 (
      booth_rows[3], booth_rows[4], booth_rows[5], product_sum[1], product_carry[1]);
  grainclk_frac_carry_save #(PRODUCT_WIDTH) product_3 (
      booth_rows[6], booth_rows[7], booth_rows[8], product_sum[2], product_carry[2]);
  grainclk_frac_carry_save #(PRODUCT_WIDTH) product_4 (
      product_sum[0], product_carry[0], product_sum[1], product_sum[3], product_carry[3]);
  grainclk_frac_carry_save #(PRODUCT_WIDTH) product_5 (
      product_carry[1], product_sum[2], product_carry[2], product_sum[4], product_carry[4]);
  grainclk_frac_carry_save #(PRODUCT_WIDTH) product_6 (
      product_sum[3], product_carry[3], product_sum[4], product_sum[5], product_carry[5]);

  product_row_t product_last_sum, product_last_carry;

  grainclk_frac_carry_save #(PRODUCT_WIDTH) product_7 (
      product_sum[5], product_carry[5], product_carry[4], product_last_sum, product_last_carry);

  // The carry out of the low 16 columns is kept beside the code instead of
  // being added in, which takes the longest carry chain out of this stage.
  // The estimate ignores it and the remainder base adds it.

  logic [CODE_WIDTH-1:0] code_sum;
  logic [16:0]           low_sum;
  logic [CODE_WIDTH-1:0] code;             // code less the low carry
  logic                  code_carry;

  grainclk_frac_adder #(CODE_WIDTH) product_adder (
      .a(product_last_sum[PRODUCT_WIDTH-1:16]), .b(product_last_carry[PRODUCT_WIDTH-1:16]),
      .sum(code_sum));
  grainclk_frac_adder #(17) low_adder (
      .a({1'b0, product_last_sum[15:0]}), .b({1'b0, product_last_carry[15:0]}),
      .sum(low_sum));

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      code       <= '0;
      code_carry <= 1'b0;
    end else begin
      code       <= code_sum;
      code_carry <= low_sum[16];
    end
  end

  // TAP ESTIMATE
  // The top eight code bits times the reciprocal give the tap, low by at
  // most one and never high, for every K from 16.0 to 63.98, with or without
  // the low carry. An exhaustive check of every code and K showed both. Booth
  // digits of the code select +-R or +-2R, so the reciprocal, which comes from
  // the calibration clock, passes only three adder levels.

  localparam int ESTIMATE_DIGITS = 5;

  function automatic estimate_row_t estimate_row(input int row, input logic [7:0] multiplier,
                                                 input logic [7:0] multiplicand);
    estimate_row_t value;
    logic          high, middle, low;       // low is also the sign of the row below
    logic [8:0]    selected;

    high     = (row < ESTIMATE_DIGITS - 1) ? multiplier[2*row+1] : 1'b0;
    middle   = (row < ESTIMATE_DIGITS - 1) ? multiplier[2*row] : 1'b0;
    low      = (row > 0) ? multiplier[2*row-1] : 1'b0;
    selected = (middle != low ? {1'b0, multiplicand} : high != middle ? {multiplicand, 1'b0} : 9'b0)
               ^ {9{high}};

    value = '0;
    if (row == 0) begin
      value[8:0]  = selected;
      value[11:9] = {!high, high, high};
    end else if (row < ESTIMATE_DIGITS - 1) begin
      value[2*row-2]    = low;
      value[2*row +: 9] = selected;
      if (2 * row + 9 < 16) value[2*row+9] = !high;
      if (2 * row + 10 < 16) value[2*row+10] = 1'b1;
    end else begin
      value[2*row-2] = low;
      value[15 -: 8] = selected[7:0];
    end
    return value;
  endfunction

  estimate_row_t estimate_rows [ESTIMATE_DIGITS];

  for (genvar row = 0; row < ESTIMATE_DIGITS; row++) begin : estimate
    assign estimate_rows[row] = estimate_row(row, code[CODE_WIDTH-1:9], k_reciprocal);
  end

  estimate_row_t estimate_sum [3];
  estimate_row_t estimate_carry [3];
  estimate_row_t estimate_full;

  grainclk_frac_carry_save #(16) estimate_1 (
      estimate_rows[0], estimate_rows[1], estimate_rows[2], estimate_sum[0], estimate_carry[0]);
  grainclk_frac_carry_save #(16) estimate_2 (
      estimate_sum[0], estimate_carry[0], estimate_rows[3], estimate_sum[1], estimate_carry[1]);
  grainclk_frac_carry_save #(16) estimate_3 (
      estimate_sum[1], estimate_carry[1], estimate_rows[4], estimate_sum[2], estimate_carry[2]);
  grainclk_frac_adder #(16) estimate_adder (
      .a(estimate_sum[2]), .b(estimate_carry[2]), .sum(estimate_full));

  // A tap of 32 or more reads as 31, and with K = 0 so does every code, as
  // the restoring division gave. Whether the code reaches 32 K, and whether
  // the remainder over tap 31 reaches 63.5 fine steps, are exact comparisons
  // of the code with K, so the reciprocal's path ends at the adder above.

  logic [17:0]        code_whole;          // code with the low carry
  logic signed [18:0] code_over_taps;      // code less 32 K
  logic               tap_top;
  logic               last_tap_overflow;
  logic [4:0]         tap_estimate;

  assign code_whole        = {1'b0, code} + 18'(code_carry);
  assign code_over_taps    = $signed({1'b0, code_whole}) - $signed({2'b0, k_ratio, 5'b0});
  assign tap_top           = !code_over_taps[18];
  assign last_tap_overflow = code_over_taps + $signed({7'b0, k_ratio}) >= 19'sd4064;
  assign tap_estimate      = estimate_full[13:9] | {5{tap_top}};

  // The base is the code plus half a step less 32 K. The split stage adds
  // (31 - tap) K to it, which keeps every row positive.
  logic [LOW_WIDTH-1:0] remainder_base;

  assign remainder_base = code[LOW_WIDTH-1:0] + {10'd1 - k_ratio[9:0], 5'b0}
                          + LOW_WIDTH'(code_carry);

  logic [4:0]           estimate_tap;
  logic                 estimate_last_overflow;   // at tap 31 the fine count passes 63
  logic [LOW_WIDTH-1:0] estimate_base;
  logic [11:0]          estimate_k;               // the K whose reciprocal gave the tap

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      estimate_tap           <= '0;
      estimate_last_overflow <= 1'b0;
      estimate_base          <= '0;
      estimate_k             <= '0;
    end else begin
      estimate_tap           <= tap_estimate;
      estimate_last_overflow <= last_tap_overflow;
      estimate_base          <= remainder_base;
      estimate_k             <= k_ratio;
    end
  end

  // COARSE AND FINE SPLIT
  // raised is the remainder plus half a step if the tap were one higher,
  // kept the same at the estimated tap. If raised still reaches half a step,
  // the estimate was one low.

  remainder_row_t remainder_rows [5];

  for (genvar row = 0; row < 5; row++) begin : remainder
    assign remainder_rows[row] = estimate_tap[row] ? '0 : remainder_row_t'(estimate_k) << row;
  end

  remainder_row_t remainder_sum [4];
  remainder_row_t remainder_carry [4];
  remainder_row_t kept_sum, kept_carry;
  remainder_row_t test_sum, test_carry;
  remainder_row_t raised, kept, raised_test;

  grainclk_frac_carry_save #(LOW_WIDTH) remainder_1 (
      estimate_base, remainder_rows[0], remainder_rows[1], remainder_sum[0], remainder_carry[0]);
  grainclk_frac_carry_save #(LOW_WIDTH) remainder_2 (
      remainder_rows[2], remainder_rows[3], remainder_rows[4], remainder_sum[1],
      remainder_carry[1]);
  grainclk_frac_carry_save #(LOW_WIDTH) remainder_3 (
      remainder_sum[0], remainder_carry[0], remainder_sum[1], remainder_sum[2], remainder_carry[2]);
  grainclk_frac_carry_save #(LOW_WIDTH) remainder_4 (
      remainder_sum[2], remainder_carry[2], remainder_carry[1], remainder_sum[3],
      remainder_carry[3]);
  grainclk_frac_carry_save #(LOW_WIDTH) remainder_5 (
      remainder_sum[3], remainder_carry[3], remainder_row_t'(estimate_k), kept_sum, kept_carry);

  // raised less half a step, for its sign alone, which settles before the
  // sums and so leaves time to fan the decision out.
  grainclk_frac_carry_save #(LOW_WIDTH) remainder_6 (
      remainder_sum[3], remainder_carry[3], LOW_WIDTH'(-32), test_sum, test_carry);
  grainclk_frac_adder #(LOW_WIDTH) test_adder (
      .a(test_sum), .b(test_carry), .sum(raised_test));

  grainclk_frac_adder #(LOW_WIDTH) raised_adder (
      .a(remainder_sum[3]), .b(remainder_carry[3]), .sum(raised));
  grainclk_frac_adder #(LOW_WIDTH) kept_adder (
      .a(kept_sum), .b(kept_carry), .sum(kept));

  // ROUNDING AND CLAMP
  // Round to the nearest fine step, half up. Error feedback would lower the
  // mean error but let the code error jump by two steps from one edge to the
  // next, and the loop's per-period frequency needs steps of one at most.
  //
  // Once the tap is right both remainders lie below K plus half a step, so
  // bit 12 alone tells a fine count of 64. Tap 31 can leave more, which the
  // estimate stage's flag covers.

  logic       correct;
  logic       saturate;
  logic [5:0] fine_raised, fine_kept;
  logic [4:0] tap_next;
  logic [5:0] fine_next;

  assign saturate    = estimate_tap == 5'(TAP_MAX) && estimate_last_overflow;
  assign correct     = estimate_tap != 5'(TAP_MAX) && !raised_test[LOW_WIDTH-1];
  assign fine_raised = raised[12] ? 6'(FINE_MAX) : raised[11:6];
  assign fine_kept   = kept[12] ? 6'(FINE_MAX) : kept[11:6];

  // The first enabled edge after reset or integer mode gets the code of a
  // zero residue, as the pipeline behind it holds nothing yet. With K = 0
  // that is the last tap.
  logic k_zero;

  assign k_zero = k_ratio == '0;

  always_comb begin
    if (!frac_en || !running) begin
      tap_next  = (frac_en && k_zero) ? 5'(TAP_MAX) : 5'd0;
      fine_next = '0;
    end else begin
      tap_next  = correct ? estimate_tap + 5'd1 : estimate_tap;
      fine_next = saturate ? 6'(FINE_MAX) : correct ? fine_raised : fine_kept;
    end
  end

  // CODE REGISTERS
  // The DTC loads coarse and fine at the falling edge out of its last tap,
  // a few ns after fb_clk, so both come straight from flops.

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse    <= '0;
      fine      <= '0;
      edge_fine <= '0;
    end else begin
      coarse    <= tap_next;
      fine      <= fine_next;
      edge_fine <= fine;
    end
  end

endmodule

// Three rows to two.
module grainclk_frac_carry_save #(
    parameter int WIDTH = 8
) (
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    input  logic [WIDTH-1:0] c,
    output logic [WIDTH-1:0] sum,
    output logic [WIDTH-1:0] carry
);

  assign sum   = a ^ b ^ c;
  assign carry = ((a & b) | (a & c) | (b & c)) << 1;

endmodule

// Kogge-Stone prefix adder, modulo 2^WIDTH.
module grainclk_frac_adder #(
    parameter int WIDTH = 8
) (
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    output logic [WIDTH-1:0] sum
);

  localparam logic [WIDTH-1:0] ONE = 1;

  // Each level joins every bit to the group ending 2^level bits below it,
  // so no node drives more than two others.
  function automatic logic [WIDTH-1:0] prefix_sum(input logic [WIDTH-1:0] x, y);
    logic [WIDTH-1:0] generate_term, propagate_term, below;

    generate_term  = x & y;
    propagate_term = x ^ y;
    for (int level = 0; level < $clog2(WIDTH); level++) begin
      below          = (ONE << (1 << level)) - ONE;
      generate_term  = generate_term | (propagate_term & (generate_term << (1 << level)));
      propagate_term = propagate_term & ((propagate_term << (1 << level)) | below);
    end
    return x ^ y ^ (generate_term << 1);
  endfunction

  assign sum = prefix_sum(a, b);

endmodule
