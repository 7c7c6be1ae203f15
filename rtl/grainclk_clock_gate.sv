// Clock gate of the kit, latched while the clock is low so the gated clock never glitches.
`timescale 1ns / 1ps

module grainclk_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));

endmodule
