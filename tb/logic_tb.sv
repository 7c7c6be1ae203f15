`timescale 1ns / 1fs

module logic_tb;

  localparam logic [3:0] CTRL       = 4'd0;
  localparam logic [3:0] WORD_FRAC  = 4'd1;
  localparam logic [3:0] WORD_INT   = 4'd2;
  localparam logic [3:0] STATUS     = 4'd3;
  localparam logic [3:0] BAND       = 4'd4;
  localparam logic [3:0] HOP_WINDOW = 4'd5;
  localparam logic [3:0] DTC_GAIN   = 4'd6;
  localparam logic [3:0] DTC_RATIO  = 4'd7;
  localparam logic [3:0] TRIM       = 4'd8;

  localparam logic [3:0] PRESET_STATE  = 4'd2;
  localparam logic [3:0] SEARCH_STATE  = 4'd3;
  localparam logic [3:0] ACQUIRE_STATE = 4'd4;
  localparam logic [3:0] LOCKED_STATE  = 4'd5;
  localparam logic [3:0] CAL_STATE     = 4'd6;

  localparam real HOP_WINDOW_FRACTION = 7209.0 / 65536.0;

  // Start-up to lock takes about 25 us; LMS runs are counted in reference
  // periods after lock.
  localparam int LOCK_LIMIT_CYCLES = 4000;
  int lms_periods = 8192;

  // DUT AND LOOP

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
      .ref_clk, .band, .pump_en, .preset_en, .pump_code(dut.word_n),
      .ratio, .coarse, .fine, .trim, .fb_clk, .sign_in
  );

  // RESULTS

  real time_start_marker;
  int failures = 0;
  int checks = 0;
  int reset_unknowns = 0;
  string misses[$];

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) begin
      $display("PASS %s: %s", name, detail);
    end else begin
      failures++;
      misses.push_back(name);
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // Icarus gives a wrong $isunknown on a concatenation, so the outputs are
  // gathered on one net and counted bit by bit.
  logic [51:0] all_outputs;
  assign all_outputs = {reg_rdata, locked, lock_lost, band, pump_en, preset_en,
                        ratio, coarse, fine, trim, clk_gate_en};

  task automatic count_unknowns(input string moment);
    int unknown = 0;
    for (int bit_index = 0; bit_index < 52; bit_index++)
      if (all_outputs[bit_index] !== 1'b0 && all_outputs[bit_index] !== 1'b1) unknown++;
    reset_unknowns += unknown;
    check({"reset ", moment}, unknown == 0, $sformatf("%0d output bits X or Z", unknown));
  endtask

  // MONITORS

  int searches = 0;
  int gate_open_in_search = 0;
  int lost_events = 0;
  logic [3:0] previous_state = '0;

  always @(posedge ref_clk) begin
    if (dut.state == SEARCH_STATE && previous_state != SEARCH_STATE) searches++;
    if ((dut.state == SEARCH_STATE || dut.state == PRESET_STATE) && clk_gate_en)
      gate_open_in_search++;
    if (dut.lost_event) lost_events++;
    previous_state = dut.state;
  end

  // REGISTER PORT

  task automatic reg_write(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_we = 1'b0;
    reg_addr = STATUS;
  endtask

  task automatic reg_read(input logic [3:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    @(negedge ref_clk);
    data = reg_rdata;
    reg_addr = STATUS;
  endtask

  // WORD AND TARGETS

  int  word_n = 10;
  int  word_f = 0;
  bit  fractional = 1'b1;

  function automatic real word_ratio();
    return fractional ? word_n + word_f / 65536.0 : word_n;
  endfunction

  function automatic real target_ghz();
    return 0.05 * word_ratio();
  endfunction

  task automatic set_word(input int n, input int f);
    reg_write(WORD_FRAC, 16'(f));
    reg_write(WORD_INT, 16'(n));
    word_n = n;
    word_f = f;
  endtask

  task automatic hard_reset();
    @(negedge ref_clk);
    rst_n = 1'b0;
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;
  endtask

  // CTRL bits: enable, fractional, hop, lms, soft reset
  task automatic start(input int n, input int f, input bit frac_mode, input bit lms);
    hard_reset();
    fractional = frac_mode;
    set_word(n, f);
    reg_write(CTRL, {12'd0, lms, 1'b1, frac_mode, 1'b1});
  endtask

  task automatic wait_lock(input int limit_cycles, output int cycles);
    cycles = 0;
    while (!locked && cycles < limit_cycles) begin
      @(posedge ref_clk);
      cycles++;
    end
    if (!locked) cycles = -1;
  endtask

  // MEASUREMENTS

  task automatic measure(input int periods, output real error_ppm,
                         output real spread_ps, output real mean_ps);
    real phase_start, time_start, low, high, sum;
    int  edges;
    @(posedge ref_clk);
    loop.advance();
    phase_start = loop.phase;
    time_start = $realtime;
    low = 1.0e9;
    high = -1.0e9;
    sum = 0.0;
    edges = 0;
    fork
      begin
        repeat (periods) @(posedge ref_clk);
      end
      begin
        forever begin
          @(loop.fb_edge_seen);
          if (loop.phase_error_ns < low) low = loop.phase_error_ns;
          if (loop.phase_error_ns > high) high = loop.phase_error_ns;
          sum += loop.phase_error_ns;
          edges++;
        end
      end
    join_any
    disable fork;
    loop.advance();
    error_ppm = ((loop.phase - phase_start) / ($realtime - time_start) / target_ghz() - 1.0) * 1.0e6;
    spread_ps = (high - low) * 1000.0;
    mean_ps = (edges > 0) ? sum / edges * 1000.0 : 0.0;
  endtask

  // Gain as the datapath uses it, against the DTC's true fine steps per
  // output period.
  function automatic real gain_error_pct();
    real true_gain;
    true_gain = 20.0 / word_ratio() / loop.fine_step_ns;
    return (dut.lms.gain / 64.0 / true_gain - 1.0) * 100.0;
  endfunction

  function automatic real ratio_error_pct();
    return (dut.lms.k_ratio / 64.0 / loop.taps_per_step - 1.0) * 100.0;
  endfunction

  function automatic int expected_band_ok(input int chosen);
    // The band just below the target, within the 0.8% count resolution.
    real target;
    target = target_ghz();
    if (loop.band_frequency(chosen) > target * 1.008) return 0;
    if (chosen < 15 && loop.band_frequency(chosen + 1) < target * 0.992) return 0;
    return 1;
  endfunction

  // LOCK AND STEADY STATE

  task automatic lock_case(input string name, output bit ok);
    int  cycles;
    real error_ppm, spread_ps, mean_ps, stored, true_band;
    wait_lock(LOCK_LIMIT_CYCLES, cycles);
    ok = (cycles >= 0);
    check({name, " lock"}, ok, $sformatf("locked after %0d reference cycles", cycles));
    if (!ok) return;
    check({name, " band"}, expected_band_ok(band),
          $sformatf("band %0d, %.4f GHz at 0.85 V for a %.4f GHz target", band,
                    loop.band_frequency(band), target_ghz()));
    if (dut.sequencer.band_count_valid) begin
      stored = dut.sequencer.band_frequency / 65536.0 * 0.05;
      true_band = loop.band_frequency(band);
      check({name, " stored band frequency"}, stored > true_band * 0.985 && stored < true_band * 1.015,
            $sformatf("%.4f GHz stored, %.4f GHz true", stored, true_band));
    end
    measure(256, error_ppm, spread_ps, mean_ps);
    check({name, " frequency"}, error_ppm < 50.0 && error_ppm > -50.0,
          $sformatf("%.2f ppm over 256 reference periods", error_ppm));
    check({name, " vctrl"}, loop.vctrl > 0.5 && loop.vctrl < 1.2,
          $sformatf("%.3f V", loop.vctrl));
  endtask

  task automatic steady_phase(input string name, input real limit_ps);
    real error_ppm, spread_ps, mean_ps;
    measure(256, error_ppm, spread_ps, mean_ps);
    check({name, " phase spread"}, spread_ps < limit_ps,
          $sformatf("detector error %.1f to %.1f ps about a mean of %.1f ps",
                    mean_ps - spread_ps / 2.0, mean_ps + spread_ps / 2.0, mean_ps));
  endtask

  // LMS RUN
  // Runs calibration for the given number of reference periods after lock
  // and prints the gain error before and after at the case's word.

  task automatic lms_case(input string name, input int periods, input real limit_pct,
                          input bit expect_failed);
    int  cycles, lost_before;
    real gain_start, gain_end, ratio_after;
    logic [15:0] status, gain_word, trim_word;
    wait_lock(LOCK_LIMIT_CYCLES, cycles);
    check({name, " lock"}, cycles >= 0, $sformatf("locked after %0d reference cycles", cycles));
    if (cycles < 0) return;
    gain_start = gain_error_pct();
    lost_before = lost_events;
    repeat (periods) @(posedge ref_clk);
    gain_end = gain_error_pct();
    ratio_after = ratio_error_pct();
    reg_read(STATUS, status);
    reg_read(DTC_GAIN, gain_word);
    reg_read(TRIM, trim_word);
    $display("INFO %s: DTC gain error at N %0d F %0d: before LMS %.2f %%, after %.2f %% (K %.2f %%, DTC_GAIN %0d, trim %0d)",
             name, word_n, word_f, gain_start, gain_end, ratio_after, gain_word, trim_word);
    check({name, " held lock"}, lost_events == lost_before && locked,
          $sformatf("%0d losses of lock during %0d periods", lost_events - lost_before, periods));
    if (expect_failed) begin
      check({name, " calibration failed flagged"}, status[2] == 1'b1,
            $sformatf("STATUS 0x%04h, trim %0d", status, trim_word));
    end else begin
      check({name, " calibration"}, status[2] == 1'b0 && status[11:8] == CAL_STATE,
            $sformatf("STATUS 0x%04h", status));
      check({name, " gain gain_end LMS"}, gain_end < limit_pct && gain_end > -limit_pct,
            $sformatf("%.2f %% against %.1f %%", gain_end, limit_pct));
    end
  endtask

  // CASES

  initial begin
    bit  ok;
    int  cycles, searches_before, gate_cycles, windows;
    real error_ppm, spread_ps, mean_ps, gain_start;
    logic [15:0] data, word_before;

    if ($value$plusargs("lms_periods=%d", lms_periods))
      $display("INFO LMS runs of %0d reference periods", lms_periods);

    // RESET
    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
    count_unknowns("gain_end power-on");

    // START-UP, S2: N = 19, F = 0xF000
    start(19, 16'hF000, 1'b1, 1'b0);
    begin : startup
      real settle_us, search_us;
      time_start_marker = $realtime;
      wait (dut.state == PRESET_STATE);
      settle_us = ($realtime - time_start_marker) / 1000.0;
      check("start-up bias settling", settle_us > 1.98 && settle_us < 2.1,
            $sformatf("preset after %.2f us", settle_us));
      wait (dut.state == SEARCH_STATE);
      check("start-up preset", preset_en && !pump_en && loop.vctrl > 0.84 && loop.vctrl < 0.86,
            $sformatf("vctrl %.3f V at the search, pump %0d", loop.vctrl, pump_en));
      gate_cycles = gate_open_in_search;
      wait (dut.state == ACQUIRE_STATE);
      search_us = ($realtime - time_start_marker) / 1000.0 - settle_us;
      $display("INFO start-up: band search ended %.2f us after the preset began", search_us);
    end
    lock_case("start-up", ok);
    check("S2 gate through the search", gate_open_in_search == 0 && clk_gate_en,
          $sformatf("%0d cycles open in preset or search, open after lock %0d",
                    gate_open_in_search, clk_gate_en));
    steady_phase("start-up", 30.0);

    $display("SUMMARY failures %0d of %0d checks", failures, checks);
    foreach (misses[index]) $display("MISS %s", misses[index]);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
