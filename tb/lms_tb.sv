`timescale 1ns / 1ps

module lms_tb;

  localparam real REF_PERIOD_PS = 20000.0;
  localparam real TRIM_STEP_PS = 4.0;
  localparam int  SETTLING_BOUND = 16384;  // 60 windows to the last gear and 4 held there
  localparam int  RESUME_BOUND = 1040;     // 4 windows at the last gear and the start
  localparam int  MEASURE_CYCLES = 2048;
  localparam real CALIBRATION_LIMIT_PS = 1.0;
  localparam real GAIN_LIMIT_PCT = 1.0;
  localparam real RESUME_DRIFT_PCT = 0.25; // G and K moved by a timer burst

  // DUT

  logic        fb_clk = 1'b0;
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        frac_en = 1'b0;
  logic        run = 1'b0;
  logic        resume = 1'b0;
  logic [4:0]  n_int = 5'd19;
  logic [15:0] f_frac = 16'hF000;
  logic        sampler = 1'b0;
  logic [16:0] gain = '0;
  logic [11:0] k_in_use = 12'd2112;
  logic [7:0]  k_reciprocal = 8'd124;
  logic [4:0]  ratio;
  logic [4:0]  coarse;
  logic [5:0]  fine;
  logic [15:0] edge_residue;
  logic [5:0]  edge_fine;
  logic [19:0] g_value;
  logic [11:0] k_ratio;
  logic [15:0] k_readback;
  logic [5:0]  trim;
  logic        cal_failed;
  logic        settled;
  logic        lms_clock;

  grainclk_frac frac (
      .fb_clk, .rst_n, .frac_en, .n_int, .f_frac, .gain, .k_ratio(k_in_use), .k_reciprocal,
      .ratio, .coarse, .fine, .edge_residue, .edge_fine
  );

  grainclk_lms dut (
      .clk(lms_clock), .rst_n, .run, .resume, .n_int, .f_frac, .sign_in(sampler),
      .edge_residue, .edge_fine, .g_value, .k_ratio, .k_readback, .trim, .cal_failed, .settled
  );

  // LMS CLOCK
  // The falling reference edge through a latch gate, as the kit's dlclkp:
  // the enable passes while the reference is high. The gate stays open one
  // cycle after run falls and until the K in use has caught up.

  logic clock_enable = 1'b0;
  logic gate_open = 1'b0;

  always_latch if (ref_clk) gate_open = clock_enable;
  assign lms_clock = !ref_clk && gate_open;

  // K IN USE
  // As grainclk_reciprocal: a divide of eight LMS cycles, after which the K
  // it started from and its reciprocal floor((2^18 - 1) / K) go to the
  // datapath together and the next divide starts from the newest K.

  int          reciprocal_count = 0;
  logic [11:0] k_dividing = 12'd2112;

  function automatic logic [7:0] reciprocal_of(input logic [11:0] k);
    return (k < 12'd1024) ? 8'd255 : 8'(18'h3FFFF / k);
  endfunction

  always @(posedge lms_clock or negedge rst_n) begin
    if (!rst_n) begin
      reciprocal_count <= 0;
      k_dividing       <= 12'd2112;
      k_in_use         <= 12'd2112;
      k_reciprocal     <= reciprocal_of(12'd2112);
    end else begin
      reciprocal_count <= (reciprocal_count + 1) % 8;
      if (reciprocal_count == 7) begin
        k_in_use     <= k_dividing;
        k_reciprocal <= reciprocal_of(k_dividing);
        k_dividing   <= k_ratio;
      end
    end
  end

  // WORD PATH
  // The gain G 64 / (N + alpha) is divided over 20 reference cycles from the
  // G held at its start. A divide starts at every word change and runs again
  // while run is high, and its result switches at an fb edge.

  int          divide_count = 0;
  logic [19:0] divide_g = '0;
  logic [20:0] divide_word = '0;
  bit          word_changed = 1'b0;

  always @(posedge ref_clk) begin
    if (divide_count > 0) begin
      divide_count <= divide_count - 1;
      if (divide_count == 1) gain <= 17'((37'(divide_g) << 16) / divide_word);
    end else if (word_changed || run) begin
      word_changed <= 1'b0;
      divide_g     <= g_value;
      divide_word  <= {n_int, f_frac};
      divide_count <= 20;
    end
  end

  // RESULTS

  int    failures = 0;
  string selection = "";                  // +select= runs the cases whose names contain it
  bit    skipped = 1'b0;

  function automatic bit selected(input string name);
    if (selection == "") return 1'b1;
    for (int index = 0; index + selection.len() <= name.len(); index++)
      if (name.substr(index, index + selection.len() - 1) == selection) return 1'b1;
    return 1'b0;
  endfunction

  string case_name;
  bit    trace = 1'b0;

  task automatic check(input string what, input bit good, input string detail = "");
    if (!good) begin
      failures++;
      $display("MISS %s: %s %s", case_name, what, detail);
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // DTC, SAMPLER AND LOOP
  // The true DTC delays code (tap, fine) by (K tap + fine) fine steps. The
  // divided edge is early by r T_out, so the detector sees the DTC error less
  // the loop's advance. The loop is type II with the filter's 8 MHz pole,
  // crossing over at about 2.7 MHz with 60 degrees at 1 GHz, its gains in
  // proportion to the pump code N. The sampler reads 1 (fb early) when the
  // error plus noise lies below its threshold, which is the offset moved by
  // 4 ps a trim code from mid-scale.

  real fine_step_ps = 3.1;
  real true_ratio = 32.3;
  real offset_ps = 0.0;
  real noise_ps = 2.0;
  real loop_scale = 0.95;
  int  seed = 4321;

  real advance, integral, filtered;
  real detector_error;
  real calibration_error;                  // DTC error less its fine rounding

  function automatic real word_value();
    return n_int + f_frac / 65536.0;
  endfunction

  function automatic real true_gain();
    return REF_PERIOD_PS / fine_step_ps;
  endfunction

  function automatic real learned_gain();
    return g_value / 64.0;
  endfunction

  function automatic real gain_error_pct();
    return 100.0 * (learned_gain() / true_gain() - 1.0);
  endfunction

  function automatic real ratio_error_pct();
    return 100.0 * (k_readback / 1024.0 / true_ratio - 1.0);
  endfunction

  // One reference period. The code and gain the DTC uses at this edge are
  // the datapath's outputs before it, and the residue of that code is its
  // edge_residue just after it.
  task automatic run_period();
    real dtc_delay, wanted, exact_fine, noise, threshold, proportional, integral_gain;
    bit  early;
    int  tap, fine_code;
    real gain_used, tap_used;

    tap       = coarse;
    fine_code = fine;
    gain_used = gain / 64.0;
    tap_used  = k_in_use / 64.0;
    fork
      begin #5.0 fb_clk = 1'b1; #5.0 fb_clk = 1'b0; end
      begin #5.0 ref_clk = 1'b1; #10.0 ref_clk = 1'b0; end
      begin
        #5.1;
        dtc_delay  = (true_ratio * tap + fine_code) * fine_step_ps;
        wanted     = edge_residue / 65536.0 * REF_PERIOD_PS / word_value();
        exact_fine = edge_residue / 65536.0 * gain_used - tap_used * tap;
        calibration_error = dtc_delay - wanted - (fine_code - exact_fine) * fine_step_ps;
        detector_error    = dtc_delay - wanted - advance;
        noise     = noise_ps * $dist_normal(seed, 0, 1000) / 1000.0;
        threshold = offset_ps + (int'(trim) - 32) * TRIM_STEP_PS;
        early     = detector_error + noise < threshold;

        proportional  = loop_scale * 0.3587 * word_value() / 19.0;
        integral_gain = loop_scale * 0.02260 * word_value() / 19.0;
        filtered = filtered + 0.634 * (detector_error - filtered);
        integral = integral + filtered;
        advance  = advance + proportional * filtered + integral_gain * integral;
        #0.4 sampler = early;
      end
    join
    #5.0;
  endtask

  // BURSTS
  // As the sequencer does, a burst ends once settled rises, which it reads
  // only from the third cycle of the burst on, because the LMS holds the
  // last burst's settled until it sees run.

  bit  ends_on_settled = 1'b1;
  bit  run_previous = 1'b0;
  int  burst_cycles = 0;
  int  cycles_enabled;
  int  settled_cycle;
  int  failed_cycles;

  task automatic sequencer_period();
    if (run && ends_on_settled && burst_cycles >= 2 && settled) run = 1'b0;
    clock_enable = run || run_previous || k_in_use != k_ratio;
    run_previous = run;
    burst_cycles = run ? burst_cycles + 1 : 0;
  endtask

  task automatic start_burst(input bit resume_value);
    run            = 1'b1;
    resume         = resume_value;
    burst_cycles   = 0;
    cycles_enabled = 0;
    settled_cycle  = -1;
    failed_cycles  = 0;
  endtask

  task automatic run_lms(input int cycles);
    for (int index = 0; index < cycles; index++) begin
      sequencer_period();
      run_period();
      if (run) cycles_enabled++;
      if (run && settled && burst_cycles >= 2 && settled_cycle < 0) settled_cycle = cycles_enabled;
      if (cal_failed) failed_cycles++;
      if (trace && cycles_enabled % 512 == 0 && run)
        $display("    %0d: step %0d G %0.2f (%0.3f %%) K %0.3f (%0.2f %%) trim %0d seen %0b",
                 cycles_enabled, dut.step, learned_gain(), gain_error_pct(), k_readback / 1024.0,
                 ratio_error_pct(), trim, dut.ratio_seen);
    end
  endtask

  // Runs the burst until settled ends it, or to the bound.
  task automatic run_burst(input int bound);
    while (run && cycles_enabled < bound) run_lms(1);
    run_lms(2);
  endtask

  // MEASUREMENT
  // Runs after a burst, with the LMS clock stopped. It keeps the gain and
  // ratio errors and the peak of the calibration error about its mean,
  // which is the part a spur sees; the loop absorbs the mean.

  real gain_mean, ratio_mean, calibration_peak, detector_peak;
  real calibration_log[MEASURE_CYCLES];
  int  held_moves;

  task automatic measure();
    real calibration_sum = 0.0;
    logic [19:0] g_held;
    logic [15:0] k_held;
    logic [5:0]  trim_held;
    gain_mean        = 0.0;
    ratio_mean       = 0.0;
    calibration_peak = 0.0;
    detector_peak    = 0.0;
    held_moves       = 0;
    g_held           = g_value;
    k_held           = k_readback;
    trim_held        = trim;
    for (int index = 0; index < MEASURE_CYCLES; index++) begin
      run_lms(1);
      if (!run && (g_value != g_held || k_readback != k_held || trim != trim_held)) held_moves++;
      gain_mean  += gain_error_pct() / MEASURE_CYCLES;
      ratio_mean += ratio_error_pct() / MEASURE_CYCLES;
      calibration_log[index] = calibration_error;
      calibration_sum += calibration_error;
      if (magnitude(detector_error) > detector_peak) detector_peak = magnitude(detector_error);
    end
    foreach (calibration_log[index])
      if (magnitude(calibration_log[index] - calibration_sum / MEASURE_CYCLES) > calibration_peak)
        calibration_peak = magnitude(calibration_log[index] - calibration_sum / MEASURE_CYCLES);
  endtask

  task automatic report_before();
    $display("  before LMS: gain error %0.3f %%, ratio error %0.2f %%", gain_error_pct(),
             ratio_error_pct());
  endtask

  task automatic report_after();
    $display({"  after LMS: gain error %0.3f %%, ratio error %0.2f %%, calibration error %0.2f ps,",
              " detector error up to %0.1f ps, trim %0d, settled at %0d, cal_failed for %0d cycles"},
             gain_mean, ratio_mean, calibration_peak, detector_peak, trim, settled_cycle,
             failed_cycles);
  endtask

  // CASE SET-UP
  // Every case starts from reset, takes its word, runs 200 cycles with the
  // start gain and then starts a burst of the whole schedule.

  task automatic set_dtc(input real step_ps, input real tap_ratio);
    fine_step_ps = step_ps;
    true_ratio   = tap_ratio;
  endtask

  task automatic set_word(input int n_value, input int f_value);
    n_int        = n_value;
    f_frac       = f_value;
    word_changed = 1'b1;
  endtask

  task automatic start_case(input string name, input real step_ps, input real tap_ratio,
                            input real offset, input int n_value, input int f_value);
    case_name = name;
    set_dtc(step_ps, tap_ratio);
    offset_ps = offset;
    advance   = 0.0;
    integral  = 0.0;
    filtered  = 0.0;
    run       = 1'b0;
    frac_en   = 1'b0;
    rst_n     = 1'b0;
    ends_on_settled = 1'b1;
    repeat (2) run_period();
    check("no unknown output in reset", ^{g_value, k_ratio, k_readback, trim, cal_failed,
          settled} !== 1'bx);
    rst_n   = 1'b1;
    frac_en = 1'b1;
    set_word(n_value, f_value);
    run_lms(200);
    $display("case %s: N=%0d F=0x%04h, fine step %0.2f ps, G %0.0f, K %0.2f, offset %0.0f ps",
             name, n_value, 16'(f_value), step_ps, true_gain(), tap_ratio, offset);
    report_before();
    start_burst(1'b0);
  endtask

  task automatic check_converged(input bit gain_identified);
    check("settled within the bound", settled_cycle > 0 && settled_cycle <= SETTLING_BOUND,
          $sformatf("(settled at %0d)", settled_cycle));
    check("calibration error after LMS", calibration_peak <= CALIBRATION_LIMIT_PS,
          $sformatf("(%0.2f ps)", calibration_peak));
    if (gain_identified)
      check("gain error after LMS", magnitude(gain_mean) <= GAIN_LIMIT_PCT,
            $sformatf("(%0.3f %%)", gain_mean));
    check("no calibration failure", !cal_failed && failed_cycles == 0,
          $sformatf("(%0d cycles)", failed_cycles));
    check("G, K and trim held between bursts", held_moves == 0,
          $sformatf("(%0d cycles moved)", held_moves));
  endtask

  // A burst on the timer: it continues at the last gear, must settle after
  // its windows there and leaves G and K where they were.
  task automatic timer_burst();
    real gain_before, ratio_before;
    if (skipped) return;
    gain_before  = gain_error_pct();
    ratio_before = ratio_error_pct();
    start_burst(1'b1);
    run_burst(2 * RESUME_BOUND);
    $display("  timer burst: settled at %0d, gain error %0.3f %% to %0.3f %%, ratio error %0.2f %% to %0.2f %%",
             settled_cycle, gain_before, gain_error_pct(), ratio_before, ratio_error_pct());
    check("timer burst settled", settled_cycle > 0 && settled_cycle <= RESUME_BOUND,
          $sformatf("(settled at %0d)", settled_cycle));
    check("timer burst keeps G and K",
          magnitude(gain_error_pct() - gain_before) <= RESUME_DRIFT_PCT
          && magnitude(ratio_error_pct() - ratio_before) <= RESUME_DRIFT_PCT
          && magnitude(gain_error_pct()) <= GAIN_LIMIT_PCT);
  endtask

  // CASES

  task automatic converge(input string name, input real step_ps, input real tap_ratio,
                          input real offset, input int n_value, input int f_value,
                          input bit gain_identified = 1'b1);
    skipped = !selected(name);
    if (skipped) return;
    start_case(name, step_ps, tap_ratio, offset, n_value, f_value);
    run_burst(SETTLING_BOUND);
    measure();
    report_after();
    check_converged(gain_identified);
  endtask

  // A 3% hop after LMS has settled. The word path forms the new gain from
  // the learned G, so the DTC must need no relearning; the burst after the
  // hop's re-lock then runs the whole schedule.
  task automatic hop(input string name, input int n_value, input int f_value);
    if (!selected(name)) return;
    converge({name, ", first word"}, 3.1, 32.3, 0.0, 19, 16'hF000);
    timer_burst();
    case_name = name;
    set_word(n_value, f_value);
    run_lms(64);
    measure();
    $display("  after the commit, G and K as learned at the first word:");
    report_after();
    check("calibration error after the hop", calibration_peak <= CALIBRATION_LIMIT_PS,
          $sformatf("(%0.2f ps)", calibration_peak));
    start_burst(1'b0);
    run_burst(SETTLING_BOUND);
    measure();
    $display("  after the burst at the new word:");
    report_after();
    check_converged(1'b1);
  endtask

  // A case where calibration cannot succeed: the flag must rise and G and K
  // must hold while it stands. The burst stays open, as the sequencer keeps it.
  task automatic fail_case(input string name, input real offset);
    int g_held, k_held, moved;
    if (!selected(name)) return;

    start_case(name, 3.1, 32.3, offset, 19, 16'hF000);
    while (!cal_failed && cycles_enabled < SETTLING_BOUND) run_lms(1);
    $display("  flagged after %0d cycles", cycles_enabled);
    g_held = g_value;
    k_held = k_readback;
    moved  = 0;
    for (int index = 0; index < 4096; index++) begin
      run_lms(1);
      if (g_value != g_held || k_readback != k_held) moved++;
    end
    $display({"  after LMS: gain error %0.3f %%, ratio error %0.2f %%, trim %0d, cal_failed %0b for",
              " %0d cycles, G or K moved on %0d of 4096 cycles"},
             gain_error_pct(), ratio_error_pct(), trim, cal_failed, failed_cycles, moved);
    check("calibration failure flagged", cal_failed === 1'b1);
    check("trim at its limit", trim == 0 || trim == 63, $sformatf("(trim %0d)", trim));
    check("G and K held while failed", moved == 0, $sformatf("(%0d cycles)", moved));
    check("not settled while failed", settled === 1'b0 && run);
  endtask

  // Recovery from a limit: the first condition drives G or the trim to a
  // limit, the second brings it back within reach while the burst is open.
  task automatic recover(input string name, input real step_ps, input real tap_ratio,
                         input real offset, input real step_after, input real ratio_after,
                         input real offset_after);
    int left_cycle;
    if (!selected(name)) return;

    start_case(name, step_ps, tap_ratio, offset, 19, 16'hF000);
    run_burst(SETTLING_BOUND);
    $display("  at the limit: G %0.1f, trim %0d, cal_failed %0b", learned_gain(), trim, cal_failed);
    check("limit reached and flagged", cal_failed === 1'b1);
    check("not settled at the limit", settled === 1'b0 && run);

    set_dtc(step_after, ratio_after);
    offset_ps = offset_after;
    $display("  condition moved: fine step %0.2f ps, G %0.0f, K %0.2f, offset %0.0f ps", step_after,
             true_gain(), ratio_after, offset_after);
    cycles_enabled = 0;
    settled_cycle  = -1;
    left_cycle     = -1;
    while (cal_failed && cycles_enabled < SETTLING_BOUND) run_lms(1);
    left_cycle    = cal_failed ? -1 : cycles_enabled;
    failed_cycles = 0;
    cycles_enabled = 0;
    run_burst(SETTLING_BOUND);
    measure();
    report_after();
    $display("  limit left after %0d cycles", left_cycle);
    check("limit left and flag cleared", left_cycle > 0, $sformatf("(%0d)", left_cycle));
    check_converged(1'b1);
  endtask

  initial begin
    trace = $test$plusargs("trace");
    void'($value$plusargs("select=%s", selection));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("noise=%f", noise_ps));
    void'($value$plusargs("loop=%f", loop_scale));
    $display("seed %0d, sampler noise %0.1f ps rms, loop gain %0.2f of the replica's", seed,
             noise_ps, loop_scale);

    // fine step at the corners, start word and a word of many residues at N = 10
    converge("fastest fine step (ff)", 1.9, 39.5, 0.0, 19, 16'hF000);
    timer_burst();
    converge("slowest fine step (ss)", 4.75, 29.5, 0.0, 19, 16'hF000);
    timer_burst();
    converge("typical fine step (tt)", 3.1, 32.3, 0.0, 19, 16'hF000);
    converge("fastest fine step at N=10", 1.9, 39.5, 0.0, 10, 16'h4CCD);
    timer_burst();
    converge("slowest fine step at N=10", 4.75, 29.5, 0.0, 10, 16'h4CCD);
    timer_burst();

    // a word whose two residues cannot tell G from K
    converge("two residues (ff)", 1.9, 39.5, 0.0, 10, 16'h8000, 1'b0);

    // fractional offset inside the loop bandwidth, gain high and low
    converge("near-integer word, gain high", 3.3, 32.3, 0.0, 19, 655);
    converge("near-integer word, gain low", 2.9, 32.3, 0.0, 19, 655);

    // a 3% hop down from 996.9 MHz
    hop("hop", 19, 16'h5700);

    // sampler offsets
    converge("sampler offset 50 ps", 3.1, 32.3, 50.0, 19, 16'hF000);
    converge("sampler offset 110 ps", 3.1, 32.3, 110.0, 19, 16'hF000);
    converge("slowest fine step, offset 110 ps", 4.75, 29.5, 110.0, 19, 16'hF000);
    converge("fastest fine step, offset -110 ps", 1.9, 39.5, -110.0, 19, 16'hF000);
    fail_case("sampler offset 150 ps", 150.0);

    // recovery from each limit
    recover("G at its upper limit", 1.3, 45.0, 0.0, 1.9, 39.5, 0.0);
    recover("G at its lower limit", 7.5, 25.0, 0.0, 4.75, 29.5, 0.0);
    recover("trim at its lower limit", 3.1, 32.3, 150.0, 3.1, 32.3, 50.0);
    recover("trim at its upper limit", 3.1, 32.3, -150.0, 3.1, 32.3, -50.0);

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1);
    $finish(0);
  end

endmodule
