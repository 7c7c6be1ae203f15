`timescale 1ns / 1ps

module lms_tb;

  localparam real REF_PERIOD_PS = 20000.0;
  localparam real TRIM_STEP_PS = 4.0;
  localparam int  SETTLING_BOUND = 15360;  // reference cycles from enable to the last gear
  localparam int  MEASURE_CYCLES = 2048;
  localparam real CALIBRATION_LIMIT_PS = 1.0;
  localparam real GAIN_LIMIT_PCT = 1.0;

  // DUT

  logic        fb_clk = 1'b0;
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        frac_en = 1'b0;
  logic        lms_enable = 1'b0;
  logic [4:0]  n_int = 5'd19;
  logic [15:0] f_frac = 16'hF000;
  logic        word_load = 1'b0;
  logic        sampler = 1'b0;
  logic [16:0] gain;
  logic [11:0] k_ratio;
  logic [4:0]  ratio;
  logic [4:0]  coarse;
  logic [5:0]  fine;
  logic        sign_captured;
  logic [15:0] residue_captured;
  logic [5:0]  fine_captured;
  logic [15:0] gain_readback;
  logic [15:0] ratio_readback;
  logic [5:0]  trim;
  logic        cal_failed;
  logic        settled;

  grainclk_frac frac (
      .fb_clk, .ref_clk, .rst_n, .frac_en, .n_int, .f_frac, .gain, .k_ratio,
      .sign_in(sampler), .ratio, .coarse, .fine, .sign_captured, .residue_captured,
      .fine_captured
  );

  grainclk_lms dut (
      .fb_clk, .rst_n, .enable(lms_enable), .n_int, .f_frac, .word_load,
      .sign_valid(lms_enable), .sign_in(sign_captured), .residue_in(residue_captured),
      .fine_in(fine_captured), .gain, .k_ratio, .gain_readback, .ratio_readback, .trim,
      .cal_failed, .settled
  );

  // RESULTS

  int    failures = 0;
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

  function automatic real gain_error_pct();
    return 100.0 * (gain_readback / true_gain() - 1.0);
  endfunction

  function automatic real ratio_error_pct();
    return 100.0 * (ratio_readback / 1024.0 / true_ratio - 1.0);
  endfunction

  task automatic run_period();
    real dtc_delay, wanted, exact_fine, noise, threshold, proportional, integral_gain;
    bit  early;

    dtc_delay  = (true_ratio * coarse + fine) * fine_step_ps;
    wanted     = frac.code_residue / 65536.0 * REF_PERIOD_PS / word_value();
    exact_fine = frac.code_residue / 65536.0 * gain / 64.0 - k_ratio / 64.0 * coarse;
    calibration_error = dtc_delay - wanted - (fine - exact_fine) * fine_step_ps;
    detector_error    = dtc_delay - wanted - advance;
    noise     = noise_ps * $dist_normal(seed, 0, 1000) / 1000.0;
    threshold = offset_ps + (int'(trim) - 32) * TRIM_STEP_PS;
    early     = detector_error + noise < threshold;

    proportional  = loop_scale * 0.3587 * word_value() / 19.0;
    integral_gain = loop_scale * 0.02260 * word_value() / 19.0;
    filtered = filtered + 0.634 * (detector_error - filtered);
    integral = integral + filtered;
    advance  = advance + proportional * filtered + integral_gain * integral;

    fork
      begin #5.0 fb_clk = 1'b1; #5.0 fb_clk = 1'b0; end
      begin #5.0 ref_clk = 1'b1; #10.0 ref_clk = 1'b0; end
      begin #5.5 sampler = early; end
    join
    #5.0;
  endtask

  // RUNNING
  // Counters follow the LMS from its enable. A measurement keeps the mean
  // gain and ratio errors and the peak of the calibration error about its
  // mean, which is the part a spur sees; the loop absorbs the mean.

  int  cycles_enabled;
  int  settled_cycle;
  int  failed_cycles;
  real gain_mean, ratio_mean, calibration_peak, detector_peak;
  real calibration_log[MEASURE_CYCLES];

  task automatic run_lms(input int cycles);
    for (int index = 0; index < cycles; index++) begin
      run_period();
      cycles_enabled++;
      if (settled && settled_cycle < 0) settled_cycle = cycles_enabled;
      if (cal_failed) failed_cycles++;
      if (trace && cycles_enabled % 512 == 0)
        $display("    %0d: gear %0d G %0d (%0.3f %%) K %0.3f (%0.2f %%) trim %0d", cycles_enabled,
                 dut.gear, gain_readback, gain_error_pct(), ratio_readback / 1024.0,
                 ratio_error_pct(), trim);
    end
  endtask

  task automatic measure();
    real calibration_sum = 0.0;
    gain_mean        = 0.0;
    ratio_mean       = 0.0;
    calibration_peak = 0.0;
    detector_peak    = 0.0;
    for (int index = 0; index < MEASURE_CYCLES; index++) begin
      run_lms(1);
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
  // start gain and then enables LMS.

  task automatic set_dtc(input real step_ps, input real tap_ratio);
    fine_step_ps = step_ps;
    true_ratio   = tap_ratio;
  endtask

  task automatic start_case(input string name, input real step_ps, input real tap_ratio,
                            input real offset, input int n_value, input int f_value);
    case_name = name;
    set_dtc(step_ps, tap_ratio);
    offset_ps  = offset;
    advance    = 0.0;
    integral   = 0.0;
    filtered   = 0.0;
    lms_enable = 1'b0;
    frac_en    = 1'b0;
    n_int      = n_value;
    f_frac     = f_value;
    rst_n      = 1'b0;
    repeat (2) run_period();
    check("no unknown output in reset", ^{gain, k_ratio, gain_readback, ratio_readback, trim,
          cal_failed, settled} !== 1'bx);
    rst_n     = 1'b1;
    frac_en   = 1'b1;
    word_load = 1'b1;
    run_period();
    word_load = 1'b0;
    repeat (200) run_period();
    $display("case %s: N=%0d F=0x%04h, fine step %0.2f ps, G %0.0f, K %0.2f, offset %0.0f ps",
             name, n_value, 16'(f_value), step_ps, true_gain(), tap_ratio, offset);
    report_before();
    lms_enable     = 1'b1;
    cycles_enabled = 0;
    settled_cycle  = -1;
    failed_cycles  = 0;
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
  endtask

  // CASES

  task automatic converge(input string name, input real step_ps, input real tap_ratio,
                          input real offset, input int n_value, input int f_value,
                          input bit gain_identified = 1'b1);
    start_case(name, step_ps, tap_ratio, offset, n_value, f_value);
    run_lms(SETTLING_BOUND);
    measure();
    report_after();
    check_converged(gain_identified);
  endtask

  // A 3% hop after LMS has settled. The gain must be G/(N + alpha) of the
  // new word within one divide, and the DTC must need no relearning.
  task automatic hop(input string name, input int n_value, input int f_value);
    real wanted_gain, gain_before_pct;
    int  divide_cycles;
    logic [37:0] dividend;

    converge({name, ", first word"}, 3.1, 32.3, 0.0, 19, 16'hF000);
    gain_before_pct = gain_error_pct();
    case_name = name;
    n_int     = n_value;
    f_frac    = f_value;
    word_load = 1'b1;
    run_lms(1);
    word_load = 1'b0;
    divide_cycles = 0;
    dividend = 38'(dut.g_value[27:8]) << 18;
    while (gain != 17'(dividend / {n_int, f_frac}) && divide_cycles < 40) begin
      run_lms(1);
      divide_cycles++;
    end
    wanted_gain = 64.0 * true_gain() / word_value();
    $display({"  gain %0d read %0d cycles after the commit, %0.3f %% from G/(N + alpha) of the",
              " true DTC (gain error %0.3f %% before)"},
             gain, divide_cycles, 100.0 * (gain / wanted_gain - 1.0), gain_before_pct);
    check("gain divided within 20 cycles", divide_cycles <= 20,
          $sformatf("(%0d cycles)", divide_cycles));
    check("gain matches the learned G", magnitude(100.0 * (gain / wanted_gain - 1.0)) <=
          magnitude(gain_before_pct) + 0.1, $sformatf("(gain %0d)", gain));
    measure();
    report_after();
    check("calibration error after the hop", calibration_peak <= CALIBRATION_LIMIT_PS,
          $sformatf("(%0.2f ps)", calibration_peak));
  endtask

  // A case where calibration cannot succeed: the flag must rise and G and K
  // must hold while it stands.
  task automatic fail_case(input string name, input real offset);
    int gain_held, ratio_held, moved;

    start_case(name, 3.1, 32.3, offset, 19, 16'hF000);
    run_lms(4096);
    gain_held  = gain_readback;
    ratio_held = ratio_readback;
    moved      = 0;
    for (int index = 0; index < 4096; index++) begin
      run_lms(1);
      if (gain_readback != gain_held || ratio_readback != ratio_held) moved++;
    end
    $display({"  after LMS: gain error %0.3f %%, ratio error %0.2f %%, trim %0d, cal_failed %0b for",
              " %0d cycles, G or K moved on %0d of 4096 cycles"},
             gain_error_pct(), ratio_error_pct(), trim, cal_failed, failed_cycles, moved);
    check("calibration failure flagged", cal_failed === 1'b1);
    check("trim at its limit", trim == 0 || trim == 63, $sformatf("(trim %0d)", trim));
    check("G and K held while failed", moved == 0, $sformatf("(%0d cycles)", moved));
    check("not settled while failed", settled === 1'b0);
  endtask

  // Recovery from a limit: the first condition drives G or the trim to a
  // limit, the second brings it back within reach.
  task automatic recover(input string name, input real step_ps, input real tap_ratio,
                         input real offset, input real step_after, input real ratio_after,
                         input real offset_after);
    int left_cycle;

    start_case(name, step_ps, tap_ratio, offset, 19, 16'hF000);
    run_lms(SETTLING_BOUND);
    $display("  at the limit: G %0d, trim %0d, cal_failed %0b", gain_readback, trim, cal_failed);
    check("limit reached and flagged", cal_failed === 1'b1);
    check("not settled at the limit", settled === 1'b0);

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
    run_lms(SETTLING_BOUND);
    measure();
    report_after();
    $display("  limit left after %0d cycles", left_cycle);
    check("limit left and flag cleared", left_cycle > 0, $sformatf("(%0d)", left_cycle));
    check_converged(1'b1);
  endtask

  initial begin
    trace = $test$plusargs("trace");
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("noise=%f", noise_ps));
    void'($value$plusargs("loop=%f", loop_scale));
    $display("seed %0d, sampler noise %0.1f ps rms, loop gain %0.2f of the replica's", seed,
             noise_ps, loop_scale);

    // fine step at the corners, start word and a word of many residues at N = 10
    converge("fastest fine step (ff)", 1.9, 39.5, 0.0, 19, 16'hF000);
    converge("slowest fine step (ss)", 4.75, 29.5, 0.0, 19, 16'hF000);
    converge("typical fine step (tt)", 3.1, 32.3, 0.0, 19, 16'hF000);
    converge("fastest fine step at N=10", 1.9, 39.5, 0.0, 10, 16'h4CCD);
    converge("slowest fine step at N=10", 4.75, 29.5, 0.0, 10, 16'h4CCD);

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
