`timescale 1ns / 1fs

// Drives the logic into the locked, settled state at N = 19, F = 0xF000 through its
// ports alone, and dumps the activity of 512 reference cycles there.
module power_tb;

  localparam logic [3:0] CTRL      = 4'd0;
  localparam logic [3:0] WORD_FRAC = 4'd1;
  localparam logic [3:0] WORD_INT  = 4'd2;
  localparam logic [3:0] STATUS    = 4'd3;
  localparam logic [3:0] LOCKED_STATE = 4'd5;

  localparam int LOCK_LIMIT_CYCLES = 4000;
  localparam int SETTLE_LIMIT_CYCLES = 65536;
  localparam int WINDOW_CYCLES = 512;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = STATUS;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic        locked, lock_lost, sign_in, fb_clk;
  logic [3:0]  band;
  logic        pump_en, preset_en, clk_gate_en;
  logic [4:0]  ratio, coarse;
  logic [5:0]  fine, trim;

  always #10.0 ref_clk = ~ref_clk;

  grainclk_ctrl dut (
      .ref_clk, .fb_clk, .rst_n,
      .reg_we, .reg_addr, .reg_wdata, .reg_rdata, .locked, .lock_lost,
      .sign_in, .band, .pump_en, .preset_en, .ratio, .coarse, .fine, .trim, .clk_gate_en
  );

  loop_behavioural loop (
      .ref_clk, .band, .pump_en, .preset_en, .pump_code(5'd19),
      .ratio, .coarse, .fine, .trim, .fb_clk, .sign_in
  );

  task automatic reg_write(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_we = 1'b0;
    reg_addr = STATUS;
  endtask

  initial begin
    string vcd_file;
    int cycles;
    bit settled;

    if (!$value$plusargs("vcd=%s", vcd_file)) begin
      $display("power bench: no +vcd=file");
      $fatal(1);
    end

    // START-UP WITH CALIBRATION
    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
    reg_write(WORD_FRAC, 16'hF000);
    reg_write(WORD_INT, 16'd19);
    reg_write(CTRL, 16'h000F);

    cycles = 0;
    while (!locked && cycles < LOCK_LIMIT_CYCLES) begin
      @(posedge ref_clk);
      cycles++;
    end
    if (!locked) begin
      $display("power bench: no lock within %0d reference cycles", LOCK_LIMIT_CYCLES);
      $fatal(1);
    end
    $display("locked_after_cycles = %0d", cycles);

    // END OF THE CALIBRATION BURST
    // STATUS reads LOCKED with calibration settled once the burst is over.
    settled = 1'b0;
    cycles = 0;
    while (!settled && cycles < SETTLE_LIMIT_CYCLES) begin
      repeat (64) @(posedge ref_clk);
      cycles += 64;
      settled = reg_rdata[12] && reg_rdata[11:8] == LOCKED_STATE && !reg_rdata[2] && locked;
    end
    if (!settled) begin
      $display("power bench: calibration not settled within %0d cycles (STATUS 0x%04h)",
               SETTLE_LIMIT_CYCLES, reg_rdata);
      $fatal(1);
    end
    $display("settled_after_cycles = %0d", cycles);

    // LOCKED, SETTLED STATE
    repeat (64) @(posedge ref_clk);
    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    repeat (WINDOW_CYCLES) @(posedge ref_clk);
    $dumpoff;
    if (!locked || lock_lost) begin
      $display("power bench: lock lost in the window");
      $fatal(1);
    end
    $display("window_cycles = %0d", WINDOW_CYCLES);
    $finish;
  end

endmodule
