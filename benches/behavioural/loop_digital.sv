// Datapath and behavioural divider under one d_cosim instance for the settling run.
`timescale 1ns / 1ps

module loop_digital (
    input  logic        vco_clk,
    input  logic        fb_clk,
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        frac_en,
    input  logic [4:0]  n_int,
    input  logic [15:0] f_frac,
    input  logic [16:0] gain,
    input  logic [11:0] k_ratio,
    input  logic        sign_in,
    output logic        divided,
    output logic [4:0]  coarse,
    output logic [5:0]  fine
);

  logic [4:0]  ratio;
  logic        sign_captured;
  logic [15:0] residue_captured;

  grainclk_frac datapath (
      .fb_clk, .ref_clk, .rst_n, .frac_en, .n_int, .f_frac, .gain, .k_ratio, .sign_in,
      .ratio, .coarse, .fine, .sign_captured, .residue_captured
  );

  divider_model divider (.clk(vco_clk), .rst_n, .ratio, .out(divided));

endmodule
