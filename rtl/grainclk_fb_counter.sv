// Free-running count of fb edges, put out in Gray code for the reference domain.
`timescale 1ns / 1ps

module grainclk_fb_counter #(
    parameter int WIDTH = 10
) (
    input  logic             fb_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count_gray
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  assign count_next = count + 1'b1;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      count      <= '0;
      count_gray <= '0;
    end else begin
      count      <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
    end
  end

endmodule
