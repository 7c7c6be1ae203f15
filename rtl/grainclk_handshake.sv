// Request and acknowledge crossing of a multi-bit word between two clocks.
`timescale 1ns / 1ps

module grainclk_handshake #(
    parameter int WIDTH = 21,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic             src_load,     // send src_data when the channel is free
    input  logic [WIDTH-1:0] src_data,
    output logic             src_busy,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data,
    output logic             dst_load      // one dst_clk cycle as dst_data changes
);

  // SOURCE SIDE
  // hold stays still from the toggle of request until acknowledge returns,
  // so the destination may take it at any edge in between.

  logic [WIDTH-1:0] hold;
  logic             request;
  logic             acknowledge;
  logic             acknowledge_synced;
  logic             waiting;

  grainclk_sync ack_sync (
      .clk(src_clk), .rst_n(src_rst_n), .in(acknowledge), .out(acknowledge_synced)
  );

  assign src_busy = (request != acknowledge_synced) || waiting;

  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      hold    <= RESET_VALUE;
      request <= 1'b0;
      waiting <= 1'b0;
    end else if (request == acknowledge_synced && (waiting || src_load)) begin
      hold    <= src_data;
      request <= ~request;
      waiting <= 1'b0;
    end else if (src_load) begin
      waiting <= 1'b1;
    end
  end

  // DESTINATION SIDE

  logic request_synced;

  grainclk_sync req_sync (
      .clk(dst_clk), .rst_n(dst_rst_n), .in(request), .out(request_synced)
  );

  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      dst_data    <= RESET_VALUE;
      acknowledge <= 1'b0;
      dst_load    <= 1'b0;
    end else if (request_synced != acknowledge) begin
      dst_data    <= hold;
      acknowledge <= request_synced;
      dst_load    <= 1'b1;
    end else begin
      dst_load <= 1'b0;
    end
  end

endmodule
