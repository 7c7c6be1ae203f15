// Lock and loss-of-lock detection from windows of reference and fb counts.
`timescale 1ns / 1ps

module grainclk_lock_detect
  import grainclk_timing::*;
#(
    parameter int COUNT_WIDTH = 10
) (
    input  logic                   ref_clk,
    input  logic                   rst_n,
    input  logic                   run,            // low clears every window and the lock
    input  logic [COUNT_WIDTH-1:0] fb_count,       // synchronised fb edge count
    output logic                   locked,
    output logic                   lost            // in the cycle that drops the lock
);

  localparam int WINDOW_BITS = $clog2(LOCK_WINDOW_CYCLES);

  // A window's count is kept modulo twice the window, which still tells a
  // dead or doubled fb clock from an equal count.
  localparam int ERROR_BITS = WINDOW_BITS + 1;
  localparam int TALLY_BITS = $clog2(EQUAL_WINDOWS) > $clog2(LOSS_SLIP) + 1
                              ? $clog2(EQUAL_WINDOWS) : $clog2(LOSS_SLIP) + 1;

  logic [WINDOW_BITS-1:0]       window_timer;
  logic [ERROR_BITS-1:0]        window_start;
  logic [TALLY_BITS-1:0]        tally;           // equal windows before lock, slip after
  logic                         window_end;
  logic signed [ERROR_BITS-1:0] window_error;
  logic signed [ERROR_BITS:0]   slip_next;

  assign window_end   = window_timer == WINDOW_BITS'(LOCK_WINDOW_CYCLES - 1);
  assign window_error = fb_count[ERROR_BITS-1:0] - window_start - ERROR_BITS'(LOCK_WINDOW_CYCLES);
  assign slip_next    = $signed(tally) + window_error;

  // LOSS
  // The difference is summed over windows, so a small steady error that
  // slips one edge every few windows still trips the loss.
  assign lost = run && locked && window_end
                && (slip_next >= LOSS_SLIP || slip_next <= -LOSS_SLIP);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      window_timer <= '0;
      window_start <= '0;
      tally        <= '0;
      locked       <= 1'b0;
    end else if (!run) begin
      window_timer <= '0;
      window_start <= fb_count[ERROR_BITS-1:0];
      tally        <= '0;
      locked       <= 1'b0;
    end else begin
      // The window that starts as run rises is whole: window_start was
      // taken in the last cycle with run low.
      window_timer <= window_timer + 1'b1;

      if (window_end) begin
        window_start <= fb_count[ERROR_BITS-1:0];

        if (!locked) begin
          // ACQUISITION
          if (window_error != 0) begin
            tally <= '0;
          end else if (tally == TALLY_BITS'(EQUAL_WINDOWS - 1)) begin
            locked <= 1'b1;
            tally  <= '0;
          end else begin
            tally <= tally + 1'b1;
          end
        end else if (lost) begin
          locked <= 1'b0;
          tally  <= '0;
        end else begin
          tally <= TALLY_BITS'(slip_next);
        end
      end
    end
  end

endmodule
