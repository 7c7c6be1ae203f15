// Sign-error LMS of the DTC gain and tap ratio, with the sampler trim, on the gated LMS clock.
`timescale 1ns / 1ps

module grainclk_lms #(
    parameter int SETTLED_WINDOWS = 4      // windows the last gear holds before settled, below 16
) (
    input  logic        clk,               // falling ref_clk through the LMS clock gate
    input  logic        rst_n,
    input  logic        run,               // learn, from a reference-domain flop
    input  logic        resume,            // taken as run rises: 1 continues at the last gear
    input  logic [4:0]  n_int,
    input  logic [15:0] f_frac,
    input  logic        sign_in,           // sampler decision, 1 when fb is early
    input  logic [15:0] edge_residue,      // residue of the code in the DTC, 0.16
    input  logic [5:0]  edge_fine,         // fine count of the same code
    output logic [19:0] g_value,           // G, fine steps per reference period, 14.6
    output logic [11:0] k_ratio,           // K, fine steps per coarse tap, 6.6
    output logic [15:0] k_readback,        // K, 6.10
    output logic [5:0]  trim,              // sampler trim code, 32 at mid-scale
    output logic        cal_failed,        // trim or G at a limit
    output logic        settled
);

  // FORMATS AND LIMITS
  // Regressors and replica states have seven fraction bits, r in periods
  // and the fine count in units of 64 fine steps. G and K are the output
  // registers themselves. The start values sit near the typical DTC, and the
  // G range spans the fast and slow corners with about 30% to spare.

  localparam logic [19:0] G_START = 20'(6500) << 6;
  localparam logic [19:0] G_MIN   = 20'(3000) << 6;
  localparam logic [19:0] G_MAX   = 20'(14000) << 6;
  localparam logic [15:0] K_START = 16'(33) << 10;
  localparam logic [15:0] K_MIN   = 16'(20) << 10;
  localparam logic [15:0] K_MAX   = 16'(62) << 10;

  localparam logic [5:0] TRIM_MID = 6'd32;
  localparam int TRIM_COUNT = 16;          // net decisions per trim code

  // Gear g steps G by 2^(3-g) fine steps per unit regressor. A window is 256
  // decisions. The acquisition may take 16 windows, the trim phase 8 and
  // every other gear 4.
  localparam int GEAR_LAST = 9;
  localparam int FIRST_GEAR_WINDOWS = 16;
  localparam int GEAR_WINDOWS = 4;
  localparam int TRIM_WINDOWS = 8;

  // SCHEDULE
  // The step code is the gear, 0 being the acquisition, or one of the codes
  // below. A burst spends its first cycle in a start code.

  localparam logic [3:0] STEP_TRIM         = 4'd10;
  localparam logic [3:0] STEP_START        = 4'd11;
  localparam logic [3:0] STEP_START_RESUME = 4'd12;
  localparam logic [3:0] STEP_IDLE         = 4'd13;

  logic [3:0] step;
  logic       running;                     // run at the last edge
  logic       starting, active, stepping;
  logic       start_step, acquiring, trimming, gearing, learning_step;
  logic [3:0] gear;

  assign starting      = run && !running;
  assign active        = run && running;
  assign start_step    = step == STEP_START || step == STEP_START_RESUME;
  assign acquiring     = step == 4'd0;
  assign trimming      = step == STEP_TRIM;
  assign gearing       = step <= 4'(GEAR_LAST);
  assign learning_step = gearing && !acquiring;
  assign stepping      = active && (gearing || trimming);
  assign gear          = gearing ? step : 4'd0;

  // CAPTURE
  // The decision, and the residue and fine count of the edge it judged, are
  // taken half a period after the fb edge. The update from them has the
  // whole reference period that follows.

  logic       sign_captured;
  logic [5:0] residue_captured;            // top six bits of the residue
  logic [5:0] fine_captured;
  logic [3:0] fine_previous;               // top four bits, enough to tell a tap apart

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sign_captured    <= 1'b0;
      residue_captured <= '0;
      fine_captured    <= '0;
      fine_previous    <= '0;
    end else begin
      sign_captured    <= sign_in;
      residue_captured <= edge_residue[15:10];
      fine_captured    <= edge_fine;
      fine_previous    <= fine_captured[5:2];
    end
  end

  // WORD
  // A word visits the residues c + k 2^z, z being the trailing zeros of F.
  // The spacing code is z - 10 within 0 to 6, 6 for an integer word. It and
  // the replica's gain are registered from the word, so no path from the
  // reference-domain word reaches G or K within the half period, and the
  // update at the edge after a commit still sees the old word.

  logic [2:0] spacing;
  logic [5:0] zeros;                       // F[10 + i:0] is zero
  logic       c_high, c_low;
  logic [8:0] word_coarse;                 // N + alpha, 5.4

  assign word_coarse = {n_int, f_frac[15:12]};
  assign zeros[0]    = f_frac[10:0] == 11'd0;

  for (genvar index = 1; index < 6; index++) begin : zero_run
    assign zeros[index] = zeros[index - 1] && !f_frac[10 + index];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      spacing <= 3'd6;
      c_high  <= 1'b1;
      c_low   <= 1'b1;
    end else begin
      spacing <= {zeros[3], zeros[1] && !zeros[3] || zeros[5],
                  zeros[0] && !zeros[1] || zeros[2] && !zeros[3] || zeros[4] && !zeros[5]};
      c_high  <= word_coarse >= 9'd235;
      c_low   <= word_coarse >= 9'd288 || (word_coarse >= 9'd182 && word_coarse < 9'd235);
    end
  end

  // REGRESSORS
  // The residues' mean follows from the word, so r less that mean is exact
  // and symmetric without a running mean. The fine count is taken less half
  // a tap. Neither needs a mean for the replica, which passes no constant.

  logic [5:0]        spacing_mask;         // 2^(z-10) - 1 in the top six bits of r
  logic signed [7:0] residue_regressor;
  logic signed [7:0] fine_regressor;

  assign spacing_mask = 6'((7'd1 << spacing) - 7'd1);

  assign residue_regressor = $signed({1'b0, residue_captured & ~spacing_mask, 1'b0})
                             + $signed({2'b0, spacing_mask}) - 8'sd63;
  assign fine_regressor    = $signed({1'b0, fine_captured, 1'b0}) - $signed({2'b0, k_readback[15:10]});

  // LOOP REPLICA
  // a(k+1) = a(k) + kp e(k) + ki sum(e), e = x - a, kp = c/64, ki = c/1024.
  // c stands for 39 (N + alpha) / 32 as 2^(3 + h) + 2^(2 + l), chosen from
  // the word, which keeps the replica within -13% and +15% of the loop.
  // Both regressors lie within +-1/2, so the advance stays within +-1 and
  // the sum within +-2 for r and +-4 for the fine count, whose constant
  // the replica has to absorb.

  localparam int S_WIDTH = 10;

  function automatic logic signed [S_WIDTH-1:0] sum_step(input logic signed [S_WIDTH-1:0] sum,
                                                         input logic signed [9:0] error);
    logic signed [S_WIDTH:0] wide;
    wide = (S_WIDTH + 1)'(sum) + (S_WIDTH + 1)'(error);
    if (wide[S_WIDTH] == wide[S_WIDTH-1])
      return S_WIDTH'(wide);
    return wide[S_WIDTH] ? -S_WIDTH'((1 << (S_WIDTH - 1)) - 1) : S_WIDTH'((1 << (S_WIDTH - 1)) - 1);
  endfunction

  // a + (16 e + s) c / 1024, each of the two terms rounded down
  function automatic logic signed [8:0] advance_step(input logic signed [8:0] advance,
                                                     input logic signed [9:0] error,
                                                     input logic signed [S_WIDTH-1:0] sum,
                                                     input logic high, input logic low);
    logic signed [S_WIDTH+4:0] drive;
    drive = ((S_WIDTH + 5)'(error) <<< 4) + (S_WIDTH + 5)'(sum);
    return advance + 9'(drive >>> (high ? 6 : 7)) + 9'(drive >>> (low ? 7 : 8));
  endfunction

  logic signed [7:0] gain_advance, ratio_advance;
  logic signed [8:0] gain_sum;
  logic signed [S_WIDTH-1:0] ratio_sum;
  logic signed [S_WIDTH-1:0] gain_sum_next, ratio_sum_next;
  logic signed [8:0] gain_advance_next, ratio_advance_next;
  logic signed [9:0] gain_filtered, ratio_filtered;

  assign gain_filtered      = 10'(residue_regressor) - 10'(gain_advance);
  assign ratio_filtered     = 10'(fine_regressor) - 10'(ratio_advance);
  assign gain_sum_next      = sum_step(S_WIDTH'(gain_sum), gain_filtered);
  assign ratio_sum_next     = sum_step(ratio_sum, ratio_filtered);
  assign gain_advance_next  = advance_step(9'(gain_advance), gain_filtered, gain_sum_next, c_high, c_low);
  assign ratio_advance_next = advance_step(9'(ratio_advance), ratio_filtered, ratio_sum_next, c_high, c_low);

  function automatic logic signed [7:0] advance_limit(input logic signed [8:0] advance);
    if (advance > 9'sd127) return 8'sd127;
    if (advance < -9'sd127) return -8'sd127;
    return 8'(advance);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_advance  <= '0;
      ratio_advance <= '0;
      gain_sum      <= '0;
      ratio_sum     <= '0;
    end else if (starting) begin
      gain_advance  <= '0;
      ratio_advance <= '0;
      gain_sum      <= '0;
      ratio_sum     <= '0;
    end else if (stepping) begin
      gain_advance  <= advance_limit(gain_advance_next);
      ratio_advance <= advance_limit(ratio_advance_next);
      gain_sum      <= (gain_sum_next > 10'sd255) ? 9'sd255
                     : (gain_sum_next < -10'sd255) ? -9'sd255 : 9'(gain_sum_next);
      ratio_sum     <= ratio_sum_next;
    end
  end

  // TRIM INTEGRATOR
  // Ones mean fb early, so the threshold sits too late and the code goes
  // down. In the trim phase the first reversal of its direction ends it.

  logic signed [4:0] trim_integral;
  logic              trim_at_limit, trim_judged;
  logic              trim_up, trim_down, trim_moves;
  logic              trim_moved, trim_last_up, trim_reversal;

  assign trim_at_limit = trim == 6'd0 || trim == 6'd63;
  assign trim_judged   = trimming || learning_step;
  assign trim_up       = !sign_captured && trim_integral == 5'(TRIM_COUNT - 1);
  assign trim_down     = sign_captured && trim_integral == -5'(TRIM_COUNT - 1);
  assign trim_moves    = (trim_up && trim != 6'd63) || (trim_down && trim != 6'd0);
  assign trim_reversal = trimming && trim_moves && trim_moved && trim_up != trim_last_up;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim          <= TRIM_MID;
      trim_integral <= '0;
      trim_moved    <= 1'b0;
      trim_last_up  <= 1'b0;
    end else if (starting) begin
      trim_integral <= '0;
      trim_moved    <= 1'b0;
    end else if (stepping) begin
      trim_integral <= (trim_up || trim_down) ? 5'sd0
                     : sign_captured ? trim_integral - 5'sd1 : trim_integral + 5'sd1;
      if (trim_moves) begin
        trim         <= trim_up ? trim + 6'd1 : trim - 6'd1;
        trim_moved   <= trimming;
        trim_last_up <= trim_up;
      end
    end
  end

  // K OBSERVABILITY
  // A word of 16 residues or fewer sees K only where its taps do not lie on
  // a line in r, that is where the steps from one residue to the next carry
  // over a tap boundary in more than one way. The residue steps by F, or by
  // F - 1 where it wraps. On a line every step of one kind moves the fine
  // count alike, give or take its rounding, and a step that crosses one more
  // tap moves it by K more. Each pass of 16 decisions compares the fine
  // steps of each kind to 8 fine steps, and K learns while the last pass
  // found two of one kind. Words of 32 residues or more always do.

  logic [7:0]        window_count;
  logic              few_residues, eight_residues;
  logic              ratio_seen, pass_mixed, pass_end;
  logic              wrapped;
  logic signed [6:0] fine_step;
  logic signed [3:0] fine_step_coarse;
  logic signed [3:0] wrapped_step, plain_step;
  logic              wrapped_known, plain_known;
  logic signed [4:0] step_difference;
  logic              step_differs;

  assign few_residues     = spacing >= 3'd2;
  assign eight_residues   = spacing >= 3'd3;
  assign wrapped          = residue_captured[5:2] < f_frac[15:12];
  assign fine_step        = $signed({1'b0, fine_captured}) - $signed({1'b0, fine_previous, 2'b0});
  assign fine_step_coarse = 4'(fine_step >>> 3);
  assign step_difference  = 5'(fine_step_coarse) - 5'(wrapped ? wrapped_step : plain_step);
  assign step_differs     = (wrapped ? wrapped_known : plain_known)
                            && (step_difference > 5'sd1 || step_difference < -5'sd1);
  assign pass_end         = window_count[3:0] == 4'hF;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pass_mixed    <= 1'b0;
      wrapped_known <= 1'b0;
      plain_known   <= 1'b0;
      wrapped_step  <= '0;
      plain_step    <= '0;
      ratio_seen    <= 1'b0;
    end else if (starting || start_step) begin
      pass_mixed    <= 1'b0;
      wrapped_known <= 1'b0;
      plain_known   <= 1'b0;
      ratio_seen    <= spacing != 3'd6 && !few_residues;
    end else if (stepping) begin
      if (wrapped) begin
        wrapped_known <= 1'b1;
        if (!wrapped_known) wrapped_step <= fine_step_coarse;
      end else begin
        plain_known <= 1'b1;
        if (!plain_known) plain_step <= fine_step_coarse;
      end
      if (pass_end) begin
        ratio_seen    <= spacing != 3'd6 && (!few_residues || pass_mixed || step_differs);
        pass_mixed    <= 1'b0;
        wrapped_known <= 1'b0;
        plain_known   <= 1'b0;
      end else if (step_differs) begin
        pass_mixed <= 1'b1;
      end
    end
  end

  // G AND K
  // An early fb edge (sign 1) with a positive filtered regressor means too
  // little delay, so G rises. K moves G along by 192 times its step (G/K,
  // 143 at ss to 266 at ff), which changes only the fine part of the delay.
  // The regressor is shifted before the sign is applied, so early and late
  // decisions move by the same amount. G is clamped at its limits and K
  // learns alone while G is flagged there. Nothing moves while the trim
  // sits at a limit after the acquisition.

  logic [19:0] g_register;
  logic [15:0] k_register;
  logic        g_limit;                    // G flagged at a limit
  logic        learning, ratio_learning, late;

  assign learning       = active && gearing && !(trim_at_limit && trim_judged);
  assign ratio_learning = ratio_seen && (!acquiring || g_limit || !eight_residues);
  assign late           = !sign_captured;

  logic signed [11:0] g_shifted;           // G LSBs, e 2^(2 - gear)
  logic signed [10:0] k_gear, k_shifted;   // K LSBs, e 2^(1 - gear)
  logic signed [15:0] k_share, g_total;
  logic signed [21:0] g_next;
  logic signed [17:0] k_next;

  assign g_shifted = (12'(gain_filtered) <<< 2) >>> gear;
  assign k_gear    = (11'(ratio_filtered) <<< 1) >>> gear;
  assign k_shifted = ratio_learning ? k_gear : 11'sd0;
  assign k_share   = g_limit ? 16'sd0 : (16'(k_shifted) <<< 3) + (16'(k_shifted) <<< 2);
  assign g_total   = 16'(g_shifted) + k_share;
  assign g_next    = $signed({2'b0, g_register}) + (22'(g_total) ^ {22{late}}) + 22'(late);
  assign k_next    = $signed({2'b0, k_register}) + (18'(k_shifted) ^ {18{late}}) + 18'(late);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      g_register <= G_START;
      k_register <= K_START;
    end else if (learning) begin
      g_register <= (g_next >= $signed({2'b0, G_MAX})) ? G_MAX
                  : (g_next <= $signed({2'b0, G_MIN})) ? G_MIN : 20'(g_next);
      k_register <= (k_next >= $signed({2'b0, K_MAX})) ? K_MAX
                  : (k_next <= $signed({2'b0, K_MIN})) ? K_MIN : 16'(k_next);
    end
  end

  assign g_value    = g_register;
  assign k_readback = k_register;
  assign k_ratio    = k_register[15:4];

  // The flag rises when G reaches a limit and falls once G is 64 fine steps
  // inside, so it does not chatter while single updates step off the limit.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      g_limit <= 1'b0;
    else if (g_register == G_MIN || g_register == G_MAX)
      g_limit <= 1'b1;
    else if (g_register[19:6] > 14'd3064 && g_register[19:6] < 14'd13936)
      g_limit <= 1'b0;
  end

  // GEAR SCHEDULE
  // Each window sums the signed G regressor in steps of 1/4 of a period. A
  // window whose sum turns against the previous one at the same gear ends
  // the gear, and so does the last window a gear may take. While G is
  // flagged the calibration goes back to the acquisition, so G leaves the
  // limit with large steps.

  localparam int SUM_WIDTH = 13;           // 256 decisions of at most 10

  logic [3:0]                  windows_in_gear;
  logic signed [SUM_WIDTH-1:0] window_sum, window_sum_next;
  logic                        previous_up;
  logic                        window_end, window_up, reversal, gear_done;

  assign window_sum_next = window_sum + (SUM_WIDTH'(gain_filtered >>> 5) ^ {SUM_WIDTH{late}})
                           + SUM_WIDTH'(late);
  assign window_end      = window_count == 8'hFF;
  assign window_up       = window_sum_next > 0;
  assign reversal        = windows_in_gear != 4'd0 && window_up != previous_up;
  assign gear_done       = reversal || windows_in_gear == 4'((acquiring ? FIRST_GEAR_WINDOWS
                                                                        : GEAR_WINDOWS) - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running         <= 1'b0;
      step            <= STEP_IDLE;
      window_count    <= '0;
      windows_in_gear <= '0;
      window_sum      <= '0;
      previous_up     <= 1'b0;
    end else begin
      running <= run;
      if (starting) begin
        step            <= resume ? STEP_START_RESUME : STEP_START;
        window_count    <= '0;
        windows_in_gear <= '0;
        window_sum      <= '0;
      end else if (!active) begin
        // held between bursts
      end else if (start_step) begin
        step <= (step == STEP_START_RESUME) ? 4'(GEAR_LAST) : 4'd0;
      end else if (trimming) begin
        window_count <= window_count + 8'd1;
        if (window_end)
          windows_in_gear <= windows_in_gear + 4'd1;
        if (trim_reversal || (window_end && windows_in_gear == 4'(TRIM_WINDOWS - 1))) begin
          step            <= 4'd1;
          window_count    <= '0;
          windows_in_gear <= '0;
        end
      end else if (learning && g_limit) begin
        step            <= 4'd0;
        window_count    <= '0;
        windows_in_gear <= '0;
        window_sum      <= '0;
      end else if (learning) begin
        window_count <= window_count + 8'd1;
        window_sum   <= window_end ? '0 : window_sum_next;
        if (window_end) begin
          previous_up <= window_up;
          if (gear_done && acquiring) begin
            step            <= STEP_TRIM;
            window_count    <= '0;
            windows_in_gear <= '0;
          end else if (gear_done && step != 4'(GEAR_LAST)) begin
            step            <= step + 4'd1;
            windows_in_gear <= '0;
          end else if (step != 4'(GEAR_LAST) || windows_in_gear != 4'(SETTLED_WINDOWS)) begin
            windows_in_gear <= windows_in_gear + 4'd1;
          end
        end
      end
    end
  end

  // STATUS

  assign cal_failed = (trim_at_limit && trim_judged) || g_limit;
  assign settled    = step == 4'(GEAR_LAST) && windows_in_gear == 4'(SETTLED_WINDOWS) && !cal_failed;

endmodule
