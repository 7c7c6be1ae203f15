// Reset for the fb domain, asserted at once and released on fb_clk.
`timescale 1ns / 1ps

module grainclk_reset_sync (
    input  logic clk,
    input  logic rst_n,                    // chip reset and soft reset, from flops
    output logic rst_out_n
);

  logic first;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first     <= 1'b0;
      rst_out_n <= 1'b0;
    end else begin
      first     <= 1'b1;
      rst_out_n <= first;
    end
  end

endmodule
