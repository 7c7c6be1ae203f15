// Two-flop synchroniser for a control bit.
`timescale 1ns / 1ps

module grainclk_sync #(
    parameter logic RESET_VALUE = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic in,
    output logic out
);

  logic first;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first <= RESET_VALUE;
      out   <= RESET_VALUE;
    end else begin
      first <= in;
      out   <= first;
    end
  end

endmodule
