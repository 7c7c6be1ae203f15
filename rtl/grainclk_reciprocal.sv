// Reciprocal of the tap ratio K, refreshed by a free-running sequential divide.
`timescale 1ns / 1ps

module grainclk_reciprocal (
    input  logic        clk,               // LMS clock
    input  logic        rst_n,
    input  logic [11:0] k_ratio,           // K, fine steps per coarse tap, 6.6
    output logic [11:0] k_in_use,
    output logic [7:0]  k_reciprocal,      // floor((2^18 - 1) / k_in_use)
    output logic        current            // k_in_use equals k_ratio
);

  localparam int          NUMERATOR = (1 << 18) - 1;
  localparam logic [11:0] K_START = 12'(33 * 64);
  localparam logic [7:0]  RECIPROCAL_START = 8'(NUMERATOR / (33 * 64));
  localparam logic [11:0] REMAINDER_START = 12'(NUMERATOR >> 8);

  // RESTORING DIVIDE
  // The numerator is all ones, so every step shifts a one into the
  // remainder. From K = 16.0 up the quotient fits eight bits. A smaller K
  // gives 255, the largest reciprocal the datapath takes, and K = 0 gives
  // the same by itself. The quotient register starts as a single marker bit
  // that reaches the top after seven steps, so the eighth step is the last.

  logic [11:0] divisor;                    // K of the divide in progress
  logic [11:0] remainder;
  logic [7:0]  quotient;
  logic [12:0] trial;
  logic        quotient_bit;
  logic        last_step;

  assign trial        = {remainder, 1'b1} - {1'b0, divisor};
  assign quotient_bit = !trial[12] || divisor[11:10] == 2'b00;
  assign last_step    = quotient[7];

  // K and its reciprocal leave together at the end of each divide, and the
  // next divide starts at once on the K now at the input.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divisor      <= K_START;
      remainder    <= REMAINDER_START;
      quotient     <= 8'd1;
      k_in_use     <= K_START;
      k_reciprocal <= RECIPROCAL_START;
    end else if (last_step) begin
      k_in_use     <= divisor;
      k_reciprocal <= {quotient[6:0], quotient_bit};
      divisor      <= k_ratio;
      remainder    <= REMAINDER_START;
      quotient     <= 8'd1;
    end else begin
      remainder <= quotient_bit ? trial[11:0] : {remainder[10:0], 1'b1};
      quotient  <= {quotient[6:0], quotient_bit};
    end
  end

  assign current = k_in_use == k_ratio;

endmodule
