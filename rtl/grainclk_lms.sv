// Sign-error LMS of the DTC gain and tap ratio, with the sampler trim, in the fb domain.
`timescale 1ns / 1ps

module grainclk_lms (
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        enable,            // LMS on, synchronised to fb_clk
    input  logic [4:0]  n_int,
    input  logic [15:0] f_frac,
    input  logic        word_load,         // one fb_clk pulse when a new word is taken
    input  logic        sign_valid,        // sign_in, residue_in and fine_in are new
    input  logic        sign_in,           // sampler decision, 1 when fb is early
    input  logic [15:0] residue_in,        // residue of the edge judged, 0.16
    input  logic [5:0]  fine_in,           // fine count of the edge judged
    output logic [16:0] gain,              // fine steps per output period, 11.6
    output logic [11:0] k_ratio,           // fine steps per coarse tap, 6.6
    output logic [15:0] gain_readback,     // G, fine steps per reference period
    output logic [15:0] ratio_readback,    // K, 6.10
    output logic [5:0]  trim,              // sampler trim code, 32 at mid-scale
    output logic        cal_failed,        // trim or G at a limit
    output logic        settled
);

  // FORMATS AND LIMITS
  // G is 16.12 and K is 6.14. The start values sit near the typical DTC, and
  // the G range spans the fast and slow corners with about 30% to spare.

  localparam int G_FRACTION = 12;
  localparam int K_FRACTION = 14;
  localparam int X_FRACTION = 12;          // regressors and replica
  localparam int G_WIDTH = 16 + G_FRACTION;
  localparam int K_WIDTH = 6 + K_FRACTION;

  localparam logic [G_WIDTH-1:0] G_START = G_WIDTH'(6500) << G_FRACTION;
  localparam logic [G_WIDTH-1:0] G_MIN   = G_WIDTH'(3000) << G_FRACTION;
  localparam logic [G_WIDTH-1:0] G_MAX   = G_WIDTH'(14000) << G_FRACTION;
  localparam logic [K_WIDTH-1:0] K_START = K_WIDTH'(33) << K_FRACTION;
  localparam logic [K_WIDTH-1:0] K_MIN   = K_WIDTH'(20) << K_FRACTION;
  localparam logic [K_WIDTH-1:0] K_MAX   = K_WIDTH'(62) << K_FRACTION;

  localparam logic [5:0] TRIM_MID = 6'd32;
  localparam int TRIM_COUNT = 16;          // net decisions per trim code

  // Gear g steps G by 2^(3-g) fine steps per unit regressor. A window is 256
  // decisions. Gear 0 may take 16 windows and every other gear 4.
  localparam int GEAR_LAST = 9;
  localparam int WINDOW_BITS = 8;
  localparam int FIRST_GEAR_WINDOWS = 16;
  localparam int GEAR_WINDOWS = 4;
  localparam int TRIM_WINDOWS = 8;
  localparam int K_STEP_SHIFT = 0;         // K step at gear 0, one K LSB per regressor LSB

  localparam int REPLICA_WIDTH = 18;
  localparam int SUM_WIDTH = 20;

  // CONTROL STATE
  // G is first acquired at gear 0 with the trim running beside it. The DTC
  // error pattern of a gain far from its value shifts the sampler's median by
  // tens of ps and can carry the trim to a limit, so during the acquisition
  // a trim limit neither freezes LMS nor raises cal_failed. The trim then
  // settles alone, and gears 1 to GEAR_LAST follow with the trim tracking.

  typedef enum logic [1:0] {
    IDLE,
    ACQUIRE,
    TRIM_ONLY,
    LEARN
  } phase_t;

  phase_t                 phase;
  logic [3:0]             gear;
  logic [WINDOW_BITS-1:0] window_count;
  logic [4:0]             windows_in_gear;
  logic                   trim_judged;     // a trim limit counts as a failure

  assign trim_judged = phase == TRIM_ONLY || phase == LEARN;

  // TRIM INTEGRATOR
  // Ones mean fb early, so the threshold sits too late and the code goes
  // down. A reversal of its direction ends the trim phase.

  logic signed [5:0] trim_integral;
  logic              trim_low, trim_high, trim_at_limit;
  logic              trim_last_up, trim_moved, trim_reversed;
  logic              trim_up, trim_down;

  assign trim_low      = trim == 6'd0;
  assign trim_high     = trim == 6'd63;
  assign trim_at_limit = trim_low || trim_high;
  assign trim_up       = !sign_in && trim_integral == 6'(TRIM_COUNT - 1);
  assign trim_down     = sign_in && trim_integral == -6'(TRIM_COUNT - 1);

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      trim          <= TRIM_MID;
      trim_integral <= '0;
      trim_last_up  <= 1'b0;
      trim_moved    <= 1'b0;
      trim_reversed <= 1'b0;
    end else if (phase == IDLE) begin
      trim_integral <= '0;
      trim_moved    <= 1'b0;
      trim_reversed <= 1'b0;
    end else if (sign_valid) begin
      if (trim_up) begin
        trim_integral <= '0;
        if (!trim_high) begin
          trim          <= trim + 6'd1;
          trim_reversed <= trim_reversed || (trim_moved && !trim_last_up);
          trim_moved    <= 1'b1;
          trim_last_up  <= 1'b1;
        end
      end else if (trim_down) begin
        trim_integral <= '0;
        if (!trim_low) begin
          trim          <= trim - 6'd1;
          trim_reversed <= trim_reversed || (trim_moved && trim_last_up);
          trim_moved    <= 1'b1;
          trim_last_up  <= 1'b0;
        end
      end else begin
        trim_integral <= sign_in ? trim_integral - 6'sd1 : trim_integral + 6'sd1;
      end
      if (phase == ACQUIRE) begin
        trim_moved    <= 1'b0;
        trim_reversed <= 1'b0;
      end
    end
  end

  // REGRESSORS
  // Running means over about 1024 decisions. The replica passes no constant,
  // so the means only shorten its start-up transient.

  logic [23:0]                     residue_mean;         // 0.24
  logic [19:0]                     fine_mean;            // 6.14
  logic signed [24:0]              residue_deviation;
  logic signed [20:0]              fine_deviation;
  logic signed [REPLICA_WIDTH-1:0] gain_regressor;       // r - mean
  logic signed [REPLICA_WIDTH-1:0] fine_regressor;       // (fine - mean) / 64

  assign residue_deviation = $signed({1'b0, residue_in, 8'b0}) - $signed({1'b0, residue_mean});
  assign fine_deviation    = $signed({1'b0, fine_in, 14'b0}) - $signed({1'b0, fine_mean});
  assign gain_regressor    = REPLICA_WIDTH'(residue_deviation >>> (24 - X_FRACTION));
  assign fine_regressor    = REPLICA_WIDTH'(fine_deviation >>> (14 - X_FRACTION + 6));

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      residue_mean <= 24'h80_0000;
      fine_mean    <= 20'(16) << 14;
    end else if (sign_valid && phase != IDLE) begin
      residue_mean <= residue_mean + 24'(residue_deviation >>> 10);
      fine_mean    <= fine_mean + 20'(fine_deviation >>> 10);
    end
  end

  // REGRESSOR PIPELINE
  // Two register stages, one after the means and one after the
  // decorrelation, keep the wide subtractions and the product out of the
  // replica's own cycle. The sign travels with its regressors.

  logic                            stage1_valid, stage2_valid;
  logic                            stage1_early, stage2_early;
  logic signed [REPLICA_WIDTH-1:0] stage1_gain, stage1_fine;
  logic signed [REPLICA_WIDTH-1:0] stage2_gain, stage2_ratio;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      stage1_valid <= 1'b0;
      stage1_early <= 1'b0;
      stage1_gain  <= '0;
      stage1_fine  <= '0;
    end else begin
      stage1_valid <= sign_valid && phase != IDLE;
      stage1_early <= sign_in;
      stage1_gain  <= gain_regressor;
      stage1_fine  <= fine_regressor;
    end
  end

  // DECORRELATION
  // The fine count follows r wherever the code crosses few taps (at N = 10,
  // F = 0x8000 it takes two values). Its part along r is removed by a slope
  // learned by sign-data LMS, so K only learns from what r cannot explain.
  // Without it K and G ran together to their limits. The slope learns from
  // the registered residual, one decision late.

  localparam int SLOPE_FRACTION = 8;
  localparam int SLOPE_SHIFT = 4;

  logic signed [13:0]                    fine_slope;     // 6.8
  logic signed [13:0]                    regressor_short;
  logic signed [27:0]                    slope_product;
  logic signed [REPLICA_WIDTH-1:0]       ratio_regressor;
  logic signed [14:0]                    slope_next;

  assign regressor_short = 14'(stage1_gain >>> (X_FRACTION - SLOPE_FRACTION));
  assign slope_product   = fine_slope * regressor_short;
  assign ratio_regressor = stage1_fine
                           - REPLICA_WIDTH'(slope_product >>> (2 * SLOPE_FRACTION - X_FRACTION));
  assign slope_next      = 15'(fine_slope)
                           + 15'((stage2_gain < 0 ? -stage2_ratio : stage2_ratio)
                                 >>> (X_FRACTION - SLOPE_FRACTION + SLOPE_SHIFT));

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n)
      fine_slope <= '0;
    else if (stage2_valid && phase != IDLE && stage2_gain != 0)
      fine_slope <= (slope_next > 15'sh1FFF) ? 14'sh1FFF :
                    (slope_next < -15'sh1FFF) ? -14'sh1FFF : 14'(slope_next);
  end

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      stage2_valid <= 1'b0;
      stage2_early <= 1'b0;
      stage2_gain  <= '0;
      stage2_ratio <= '0;
    end else begin
      stage2_valid <= stage1_valid && phase != IDLE;
      stage2_early <= stage1_early;
      stage2_gain  <= stage1_gain;
      stage2_ratio <= ratio_regressor;
    end
  end

  // LOOP REPLICA
  // a(k+1) = a(k) + kp e(k) + ki sum(e), e = x - a, with kp = c/64 and
  // ki = c/1024. c = 39 (N + alpha) / 32 follows the pump code N.

  logic [5:0] replica_gain;                // c
  logic [8:0] word_coarse;                 // N + alpha, 5.4

  assign word_coarse = {n_int, f_frac[15:12]};

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n)
      replica_gain <= 6'd23;
    else if (word_load)
      replica_gain <= 6'((15'(word_coarse) * 15'd39) >> 9);
  end

  logic signed [REPLICA_WIDTH-1:0] gain_advance, ratio_advance;
  logic signed [SUM_WIDTH-1:0]     gain_sum, ratio_sum;
  logic signed [REPLICA_WIDTH-1:0] gain_filtered, ratio_filtered;
  logic signed [SUM_WIDTH-1:0]     gain_sum_next, ratio_sum_next;
  logic signed [SUM_WIDTH+9:0]     gain_total, ratio_total;

  assign gain_filtered  = stage2_gain - gain_advance;
  assign ratio_filtered = stage2_ratio - ratio_advance;
  assign gain_sum_next  = gain_sum + SUM_WIDTH'(gain_filtered);
  assign ratio_sum_next = ratio_sum + SUM_WIDTH'(ratio_filtered);

  // The new advance a + ((16 e + s) c >>> 10) is taken as bits 27:10 of
  // (a << 10) + 16 e c + s c. The low ten bits of a << 10 are zero, so no
  // carry reaches bit 10 and the result is the same to the bit, while the
  // two products and the add form one carry-save sum instead of three
  // carry chains in a row.
  assign gain_total  = ((SUM_WIDTH+10)'(gain_advance) <<< 10)
                       + (SUM_WIDTH+10)'(gain_filtered) * 16 * $signed({1'b0, replica_gain})
                       + (SUM_WIDTH+10)'(gain_sum_next) * $signed({1'b0, replica_gain});
  assign ratio_total = ((SUM_WIDTH+10)'(ratio_advance) <<< 10)
                       + (SUM_WIDTH+10)'(ratio_filtered) * 16 * $signed({1'b0, replica_gain})
                       + (SUM_WIDTH+10)'(ratio_sum_next) * $signed({1'b0, replica_gain});

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_advance  <= '0;
      ratio_advance <= '0;
      gain_sum      <= '0;
      ratio_sum     <= '0;
    end else if (phase == IDLE) begin
      gain_advance  <= '0;
      ratio_advance <= '0;
      gain_sum      <= '0;
      ratio_sum     <= '0;
    end else if (stage2_valid) begin
      gain_sum      <= gain_sum_next;
      ratio_sum     <= ratio_sum_next;
      gain_advance  <= gain_total[REPLICA_WIDTH+9:10];
      ratio_advance <= ratio_total[REPLICA_WIDTH+9:10];
    end
  end

  // UPDATE PIPELINE
  // The filtered regressors and their sign are registered, and the update
  // follows one fb cycle later.

  logic                            update_valid;
  logic                            update_early;
  logic signed [REPLICA_WIDTH-1:0] gain_term, ratio_term;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      update_valid <= 1'b0;
      update_early <= 1'b0;
      gain_term    <= '0;
      ratio_term   <= '0;
    end else begin
      update_valid <= stage2_valid && (phase == ACQUIRE || phase == LEARN);
      update_early <= stage2_early;
      gain_term    <= gain_filtered;
      ratio_term   <= ratio_filtered;
    end
  end

  // G AND K
  // An early fb edge (sign 1) with a positive regressor means too little
  // delay, so G rises. The fine count's step moves K and G by the same
  // fraction (G/K is taken as 192), which changes only the fine part of the
  // delay. G is clamped at its limits, so only inward updates pass there,
  // and K then learns alone. Nothing moves while the trim sits at a limit
  // after the acquisition.

  localparam logic [G_WIDTH-1:0] G_MARGIN = G_WIDTH'(64) << G_FRACTION;

  logic [G_WIDTH-1:0]         g_value;
  logic [K_WIDTH-1:0]         k_value;
  logic signed [G_WIDTH+1:0]  g_step, g_next;
  logic signed [K_WIDTH+1:0]  k_step, k_next;
  logic signed [REPLICA_WIDTH:0] gain_signed;   // regressor times the sign
  logic signed [G_WIDTH+1:0]  g_shifted;
  logic signed [K_WIDTH+1:0]  k_shifted;
  logic signed [G_WIDTH+1:0]  g_follow;    // G's share of a K step
  logic                       g_limit;     // G flagged at a limit
  logic                       learning;
  logic                       ratio_seen;  // the word's taps tell K from G
  logic                       ratio_learning;

  assign learning = update_valid && !(trim_at_limit && trim_judged);

  assign gain_signed = update_early ? (REPLICA_WIDTH + 1)'(gain_term)
                                    : -(REPLICA_WIDTH + 1)'(gain_term);
  assign g_shifted = ((G_WIDTH + 2)'(gain_term) <<< 3) >>> gear;
  assign k_shifted = (K_WIDTH + 2)'(ratio_term) >>> (K_STEP_SHIFT + gear);
  assign g_step    = update_early ? g_shifted : -g_shifted;
  assign k_step    = update_early ? k_shifted : -k_shifted;
  assign g_follow  = g_limit ? (G_WIDTH + 2)'(0)
                             : ((G_WIDTH + 2)'(k_step) <<< 5) + ((G_WIDTH + 2)'(k_step) <<< 4);

  // K OBSERVABILITY
  // The residues of a word are c + k 2^z, k < 2^(16-z), z being the trailing
  // zeros of F and c the low z bits of any residue. Their taps lie on a line
  // in r exactly when every step from one residue to the next carries over
  // a tap boundary the same way. There the fine count is a straight line in
  // r as well, and G and K can move together without any error reaching the
  // sampler (at N = 10, F = 0xA000 and a 1.9 ps step they ran 16% high), so K
  // is held. Each pass replays the tap split of grainclk_frac on the gain and
  // k_ratio in use: c gain >> 10 and gain 2^(z-10) are reduced modulo the
  // tap step, and the walk compares the carries. Words of 32 residues or
  // more step by less than a tap and cross more than one, so their carries
  // always differ and no pass is needed. The first pass after word_load
  // waits for the new gain and for residues of the new word, and K is held
  // until it ends.

  localparam int OBSERVE_WAIT = 31;

  typedef enum logic [2:0] {
    OBSERVE_HOLD,
    OBSERVE_MULTIPLY,
    OBSERVE_REDUCE_STEP,
    OBSERVE_REDUCE_START,
    OBSERVE_WALK
  } observe_t;

  observe_t    observe_state;
  logic [4:0]  observe_count;
  logic [16:0] observe_gain;
  logic [17:0] observe_tap;                // k_ratio in 2^-12 fine steps
  logic [15:0] observe_offset;             // c
  logic [32:0] observe_product;            // c gain
  logic [24:0] observe_rest;               // running remainder
  logic [24:0] observe_step;               // gain 2^(z-10) modulo the tap
  logic [24:0] observe_rest_next;
  logic [24:0] observe_tap_shifted;
  logic        observe_carry, observe_first_carry, observe_mixed;
  logic [3:0]  observe_last;               // residues less one
  logic [2:0]  observe_shift;              // z - 10
  logic [15:0] offset_mask;
  logic        two_residues, four_residues, eight_residues;   // or fewer

  assign two_residues   = f_frac[14:0] == 15'd0;
  assign four_residues  = f_frac[13:0] == 14'd0;
  assign eight_residues = f_frac[12:0] == 13'd0;
  assign observe_shift  = two_residues ? 3'd5 : four_residues ? 3'd4 : eight_residues ? 3'd3 : 3'd2;
  assign observe_last   = two_residues ? 4'd1 : four_residues ? 4'd3 : eight_residues ? 4'd7 : 4'd15;
  assign offset_mask    = two_residues ? 16'h7FFF : four_residues ? 16'h3FFF
                        : eight_residues ? 16'h1FFF : 16'h0FFF;

  // K waits for the end of the acquisition at words of eight residues or
  // fewer. There G's error leaks into K's sign correlation while G is far
  // off, and at N = 10, F = 0xA000 and a 1.9 ps step it carried K past the
  // point where the word stops seeing it.
  assign ratio_learning = learning && ratio_seen && (phase != ACQUIRE || g_limit || !eight_residues);

  assign observe_tap_shifted = 25'(observe_tap) << (3'd6 - observe_count[2:0]);
  assign observe_rest_next   = observe_rest + observe_step;
  assign observe_carry       = observe_rest_next >= 25'(observe_tap);

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      observe_state       <= OBSERVE_HOLD;
      observe_count       <= '0;
      observe_gain        <= '0;
      observe_tap         <= '0;
      observe_offset      <= '0;
      observe_product     <= '0;
      observe_rest        <= '0;
      observe_step        <= '0;
      observe_first_carry <= 1'b0;
      observe_mixed       <= 1'b0;
      ratio_seen          <= 1'b0;
    end else if (word_load) begin
      observe_state <= OBSERVE_HOLD;
      observe_count <= '0;
      ratio_seen    <= 1'b0;
    end else begin
      case (observe_state)
        OBSERVE_HOLD: begin
          observe_count <= observe_count + 5'd1;
          if (observe_count == 5'(OBSERVE_WAIT)) begin
            observe_count <= '0;
            if (f_frac == 16'd0) begin
              ratio_seen <= 1'b0;
            end else if (f_frac[11:0] != 12'd0) begin
              ratio_seen <= 1'b1;
            end else begin
              observe_gain    <= gain;
              observe_tap     <= {k_ratio, 6'd0};
              observe_offset  <= residue_in & offset_mask;
              observe_product <= '0;
              observe_state   <= OBSERVE_MULTIPLY;
            end
          end
        end

        OBSERVE_MULTIPLY: begin
          observe_product <= (observe_product << 1)
                             + (observe_offset[15 - observe_count[3:0]] ? 33'(observe_gain) : '0);
          observe_count   <= observe_count + 5'd1;
          if (observe_count == 5'd15) begin
            observe_count <= '0;
            observe_rest  <= 25'(observe_gain) << observe_shift;
            observe_state <= OBSERVE_REDUCE_STEP;
          end
        end

        OBSERVE_REDUCE_STEP, OBSERVE_REDUCE_START: begin
          if (observe_rest >= observe_tap_shifted)
            observe_rest <= observe_rest - observe_tap_shifted;
          observe_count <= observe_count + 5'd1;
          if (observe_count == 5'd6) begin
            observe_count <= '0;
            if (observe_state == OBSERVE_REDUCE_STEP) begin
              observe_step  <= (observe_rest >= observe_tap_shifted)
                               ? observe_rest - observe_tap_shifted : observe_rest;
              observe_rest  <= 25'(observe_product >> 10);
              observe_state <= OBSERVE_REDUCE_START;
            end else begin
              observe_state <= OBSERVE_WALK;
            end
          end
        end

        default: begin
          observe_rest  <= observe_carry ? observe_rest_next - 25'(observe_tap) : observe_rest_next;
          observe_count <= observe_count + 5'd1;
          if (observe_count == 5'd0)
            observe_first_carry <= observe_carry;
          if (observe_count == 5'd0)
            observe_mixed <= 1'b0;
          else if (observe_carry != observe_first_carry)
            observe_mixed <= 1'b1;
          if (observe_count == 5'(observe_last - 4'd1)) begin
            ratio_seen    <= observe_count != 5'd0
                             && (observe_mixed || observe_carry != observe_first_carry);
            observe_count <= '0;
            observe_state <= OBSERVE_HOLD;
          end
        end
      endcase
    end
  end

  // The two steps are registered and added to G and K one cycle later,
  // which keeps the shifts and the clamp in separate cycles.
  logic                      apply_valid;
  logic signed [G_WIDTH+1:0] g_delta;
  logic signed [K_WIDTH+1:0] k_delta;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      apply_valid <= 1'b0;
      g_delta     <= '0;
      k_delta     <= '0;
    end else begin
      apply_valid <= learning;
      g_delta     <= ratio_learning ? g_step + g_follow : g_step;
      k_delta     <= ratio_learning ? k_step : '0;
    end
  end

  assign g_next = $signed({2'b0, g_value}) + g_delta;
  assign k_next = $signed({2'b0, k_value}) + k_delta;

  // The clamps test value + step - limit, each as one three-term sum beside
  // the add, rather than comparing the sum after it. A step stays below
  // 2^24 for G and 2^18 for K, so none of these sums can wrap.
  logic signed [G_WIDTH+1:0] g_above, g_below;
  logic signed [K_WIDTH+1:0] k_above, k_below;

  assign g_above = $signed({2'b0, g_value}) + g_delta - $signed({2'b0, G_MAX});
  assign g_below = $signed({2'b0, g_value}) + g_delta - $signed({2'b0, G_MIN});
  assign k_above = $signed({2'b0, k_value}) + k_delta - $signed({2'b0, K_MAX});
  assign k_below = $signed({2'b0, k_value}) + k_delta - $signed({2'b0, K_MIN});

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      g_value <= G_START;
      k_value <= K_START;
    end else if (apply_valid && !(trim_at_limit && trim_judged)) begin
      if (g_above >= 0)
        g_value <= G_MAX;
      else if (g_below <= 0)
        g_value <= G_MIN;
      else
        g_value <= G_WIDTH'(g_next);

      if (k_above >= 0)
        k_value <= K_MAX;
      else if (k_below <= 0)
        k_value <= K_MIN;
      else
        k_value <= K_WIDTH'(k_next);
    end
  end

  // The flag rises when G reaches a limit and falls once G is 64 fine steps
  // inside, so it does not chatter while single updates step off the limit.
  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n)
      g_limit <= 1'b0;
    else if (g_value <= G_MIN || g_value >= G_MAX)
      g_limit <= 1'b1;
    else if (g_value > G_MIN + G_MARGIN && g_value < G_MAX - G_MARGIN)
      g_limit <= 1'b0;
  end

  // GEAR SCHEDULE
  // Each window sums the signed G regressor. A window whose sum turns
  // against the previous one at the same gear ends the gear, and so does the
  // last window a gear may take. Gear 0 is the acquisition. While G is
  // flagged the calibration goes back to it, so G leaves the limit with
  // large steps.

  logic signed [27:0] window_sum;
  logic               previous_up, previous_known;
  logic               window_end, window_up, reversal, gear_done;

  assign window_end = window_count == '1;
  assign window_up  = window_sum + 28'(gain_signed) > 0;
  assign reversal   = previous_known && window_up != previous_up;
  assign gear_done  = reversal ||
                      windows_in_gear == 5'((gear == 0 ? FIRST_GEAR_WINDOWS : GEAR_WINDOWS) - 1);

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase           <= IDLE;
      gear            <= '0;
      window_count    <= '0;
      windows_in_gear <= '0;
      window_sum      <= '0;
      previous_up     <= 1'b0;
      previous_known  <= 1'b0;
    end else if (!enable || phase == IDLE || (learning && g_limit)) begin
      phase           <= phase_t'(enable ? ACQUIRE : IDLE);
      gear            <= '0;
      window_count    <= '0;
      windows_in_gear <= '0;
      window_sum      <= '0;
      previous_known  <= 1'b0;
    end else if (phase == TRIM_ONLY) begin
      if (sign_valid) begin
        window_count <= window_count + 1'b1;
        if (window_end)
          windows_in_gear <= windows_in_gear + 5'd1;
        if (trim_reversed || (window_end && windows_in_gear == 5'(TRIM_WINDOWS - 1))) begin
          phase           <= LEARN;
          gear            <= 4'd1;
          window_count    <= '0;
          windows_in_gear <= '0;
        end
      end
    end else if (learning) begin
      window_count <= window_count + 1'b1;
      if (window_end) begin
        window_sum <= '0;
        if (gear_done && phase == ACQUIRE) begin
          phase           <= TRIM_ONLY;
          window_count    <= '0;
          windows_in_gear <= '0;
          previous_known  <= 1'b0;
        end else if (gear_done && gear != 4'(GEAR_LAST)) begin
          gear            <= gear + 4'd1;
          windows_in_gear <= '0;
          previous_known  <= 1'b0;
        end else begin
          windows_in_gear <= (gear == 4'(GEAR_LAST)) ? windows_in_gear : windows_in_gear + 5'd1;
          previous_known  <= 1'b1;
          previous_up     <= window_up;
        end
      end else begin
        window_sum <= window_sum + 28'(gain_signed);
      end
    end
  end

  // GAIN DIVIDE
  // gain = G 64 / (N + alpha) by restoring division, one quotient bit a
  // cycle, restarted by word_load and run again whenever it ends, so the
  // output follows G about 20 cycles behind. G < 32 (N + alpha) keeps the
  // quotient within 17 bits.

  logic [20:0] divisor;                    // N + alpha, 5.16
  logic [21:0] remainder;
  logic [17:0] quotient;
  logic [4:0]  divide_count;
  logic [21:0] remainder_doubled;

  assign remainder_doubled = remainder << 1;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      divisor      <= '0;
      remainder    <= '0;
      quotient     <= '0;
      divide_count <= '0;
      gain         <= '0;
    end else if (word_load || divide_count == 5'd0) begin
      divisor      <= {n_int, f_frac};
      remainder    <= 22'(g_value[G_WIDTH-1:G_FRACTION-4]);
      quotient     <= '0;
      divide_count <= 5'd18;
    end else begin
      if (remainder_doubled >= 22'(divisor)) begin
        remainder <= remainder_doubled - 22'(divisor);
        quotient  <= {quotient[16:0], 1'b1};
      end else begin
        remainder <= remainder_doubled;
        quotient  <= {quotient[16:0], 1'b0};
      end
      divide_count <= divide_count - 5'd1;
      if (divide_count == 5'd1)
        gain <= {quotient[15:0], remainder_doubled >= 22'(divisor)};
    end
  end

  // OUTPUTS

  logic [K_WIDTH-K_FRACTION+6:0] k_rounded;

  assign k_rounded = 13'(k_value[K_WIDTH-1:K_FRACTION-6]) + 13'(k_value[K_FRACTION-7]);

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      k_ratio        <= 12'(K_START >> (K_FRACTION - 6));
      gain_readback  <= 16'(G_START >> G_FRACTION);
      ratio_readback <= 16'(K_START >> (K_FRACTION - 10));
      cal_failed     <= 1'b0;
      settled        <= 1'b0;
    end else begin
      k_ratio        <= k_rounded[11:0];
      gain_readback  <= g_value[G_WIDTH-1:G_FRACTION];
      ratio_readback <= k_value[K_WIDTH-1:K_FRACTION-10];
      cal_failed     <= (trim_at_limit && trim_judged) || g_limit;
      settled        <= phase == LEARN && gear == 4'(GEAR_LAST) && !trim_at_limit && !g_limit;
    end
  end

endmodule
