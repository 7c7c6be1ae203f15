// Start-up sequencer with band search, hop control and calibration bursts, reference domain.
`timescale 1ns / 1ps

module grainclk_sequencer
  import grainclk_timing::*;
#(
    parameter int COUNT_WIDTH = 10
) (
    input  logic                   ref_clk,
    input  logic                   rst_n,

    input  logic                   enable,
    input  logic                   fractional,
    input  logic                   hop_mode,
    input  logic                   lms_on,
    input  logic                   soft_reset,
    input  logic [4:0]             word_n,
    input  logic [15:0]            word_f,
    input  logic                   word_commit,
    input  logic                   word_ready,        // running word and its gain in use on the fb side
    input  logic                   band_override,
    input  logic [3:0]             band_override_value,
    input  logic [15:0]            hop_window,        // below the stored band frequency
    input  logic [15:0]            hop_window_up,     // above it
    input  logic                   hop_window_write,
    input  logic [COUNT_WIDTH-1:0] fb_count,
    input  logic                   lock_seen,
    input  logic                   lock_fail,
    input  logic                   lms_settled,
    input  logic                   lms_failed,

    output logic [3:0]             state,             // STATUS code
    output logic [3:0]             band,
    output logic                   preset_en,
    output logic                   pump_en,
    output logic                   dtc_on,
    output logic                   lms_run,
    output logic                   lms_resume,
    output logic                   lms_clock_enable,
    output logic                   word_refresh,
    output logic                   lock_run,
    output logic                   locked,
    output logic                   lost_event,
    output logic                   clk_gate_en
);

  // STATES
  // Bits 0 to 2 are preset_en, pump_en and locked, so those outputs come
  // straight from flops. Bit 3 tells apart the states that share them.

  localparam logic [3:0] OFF       = 4'b0000;
  localparam logic [3:0] SETTLE    = 4'b1000;
  localparam logic [3:0] PRESET    = 4'b0001;
  localparam logic [3:0] SEARCH    = 4'b1001;
  localparam logic [3:0] ACQUIRE   = 4'b0010;
  localparam logic [3:0] LOCKED    = 4'b0110;
  localparam logic [3:0] CALIBRATE = 4'b1110;

  // Band trials, then serial products. BAND_SETTLE is also the rest phase
  // outside a search.
  localparam logic [2:0] BAND_SETTLE = 3'd0;
  localparam logic [2:0] BAND_COUNT  = 3'd1;
  localparam logic [2:0] CHOOSE      = 3'd2;
  localparam logic [2:0] FREQUENCY   = 3'd3;
  localparam logic [2:0] LOW_EDGE    = 3'd4;
  localparam logic [2:0] HIGH_EDGE   = 3'd5;

  localparam int BURST_WRAPS = BURST_PERIOD_CYCLES >> COUNT_WIDTH;      // in wraps of the fb count
  localparam int TIMER_WIDTH = $clog2(ACQUIRE_LIMIT > BURST_WRAPS ? ACQUIRE_LIMIT : BURST_WRAPS);
  localparam int VALUE_BITS = 12;                                         // frequencies in 5.7, units of the reference
  localparam int FREQUENCY_SHIFT = $clog2(SEARCH_CYCLES);
  localparam logic [3:0] FIRST_EDGE_BIT = 4'(17 - WINDOW_EDGE_CYCLES);
  localparam logic [VALUE_BITS-1:0] NEARER_LIMIT = VALUE_BITS'(SEARCH_CYCLES * SEARCH_CYCLES >> COUNT_BITS);

  logic [3:0]             sequence_state;
  logic [TIMER_WIDTH-1:0] timer;
  logic                   burst_previous;   // keeps the LMS clock a cycle after run falls

  // Kept binary, because one-hot would take three more flip-flops
  (* fsm_encoding = "none" *) logic [2:0] phase;
  logic [1:0]             step;             // band bit under trial
  logic                   measure_last;     // band 0 after every trial ran fast
  logic [3:0]             index;            // bit of the serial product
  logic [VALUE_BITS-1:0]  band_frequency;   // at 0.85 V; the window start count in a search
  logic [VALUE_BITS-1:0]  window_low;       // the slower band's count in a search
  logic [VALUE_BITS-1:0]  window_high;      // the faster band's count in a search
  logic                   window_valid;

  logic stop;
  logic searching;
  logic preset_end;
  logic calibrate_on;
  logic count_wrap;

  assign stop         = !enable || soft_reset;
  assign searching    = sequence_state == SEARCH;
  assign preset_end   = sequence_state == PRESET && timer == TIMER_WIDTH'(PRESET_CYCLES - 1);
  assign calibrate_on = lms_on && fractional;

  // In lock the fb count steps by one each cycle, so its wraps divide the
  // reference by 2^COUNT_WIDTH for the burst timer.
  assign count_wrap = fb_count == '0;

  // OUTPUTS

  assign preset_en        = sequence_state[0];
  assign pump_en          = sequence_state[1];
  assign locked           = sequence_state[2];
  assign lms_run          = sequence_state == CALIBRATE;
  assign lms_clock_enable = lms_run || burst_previous || searching;
  assign word_refresh     = sequence_state == PRESET && timer == '0;
  assign lost_event       = lock_fail && !word_commit && !stop;

  always_comb begin
    case (sequence_state)
      SETTLE:    state = 4'd1;
      PRESET:    state = 4'd2;
      SEARCH:    state = 4'd3;
      ACQUIRE:   state = 4'd4;
      LOCKED:    state = 4'd5;
      CALIBRATE: state = 4'd6;
      default:   state = 4'd0;
    endcase
  end

  // TARGET AGAINST THE HOP WINDOW
  // Two compares of registered edges, so a commit is decided in its own cycle.

  logic [VALUE_BITS-1:0] word_value;
  logic                  in_window;

  assign word_value = {word_n, fractional ? word_f[15:9] : 7'd0};
  assign in_window  = window_valid && word_value >= window_low && word_value <= window_high;

  // BAND TRIALS

  logic settle_end;
  logic settle_done;
  logic count_done;
  logic search_done;

  assign settle_end  = searching && phase == BAND_SETTLE
                       && timer >= TIMER_WIDTH'(BAND_SETTLE_CYCLES - 1);
  assign settle_done = settle_end && word_ready;     // counting waits for the searched word
  assign count_done  = searching && phase == BAND_COUNT
                       && timer == TIMER_WIDTH'(SEARCH_CYCLES - 1);

  // SERIAL ADDER
  // One adder serves the count of a trial and every serial product. A product
  // takes a bit a cycle and shifts right, so its sum is one bit wider than its
  // register. The band frequency adds the top two count bits unshifted to keep
  // the running sum within 12 bits.

  logic                  edges_final;
  logic                  edge_bit;
  logic                  invert;
  logic [VALUE_BITS-1:0] augend;
  logic [VALUE_BITS+1:0] addend;
  logic [VALUE_BITS+1:0] sum;
  logic [VALUE_BITS-1:0] half_sum;
  logic [VALUE_BITS-1:0] full_sum;          // saturated
  logic [COUNT_BITS-1:0] search_count;
  logic                  slow;
  logic                  take_upper;

  assign edges_final = index == '0;
  assign edge_bit    = phase == LOW_EDGE ? hop_window[index] : hop_window_up[index];
  assign invert      = phase == BAND_COUNT || (phase == LOW_EDGE && edges_final);

  always_comb begin
    case (phase)
      LOW_EDGE:  augend = window_low;
      HIGH_EDGE: augend = window_high;
      default:   augend = band_frequency;
    endcase

    case (phase)
      BAND_COUNT:
        addend = (VALUE_BITS + 2)'(fb_count[COUNT_BITS-1:0]);
      CHOOSE:
        addend = window_high[index] ? (VALUE_BITS + 2)'(window_low) : '0;
      FREQUENCY:
        if (!window_low[index])
          addend = '0;
        else if (index == 4'(FREQUENCY_CYCLES - 1))
          addend = (VALUE_BITS + 2)'({word_value, 1'b0});
        else
          addend = (VALUE_BITS + 2)'(word_value);
      default:
        addend = (edges_final || edge_bit) ? (VALUE_BITS + 2)'(band_frequency) : '0;
    endcase
  end

  assign sum          = (VALUE_BITS + 2)'(augend ^ {VALUE_BITS{invert}}) + addend
                        + (VALUE_BITS + 2)'(invert);
  assign half_sum     = sum[VALUE_BITS:1];
  assign full_sum     = sum[VALUE_BITS+1:VALUE_BITS] != '0 ? '1 : sum[VALUE_BITS-1:0];
  assign search_count = sum[COUNT_BITS-1:0];
  assign slow         = search_count < COUNT_BITS'(SEARCH_CYCLES);
  assign take_upper   = band != '1 && half_sum < NEARER_LIMIT;

  assign search_done = searching && phase == HIGH_EDGE && edges_final
                       && !word_commit && !hop_window_write;

  // SEQUENCE

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sequence_state <= OFF;
      timer          <= '0;
      burst_previous <= 1'b0;
      dtc_on         <= 1'b0;
      lock_run       <= 1'b0;
      lms_resume     <= 1'b0;
      clk_gate_en    <= 1'b0;
    end else begin
      timer          <= timer + 1'b1;
      burst_previous <= lms_run;
      dtc_on         <= fractional && pump_en;
      lock_run       <= 1'b0;
      if (!locked) lms_resume <= 1'b0;

      if (stop) begin
        sequence_state <= OFF;
        clk_gate_en    <= 1'b0;
      end else begin
        case (sequence_state)
          OFF: begin
            sequence_state <= SETTLE;
            timer          <= '0;
          end

          SETTLE: begin
            if (timer == TIMER_WIDTH'(SETTLE_CYCLES - 1)) begin
              sequence_state <= PRESET;
              timer          <= '0;
            end
          end

          PRESET: begin
            if (preset_end) begin
              sequence_state <= band_override ? ACQUIRE : SEARCH;
              timer          <= '0;
            end
          end

          SEARCH: begin
            if (search_done) begin
              sequence_state <= ACQUIRE;
              timer          <= '0;
            end else if (word_commit || settle_done || count_done) begin
              timer <= '0;
            end
          end

          ACQUIRE, LOCKED, CALIBRATE: begin
            if (word_commit) begin
              // HOP
              timer <= '0;
              if (hop_mode && (band_override || in_window)) begin
                sequence_state <= ACQUIRE;
              end else begin
                sequence_state <= PRESET;
                clk_gate_en    <= 1'b0;
              end
            end else if (lock_fail) begin
              sequence_state <= PRESET;
              timer          <= '0;
              clk_gate_en    <= 1'b0;
            end else begin
              // The lock windows start once the fb side runs the word.
              lock_run <= lock_run || word_ready;

              case (sequence_state)
                ACQUIRE: begin
                  if (lock_seen && lock_run) begin
                    sequence_state <= calibrate_on ? CALIBRATE : LOCKED;
                    timer          <= '0;
                    clk_gate_en    <= 1'b1;
                  end else if (timer == TIMER_WIDTH'(ACQUIRE_LIMIT - 1)) begin
                    sequence_state <= PRESET;
                    timer          <= '0;
                    clk_gate_en    <= 1'b0;
                  end
                end

                // The first two cycles of a burst ignore settled, which the
                // LMS still holds from its last burst until it sees run.
                CALIBRATE: begin
                  if (!calibrate_on) begin
                    sequence_state <= LOCKED;
                    timer          <= '0;
                  end else if (lms_settled && !lms_failed && timer > TIMER_WIDTH'(1)) begin
                    sequence_state <= LOCKED;
                    timer          <= '0;
                    lms_resume     <= 1'b1;
                  end
                end

                // A burst starts at once while none has settled since the lock
                // (lms_resume low), as when CTRL.lms is set in lock, and then
                // every BURST_PERIOD_CYCLES.
                default: begin
                  timer <= timer + TIMER_WIDTH'(count_wrap);
                  if (calibrate_on
                      && (!lms_resume || (count_wrap && timer == TIMER_WIDTH'(BURST_WRAPS - 1)))) begin
                    sequence_state <= CALIBRATE;
                    timer          <= '0;
                  end
                end
              endcase
            end
          end

          default: sequence_state <= OFF;
        endcase
      end
    end
  end

  // SEARCH AND HOP WINDOW REGISTERS
  // They hold still in lock, so they run on their own gated clock.

  logic search_clock;

  grainclk_clock_gate search_gate (
      .clk(ref_clk),
      .enable(preset_end || searching || phase >= LOW_EDGE || hop_window_write),
      .gated_clk(search_clock)
  );

  always_ff @(posedge search_clock or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= BAND_SETTLE;
      band           <= '0;
      step           <= '0;
      measure_last   <= 1'b0;
      index          <= '0;
      band_frequency <= '0;
      window_low     <= '0;
      window_high    <= '0;
      window_valid   <= 1'b0;
    end else if (stop) begin
      phase <= BAND_SETTLE;
    end else if (preset_end && band_override) begin
      // A window write with no search behind it must not validate a stale
      // band frequency, so it is cleared.
      band           <= band_override_value;
      band_frequency <= '0;
      phase          <= BAND_SETTLE;
      window_valid   <= 1'b0;
    end else if (preset_end || (searching && word_commit)) begin
      // SEARCH START
      band         <= 4'(1 << (SEARCH_STEPS - 1));
      step         <= 2'(SEARCH_STEPS - 1);
      measure_last <= 1'b0;
      phase        <= BAND_SETTLE;
      window_valid <= 1'b0;
    end else begin
      if (hop_window_write) window_valid <= 1'b0;

      // Outside a search a window write forms the edges again from the
      // stored band frequency. Inside one, the search's own edge steps read
      // the new window, and the trials go on.
      if (hop_window_write && (!searching || phase >= LOW_EDGE)) begin
        phase       <= LOW_EDGE;
        index       <= FIRST_EDGE_BIT;
        window_low  <= '0;
        window_high <= '0;
      end else begin
        case (phase)
          // BAND TRIALS
          // Successive approximation from the top bit. A set band bit makes
          // the ring faster, so a bit stays while the ring counts fewer fb
          // edges than reference cycles. The last trial that ran fast was the
          // next band up. The window start count waits in band_frequency.
          BAND_SETTLE: begin
            if (settle_done) begin
              band_frequency <= VALUE_BITS'(fb_count[COUNT_BITS-1:0]);
              phase          <= BAND_COUNT;
            end
          end

          BAND_COUNT: begin
            if (count_done) begin
              phase          <= BAND_SETTLE;
              index          <= '0;
              band_frequency <= '0;
              if (measure_last) begin
                window_low <= VALUE_BITS'(search_count);
                phase      <= CHOOSE;
              end else begin
                if (slow) begin
                  window_low <= VALUE_BITS'(search_count);
                end else begin
                  band[step]  <= 1'b0;
                  window_high <= VALUE_BITS'(search_count);
                end
                if (step != 2'd0) begin
                  step              <= step - 1'b1;
                  band[step - 1'b1] <= 1'b1;
                end else if (slow || band[3:1] != '0) begin
                  phase <= CHOOSE;
                end else begin
                  measure_last <= 1'b1;
                end
              end
            end
          end

          // NEARER BAND
          // The upper band is the nearer in log frequency when the product of
          // the two counts lies below 128 squared. When every trial ran slow
          // there is no upper count, and band 15 stays.
          CHOOSE: begin
            band_frequency <= half_sum;
            index          <= index + 1'b1;
            if (index == 4'(CHOOSE_CYCLES - 1)) begin
              if (take_upper) begin
                band       <= band + 1'b1;
                window_low <= window_high;
              end
              band_frequency <= '0;
              index          <= '0;
              phase          <= FREQUENCY;
            end
          end

          // BAND FREQUENCY, count x (N + alpha) / 128
          FREQUENCY: begin
            band_frequency <= index < 4'(FREQUENCY_SHIFT) ? half_sum : full_sum;
            index          <= index + 1'b1;
            if (index == 4'(FREQUENCY_CYCLES - 1)) begin
              index       <= FIRST_EDGE_BIT;
              window_low  <= '0;
              window_high <= '0;
              phase       <= LOW_EDGE;
            end
          end

          // HOP WINDOW EDGES
          // band_frequency x (1 - HOP_WINDOW), then x (1 + HOP_WINDOW_UP)
          LOW_EDGE: begin
            window_low <= edges_final ? sum[VALUE_BITS-1:0] : half_sum;
            index      <= edges_final ? FIRST_EDGE_BIT : index + 1'b1;
            if (edges_final) phase <= HIGH_EDGE;
          end

          HIGH_EDGE: begin
            window_high <= edges_final ? full_sum : half_sum;
            index       <= index + 1'b1;
            if (edges_final) begin
              window_valid <= 1'b1;
              phase        <= BAND_SETTLE;
            end
          end

          default: phase <= BAND_SETTLE;
        endcase
      end
    end
  end

endmodule
