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
  localparam logic [3:0] HOP_WINDOW_UP = 4'd9;

  localparam logic [3:0] PRESET_STATE  = 4'd2;
  localparam logic [3:0] SEARCH_STATE  = 4'd3;
  localparam logic [3:0] ACQUIRE_STATE = 4'd4;
  localparam logic [3:0] LOCKED_STATE  = 4'd5;
  localparam logic [3:0] CAL_STATE     = 4'd6;

  localparam real HOP_WINDOW_DOWN_FRACTION = 7864.0 / 65536.0;
  localparam real HOP_WINDOW_UP_FRACTION   = 8847.0 / 65536.0;

  // Bands at 0.85 V of the ss corner's oscillator run, with the step of 19.4%
  // from band 13 to band 14, and the Kvco/f of its band 13.
  real ss_bands_ghz[16] = '{0.2484, 0.2628, 0.2783, 0.2964, 0.3154, 0.3394, 0.3655, 0.3971,
                            0.4338, 0.4791, 0.5321, 0.6008, 0.6933, 0.8106, 0.9681, 1.1971};
  localparam real SS_KVCO_REL = 0.413;

  // Detector error spread after calibration: 3 ps fine steps, 4 ps of INL
  // from end to end and 1 ps rms of sampler noise.
  localparam real SPREAD_LIMIT_PS = 15.0;

  // Start-up to lock takes about 25 us; LMS runs are counted in reference
  // periods after lock.
  localparam int LOCK_LIMIT_CYCLES = 4000;
  int lms_periods = 16384;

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
  logic [4:0]  pump_code, ratio, coarse;
  logic [5:0]  fine, trim;

  // The pump's on state is the sequencer's, inside the logic
  assign pump_en = dut.pump_en;

  always #10.0 ref_clk = ~ref_clk;

  grainclk_ctrl dut (
      .ref_clk, .fb_clk, .rst_n,
      .reg_we, .reg_addr, .reg_wdata, .reg_rdata, .locked, .lock_lost,
      .sign_in, .band, .pump_code, .preset_en, .ratio, .coarse, .fine, .trim, .clk_gate_en
  );

  loop_behavioural loop (
      .ref_clk, .band, .preset_en, .pump_code,
      .ratio, .coarse, .fine, .trim, .fb_clk, .sign_in
  );

  // CLOCK MONITOR
  // Flip-flops of the synthesised logic by clock net, and the edges each net
  // gives while clock_counting is set (tb/run_logic.sh writes the file).
`include "clock_monitor.svh"

  // RESULTS

  // CASE LISTS

  int  r2_words[2] = '{16'h8000, 16'h4000};
  real r2_delays[3] = '{0.1, 0.55, 1.0};
  real r4_steps[6] = '{1.03, 1.03, 0.97, 0.97, 0.97, 1.25};
  real r5_offsets[3] = '{50.0, 110.0, 150.0};
  real s4_steps[2] = '{1.0, 10.0};
  real t8_steps[2] = '{1.9, 4.75};
  real t8_taps[2] = '{39.5, 29.5};         // fine steps a tap at the same corners
  logic [15:0] refused_words[3] = '{16'd9, 16'd20, 16'h002C};

  real time_start_marker;
  int failures = 0;
  int checks = 0;
  int reset_unknowns = 0;
  int listed_misses = 0;
  string misses[$];
  string listed_found[$];

  // LISTED MISSES
  // A check named here that fails is printed as a listed miss and kept out
  // of failures. Only the eight-residue hops may be listed.
  string listed_names[1] = '{"eight residues, fine step 1.90 ps, gain after the hop"};
  string listed_reasons[1] = '{{"the taps of N 10 F 0xA000 lie on a line in r at this step, so the",
                                " word cannot tell K from G; K is held where the word stops seeing",
                                " it, a few percent below its value, and G carries that error"}};

  function automatic int listed_index(input string name);
    foreach (listed_names[index])
      if (listed_names[index] != "" && listed_names[index] == name) return index;
    return -1;
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    int listed;
    checks++;
    listed = listed_index(name);
    if (ok) begin
      $display("PASS %s: %s", name, detail);
    end else if (listed >= 0) begin
      listed_misses++;
      listed_found.push_back($sformatf("%s (%s)", name, listed_reasons[listed]));
      $display("LISTED %s: %s", name, detail);
    end else begin
      failures++;
      misses.push_back(name);
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // Icarus gives a wrong $isunknown on a concatenation, so the outputs are
  // gathered on one net and counted bit by bit.
  logic [55:0] all_outputs;
  assign all_outputs = {reg_rdata, locked, lock_lost, band, pump_code, preset_en,
                        ratio, coarse, fine, trim, clk_gate_en};

  task automatic count_unknowns(input string moment);
    int unknown = 0;
    for (int bit_index = 0; bit_index < 56; bit_index++)
      if (all_outputs[bit_index] !== 1'b0 && all_outputs[bit_index] !== 1'b1) unknown++;
    reset_unknowns += unknown;
    check({"reset ", moment}, unknown == 0, $sformatf("%0d output bits X or Z", unknown));
  endtask

  // MONITORS

  int searches = 0;
  int gate_open_in_search = 0;
  int lost_events = 0;
  logic [3:0] previous_state = '0;
  logic previous_locked = 1'b0;
  int cycle_count = 0;
  int acquire_start = 0;
  int lock_cycles = 0;                     // acquisition to lock, last lock

  always @(posedge ref_clk) begin
    cycle_count++;
    if (dut.state == ACQUIRE_STATE && previous_state != ACQUIRE_STATE) acquire_start = cycle_count;
    if (locked && !previous_locked) lock_cycles = cycle_count - acquire_start;
    previous_locked = locked;
    if (dut.state == SEARCH_STATE && previous_state != SEARCH_STATE) searches++;
    if ((dut.state == SEARCH_STATE || dut.state == PRESET_STATE) && clk_gate_en)
      gate_open_in_search++;
    if (dut.lost_event) lost_events++;
    previous_state = dut.state;
  end

  // PUMP CODE
  // The chargepump has no enable, so the code is what turns it off. It must
  // read 0 in reset, OFF, SETTLE, PRESET and SEARCH. Sampled 1 ns after the
  // falling edge, where the bench moves rst_n, so an asynchronous reset has
  // already cleared the sequencer.
  int pump_cycles = 0;
  int pump_off_cycles = 0;
  int pump_code_misses = 0;

  always @(negedge ref_clk) begin
    #1.0;
    pump_cycles++;
    if (!pump_en) pump_off_cycles++;
    if (pump_code !== (pump_en ? dut.word_n : 5'd0)
        || (pump_code != 5'd0 && (!rst_n || dut.state <= SEARCH_STATE)))
      pump_code_misses++;
  end

  // START-UP LOCK TIME
  // Reference cycles from the sequencer leaving OFF to locked, the span of
  // the model's lock-cycles figure. Both moments are sampled on the same
  // edges, so the difference is a whole number of periods.
  real settle_entry_ns = 0.0;
  int  startup_lock_cycles = -1;
  logic [3:0] timed_state = '0;
  logic timed_locked = 1'b0;

  always @(posedge ref_clk) begin
    if (dut.state == 4'd1 && timed_state == 4'd0) begin
      settle_entry_ns = $realtime;
      startup_lock_cycles = -1;
    end
    if (locked && !timed_locked && startup_lock_cycles < 0)
      startup_lock_cycles = $rtoi(($realtime - settle_entry_ns) / 20.0 + 0.5);
    timed_state = dut.state;
    timed_locked = locked;
  end

  // W3 DECISIONS

  int w3_delays[3] = '{1, 5, 30};          // cycles from the end of a search to the commit

  // Writes WORD_INT so that its commit pulse starts delay cycles after the
  // call, which must come just after a rising edge. WORD_FRAC is written
  // before.
  task automatic commit_after(input int n, input int delay);
    repeat (delay) @(negedge ref_clk);
    reg_we = 1'b1;
    reg_addr = WORD_INT;
    reg_wdata = 16'(n);
    @(negedge ref_clk);
    reg_we = 1'b0;
    reg_addr = STATUS;
  endtask

  // Writes a hop window register and, in the next cycle, WORD_INT, so the
  // commit pulse follows the window write pulse by one cycle.
  task automatic commit_after_window(input logic [3:0] address, input logic [15:0] window, input int n);
    @(negedge ref_clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = window;
    @(negedge ref_clk);
    reg_addr = WORD_INT;
    reg_wdata = 16'(n);
    @(negedge ref_clk);
    reg_we = 1'b0;
    reg_addr = STATUS;
  endtask

  // Counts from the commit pulse to the decision: the cycles until PRESET
  // (a search), and those in which the pump or the tile gate stays on after
  // the commit. No PRESET within 64 cycles is a kept band.
  task automatic watch_decision(output int decision_cycles, output int open_cycles, output bit searched);
    int cycles;
    do @(posedge ref_clk); while (!dut.word_commit);
    cycles = 0;
    open_cycles = 0;
    searched = 1'b0;
    while (cycles < 64 && !searched) begin
      @(posedge ref_clk);
      cycles++;
      if (dut.state == PRESET_STATE) searched = 1'b1;
      else if (pump_en || clk_gate_en) open_cycles++;
    end
    decision_cycles = searched ? cycles : 1;
  endtask

  // After a kept band: lock in that band, with no search, at the new word
  task automatic w3_kept(input string name, input int band_before, input int searches_before);
    int  cycles;
    real error_ppm, spread_ps, mean_ps;
    wait_lock(LOCK_LIMIT_CYCLES, cycles);
    check({name, " lock in the kept band"}, cycles >= 0 && band == band_before && searches == searches_before,
          $sformatf("locked after %0d cycles in band %0d, band %0d before, %0d searches", cycles, band,
                    band_before, searches - searches_before));
    measure(256, error_ppm, spread_ps, mean_ps);
    check({name, " frequency"}, error_ppm < 50.0 && error_ppm > -50.0,
          $sformatf("%.2f ppm over 256 reference periods at %.4f GHz", error_ppm, target_ghz()));
  endtask

  task automatic w3_decision(input string name, input bit expect_search, input int decision_cycles,
                             input int open_cycles, input bit searched);
    string detail;
    if (searched)
      detail = $sformatf("searched after %0d cycles, %0d cycles with the pump or gate on before it",
                         decision_cycles, open_cycles);
    else
      detail = "kept, no search within 64 cycles";
    check({name, " decision"}, searched == expect_search && decision_cycles <= 1
          && (!searched || open_cycles == 0), detail);
  endtask

  // W2: GAIN OF THE WORD IN USE
  // On every fb edge with the DTC on in fractional mode, the gain in use must
  // equal floor(G 2^16 / (N 2^16 + F)) of the word beside it, where G is the
  // value the divide started from. The bench cannot see that start, so it
  // takes every value the LMS's G has held in the last W2_HISTORY reference
  // periods, the present one included. Outside a calibration burst G holds
  // still and the check is exact. In a burst the word path divides again and
  // again, and the gain in use was started at most two divides and two
  // crossings (about 50 cycles) earlier. The values are read at the fb edge
  // itself, before it updates them, so they are the ones the datapath uses
  // on that edge.

  localparam int W2_HISTORY = 64;
  longint  w2_g_values[$];                 // earlier values of G, newest first
  realtime w2_g_ends[$];                   // when each was replaced
  longint  w2_g_last = -1;
  int      w2_edges = 0;
  int      w2_misses = 0;
  int      w2_commits = 0;
  int      w2_commits_checked = 0;
  int      w2_edges_since_commit = 0;
  bit      w2_commit_checked = 1'b1;
  real     w2_worst_pct = 0.0;

  function automatic longint w2_expected(input longint g, input int n, input int f);
    return (g << 16) / ((longint'(n) << 16) + f);
  endfunction

  always @(dut.g_value) begin
    if (w2_g_last >= 0) begin
      w2_g_values.push_front(w2_g_last);
      w2_g_ends.push_front($realtime);
    end
    w2_g_last = dut.g_value;
    while (w2_g_ends.size() > 0 && w2_g_ends[$] < $realtime - W2_HISTORY * 20.0) begin
      void'(w2_g_values.pop_back());
      void'(w2_g_ends.pop_back());
    end
  end

  always @(posedge ref_clk) begin
    if (dut.word_commit) begin
      w2_commits++;
      w2_edges_since_commit = 0;
      w2_commit_checked = 1'b0;
    end
  end

  always @(posedge fb_clk) begin
    longint gain, expected;
    int     n, f;
    bit     found;
    real    error_pct;
    if (dut.dtc_on_fb && dut.frac_en_fb) begin
      n = dut.fb_n;
      f = dut.fb_f;
      gain = dut.fb_gain;
      expected = w2_expected(dut.g_value, n, f);
      found = expected == gain;
      foreach (w2_g_values[index])
        if (w2_g_ends[index] >= $realtime - W2_HISTORY * 20.0
            && w2_expected(w2_g_values[index], n, f) == gain) found = 1'b1;
      w2_edges++;
      w2_edges_since_commit++;
      if (!w2_commit_checked) begin
        w2_commit_checked = 1'b1;
        w2_commits_checked++;
      end
      if (!found) begin
        error_pct = (real'(gain) / real'(expected) - 1.0) * 100.0;
        if (error_pct > w2_worst_pct || -error_pct > w2_worst_pct)
          w2_worst_pct = error_pct < 0.0 ? -error_pct : error_pct;
        if (w2_misses < 10)
          $display("INFO W2 miss at %.3f us, fb edge %0d after commit %0d: N %0d F 0x%04h gain %0d, G %0d gives %0d (%.2f %%)",
                   $realtime / 1000.0, w2_edges_since_commit, w2_commits, n, f, gain,
                   dut.g_value, expected, error_pct);
        w2_misses++;
      end
    end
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
    return (dut.fb_gain / 64.0 / true_gain - 1.0) * 100.0;
  endfunction

  function automatic real ratio_error_pct();
    return (dut.k_in_use / 64.0 / loop.taps_per_step - 1.0) * 100.0;
  endfunction

  // The band nearest the target in log frequency. Each of the two counts
  // compared is good to 0.8%, so a band 1.6% further than the nearest passes.
  function automatic int expected_band_ok(input int chosen);
    real target, chosen_distance, distance;
    target = target_ghz();
    chosen_distance = $ln(target / loop.band_frequency(chosen));
    if (chosen_distance < 0.0) chosen_distance = -chosen_distance;
    for (int code = 0; code < 16; code++) begin
      distance = $ln(target / loop.band_frequency(code));
      if (distance < 0.0) distance = -distance;
      if (chosen_distance > distance + 0.016) return 0;
    end
    return 1;
  endfunction

  // LOCK AND STEADY STATE

  task automatic check_lock_windows(input string name);
    check({name, " four windows"}, lock_cycles >= 256,
          $sformatf("lock declared %0d reference cycles into acquisition", lock_cycles));
  endtask

  task automatic lock_case(input string name, output bit ok);
    int  cycles;
    real error_ppm, spread_ps, mean_ps, stored, true_band;
    wait_lock(LOCK_LIMIT_CYCLES, cycles);
    ok = (cycles >= 0);
    check({name, " lock"}, ok, $sformatf("locked after %0d reference cycles", cycles));
    if (!ok) return;
    check_lock_windows(name);
    check({name, " band"}, expected_band_ok(band),
          $sformatf("band %0d, %.4f GHz at 0.85 V for a %.4f GHz target", band,
                    loop.band_frequency(band), target_ghz()));
    if (dut.sequencer.window_valid) begin
      stored = dut.sequencer.band_frequency / 128.0 * 0.05;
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
  // Runs calibration after lock and prints the gain error before and after
  // at the case's word. Words with few residues (F = 0x8000 has two) leave G
  // and K free to move together along a line of equal delays, so there the
  // gain is not judged (limit_pct 0) and the detector error's spread is.

  task automatic lms_case(input string name, input int periods, input real limit_pct,
                          input bit expect_failed);
    int  cycles, lost_before, used, held;
    real gain_start, gain_end, ratio_after, threshold_ps;
    logic [15:0] status, gain_word, trim_word;
    wait_lock(LOCK_LIMIT_CYCLES, cycles);
    check({name, " lock"}, cycles >= 0, $sformatf("locked after %0d reference cycles", cycles));
    if (cycles < 0) return;
    gain_start = gain_error_pct();
    lost_before = lost_events;

    // Runs until the flag expected has held for 2048 periods, or to the limit.
    used = 0;
    held = 0;
    while (used < periods && held < 2048) begin
      @(posedge ref_clk);
      used++;
      if (expect_failed ? dut.cal_failed : dut.settled) held++;
      else held = 0;
    end
    gain_end = gain_error_pct();
    ratio_after = ratio_error_pct();
    reg_read(STATUS, status);
    reg_read(DTC_GAIN, gain_word);
    reg_read(TRIM, trim_word);
    $display("INFO %s: DTC gain error at N %0d F %0d: before LMS %.2f %%, after %.2f %% (K %.2f %%, DTC_GAIN %0d, trim %0d, %0d periods)",
             name, word_n, word_f, gain_start, gain_end, ratio_after, gain_word, trim_word, used);
    check({name, " held lock"}, lost_events == lost_before && locked,
          $sformatf("%0d losses of lock during %0d periods", lost_events - lost_before, used));
    if (expect_failed) begin
      check({name, " calibration failed flagged"}, status[2] == 1'b1,
            $sformatf("STATUS 0x%04h, trim %0d", status, trim_word));
    end else begin
      check({name, " calibration"}, status[2] == 1'b0 && status[12] == 1'b1
            && (status[11:8] == CAL_STATE || status[11:8] == LOCKED_STATE),
            $sformatf("STATUS 0x%04h", status));
      threshold_ps = (loop.sampler_offset_ns + (int'(trim_word) - 32) * loop.trim_step_ns) * 1000.0;
      check({name, " trim"}, threshold_ps < 10.0 && threshold_ps > -10.0,
            $sformatf("trim %0d leaves the sampler %.1f ps from the fb edge", trim_word, threshold_ps));
      if (limit_pct > 0.0)
        check({name, " gain after LMS"}, gain_end < limit_pct && gain_end > -limit_pct,
              $sformatf("%.2f %% against %.1f %%", gain_end, limit_pct));
      steady_phase(name, SPREAD_LIMIT_PS);
    end
  endtask

  // CLOCKED FLIP-FLOPS
  // Counts the flip-flops whose clock net gives an edge over the next cycles,
  // with the clock monitor's table of flip-flops by net.

  task automatic count_clocked_flops(input int cycles, output int clocked, output int total);
    foreach (clock_edges[index]) clock_edges[index] = 0;
    clock_counting = 1'b1;
    repeat (cycles) @(posedge ref_clk);
    clock_counting = 1'b0;
    clocked = 0;
    total = 0;
    foreach (clock_edges[index]) begin
      total += clock_flops[index];
      if (clock_edges[index] > 0) clocked += clock_flops[index];
      $display("INFO clock %s: %0d flip-flops, %0d edges in %0d reference cycles",
               clock_names[index], clock_flops[index], clock_edges[index], cycles);
    end
  endtask

  // LMS clock enable, counted as it rises
  int lms_clock_starts = 0;
  always @(posedge dut.lms_clock_enable) lms_clock_starts++;

  task automatic wait_burst_end(input int limit_cycles, output int cycles);
    cycles = 0;
    while ((dut.lms_run || dut.lms_clock_enable || !dut.settled) && cycles < limit_cycles) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  // HOPS

  function automatic int word_int_of(input real word);
    return $rtoi(word);
  endfunction

  function automatic int word_frac_of(input real word);
    return $rtoi((word - $rtoi(word)) * 65536.0 + 0.5) & 16'hFFFF;
  endfunction

  // A hop keeps the band inside HOP_WINDOW below and HOP_WINDOW_UP above the
  // band's frequency at 0.85 V. Within 1.5% of either edge the stored count's
  // resolution allows either answer.
  function automatic int expected_keep(input real new_ghz);
    real band_ghz, distance, window;
    band_ghz = loop.band_frequency(band);
    distance = (new_ghz - band_ghz) / band_ghz;
    window = HOP_WINDOW_UP_FRACTION;
    if (distance < 0.0) begin
      distance = -distance;
      window = HOP_WINDOW_DOWN_FRACTION;
    end
    if (distance < window - 0.015) return 1;
    if (distance > window + 0.015) return 0;
    return 2;
  endfunction

  task automatic hop(input string name, input real new_word);
    int  keep, searches_before, gate_closed, gate_open_before, cycles;
    int  band_before;
    bit  kept;
    real error_ppm, spread_ps, mean_ps, new_ghz;
    new_ghz = 0.05 * new_word;
    keep = expected_keep(new_ghz);
    band_before = band;
    searches_before = searches;
    gate_open_before = gate_open_in_search;
    gate_closed = 0;
    set_word(word_int_of(new_word), word_frac_of(new_word));
    cycles = 0;
    while (!(locked && dut.state != ACQUIRE_STATE) && cycles < LOCK_LIMIT_CYCLES || cycles < 4) begin
      @(posedge ref_clk);
      if (!clk_gate_en) gate_closed++;
      cycles++;
    end
    kept = (searches == searches_before);
    check({name, " band decision"}, keep == 2 || kept == keep,
          $sformatf("%.4f GHz from band %0d (%.4f GHz): %s, expected %s", new_ghz, band_before,
                    loop.band_frequency(band_before), kept ? "kept" : "searched",
                    keep == 2 ? "either" : (keep == 1 ? "kept" : "searched")));
    if (kept)
      check({name, " gate open through the hop"}, gate_closed == 0,
            $sformatf("%0d cycles closed", gate_closed));
    else
      check({name, " gate closed through the search"}, gate_open_in_search == gate_open_before,
            $sformatf("%0d cycles open in preset or search", gate_open_in_search - gate_open_before));
    check({name, " lock"}, locked, $sformatf("locked again after %0d reference cycles", cycles));
    check_lock_windows(name);
    measure(256, error_ppm, spread_ps, mean_ps);
    check({name, " frequency"}, error_ppm < 50.0 && error_ppm > -50.0,
          $sformatf("%.2f ppm over 256 reference periods at %.4f GHz", error_ppm, new_ghz));
    check({name, " vctrl"}, loop.vctrl > 0.5 && loop.vctrl < 1.2,
          $sformatf("%.3f V in band %0d", loop.vctrl, band));
  endtask

  // DTC AND SAMPLER SET-UP

  task automatic set_dtc(input real fine_step_ps, input real offset_ps, input real delay_ns);
    loop.fine_step_ns = fine_step_ps / 1000.0;
    loop.sampler_offset_ns = offset_ps / 1000.0;
    loop.sampler_delay_ns = delay_ns;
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
    count_unknowns("after power-on");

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

    begin : startup_lock_time
      int model_cycles;
      $display("INFO start-up lock time at N 19 F 0xF000: %0d reference cycles from enable to locked",
               startup_lock_cycles);
      $display("lock_time_cycles_measured = %0d", startup_lock_cycles);
      if (!$value$plusargs("lock_time_model=%d", model_cycles)) model_cycles = -1;
      $display("lock_time_cycles_model = %0d", model_cycles);
      check("start-up lock time against the model",
            model_cycles > 0 && startup_lock_cycles >= model_cycles && startup_lock_cycles <= model_cycles + 64,
            $sformatf("%0d cycles measured, %0d in the model", startup_lock_cycles, model_cycles));
    end

    // R2: SAMPLER DELAY, gain starting 3% high
    foreach (r2_words[word_index]) begin
      foreach (r2_delays[delay_index]) begin
        set_dtc(3.1 * 1.03, 0.0, r2_delays[delay_index]);
        start(14, r2_words[word_index], 1'b1, 1'b1);
        lms_case($sformatf("R2 F 0x%04h sampler delay %.2f ns", r2_words[word_index],
                           r2_delays[delay_index]), lms_periods, 0.0, 1'b0);
      end
    end

    // R4: SUCCESSIVE 3% HOPS AND A WORD OUT OF REACH
    set_dtc(3.1, 0.0, 0.3);
    start(14, 16'h8000, 1'b1, 1'b0);
    lock_case("R4 N 14 F 0x8000", ok);
    begin : r4
      real word;
      word = 14.5;
      foreach (r4_steps[step_index]) begin
        word = word * r4_steps[step_index];
        hop($sformatf("R4 hop %0d by %.2f", step_index + 1, r4_steps[step_index]), word);
      end
    end

    // R5: SAMPLER OFFSETS, gain starting 2% high; 150 ps lies beyond the trim
    foreach (r5_offsets[offset_index]) begin
      set_dtc(3.1 * 1.02, r5_offsets[offset_index], 0.3);
      start(19, 16'hF000, 1'b1, 1'b1);
      lms_case($sformatf("R5 sampler offset %.0f ps", r5_offsets[offset_index]), lms_periods, 1.0,
               r5_offsets[offset_index] > 128.0);
    end

    // S4: TRIM LIMIT, continuing from 150 ps
    set_dtc(3.1 * 1.02, 50.0, 0.3);
    lms_case("S4 recovery from the trim limit", lms_periods, 1.0, 1'b0);

    // S4: GAIN LIMITS, a DTC step outside every corner's range and back
    foreach (s4_steps[step_index]) begin
      set_dtc(s4_steps[step_index], 0.0, 0.3);
      start(14, 16'h3C00, 1'b1, 1'b1);
      lms_case($sformatf("S4 gain limit, %.1f ps step", s4_steps[step_index]), lms_periods, 1.0, 1'b1);
      set_dtc(3.1 * 1.03, 0.0, 0.3);
      lms_case($sformatf("S4 recovery from the %.1f ps limit", s4_steps[step_index]),
               lms_periods, 1.0, 1'b0);
    end

    // R6: NEAR-INTEGER WORD, gain 2% high
    set_dtc(3.1 * 1.02, 0.0, 0.3);
    start(19, 655, 1'b1, 1'b1);
    lms_case("R6 N 19 F 655", lms_periods, 1.0, 1'b0);

    // R7: GAIN AFTER A COMMIT
    set_dtc(3.1 * 1.03, 0.0, 0.3);
    start(14, 16'h3C00, 1'b1, 1'b1);
    lms_case("R7 learning at N 14 F 0x3C00", lms_periods, 1.0, 1'b0);
    begin : r7
      real learned, word;
      int  cycles, clocked, total, starts_before;
      string vcd_file;

      // W1: the burst has ended, so only the locked state's flip-flops clock
      wait_burst_end(lms_periods, cycles);
      check("W1 LMS clock gated after settling", !dut.lms_clock_enable && !dut.lms_run && dut.settled
            && locked, $sformatf("enable %0d, run %0d, settled %0d, %0d cycles after the case",
                                 dut.lms_clock_enable, dut.lms_run, dut.settled, cycles));
      if ($value$plusargs("vcd=%s", vcd_file)) begin
        $dumpfile(vcd_file);
        $dumpvars(0, dut);
        count_clocked_flops(512, clocked, total);
        $dumpoff;
        $display("INFO activity of the locked, settled state in %s, 512 reference cycles", vcd_file);
      end else begin
        count_clocked_flops(512, clocked, total);
      end
      check("W1 flip-flops clocked in lock outside a burst", clocked <= 300,
            $sformatf("%0d of %0d", clocked, total));
      $display("flops_clocked_in_lock = %0d", clocked);
      $display("flops_total = %0d", total);

      learned = gain_error_pct();
      starts_before = lms_clock_starts;
      word = (14.0 + 16'h3C00 / 65536.0) * 1.03;
      set_word(word_int_of(word), word_frac_of(word));
      repeat (40) @(posedge ref_clk);
      check("R7 gain after the commit", gain_error_pct() - learned < 0.3 && gain_error_pct() - learned > -0.3,
            $sformatf("%.2f %% at N %0d F %0d, %.2f %% before the commit", gain_error_pct(),
                      word_n, word_f, learned));

      // W1: the hop's re-lock opens a new burst, which ends once settled
      wait_lock(LOCK_LIMIT_CYCLES, cycles);
      cycles = 0;
      while (lms_clock_starts == starts_before && cycles < LOCK_LIMIT_CYCLES) begin
        @(posedge ref_clk);
        cycles++;
      end
      check("W1 LMS clock after the hop", lms_clock_starts > starts_before,
            $sformatf("enable rose %0d times after the commit", lms_clock_starts - starts_before));
      wait_burst_end(2 * lms_periods, cycles);
      check("W1 LMS clock gated after the hop's burst", !dut.lms_clock_enable && dut.settled && locked,
            $sformatf("enable %0d, settled %0d after %0d cycles", dut.lms_clock_enable, dut.settled, cycles));
    end

    // R7: HOP FROM A TWO-RESIDUE WORD
    // At F = 0x8000 G and K may settle anywhere along their line of equal
    // delays, and the next word must still start with the right gain.
    set_dtc(3.1 * 1.03, 0.0, 0.3);
    start(14, 16'h8000, 1'b1, 1'b1);
    lms_case("R7 learning at N 14 F 0x8000", lms_periods, 0.0, 1'b0);
    begin : r7_two_residues
      real learned, word;
      learned = gain_error_pct();
      word = 14.5 * 1.03;
      set_word(word_int_of(word), word_frac_of(word));
      repeat (40) @(posedge ref_clk);
      check("R7 gain after a hop from F 0x8000", gain_error_pct() < 1.0 && gain_error_pct() > -1.0,
            $sformatf("%.2f %% at N %0d F %0d, %.2f %% at F 0x8000", gain_error_pct(),
                      word_n, word_f, learned));
    end

    // T8: FASTEST AND SLOWEST DTC STEP against a start for 3.1 ps
    foreach (t8_steps[step_index]) begin
      set_dtc(t8_steps[step_index], 0.0, 0.3);
      start(14, 16'h3C00, 1'b1, 1'b1);
      lms_case($sformatf("T8 fine step %.2f ps", t8_steps[step_index]), 2 * lms_periods, 1.0, 1'b0);
    end

    // EIGHT RESIDUES AT THE T8 STEPS, then a 3% hop up to a word of many
    // residues. The DTC takes the corner's taps here, because the bench's
    // 33 fine steps a tap at 1.9 ps would let the word see K.
    foreach (t8_steps[step_index]) begin
      set_dtc(t8_steps[step_index], 0.0, 0.3);
      loop.taps_per_step = t8_taps[step_index];
      start(10, 16'hA000, 1'b1, 1'b1);
      lms_case($sformatf("eight residues, fine step %.2f ps", t8_steps[step_index]),
               2 * lms_periods, 0.0, 1'b0);
      begin : eight_residue_hop
        real learned, learned_ratio, word;
        learned = gain_error_pct();
        learned_ratio = ratio_error_pct();
        word = (10.0 + 16'hA000 / 65536.0) * 1.03;
        set_word(word_int_of(word), word_frac_of(word));
        repeat (40) @(posedge ref_clk);
        $display("INFO eight residues, fine step %.2f ps: after LMS gain %.2f %%, K %.2f %%; after the hop to N %0d F %0d gain %.2f %%, K %.2f %%",
                 t8_steps[step_index], learned, learned_ratio, word_n, word_f, gain_error_pct(),
                 ratio_error_pct());
        check($sformatf("eight residues, fine step %.2f ps, gain after the hop", t8_steps[step_index]),
              gain_error_pct() < 1.0 && gain_error_pct() > -1.0,
              $sformatf("%.2f %% at N %0d F %0d, %.2f %% at F 0xA000", gain_error_pct(),
                        word_n, word_f, learned));
      end
      loop.taps_per_step = 33.0;
    end

    // S5: CONSTANT 0.3% ERROR
    set_dtc(3.1, 0.0, 0.3);
    start(16, 16'h2000, 1'b1, 1'b0);
    lock_case("S5 N 16 F 0x2000", ok);
    begin : s5
      searches_before = searches;
      reg_write(STATUS, 16'h000A);
      loop.forced_ghz = target_ghz() * 1.003;
      windows = 0;
      while (locked && windows < 64 * 32) begin
        @(posedge ref_clk);
        windows++;
      end
      check("S5 loss of lock", !locked && windows >= 6 * 64 && windows <= 16 * 64,
            $sformatf("lost after %.1f windows", windows / 64.0));
      loop.forced_ghz = 0.0;
      reg_read(STATUS, data);
      check("S5 lost flag", data[1] && lock_lost, $sformatf("STATUS 0x%04h", data));
      wait_lock(LOCK_LIMIT_CYCLES, cycles);
      check("S5 search rerun and lock", searches == searches_before + 1 && cycles >= 0,
            $sformatf("%0d searches, locked after %0d cycles", searches - searches_before, cycles));
      reg_write(STATUS, 16'h0002);
      reg_read(STATUS, data);
      check("S5 lost flag cleared", !data[1] && !lock_lost, $sformatf("STATUS 0x%04h", data));
    end

    // S6: 3% HOPS AT BOTH ENDS OF THE RANGE
    start(10, 0, 1'b1, 1'b0);
    lock_case("S6 500 MHz", ok);
    hop("S6 500 to 515 MHz", 10.3);
    hop("S6 515 to 500 MHz", 10.0);
    start(19, 16'hFAE1, 1'b1, 1'b0);
    lock_case("S6 999.2 MHz", ok);
    hop("S6 999.2 to 970 MHz", 19.4);
    hop("S6 970 to 999.2 MHz", 19.0 + 16'hFAE1 / 65536.0);

    // W3: COMMITS CLOSE BEHIND A SEARCH AND A HOP WINDOW WRITE
    // From 999.2 MHz a commit of 500 MHz searches again. Its search ends in
    // a band about 500 MHz, and a commit of 999.2 MHz 1, 5 or 30 cycles later
    // must search once more, while a 3% hop at the same delays keeps the new
    // band. A commit one cycle after a window write searches, because the
    // edges are being formed again. Once they are, a narrower HOP_WINDOW_UP
    // turns a 3% hop up into a search, and the default keeps it.
    begin : w3
      int  decision_cycles, open_cycles, searches_before, band_before;
      bit  searched;
      set_dtc(3.1, 0.0, 0.3);
      foreach (w3_delays[delay_index]) begin
        // A far word
        start(19, 16'hFAE1, 1'b1, 1'b0);
        lock_case($sformatf("W3 %0d cycles, 999.2 MHz", w3_delays[delay_index]), ok);
        set_word(10, 0);
        wait (dut.state == SEARCH_STATE);
        reg_write(WORD_FRAC, 16'hFAE1);
        wait (dut.state == ACQUIRE_STATE);
        word_n = 19;
        word_f = 16'hFAE1;
        fork
          commit_after(19, w3_delays[delay_index]);
          watch_decision(decision_cycles, open_cycles, searched);
        join
        w3_decision($sformatf("W3 999.2 MHz %0d cycles after the 500 MHz search", w3_delays[delay_index]),
                    1'b1, decision_cycles, open_cycles, searched);
        lock_case($sformatf("W3 999.2 MHz %0d cycles after a search", w3_delays[delay_index]), ok);

        // A 3% hop
        set_word(10, 0);
        wait (dut.state == SEARCH_STATE);
        reg_write(WORD_FRAC, 16'h4CCD);
        wait (dut.state == ACQUIRE_STATE);
        word_n = 10;
        word_f = 16'h4CCD;
        searches_before = searches;
        band_before = band;
        fork
          commit_after(10, w3_delays[delay_index]);
          watch_decision(decision_cycles, open_cycles, searched);
        join
        w3_decision($sformatf("W3 515 MHz %0d cycles after the 500 MHz search", w3_delays[delay_index]),
                    1'b0, decision_cycles, open_cycles, searched);
        w3_kept($sformatf("W3 515 MHz %0d cycles after a search", w3_delays[delay_index]), band_before,
                searches_before);
      end

      // One cycle after a window write: 725 MHz in band 8, then 3% down
      start(14, 16'h8000, 1'b1, 1'b0);
      lock_case("W3 window write, 725 MHz", ok);
      reg_write(WORD_FRAC, 16'h10A4);
      word_f = 16'h10A4;
      fork
        commit_after_window(HOP_WINDOW, 16'd7864, 14);
        watch_decision(decision_cycles, open_cycles, searched);
      join
      w3_decision("W3 3% hop one cycle after a HOP_WINDOW write", 1'b1, decision_cycles, open_cycles, searched);
      lock_case("W3 703 MHz one cycle after a window write", ok);

      // The edges formed again from a narrower window, then from the default
      reg_write(HOP_WINDOW_UP, 16'd655);
      repeat (40) @(posedge ref_clk);
      reg_write(WORD_FRAC, 16'h8000);
      word_f = 16'h8000;
      fork
        commit_after(14, 0);
        watch_decision(decision_cycles, open_cycles, searched);
      join
      w3_decision("W3 3% hop 40 cycles after a 1% HOP_WINDOW_UP", 1'b1, decision_cycles, open_cycles, searched);
      lock_case("W3 725 MHz after the narrower window", ok);
      reg_write(HOP_WINDOW_UP, 16'd8847);
      repeat (40) @(posedge ref_clk);
      reg_write(WORD_FRAC, 16'hEF5C);
      word_f = 16'hEF5C;
      searches_before = searches;
      band_before = band;
      fork
        commit_after(14, 0);
        watch_decision(decision_cycles, open_cycles, searched);
      join
      w3_decision("W3 3% hop 40 cycles after the default HOP_WINDOW_UP", 1'b0, decision_cycles, open_cycles,
                  searched);
      w3_kept("W3 747 MHz after the default window", band_before, searches_before);
    end

    // SS BAND TABLE: HOPS ACROSS A WIDE BAND STEP AND AT THE LOW END
    foreach (ss_bands_ghz[code]) loop.band_table_ghz[code] = ss_bands_ghz[code];
    loop.kvco_rel = SS_KVCO_REL;
    begin : ss_registers
      logic [15:0] window_down, window_up;
      reg_read(HOP_WINDOW, window_down);
      reg_read(HOP_WINDOW_UP, window_up);
      check("hop window defaults", window_down == 16'd7864 && window_up == 16'd8847,
            $sformatf("HOP_WINDOW %0d, HOP_WINDOW_UP %0d", window_down, window_up));
    end
    start(17, 16'h8000, 1'b1, 1'b0);
    lock_case("ss bands 875 MHz", ok);
    hop("ss bands 875 to 901.2 MHz, 11.2% above band 13", 18.0 + 1638 / 65536.0);
    hop("ss bands 901.2 to 875 MHz", 17.5);
    hop("ss bands 875 to 940 MHz, past band 13's reach", 18.8);
    hop("ss bands 940 to 902 MHz, below band 14", 18.04);
    hop("ss bands 902 to 875 MHz, 9.6% below band 14", 17.5);
    hop("ss bands 875 to 835 MHz, past band 14's reach", 16.7);
    start(10, 0, 1'b1, 1'b0);
    lock_case("ss bands 500 MHz", ok);
    hop("ss bands 500 to 515 MHz", 10.3);
    hop("ss bands 515 to 560 MHz, past band 9's reach", 11.2);
    hop("ss bands 560 to 500 MHz, 6% below band 10", 10.0);
    start(19, 16'hFAE1, 1'b1, 1'b0);
    lock_case("ss bands 999.2 MHz", ok);
    hop("ss bands 999.2 to 970 MHz", 19.4);
    hop("ss bands 970 to 999.2 MHz", 19.0 + 16'hFAE1 / 65536.0);
    foreach (ss_bands_ghz[code]) loop.band_table_ghz[code] = 0.0;
    loop.kvco_rel = 0.45;

    // INTEGER MODE
    start(15, 16'h8000, 1'b0, 1'b1);
    lock_case("integer mode N 15", ok);
    begin : integer_mode
      int code_moves;
      code_moves = 0;
      repeat (256) begin
        @(posedge fb_clk);
        if (ratio != 5'd15 || coarse != 0 || fine != 0) code_moves++;
      end
      check("integer mode codes", code_moves == 0,
            $sformatf("%0d fb edges with a ratio other than 15 or a DTC code", code_moves));
      check("integer mode LMS off", dut.state == LOCKED_STATE && !dut.lms_run,
            $sformatf("state %0d", dut.state));
    end

    // REFUSED WORD
    begin : refused
      searches_before = searches;
      reg_write(WORD_FRAC, 16'h1234);
      foreach (refused_words[word_index]) begin
        reg_write(WORD_INT, refused_words[word_index]);
        reg_read(STATUS, data);
        reg_read(WORD_INT, word_before);
        check($sformatf("refused word 0x%04h", refused_words[word_index]),
              data[3] && word_before == 16'd15 && locked,
              $sformatf("STATUS 0x%04h, WORD_INT %0d", data, word_before));
        reg_write(STATUS, 16'h0008);
      end
      measure(256, error_ppm, spread_ps, mean_ps);
      check("refused word keeps the loop", searches == searches_before && locked
            && error_ppm < 50.0 && error_ppm > -50.0,
            $sformatf("%0d searches, %.2f ppm", searches - searches_before, error_ppm));
      reg_read(STATUS, data);
      check("refused flag cleared", !data[3], $sformatf("STATUS 0x%04h", data));
    end

    // RESET IN MID-SEARCH
    set_dtc(3.1, 0.0, 0.3);
    start(12, 16'h3000, 1'b1, 1'b0);
    wait (dut.state == SEARCH_STATE && dut.sequencer.step == 2'd2);
    hard_reset();
    repeat (2) @(negedge ref_clk);
    count_unknowns("in mid-search");
    check("reset in mid-search: sequencer off", dut.state == 4'd0 && !pump_en && !preset_en
          && !clk_gate_en && !locked, $sformatf("state %0d", dut.state));
    fractional = 1'b1;
    set_word(12, 16'h3000);
    reg_write(CTRL, 16'h0007);
    lock_case("reset in mid-search", ok);

    set_word(17, 0);
    wait (dut.state == SEARCH_STATE && dut.sequencer.step == 2'd1);
    reg_write(CTRL, 16'h0017);
    @(posedge ref_clk);
    #1.0;
    check("soft reset in mid-search", dut.state == 4'd0 || dut.state == 4'd1,
          $sformatf("state %0d", dut.state));
    lock_case("soft reset in mid-search", ok);

    check("W2 gain of the word in use on every fb edge", w2_misses == 0 && w2_commits_checked > 0,
          $sformatf("%0d of %0d fb edges with the DTC on, worst %.2f %%; %0d of %0d commits followed by edges checked",
                    w2_misses, w2_edges, w2_worst_pct, w2_commits_checked, w2_commits));

    check("pump code N while pumping and 0 otherwise", pump_code_misses == 0 && pump_off_cycles > 0
          && pump_off_cycles < pump_cycles,
          $sformatf("%0d of %0d cycles wrong, %0d of them with the pump off", pump_code_misses, pump_cycles,
                    pump_off_cycles));

    $display("SUMMARY failures %0d of %0d checks, %0d listed", failures, checks, listed_misses);
    foreach (misses[index]) $display("MISS %s", misses[index]);
    foreach (listed_found[index]) $display("LISTED MISS %s", listed_found[index]);
    $display("listed_misses = %0d", listed_misses);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
