`timescale 1ns / 1ps

module frac_tb;

  localparam int MAX_EDGES = 12288;
  localparam real FB_PERIOD = 20.0;

  // DUT
  // K and its reciprocal come from the formula for a fixed K, or from
  // grainclk_reciprocal clocked on the falling fb edge, as the LMS clock
  // falls between fb edges in lock.

  logic        fb_clk = 1'b0;
  logic        rst_n;
  logic        frac_en = 1'b0;
  logic [4:0]  n_int = 5'd10;
  logic [15:0] f_frac = '0;
  logic [16:0] gain = '0;
  logic [11:0] k_fixed = '0;
  logic [11:0] k_moving = 12'(33 * 64);
  logic        k_divided = 1'b0;
  logic [11:0] k_ratio;
  logic [7:0]  k_reciprocal;
  logic [11:0] k_in_use;
  logic [7:0]  divided_reciprocal;
  logic        k_current;
  logic [4:0]  ratio;
  logic [4:0]  coarse;
  logic [5:0]  fine;
  logic [15:0] edge_residue;
  logic [5:0]  edge_fine;

  function automatic logic [7:0] reciprocal_of(input logic [11:0] k);
    return k < 12'd1024 ? 8'd255 : 8'(((1 << 18) - 1) / k);
  endfunction

  grainclk_reciprocal reciprocal (
      .clk(!fb_clk), .rst_n, .k_ratio(k_moving), .k_in_use, .k_reciprocal(divided_reciprocal),
      .current(k_current)
  );

  assign k_ratio      = k_divided ? k_in_use : k_fixed;
  assign k_reciprocal = k_divided ? divided_reciprocal : reciprocal_of(k_fixed);

  grainclk_frac dut (
      .fb_clk, .rst_n, .frac_en, .n_int, .f_frac, .gain, .k_ratio, .k_reciprocal,
      .ratio, .coarse, .fine, .edge_residue, .edge_fine
  );

  // RESULTS

  int passed = 0;
  int failed = 0;
  int seed = 1207;
  string case_name;

  task automatic report(input string check, input int violations, input string detail = "");
    if (violations == 0) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: %s, %0d violations %s", case_name, check, violations, detail);
    end
  endtask

  // PER-EDGE LOG
  // Entry j holds the outputs after fb edge j, and the K that the datapath
  // takes at the next edge.

  int  ratio_log[MAX_EDGES];
  int  coarse_log[MAX_EDGES];
  int  fine_log[MAX_EDGES];
  int  residue_log[MAX_EDGES];
  int  edge_fine_log[MAX_EDGES];
  int  k_log[MAX_EDGES];
  bit  mode_log[MAX_EDGES];
  int  unknown_count;

  // Icarus 13 gives a wrong $isunknown on a concatenation, so the outputs
  // are gathered on one net and reduced instead.
  logic [37:0] all_outputs;
  assign all_outputs = {ratio, coarse, fine, edge_residue, edge_fine};

  function automatic bit outputs_unknown();
    return (^all_outputs) === 1'bx;
  endfunction

  // One fb period of 20 ns. The edge lands 2 to 8 ns into it, and the
  // outputs are logged 19 ns into it, after the falling edge has clocked
  // the reciprocal.
  task automatic run_period(input int index, input bit logging);
    real offset;

    offset = ($unsigned($random(seed)) % 6001) / 1000.0 - 3.0;
    #(5.0 + offset) fb_clk = 1'b1;
    #5.0 fb_clk = 1'b0;
    #(9.0 - offset);

    if (logging) begin
      if (outputs_unknown()) unknown_count++;
      ratio_log[index]     = ratio;
      coarse_log[index]    = coarse;
      fine_log[index]      = fine;
      residue_log[index]   = edge_residue;
      edge_fine_log[index] = edge_fine;
      k_log[index]         = k_ratio;
      mode_log[index]      = frac_en;
    end
    #1.0;
  endtask

  // RESET

  function automatic bit reset_values();
    return ratio === n_int && coarse === 0 && fine === 0 && edge_residue === 0 && edge_fine === 0;
  endfunction

  // The asynchronous form drops rst_n in the middle of a period, after the
  // fb edge.
  task automatic apply_reset(input bit asynchronous);
    int wrong = 0;
    int unknown = 0;

    if (asynchronous) begin
      fork
        run_period(0, 1'b0);
        begin
          #12.3 rst_n = 1'b0;
          #0.2;
          if (outputs_unknown()) unknown++;
          if (!reset_values()) wrong++;
        end
      join
    end else begin
      rst_n = 1'b0;
      #0.2;
      if (outputs_unknown()) unknown++;
      if (!reset_values()) wrong++;
      #(FB_PERIOD - 0.2);
    end

    for (int index = 0; index < 2; index++) run_period(index, 1'b0);
    if (outputs_unknown()) unknown++;
    if (!reset_values()) wrong++;
    report("no unknown output in reset", unknown);
    report("reset values", wrong);
    rst_n = 1'b1;
  endtask

  // REFERENCE MODEL
  // Real arithmetic. With the accumulator cleared by reset, fb edge k after
  // release carries the residue frac((k - 2) alpha), and the period ending at
  // divided edge k holds N plus the carry between edges k - 1 and k.

  function automatic real model_residue(input int edge_index, input real alpha);
    real phase;
    if (edge_index < 2) return 0.0;
    phase = (edge_index - 2) * alpha;
    return phase - $floor(phase);
  endfunction

  function automatic int model_carry(input int edge_index, input real alpha);
    if (edge_index < 3) return 0;
    return int'($floor((edge_index - 2) * alpha) - $floor((edge_index - 3) * alpha));
  endfunction

  // The code is r times the gain, held to 1/4096 fine step, split into a tap
  // and a fine part, and the fine part is rounded to the nearest step with
  // halves rounded up. Every value here is exact in a real.
  function automatic real model_product(input real residue, input real gain_steps);
    return $floor(residue * gain_steps * 4096.0) / 4096.0;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic model_code(input real residue, input real gain_steps, input real tap_steps,
                            output int tap, output int fine_count, output bit clamped);
    real code, taps, rest;
    int  whole;

    code = model_product(residue, gain_steps);
    if (tap_steps <= 0.0) begin
      taps = 31.0;
    end else begin
      taps = $floor(code / tap_steps);
      if (code - tap_steps * taps < 0.0) taps = taps - 1.0;
      if (code - tap_steps * taps >= tap_steps) taps = taps + 1.0;
    end
    clamped = taps > 31.0;
    if (clamped) taps = 31.0;
    rest  = code - tap_steps * taps;
    whole = int'($floor(rest + 0.5));
    if (whole > 63) begin
      clamped = 1'b1;
      whole   = 63;
    end
    tap        = int'(taps);
    fine_count = whole;
  endtask

  // The residue of the code after edge j, which edge j + 1 carries. Before
  // the third edge the pipeline holds the code of a zero residue.
  function automatic real code_residue(input int index);
    return index + 1 < 2 ? 0.0 : residue_log[index+1] / 65536.0;
  endfunction

  // CASE
  // Runs a word from reset. Edges from pause_start for pause_length edges
  // run in integer mode.

  task automatic run_case(input string name, input int n_value, input int f_value,
                          input int gain_value, input int k_value, input int edges,
                          input bit expect_clamp, input bit asynchronous_reset = 1'b0,
                          input int pause_start = -1, input int pause_length = 0);
    real alpha, gain_steps, tap_steps, code_error, last_error, phase_step, ratio_sum;
    real largest_error, largest_step;
    int  ratio_errors, residue_errors, code_errors, phase_errors, sum_errors, bound_errors;
    int  step_errors, integer_errors, hold_errors, clamp_count, tap, fine_count, segment_start;
    int  pairing_errors;
    bit  clamped, fresh, last_valid;

    case_name  = name;
    alpha      = f_value / 65536.0;
    gain_steps = gain_value / 64.0;
    tap_steps  = k_value / 64.0;

    n_int     = n_value;
    f_frac    = f_value;
    gain      = gain_value;
    k_fixed   = k_value;
    k_divided = 1'b0;
    frac_en   = (pause_start != 0);
    apply_reset(asynchronous_reset);

    unknown_count = 0;
    for (int index = 0; index < edges; index++) begin
      frac_en = !(pause_start >= 0 && index >= pause_start && index < pause_start + pause_length);
      run_period(index, 1'b1);
    end

    // model checks, up to the first integer-mode edge
    ratio_errors   = 0;
    residue_errors = 0;
    sum_errors     = 0;
    ratio_sum      = 0.0;
    for (int index = 0; index < edges; index++) begin
      fresh = pause_start < 0 || index < pause_start;
      if (fresh && ratio_log[index] != n_value + model_carry(index + 3, alpha)) ratio_errors++;
      if (fresh && index >= 2 && residue_log[index] / 65536.0 != model_residue(index, alpha))
        residue_errors++;
      if (fresh && index >= 1) begin
        ratio_sum += ratio_log[index];
        if (ratio_sum - index * (n_value + alpha) >= 1.0 ||
            ratio_sum - index * (n_value + alpha) <= -1.0)
          sum_errors++;
      end
    end
    report("ratio against model", ratio_errors);
    report("residue against model", residue_errors);
    report("ratio sum within 1 of k(N + alpha)", sum_errors);

    // Code against the residue of the edge it serves. edge_residue follows
    // the accumulator, which stops at a pause and leads the code for three
    // edges after it, so the edges next to a pause are left out.
    code_errors    = 0;
    bound_errors   = 0;
    step_errors    = 0;
    integer_errors = 0;
    clamp_count    = 0;
    largest_error  = 0.0;
    largest_step   = 0.0;
    last_error     = 0.0;
    last_valid     = 1'b0;
    segment_start  = 0;
    for (int index = 0; index + 1 < edges; index++) begin
      if (!mode_log[index]) begin
        last_valid    = 1'b0;
        segment_start = index + 1;
        if (ratio_log[index] != n_value || coarse_log[index] != 0 || fine_log[index] != 0)
          integer_errors++;
        continue;
      end
      if (!mode_log[index + 1] || (segment_start > 0 && index < segment_start + 3)) continue;
      model_code(code_residue(index), gain_steps, tap_steps, tap, fine_count, clamped);
      if (coarse_log[index] != tap || fine_log[index] != fine_count) begin
        code_errors++;
        if (code_errors <= 3)
          $display("  edge %0d: residue %0d, code %0d/%0d, expected %0d/%0d", index,
                   residue_log[index + 1], coarse_log[index], fine_log[index], tap, fine_count);
      end
      if (clamped) begin
        clamp_count++;
        last_valid = 1'b0;
        continue;
      end

      // error of the code against the product it was split from
      code_error = coarse_log[index] * tap_steps + fine_log[index]
                   - model_product(code_residue(index), gain_steps);
      if (code_error <= -0.5 || code_error > 0.5) bound_errors++;
      if (magnitude(code_error) > largest_error) largest_error = magnitude(code_error);
      if (last_valid) begin
        if (magnitude(code_error - last_error) > 1.0) step_errors++;
        if (magnitude(code_error - last_error) > largest_step)
          largest_step = magnitude(code_error - last_error);
      end
      last_error = code_error;
      last_valid = 1'b1;
    end
    report("code against residue", code_errors);

    // the fine count beside edge_residue is the one its edge carried
    pairing_errors = 0;
    for (int index = 1; index < edges; index++)
      if (edge_fine_log[index] != fine_log[index - 1]) pairing_errors++;
    report("fine count paired with its edge", pairing_errors);
    if (expect_clamp)
      report("clamp reached", clamp_count == 0);
    else
      report("clamp not reached", clamp_count);
    report("code error within half a step", bound_errors,
           $sformatf("(largest %0.4f step)", largest_error));
    report("code error step at most one step", step_errors,
           $sformatf("(largest %0.4f step)", largest_step));

    // phase of each fb edge, counted in output cycles: the periods the
    // divider was given plus the DTC residue must advance by N + alpha
    phase_errors  = 0;
    segment_start = 0;
    for (int index = 0; index < edges; index++) begin
      if (!mode_log[index]) begin
        segment_start = index + 1;
        continue;
      end
      if (index >= segment_start + 3) begin
        phase_step = ratio_log[index - 3] - n_value
                     + (residue_log[index] - residue_log[index - 1]) / 65536.0;
        if (phase_step != alpha) phase_errors++;
      end
    end
    report("fb phase advances by N + alpha", phase_errors);

    // The accumulator runs four edges ahead of edge_residue and holds while
    // frac_en is low, so two edges after the pause edge_residue has moved
    // three steps from its value in the first integer-mode period.
    report("integer mode", integer_errors);
    if (pause_start > 0 && pause_start + pause_length + 2 < edges) begin
      hold_errors = residue_log[pause_start + pause_length + 2]
                    != (residue_log[pause_start] + 3 * f_value) % 65536;
      report("accumulator held in integer mode", hold_errors);
    end
    report("no unknown output", unknown_count);
    $display("case %s: %0d edges, code error up to %0.4f step, edge-to-edge %0.4f step", name,
             edges, largest_error, largest_step);
  endtask

  // MOVING K
  // K steps by one LSB at every fb edge, up and down between two limits,
  // while a slow word walks the code through every tap boundary. The
  // datapath takes K and its reciprocal from grainclk_reciprocal, which
  // hands over a new pair every eighth edge. Each code must be the exact
  // split by the K it was paired with, so the fine count may clamp only at
  // the end of its range, at tap 31.

  task automatic run_moving_k(input string name, input int k_low, input int k_high,
                              input int edges);
    int  code_errors, inner_clamps, end_clamps, k_changes, tap, fine_count, missed_boundaries;
    int  fewest;
    int  near_boundary[32];
    int  step;
    real gain_steps, tap_steps, code;
    bit  clamped;

    case_name  = name;
    n_int      = 5'd14;
    f_frac     = 16'd7;
    gain       = 17'h10000;                // 1024 fine steps an output period
    gain_steps = 1024.0;
    k_divided  = 1'b1;
    k_moving   = 12'(k_low);
    frac_en    = 1'b1;
    apply_reset(1'b0);

    unknown_count = 0;
    step          = 1;
    for (int index = 0; index < edges; index++) begin
      run_period(index, 1'b1);
      if (k_moving == 12'(k_high)) step = -1;
      if (k_moving == 12'(k_low)) step = 1;
      k_moving = k_moving + 12'(step);
    end

    code_errors  = 0;
    inner_clamps = 0;
    end_clamps   = 0;
    k_changes    = 0;
    foreach (near_boundary[m]) near_boundary[m] = 0;
    for (int index = 2; index + 1 < edges; index++) begin
      // the code after edge j was split at edge j - 1 with the K taken there
      tap_steps = k_log[index - 2] / 64.0;
      model_code(code_residue(index), gain_steps, tap_steps, tap, fine_count, clamped);
      if (coarse_log[index] != tap || fine_log[index] != fine_count) begin
        code_errors++;
        if (code_errors <= 3)
          $display("  edge %0d: K %0.4f, residue %0d, code %0d/%0d, expected %0d/%0d", index,
                   tap_steps, residue_log[index + 1], coarse_log[index], fine_log[index], tap,
                   fine_count);
      end
      if (fine_log[index] == 63 && coarse_log[index] != 31) inner_clamps++;
      if (fine_log[index] == 63 && coarse_log[index] == 31 && clamped) end_clamps++;
      code = model_product(code_residue(index), gain_steps);
      for (int m = 1; m < 32; m++)
        if (magnitude(code - m * tap_steps) <= 1.0) near_boundary[m]++;
      if (k_log[index] != k_log[index - 1]) k_changes++;
    end
    missed_boundaries = 0;
    fewest            = edges;
    for (int m = 1; m < 32; m++) begin
      if (near_boundary[m] == 0) missed_boundaries++;
      if (near_boundary[m] < fewest) fewest = near_boundary[m];
    end

    report("code against residue with the K it was paired with", code_errors);
    report("fine count clamped below tap 31", inner_clamps);
    report("clamp at the end of the range reached", end_clamps == 0);
    report("codes within a fine step of every tap boundary", missed_boundaries);
    report("K in use changes about every eighth edge", k_changes < edges / 9);
    report("no unknown output", unknown_count);
    $display("case %s: %0d edges, %0d changes of K in use, %0d clamps at tap 31, %0d codes%s", name,
             edges, k_changes, end_clamps, fewest, " or more within a step of each boundary");
  endtask

  // CASES

  int words[7] = '{0, 1, 16'h4000, 16'h8000, 16'hF000, 16'hFFFF, 655};
  int integers[3] = '{10, 15, 19};
  // Fine steps per reference period and per coarse tap, near tt, ff, ss and
  // between ff and tt.
  int steps_per_reference[4] = '{6667, 11111, 4000, 8000};
  int tap_ratios[4] = '{2128, 2528, 1968, 2304};   // 33.25, 39.5, 30.75, 36.0

  int case_index = 0;
  int gain_value;

  initial begin
    case_name = "power-on";
    apply_reset(1'b0);

    foreach (integers[n_index]) begin
      foreach (words[f_index]) begin
        gain_value = int'(64.0 * steps_per_reference[case_index % 4]
                          / (integers[n_index] + words[f_index] / 65536.0));
        run_case($sformatf("N=%0d F=0x%04h", integers[n_index], 16'(words[f_index])),
                 integers[n_index], words[f_index], gain_value, tap_ratios[case_index % 4],
                 2048, 1'b0);
        case_index++;
      end
    end

    run_case("tap clamp", 10, 16'hF000, 17'h1FFFF, 40 * 64, 1024, 1'b1);
    run_case("fine clamp", 14, 16'h8000 + 655, 1100 * 64, 12'hFFF, 1024, 1'b1);
    run_case("zero tap ratio", 12, 16'h4000, 200 * 64, 0, 256, 1'b1);
    run_case("half-step ties", 19, 16'h4000, 334 * 64, 33 * 64, 256, 1'b0);
    run_case("integer mode from reset", 15, 655, 444 * 64, 2112, 256, 1'b0, 1'b0, 0, 256);
    run_case("integer mode pause", 19, 655, 350 * 64, 2128, 1024, 1'b0, 1'b0, 300, 37);
    run_case("reset in mid period", 17, 16'hF000, 223 * 64, 1920, 1024, 1'b0, 1'b1);
    run_moving_k("K moving every edge", 30 * 64, 34 * 64, 9500);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish(0);
  end

endmodule
