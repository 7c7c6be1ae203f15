// Control logic of grainclk: reference-domain control, gated calibration and the fb-domain datapath.
`timescale 1ns / 1ps

module grainclk_ctrl (
    input  logic        ref_clk,           // buffered reference, 50 MHz
    input  logic        fb_clk,            // DTC output
    input  logic        rst_n,

    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        locked,
    output logic        lock_lost,

    input  logic        sign_in,           // bbpd decision
    output logic [3:0]  band,
    output logic [4:0]  pump_code,         // pump DAC, N while pumping, 0 otherwise
    output logic        preset_en,
    output logic [4:0]  ratio,
    output logic [4:0]  coarse,
    output logic [5:0]  fine,
    output logic [5:0]  trim,
    output logic        clk_gate_en
);

  localparam int COUNT_WIDTH = 9;              // a search count of up to four times its 128 cycles

  // REFERENCE DOMAIN

  logic        enable, fractional, hop_mode, lms_on, soft_reset;
  logic [4:0]  word_n;
  logic [15:0] word_f;
  logic        word_commit;
  logic        band_override;
  logic [3:0]  band_override_value;
  logic [15:0] hop_window, hop_window_up;
  logic        hop_window_write;
  logic        lost_event;
  logic [3:0]  state;
  logic        pump_en, dtc_on, lms_run, lms_resume, lms_clock_enable, lock_run;
  logic        word_refresh, word_ready;
  logic        lock_seen, lock_fail;
  logic [COUNT_WIDTH-1:0] fb_count;
  logic [19:0] g_value;
  logic [11:0] k_ratio;
  logic [15:0] k_readback;
  logic        cal_failed, settled;

  grainclk_regs regs (
      .ref_clk, .rst_n,
      .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
      .enable, .fractional, .hop_mode, .lms_on, .soft_reset,
      .word_n, .word_f, .word_commit,
      .band_override, .band_override_value, .hop_window, .hop_window_up, .hop_window_write,
      .locked, .lost_event, .cal_failed, .cal_settled(settled),
      .band, .state,
      .gain_readback(g_value[19:6]), .ratio_readback(k_readback), .trim_readback(trim),
      .lost(lock_lost)
  );

  grainclk_sequencer #(.COUNT_WIDTH(COUNT_WIDTH)) sequencer (
      .ref_clk, .rst_n,
      .enable, .fractional, .hop_mode, .lms_on, .soft_reset,
      .word_n, .word_f, .word_commit, .word_ready,
      .band_override, .band_override_value, .hop_window, .hop_window_up, .hop_window_write,
      .fb_count, .lock_seen, .lock_fail,
      .lms_settled(settled), .lms_failed(cal_failed),
      .state, .band, .preset_en, .pump_en, .dtc_on, .lock_run,
      .lms_run, .lms_resume, .lms_clock_enable, .word_refresh,
      .locked, .lost_event, .clk_gate_en
  );

  // PUMP CODE
  // The chargepump has no enable of its own: code 0 turns both sources off.
  // pump_en and word_n are both flops of this domain, so the code is never
  // left at N for a cycle after the pump turns off.
  assign pump_code = pump_en ? word_n : 5'd0;

  grainclk_lock_detect #(.COUNT_WIDTH(COUNT_WIDTH)) lock_detect (
      .ref_clk, .rst_n, .run(lock_run), .fb_count,
      .locked(lock_seen), .lost(lock_fail)
  );

  // FB DOMAIN RESET
  // Soft reset comes from a flop, so it may assert the fb reset directly. The
  // fb side of the word crossing takes the chip reset alone and unsynchronised:
  // a soft reset must not drop the running word, which the reference side
  // would not send again, and at the release every flop there holds its reset
  // value with its load clock gated off.

  logic fb_rst_n;

  grainclk_reset_sync fb_reset (
      .clk(fb_clk), .rst_n(rst_n & ~soft_reset), .rst_out_n(fb_rst_n)
  );

  // CROSSINGS

  logic [COUNT_WIDTH-1:0] fb_count_gray;
  logic [4:0]             fb_n;
  logic [15:0]            fb_f;
  logic [16:0]            fb_gain;
  logic                   frac_en_fb, dtc_on_fb;

  grainclk_fb_counter #(.WIDTH(COUNT_WIDTH)) fb_counter (
      .fb_clk, .rst_n(fb_rst_n), .count_gray(fb_count_gray)
  );

  grainclk_count_sync #(.WIDTH(COUNT_WIDTH)) count_sync (
      .ref_clk, .rst_n, .count_gray(fb_count_gray), .count(fb_count)
  );

  grainclk_word word (
      .ref_clk, .rst_n,
      .word_n, .word_f, .word_commit, .word_refresh, .lms_run, .g_value,
      .word_ready,
      .fb_clk, .fb_rst_n(rst_n), .fb_n, .fb_f, .fb_gain
  );

  // Taken from a flop, so the AND never glitches into the synchroniser
  logic frac_run;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) frac_run <= 1'b0;
    else        frac_run <= fractional && enable;
  end

  grainclk_sync frac_en_sync (.clk(fb_clk), .rst_n(fb_rst_n), .in(frac_run), .out(frac_en_fb));
  grainclk_sync dtc_on_sync  (.clk(fb_clk), .rst_n(fb_rst_n), .in(dtc_on), .out(dtc_on_fb));

  // CALIBRATION CLOCK
  // LMS, replica, trim and the K reciprocal run on the falling reference edge,
  // where the sampler's decision is captured, and only in bursts and band
  // search. The clock stays on until the reciprocal has caught up with K.

  logic ref_clk_n;
  logic lms_clock;
  logic lms_rst_n;
  logic reciprocal_current;

  assign ref_clk_n = ~ref_clk;
  assign lms_rst_n = rst_n & ~soft_reset;

  grainclk_clock_gate lms_gate (
      .clk(ref_clk_n), .enable(lms_clock_enable || !reciprocal_current), .gated_clk(lms_clock)
  );

  // FRACTIONAL DATAPATH
  // Band search runs the accumulator with the DTC at code 0, so the gain is
  // held at zero until acquisition.

  logic [11:0] k_in_use;
  logic [7:0]  k_reciprocal;
  logic [15:0] edge_residue;
  logic [5:0]  edge_fine;

  grainclk_reciprocal reciprocal (
      .clk(lms_clock), .rst_n(lms_rst_n), .k_ratio,
      .k_in_use, .k_reciprocal, .current(reciprocal_current)
  );

  grainclk_frac frac (
      .fb_clk, .rst_n(fb_rst_n), .frac_en(frac_en_fb),
      .n_int(fb_n), .f_frac(fb_f), .gain(dtc_on_fb ? fb_gain : 17'd0),
      .k_ratio(k_in_use), .k_reciprocal,
      .ratio, .coarse, .fine, .edge_residue, .edge_fine
  );

  // CALIBRATION

  grainclk_lms #(.SETTLED_WINDOWS(grainclk_timing::SETTLED_WINDOWS)) lms (
      .clk(lms_clock), .rst_n(lms_rst_n),
      .run(lms_run), .resume(lms_resume),
      .n_int(word_n), .f_frac(word_f),
      .sign_in, .edge_residue, .edge_fine,
      .g_value, .k_ratio, .k_readback, .trim, .cal_failed, .settled
  );

endmodule
