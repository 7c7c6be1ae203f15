`timescale 1ns / 1ps

module word_tb;

  // CLOCKS
  // The fb clock runs on its own period with a little jitter, at times near
  // the rising reference edge as in lock and at times at the 10 ns of band
  // search.

  logic ref_clk = 1'b0;
  logic fb_clk = 1'b0;
  logic rst_n = 1'b0;
  real  fb_half_ns = 10.3;
  int   seed = 7;

  always #10.0 ref_clk = ~ref_clk;

  always begin
    #(fb_half_ns + ($urandom(seed) % 100) * 0.002);
    fb_clk = ~fb_clk;
  end

  // DUT

  logic [4:0]  word_n = 5'd10;
  logic [15:0] word_f = '0;
  logic        word_commit = 1'b0;
  logic        word_refresh = 1'b0;
  logic        lms_run = 1'b0;
  logic [19:0] g_value = 20'(6500 * 64);
  logic        word_ready;
  logic [4:0]  fb_n;
  logic [15:0] fb_f;
  logic [16:0] fb_gain;

  grainclk_word dut (
      .ref_clk, .rst_n,
      .word_n, .word_f, .word_commit, .word_refresh, .lms_run, .g_value, .word_ready,
      .fb_clk, .fb_rst_n(rst_n), .fb_n, .fb_f, .fb_gain
  );

  // RESULTS

  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) begin
      $display("PASS %s: %s", name, detail);
    end else begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  function automatic longint expected_gain(input longint g, input int n, input int f);
    return (g << 16) / ((longint'(n) << 16) + f);
  endfunction

  // G HISTORY
  // G as the LMS holds it, one value a reference cycle, newest first. A gain
  // in use may come from any G held in the last HISTORY_CYCLES, which covers
  // a divide, a crossing and the divide before it.

  localparam int HISTORY_CYCLES = 64;
  longint g_history[$];
  bit     g_moves = 1'b0;                  // the bench's LMS steps G at every falling edge

  always @(negedge ref_clk) begin
    if (g_moves && lms_run) g_value <= 20'(int'(g_value) + ($urandom(seed) % 129) - 64);
  end

  always @(posedge ref_clk) begin
    g_history.push_front(g_value);
    if (g_history.size() > HISTORY_CYCLES) void'(g_history.pop_back());
  end

  function automatic bit gain_from_recent_g(input int n, input int f, input int gain);
    foreach (g_history[index])
      if (expected_gain(g_history[index], n, f) == gain) return 1'b1;
    return 1'b0;
  endfunction

  // FB EDGE MONITOR
  // Every fb edge after the first divide must see a gain formed from the
  // word beside it. An edge where N or F changes and the gain does not
  // belong to the new word counts as a torn switch.

  logic [4:0]  seen_n = 5'd10;
  logic [15:0] seen_f = '0;
  logic [16:0] seen_gain = '0;
  bit          monitoring = 1'b0;
  int          fb_edges = 0;
  int          word_switches = 0;
  int          torn_edges = 0;
  int          mismatched_edges = 0;

  always @(posedge fb_clk) begin
    #0.5;
    if (monitoring) begin
      fb_edges++;
      if (fb_n != seen_n || fb_f != seen_f) begin
        word_switches++;
        if (!gain_from_recent_g(fb_n, fb_f, fb_gain)) torn_edges++;
      end
      if (!gain_from_recent_g(fb_n, fb_f, fb_gain)) begin
        if (mismatched_edges < 5)
          $display("INFO edge at %.1f ns: N %0d F 0x%04h gain %0d, expected %0d from G %0d",
                   $realtime, fb_n, fb_f, fb_gain, expected_gain(g_value, fb_n, fb_f), g_value);
        mismatched_edges++;
      end
    end
    seen_n = fb_n;
    seen_f = fb_f;
    seen_gain = fb_gain;
  end

  // CLOCK MONITORS

  int word_clock_edges = 0;
  int load_clock_edges = 0;
  int sends = 0;

  always @(posedge dut.word_clock) if (rst_n) word_clock_edges++;
  always @(posedge dut.crossing.load_clock) if (rst_n) load_clock_edges++;
  always @(dut.crossing.request) if (rst_n) sends++;

  // STIMULUS

  int  f_values[6] = '{0, 16'h8000, 16'h3C00, 16'hA000, 655, 16'hFFFF};
  int  g_values[4] = '{3000 * 64, 6500 * 64, 14000 * 64, 20'hFFFFF};
  real fb_halves[3] = '{10.0, 5.0, 7.9};

  task automatic commit(input int n, input int f);
    @(negedge ref_clk);
    word_n = 5'(n);
    word_f = 16'(f);
    word_commit = 1'b1;
    @(negedge ref_clk);
    word_commit = 1'b0;
  endtask

  task automatic refresh();
    @(negedge ref_clk);
    word_refresh = 1'b1;
    @(negedge ref_clk);
    word_refresh = 1'b0;
  endtask

  task automatic wait_ready(output int cycles);
    cycles = 0;
    @(posedge ref_clk);
    while (!word_ready && cycles < 200) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  // The fb side holds exactly the running word and the gain of the G now held.
  task automatic check_word_in_use(input string name);
    longint expected;
    repeat (4) @(posedge fb_clk);
    #0.5;
    expected = expected_gain(g_value, word_n, word_f);
    check(name, fb_n == word_n && fb_f == word_f && fb_gain == expected,
          $sformatf("N %0d F 0x%04h gain %0d, expected N %0d F 0x%04h gain %0d (G %0d)",
                    fb_n, fb_f, fb_gain, word_n, word_f, expected, g_value));
  endtask

  // CASES

  initial begin
    int cycles, edges_before, loads_before;

    if ($value$plusargs("seed=%d", seed)) $display("INFO seed %0d", seed);
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;

    // RESET: the reset word gets its gain without a request
    wait_ready(cycles);
    check("reset word ready", word_ready && cycles < 40, $sformatf("%0d cycles", cycles));
    check_word_in_use("reset word gain");
    monitoring = 1'b1;

    // IDLE: no clock in the word path or at the fb side's registers
    edges_before = word_clock_edges;
    loads_before = load_clock_edges;
    repeat (200) @(posedge ref_clk);
    check("idle word clock", word_clock_edges == edges_before,
          $sformatf("%0d edges in 200 cycles", word_clock_edges - edges_before));
    check("idle load clock", load_clock_edges == loads_before,
          $sformatf("%0d edges in 200 cycles", load_clock_edges - loads_before));

    // COMMITS: every N, F from few to many residues, G over its range, the
    // fb clock near the rising reference edge and at band search's 10 ns
    begin : commits
      int words, wrong, slowest;
      words = 0;
      wrong = 0;
      slowest = 0;
      foreach (fb_halves[clock_index]) begin
        fb_half_ns = fb_halves[clock_index];
        foreach (g_values[g_index]) begin
          @(negedge ref_clk);
          g_value = 20'(g_values[g_index]);
          refresh();
          wait_ready(cycles);
          for (int n = 10; n <= 19; n++) begin
            foreach (f_values[f_index]) begin
              commit(n, f_values[f_index] ^ ($urandom(seed) & 16'h00FF));
              wait_ready(cycles);
              if (cycles > slowest) slowest = cycles;
              repeat (4) @(posedge fb_clk);
              #0.5;
              words++;
              if (fb_n != word_n || fb_f != word_f
                  || fb_gain != expected_gain(g_value, word_n, word_f)) begin
                wrong++;
                if (wrong < 5)
                  $display("INFO wrong word: N %0d F 0x%04h gain %0d, expected N %0d F 0x%04h gain %0d",
                           fb_n, fb_f, fb_gain, word_n, word_f, expected_gain(g_value, word_n, word_f));
              end
            end
          end
        end
      end
      check("commits: word and gain to the bit", wrong == 0,
            $sformatf("%0d of %0d words wrong", wrong, words));
      check("commits: ready within 30 cycles", slowest <= 30,
            $sformatf("slowest %0d cycles from commit to word_ready", slowest));
    end
    fb_half_ns = 10.3;

    // COMMITS IN A BURST: 1 to 30 cycles apart, so they land in the divide
    // and in the crossing; only the last word must remain
    begin : close_commits
      for (int trial = 0; trial < 200; trial++) begin
        int n, f, gap;
        n = 10 + $urandom(seed) % 10;
        f = $urandom(seed) & 16'hFFFF;
        gap = 1 + $urandom(seed) % 30;
        commit(n, f);
        repeat (gap - 1) @(negedge ref_clk);
      end
      wait_ready(cycles);
      check_word_in_use("close commits: last word in use");
    end

    // READY: low from a commit until the fb side holds the word and gain
    begin : ready_rule
      int early;
      early = 0;
      for (int trial = 0; trial < 50; trial++) begin
        commit(10 + $urandom(seed) % 10, $urandom(seed) & 16'hFFFF);
        #0.5;
        if (word_ready) early++;
        while (!word_ready) @(posedge ref_clk);
        #0.5;
        if (fb_n != word_n || fb_f != word_f || fb_gain != expected_gain(g_value, word_n, word_f))
          early++;
        repeat ($urandom(seed) % 8) @(posedge ref_clk);
      end
      check("word_ready only with the word and its gain in use", early == 0,
            $sformatf("%0d of 50 commits with word_ready early", early));
    end

    // REFRESH: G moved while idle, as after a soft reset of the LMS
    @(negedge ref_clk);
    g_value = 20'(5200 * 64 + 17);
    refresh();
    wait_ready(cycles);
    check_word_in_use("refresh: gain of the new G");

    // LMS BURST: G moves at every falling edge while lms_run is high; the
    // gains follow it, word_ready stays high, and the first divide after the
    // burst takes the G that is left
    begin : burst
      int drops, new_gains, after_cycles;
      logic [16:0] gain_before;
      drops = 0;
      new_gains = 0;
      after_cycles = 0;
      commit(14, 16'h8000);
      wait_ready(cycles);
      g_moves = 1'b1;
      @(posedge ref_clk);
      lms_run <= 1'b1;
      gain_before = fb_gain;
      repeat (2000) begin
        @(posedge ref_clk);
        if (!word_ready) drops++;
        if (fb_gain != gain_before) new_gains++;
        gain_before = fb_gain;
      end
      lms_run <= 1'b0;
      check("burst: word_ready held", drops == 0, $sformatf("low in %0d cycles", drops));
      check("burst: gain follows G", new_gains > 40,
            $sformatf("%0d new gains in 2000 cycles", new_gains));
      while (fb_gain != expected_gain(g_value, word_n, word_f) && after_cycles < 200) begin
        @(posedge ref_clk);
        after_cycles++;
      end
      g_moves = 1'b0;
      check("burst: gain of the final G", fb_gain == expected_gain(g_value, word_n, word_f)
            && after_cycles < 60,
            $sformatf("gain %0d for G %0d after %0d cycles", fb_gain, g_value, after_cycles));
      repeat (5) @(posedge ref_clk);
      edges_before = word_clock_edges;
      repeat (100) @(posedge ref_clk);
      check("burst: word clock stops", word_clock_edges == edges_before,
            $sformatf("%0d edges in 100 cycles from 5 after the last gain", word_clock_edges - edges_before));
      check_word_in_use("burst: gain in use");
    end

    // A COMMIT DURING A BURST
    begin : burst_commit
      g_moves = 1'b1;
      @(posedge ref_clk);
      lms_run <= 1'b1;
      repeat (37) @(posedge ref_clk);
      commit(17, 16'h1234);
      wait_ready(cycles);
      check("burst commit: ready", cycles <= 30, $sformatf("%0d cycles", cycles));
      #0.5;
      check("burst commit: word in use", fb_n == 5'd17 && fb_f == 16'h1234
            && gain_from_recent_g(17, 16'h1234, fb_gain),
            $sformatf("N %0d F 0x%04h gain %0d", fb_n, fb_f, fb_gain));
      repeat (300) @(posedge ref_clk);
      lms_run <= 1'b0;
      repeat (60) @(posedge ref_clk);
      g_moves = 1'b0;
      check_word_in_use("burst commit: gain of the final G");
    end

    // LOADS: one edge of the fb side's clock for each word sent
    repeat (10) @(posedge ref_clk);
    check("fb side clocked only to load", load_clock_edges == sends,
          $sformatf("%0d load clock edges for %0d words sent", load_clock_edges, sends));

    // ONE EDGE
    monitoring = 1'b0;
    check("N, F and gain switch on one fb edge", torn_edges == 0 && word_switches > 100,
          $sformatf("%0d torn of %0d switches over %0d fb edges", torn_edges, word_switches, fb_edges));
    check("gain of the word in use on every fb edge", mismatched_edges == 0,
          $sformatf("%0d of %0d fb edges", mismatched_edges, fb_edges));

    // RESET DURING A CROSSING
    commit(19, 16'hFFFF);
    repeat (19) @(posedge ref_clk);
    #1.0;
    rst_n = 1'b0;
    #30.0;
    check("reset: reset word", fb_n == 5'd10 && fb_f == 16'd0 && fb_gain == 17'd0 && !word_ready,
          $sformatf("N %0d F 0x%04h gain %0d ready %0d", fb_n, fb_f, fb_gain, word_ready));
    @(negedge ref_clk);
    rst_n = 1'b1;
    word_n = 5'd10;
    word_f = '0;
    wait_ready(cycles);
    check_word_in_use("reset: reset word gain");

    $display("SUMMARY failures %0d of %0d checks", failures, checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Bounded by reference cycles
  initial begin
    repeat (400000) @(posedge ref_clk);
    $display("FAIL word bench did not finish");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
