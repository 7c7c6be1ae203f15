// Brings the Gray fb count into the reference domain as a binary count.
`timescale 1ns / 1ps

module grainclk_count_sync #(
    parameter int WIDTH = 10
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] count_gray,
    output logic [WIDTH-1:0] count
);

  // The first stage samples on the falling reference edge. In lock the fb
  // edge sits near the rising edge, so the sample lands 10 ns clear of it
  // and every window reads the same edges. The Gray to binary conversion
  // sits in the half cycle before the second stage and still leaves the
  // first stage about 6 ns to resolve at the slow corner.
  logic [WIDTH-1:0] first;
  logic [WIDTH-1:0] binary;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) first <= '0;
    else        first <= count_gray;
  end

  always_comb begin
    binary[WIDTH-1] = first[WIDTH-1];
    for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
      binary[bit_index] = binary[bit_index+1] ^ first[bit_index];
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else        count <= binary;
  end

endmodule
