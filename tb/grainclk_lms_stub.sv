// Stand-in for grainclk_lms with its agreed ports: a fixed start gain rescaled at each word, no learning.
`timescale 1ns / 1ps

module grainclk_lms (
    input  logic        fb_clk, rst_n,
    input  logic        enable,
    input  logic [4:0]  n_int,
    input  logic [15:0] f_frac,
    input  logic        word_load,
    input  logic        sign_valid,
    input  logic        sign_in,
    input  logic [15:0] residue_in,
    input  logic [5:0]  fine_in,
    output logic [16:0] gain,
    output logic [11:0] k_ratio,
    output logic [15:0] gain_readback,
    output logic [15:0] ratio_readback,
    output logic [5:0]  trim,
    output logic        cal_failed,
    output logic        settled
);

  // Start values for a 3.1 ps fine step and 22 fine steps a coarse tap.
  localparam logic [15:0] GAIN_START = 16'd6452;
  localparam logic [11:0] RATIO_START = 12'd1408;

  logic [36:0] scaled;

  assign scaled = {GAIN_START, 6'd0, 16'd0} / {n_int, f_frac};

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) gain <= 17'(({GAIN_START, 6'd0, 16'd0}) / {5'd10, 16'd0});
    else if (word_load) gain <= scaled[16:0];
  end

  assign k_ratio        = RATIO_START;
  assign gain_readback  = GAIN_START;
  assign ratio_readback = {4'd0, RATIO_START};
  assign trim           = 6'd32;
  assign cal_failed     = 1'b0;
  assign settled        = 1'b0;

endmodule
