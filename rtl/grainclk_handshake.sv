// Request and acknowledge crossing of a multi-bit word between two clocks.
`timescale 1ns / 1ps

module grainclk_handshake #(
    parameter int WIDTH = 38,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic             src_send,     // one cycle, only while the channel is free
    input  logic [WIDTH-1:0] src_data,     // held from src_send until src_busy falls
    output logic             src_busy,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data
);

  // SOURCE SIDE
  // The source holds its own data, so there is no copy here. src_clk may be
  // gated, as long as it runs while src_busy is high.

  logic request;
  logic acknowledge;
  logic acknowledge_synced;

  grainclk_sync ack_sync (
      .clk(src_clk), .rst_n(src_rst_n), .in(acknowledge), .out(acknowledge_synced)
  );

  assign src_busy = request != acknowledge_synced;

  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n)    request <= 1'b0;
    else if (src_send) request <= ~request;
  end

  // DESTINATION SIDE
  // The data and the acknowledge are clocked only at the edge that takes a
  // new word.

  logic request_synced;
  logic load_clock;

  grainclk_sync req_sync (
      .clk(dst_clk), .rst_n(dst_rst_n), .in(request), .out(request_synced)
  );

  grainclk_clock_gate load_gate (
      .clk(dst_clk), .enable(request_synced != acknowledge), .gated_clk(load_clock)
  );

  always_ff @(posedge load_clock or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      dst_data    <= RESET_VALUE;
      acknowledge <= 1'b0;
    end else begin
      dst_data    <= src_data;
      acknowledge <= request_synced;
    end
  end

endmodule
