// Lock and loss-of-lock detection from 64-cycle windows of ref and fb counts.
`timescale 1ns / 1ps

module grainclk_lock_detect #(
    parameter int COUNT_WIDTH = 10,
    parameter int WINDOW_CYCLES = 64,
    parameter int EQUAL_WINDOWS = 4,
    parameter int LOSS_SLIP = 2
) (
    input  logic                   ref_clk,
    input  logic                   rst_n,
    input  logic                   run,            // low clears every window and the lock
    input  logic [COUNT_WIDTH-1:0] fb_count,       // synchronised fb edge count
    output logic                   locked,
    output logic                   lost            // one cycle as lock is lost
);

  logic [5:0]             window_timer;
  logic [COUNT_WIDTH-1:0] window_start;
  logic [COUNT_WIDTH-1:0] window_count;
  logic signed [COUNT_WIDTH:0] window_error;
  logic signed [COUNT_WIDTH+1:0] slip_next;
  logic signed [COUNT_WIDTH+1:0] slip;          // fb minus ref edges since lock
  logic [2:0]             equal_windows;
  logic                   window_end;

  assign window_end   = (window_timer == 6'(WINDOW_CYCLES - 1));
  assign window_count = fb_count - window_start;
  assign window_error = $signed({1'b0, window_count}) - (COUNT_WIDTH + 1)'(WINDOW_CYCLES);
  assign slip_next    = slip + window_error;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      window_timer  <= '0;
      window_start  <= '0;
      slip          <= '0;
      equal_windows <= '0;
      locked        <= 1'b0;
      lost          <= 1'b0;
    end else if (!run) begin
      window_timer  <= '0;
      window_start  <= fb_count;
      slip          <= '0;
      equal_windows <= '0;
      locked        <= 1'b0;
      lost          <= 1'b0;
    end else begin
      // The window that starts as run rises is whole: window_start was
      // taken in the last cycle with run low.
      window_timer <= window_timer + 1'b1;
      lost         <= 1'b0;

      if (window_end) begin
        window_start <= fb_count;

        // ACQUISITION
        if (!locked) begin
          if (window_error == 0) begin
            if (equal_windows == 3'(EQUAL_WINDOWS - 1)) begin
              locked        <= 1'b1;
              slip          <= '0;
              equal_windows <= '0;
            end else begin
              equal_windows <= equal_windows + 1'b1;
            end
          end else begin
            equal_windows <= '0;
          end
        end

        // LOSS
        // The difference is summed over windows, so a small steady error
        // that slips one edge every few windows still trips the loss.
        if (locked) begin
          if (slip_next >= LOSS_SLIP || slip_next <= -LOSS_SLIP) begin
            locked <= 1'b0;
            lost   <= 1'b1;
            slip   <= '0;
          end else begin
            slip <= slip_next;
          end
        end
      end
    end
  end

endmodule
