// Start-up sequencer with band search and hop control, reference domain.
`timescale 1ns / 1ps

module grainclk_sequencer #(
    parameter int COUNT_WIDTH = 10,
    parameter int SETTLE_CYCLES = 100,     // 2 us of bias settling
    parameter int PRESET_CYCLES = 32,
    parameter int BAND_SETTLE_CYCLES = 16,
    parameter int SEARCH_CYCLES = 128,
    parameter int ACQUIRE_LIMIT = 2048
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
    input  logic                   band_override,
    input  logic [3:0]             band_override_value,
    input  logic [15:0]            hop_window,        // below the stored band frequency
    input  logic [15:0]            hop_window_up,     // above it
    input  logic [COUNT_WIDTH-1:0] fb_count,
    input  logic                   lock_seen,
    input  logic                   lock_fail,

    output logic [3:0]             state,
    output logic [3:0]             band,
    output logic                   preset_en,
    output logic                   pump_en,
    output logic                   dtc_on,
    output logic                   lms_run,
    output logic                   lock_run,
    output logic                   locked,
    output logic                   lost_event,
    output logic                   clk_gate_en
);

  localparam logic [3:0] OFF       = 4'd0;
  localparam logic [3:0] SETTLE    = 4'd1;
  localparam logic [3:0] PRESET    = 4'd2;
  localparam logic [3:0] SEARCH    = 4'd3;
  localparam logic [3:0] ACQUIRE   = 4'd4;
  localparam logic [3:0] LOCKED    = 4'd5;
  localparam logic [3:0] CALIBRATE = 4'd6;

  localparam logic [COUNT_WIDTH-1:0] TARGET_COUNT = COUNT_WIDTH'(SEARCH_CYCLES);
  localparam logic [2*COUNT_WIDTH-1:0] TARGET_SQUARE = (2*COUNT_WIDTH)'(SEARCH_CYCLES * SEARCH_CYCLES);

  logic [11:0]            timer;
  logic [1:0]             step;            // band bit under trial
  logic                   counting;        // else the ring settles on its new band
  logic                   measure_last;    // one more count of the band chosen
  logic [COUNT_WIDTH-1:0] count_start;
  logic [COUNT_WIDTH-1:0] band_count;
  logic                   band_count_valid;
  logic [COUNT_WIDTH-1:0] upper_count;     // band + 1, the last trial that ran fast
  logic                   upper_count_valid;
  logic                   choosing;        // between the band and band + 1
  logic [20:0]            search_word;     // N + alpha during the search, 5.16

  // WORD AND STORED BAND FREQUENCY
  // Frequencies are in units of the reference, 8.16. The band's frequency at
  // 0.85 V is its fb count times the searched N + alpha over 128 cycles.

  logic [20:0] running_word;
  logic [30:0] band_product;
  logic [23:0] band_frequency;
  logic [39:0] window_product_down;
  logic [39:0] window_product_up;
  logic [23:0] target;
  logic        in_window;
  logic [COUNT_WIDTH-1:0] search_count;
  logic [2*COUNT_WIDTH-1:0] count_product;

  assign running_word        = {word_n, fractional ? word_f : 16'd0};
  assign band_product        = band_count * search_word;
  assign band_frequency      = band_product[30:7];
  assign window_product_down = band_frequency * hop_window;
  assign window_product_up   = band_frequency * hop_window_up;
  assign target              = {3'd0, running_word};
  assign search_count        = fb_count - count_start;

  assign in_window = band_count_valid
                     && ((target > band_frequency)
                         ? (target - band_frequency <= window_product_up[39:16])
                         : (band_frequency - target <= window_product_down[39:16]));

  // The upper band is the nearer in log frequency when the product of the two
  // counts lies below 128 squared.
  assign count_product = band_count * upper_count;

  // STATE MACHINE

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= OFF;
      timer            <= '0;
      step             <= '0;
      counting         <= 1'b0;
      measure_last     <= 1'b0;
      count_start      <= '0;
      band             <= '0;
      band_count       <= '0;
      band_count_valid <= 1'b0;
      upper_count      <= '0;
      upper_count_valid <= 1'b0;
      choosing         <= 1'b0;
      search_word      <= '0;
      lock_run         <= 1'b0;
      lost_event       <= 1'b0;
      clk_gate_en      <= 1'b0;
    end else begin
      timer      <= timer + 1'b1;
      lost_event <= 1'b0;

      if (!enable || soft_reset) begin
        state            <= OFF;
        band_count_valid <= 1'b0;
        lock_run         <= 1'b0;
        clk_gate_en      <= 1'b0;
      end else begin
        case (state)
          OFF: begin
            state <= SETTLE;
            timer <= '0;
          end

          SETTLE: begin
            if (timer == 12'(SETTLE_CYCLES - 1)) begin
              state <= PRESET;
              timer <= '0;
            end
          end

          PRESET: begin
            clk_gate_en <= 1'b0;
            if (timer == 12'(PRESET_CYCLES - 1)) begin
              timer <= '0;
              if (band_override) begin
                band             <= band_override_value;
                band_count_valid <= 1'b0;
                state            <= ACQUIRE;
                lock_run         <= 1'b1;
              end else begin
                state            <= SEARCH;
                step             <= 2'd3;
                band             <= 4'b1000;
                counting         <= 1'b0;
                measure_last     <= 1'b0;
                choosing         <= 1'b0;
                band_count_valid <= 1'b0;
                upper_count_valid <= 1'b0;
                search_word      <= running_word;
              end
            end
          end

          // Successive approximation from the top bit. A set band bit makes
          // the ring faster, so a bit stays when the ring still counts fewer
          // fb edges than reference cycles. The result is the fastest band
          // below the target, and the last trial that ran fast was the next
          // band up.
          SEARCH: begin
            if (word_commit) begin
              step         <= 2'd3;
              band         <= 4'b1000;
              counting     <= 1'b0;
              measure_last <= 1'b0;
              choosing     <= 1'b0;
              timer        <= '0;
              search_word  <= running_word;
              band_count_valid  <= 1'b0;
              upper_count_valid <= 1'b0;
            end else if (choosing) begin
              // Take the nearer of the two, so the loop settles near 0.85 V
              // whatever the step between these bands.
              choosing <= 1'b0;
              timer    <= '0;
              state    <= ACQUIRE;
              lock_run <= 1'b1;
              if (band_count_valid && upper_count_valid && count_product < TARGET_SQUARE) begin
                band       <= band + 1'b1;
                band_count <= upper_count;
              end
            end else if (!counting) begin
              if (timer == 12'(BAND_SETTLE_CYCLES - 1)) begin
                counting    <= 1'b1;
                count_start <= fb_count;
                timer       <= '0;
              end
            end else if (timer == 12'(SEARCH_CYCLES - 1)) begin
              counting <= 1'b0;
              timer    <= '0;
              if (measure_last) begin
                band_count       <= search_count;
                band_count_valid <= 1'b1;
                choosing         <= 1'b1;
              end else begin
                if (search_count < TARGET_COUNT) begin
                  band_count       <= search_count;
                  band_count_valid <= 1'b1;
                end else begin
                  band[step]        <= 1'b0;
                  upper_count       <= search_count;
                  upper_count_valid <= 1'b1;
                end
                if (step != 2'd0) begin
                  step             <= step - 1'b1;
                  band[step - 1'b1] <= 1'b1;
                end else if (search_count < TARGET_COUNT || band_count_valid) begin
                  choosing <= 1'b1;
                end else begin
                  // Every trial ran fast, so band 0 has not been counted yet.
                  measure_last <= 1'b1;
                end
              end
            end
          end

          ACQUIRE, LOCKED, CALIBRATE: begin
            lock_run <= 1'b1;

            if (word_commit) begin
              // HOP
              // The band stays when hops are allowed and the new target lies
              // within HOP_WINDOW below or HOP_WINDOW_UP above the stored band
              // frequency.
              timer    <= '0;
              lock_run <= 1'b0;
              if (hop_mode && (band_override || in_window)) begin
                state <= ACQUIRE;
              end else begin
                state       <= PRESET;
                clk_gate_en <= 1'b0;
              end
            end else if (lock_fail) begin
              lost_event  <= 1'b1;
              state       <= PRESET;
              timer       <= '0;
              lock_run    <= 1'b0;
              clk_gate_en <= 1'b0;
            end else if (state == ACQUIRE) begin
              if (lock_seen && lock_run) begin
                state       <= (lms_on && fractional) ? CALIBRATE : LOCKED;
                clk_gate_en <= 1'b1;
              end else if (timer == 12'(ACQUIRE_LIMIT - 1)) begin
                state    <= PRESET;
                timer    <= '0;
                lock_run <= 1'b0;
              end
            end else begin
              state <= (lms_on && fractional) ? CALIBRATE : LOCKED;
            end
          end

          default: state <= OFF;
        endcase
      end
    end
  end

  // OUTPUTS
  // Registered a cycle behind the state, so the analog controls never
  // glitch while several state bits change.

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      preset_en <= 1'b0;
      pump_en   <= 1'b0;
      dtc_on    <= 1'b0;
      lms_run   <= 1'b0;
      locked    <= 1'b0;
    end else begin
      preset_en <= (state == PRESET) || (state == SEARCH);
      pump_en   <= (state == ACQUIRE) || (state == LOCKED) || (state == CALIBRATE);
      dtc_on    <= fractional && ((state == ACQUIRE) || (state == LOCKED) || (state == CALIBRATE));
      lms_run   <= (state == CALIBRATE);
      locked    <= (state == LOCKED) || (state == CALIBRATE);
    end
  end

endmodule
