module sub (input logic clk, input logic en, input logic d, output logic q);
  logic g;
  grainclk_clock_gate cg (.clk(clk), .enable(en), .gated_clk(g));
  logic [2:0] r;
  always_ff @(posedge g) r <= {r[1:0], d};
  assign q = r[2];
endmodule
module top (input logic a, input logic b, input logic en, input logic d, output logic q, output logic p);
  logic [3:0] s;
  always_ff @(negedge a) s <= {s[2:0], d};
  sub u (.clk(~a), .en(en), .d(s[3]), .q(q));
  logic t;
  always_ff @(posedge b) t <= d;
  assign p = t;
endmodule
