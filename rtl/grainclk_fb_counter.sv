// Free-running count of fb edges in Gray code, for the reference domain.
`timescale 1ns / 1ps

module grainclk_fb_counter #(
    parameter int WIDTH = 10
) (
    input  logic             fb_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count_gray
);

  // The count is kept in Gray code alone, so one flop a bit serves both the
  // count and the crossing.
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  always_comb begin
    count[WIDTH-1] = count_gray[WIDTH-1];
    for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
      count[bit_index] = count[bit_index+1] ^ count_gray[bit_index];
  end

  assign count_next = count + 1'b1;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) count_gray <= '0;
    else        count_gray <= count_next ^ (count_next >> 1);
  end

endmodule
