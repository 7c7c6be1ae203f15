// Control logic of grainclk: reference-domain control and fb-domain datapath.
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
    output logic        pump_en,
    output logic        preset_en,
    output logic [4:0]  ratio,
    output logic [4:0]  coarse,
    output logic [5:0]  fine,
    output logic [5:0]  trim,
    output logic        clk_gate_en
);

  localparam int COUNT_WIDTH = 10;
  localparam int WORD_WIDTH = 21;
  localparam int READBACK_WIDTH = 38;
  localparam logic [WORD_WIDTH-1:0] WORD_RESET = {5'd10, 16'd0};

  // REFERENCE DOMAIN

  logic        enable, fractional, hop_mode, lms_on, soft_reset;
  logic [4:0]  word_n;
  logic [15:0] word_f;
  logic        word_commit;
  logic        band_override;
  logic [3:0]  band_override_value;
  logic [15:0] hop_window, hop_window_up;
  logic        lost_event;
  logic [3:0]  state;
  logic        dtc_on, lms_run, lock_run;
  logic        lock_seen, lock_fail;
  logic [COUNT_WIDTH-1:0] fb_count;
  logic        cal_failed_ref, settled_ref;
  logic [15:0] gain_readback_ref, ratio_readback_ref;
  logic [5:0]  trim_readback_ref;

  grainclk_regs regs (
      .ref_clk, .rst_n,
      .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
      .enable, .fractional, .hop_mode, .lms_on, .soft_reset,
      .word_n, .word_f, .word_commit,
      .band_override, .band_override_value, .hop_window, .hop_window_up,
      .locked, .lost_event, .cal_failed(cal_failed_ref), .cal_settled(settled_ref),
      .band, .state,
      .gain_readback(gain_readback_ref), .ratio_readback(ratio_readback_ref),
      .trim_readback(trim_readback_ref),
      .lost(lock_lost)
  );

  grainclk_sequencer #(.COUNT_WIDTH(COUNT_WIDTH)) sequencer (
      .ref_clk, .rst_n,
      .enable, .fractional, .hop_mode, .lms_on, .soft_reset,
      .word_n, .word_f, .word_commit,
      .band_override, .band_override_value, .hop_window, .hop_window_up,
      .fb_count, .lock_seen, .lock_fail,
      .state, .band, .preset_en, .pump_en, .dtc_on, .lms_run, .lock_run,
      .locked, .lost_event, .clk_gate_en
  );

  grainclk_lock_detect #(.COUNT_WIDTH(COUNT_WIDTH)) lock_detect (
      .ref_clk, .rst_n, .run(lock_run), .fb_count,
      .locked(lock_seen), .lost(lock_fail)
  );

  // FB DOMAIN RESETS
  // Soft reset comes from a flop, so it may assert the fb reset directly. The
  // fb sides of both crossings take the chip reset alone: a soft reset must
  // not drop the running word, which the reference side would not send again.

  logic fb_rst_n;
  logic fb_crossing_rst_n;

  grainclk_reset_sync fb_reset (
      .clk(fb_clk), .rst_n(rst_n & ~soft_reset), .rst_out_n(fb_rst_n)
  );

  grainclk_reset_sync fb_crossing_reset (
      .clk(fb_clk), .rst_n, .rst_out_n(fb_crossing_rst_n)
  );

  // CROSSINGS

  logic [COUNT_WIDTH-1:0] fb_count_gray;
  logic [WORD_WIDTH-1:0]  fb_word;
  logic                   word_load;
  logic                   frac_en_fb, dtc_on_fb, lms_run_fb;
  logic                   cal_failed, settled;
  logic [15:0]            gain_readback, ratio_readback;
  logic [READBACK_WIDTH-1:0] readback_ref;

  grainclk_fb_counter #(.WIDTH(COUNT_WIDTH)) fb_counter (
      .fb_clk, .rst_n(fb_rst_n), .count_gray(fb_count_gray)
  );

  grainclk_count_sync #(.WIDTH(COUNT_WIDTH)) count_sync (
      .ref_clk, .rst_n, .count_gray(fb_count_gray), .count(fb_count)
  );

  grainclk_handshake #(.WIDTH(WORD_WIDTH), .RESET_VALUE(WORD_RESET)) word_crossing (
      .src_clk(ref_clk), .src_rst_n(rst_n), .src_load(word_commit),
      .src_data({word_n, word_f}), .src_busy(),
      .dst_clk(fb_clk), .dst_rst_n(fb_crossing_rst_n), .dst_data(fb_word), .dst_load(word_load)
  );

  // Taken from a flop, so the AND never glitches into the synchroniser
  logic frac_run;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) frac_run <= 1'b0;
    else        frac_run <= fractional && enable;
  end

  grainclk_sync frac_en_sync (.clk(fb_clk), .rst_n(fb_rst_n), .in(frac_run), .out(frac_en_fb));
  grainclk_sync dtc_on_sync  (.clk(fb_clk), .rst_n(fb_rst_n), .in(dtc_on), .out(dtc_on_fb));
  grainclk_sync lms_run_sync (.clk(fb_clk), .rst_n(fb_rst_n), .in(lms_run), .out(lms_run_fb));

  grainclk_sync cal_failed_sync (.clk(ref_clk), .rst_n, .in(cal_failed), .out(cal_failed_ref));
  grainclk_sync settled_sync    (.clk(ref_clk), .rst_n, .in(settled), .out(settled_ref));

  grainclk_handshake #(.WIDTH(READBACK_WIDTH)) readback_crossing (
      .src_clk(fb_clk), .src_rst_n(fb_crossing_rst_n), .src_load(1'b1),
      .src_data({gain_readback, ratio_readback, trim}), .src_busy(),
      .dst_clk(ref_clk), .dst_rst_n(rst_n), .dst_data(readback_ref), .dst_load()
  );

  assign {gain_readback_ref, ratio_readback_ref, trim_readback_ref} = readback_ref;

  // FRACTIONAL DATAPATH

  logic [16:0] gain;
  logic [11:0] k_ratio;
  logic        sign_captured;
  logic [15:0] residue_captured;
  logic [5:0]  fine_captured;

  // Band search runs the accumulator with the DTC at code 0, so the gain is
  // held at zero until acquisition.
  grainclk_frac frac (
      .fb_clk, .ref_clk, .rst_n(fb_rst_n), .frac_en(frac_en_fb),
      .n_int(fb_word[20:16]), .f_frac(fb_word[15:0]),
      .gain(dtc_on_fb ? gain : 17'd0), .k_ratio, .sign_in,
      .ratio, .coarse, .fine, .sign_captured, .residue_captured, .fine_captured
  );

  // CALIBRATION
  // The LMS rescales its gain on word_load, so it also gets a load at the
  // first fb edge after a soft reset, which keeps the running word.

  logic word_reload;

  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) word_reload <= 1'b1;
    else           word_reload <= 1'b0;
  end

  grainclk_lms lms (
      .fb_clk, .rst_n(fb_rst_n),
      .enable(lms_run_fb),
      .n_int(fb_word[20:16]), .f_frac(fb_word[15:0]),
      .word_load(word_load || word_reload),
      .sign_valid(lms_run_fb), .sign_in(sign_captured),
      .residue_in(residue_captured), .fine_in(fine_captured),
      .gain, .k_ratio,
      .gain_readback, .ratio_readback,
      .trim, .cal_failed, .settled
  );

endmodule
