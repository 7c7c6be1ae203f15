// Behavioural stand-in for the divider in the settling run of the loop.
`timescale 1ns / 1ps

module divider_model #(
    parameter int LOW_CYCLES = 6           // out is low for the last cycles of a period
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] ratio,
    output logic       out
);

  logic [4:0] count;
  logic [4:0] length;                      // period in progress
  logic [4:0] pending;                     // taken at the last rising edge of out

  // As in the transistor divider, the ratio on the bus at a rising edge of out
  // sets the period that starts at the next rising edge. While reset is
  // asserted both stored ratios follow the bus, as the transistor divider's
  // register does once it has run at N.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      count   <= 5'd1;
      length  <= ratio;
      pending <= ratio;
      out     <= 1'b0;
    end else if (count >= length) begin
      count   <= 5'd1;
      length  <= pending;
      pending <= ratio;
      out     <= 1'b1;
    end else begin
      count <= count + 5'd1;
      if (count == length - LOW_CYCLES[4:0]) out <= 1'b0;
    end
  end

endmodule
