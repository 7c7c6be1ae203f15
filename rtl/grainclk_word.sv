// Word path: forms the DTC gain of the running word and sends N, F and the gain to the fb domain.
`timescale 1ns / 1ps

module grainclk_word (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic [4:0]  word_n,              // running word, changes only with word_commit
    input  logic [15:0] word_f,
    input  logic        word_commit,         // one cycle, with the new word already out
    input  logic        word_refresh,        // one cycle: divide and send again
    input  logic        lms_run,             // G may move, so divide again and again
    input  logic [19:0] g_value,             // G, fine steps per reference period, 14.6
    output logic        word_ready,          // the running word and its gain are in use

    input  logic        fb_clk,
    input  logic        fb_rst_n,            // chip reset alone, so a soft reset keeps the word
    output logic [4:0]  fb_n,
    output logic [15:0] fb_f,
    output logic [16:0] fb_gain              // fine steps per output period, 11.6
);

  localparam logic [37:0] WORD_RESET = {5'd10, 16'd0, 17'd0};

  // GAIN DIVIDE
  // gain = floor(G 2^16 / (N 2^16 + F)) by restoring division, one quotient
  // bit a cycle. The remainder starts at G >> 1, which lies below the divisor
  // for every N from 10 up, and the last bit of G enters from the top of the
  // quotient register. A marker bit behind it in that register ends the
  // divide after 17 steps, so no step counter is needed. The divisor is the
  // running word itself, and a commit during a divide starts it again.
  //
  // The last step loads the word into the remainder register, next to the
  // gain in the quotient register. Both then hold still until the fb side
  // has taken them, as the source data of the crossing.

  logic [20:0] remainder;                  // then N and F while they cross
  logic [17:0] quotient;                   // marker above the 17 bits of the gain
  logic        dividing;
  logic        again;                      // divide once more when the channel is free
  logic        stale;                      // a commit or refresh that no divide has started from
  logic        carrying;                   // the first divide and crossing since then are under way

  logic [20:0] divisor;
  logic [21:0] trial;
  logic        fits;
  logic        start;
  logic        last;
  logic        busy;

  assign divisor = {word_n, word_f};
  assign trial   = {remainder, quotient[17]};
  assign fits    = trial >= 22'(divisor);

  assign start = !busy && (word_commit || word_refresh || (again && !dividing));
  assign last  = dividing && quotient[16] && !start;

  assign word_ready = !stale && !carrying;

  // WORD PATH CLOCK

  logic word_clock_enable;
  logic word_clock;

  assign word_clock_enable = again || dividing || busy || carrying
                             || word_commit || word_refresh || lms_run;

  grainclk_clock_gate word_gate (
      .clk(ref_clk), .enable(word_clock_enable), .gated_clk(word_clock)
  );

  always_ff @(posedge word_clock or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= WORD_RESET[37:17];
      quotient  <= '0;
      dividing  <= 1'b0;
      again     <= 1'b1;
      stale     <= 1'b1;
      carrying  <= 1'b0;
    end else begin
      if (start) begin
        remainder <= {2'b00, g_value[19:1]};
        quotient  <= {g_value[0], 16'd0, 1'b1};
      end else if (last) begin
        remainder <= divisor;
        quotient  <= {quotient[16:0], fits};
      end else if (dividing) begin
        remainder <= fits ? 21'(trial - 22'(divisor)) : trial[20:0];
        quotient  <= {quotient[16:0], fits};
      end

      if (start)     dividing <= 1'b1;
      else if (last) dividing <= 1'b0;

      // While lms_run is high the divides follow G. The LMS stops at its
      // first edge with lms_run low, half a cycle before the word path sees
      // it low, so the first divide to start then takes the G that is left.
      if (start) again <= lms_run;
      else       again <= again || lms_run || word_commit || word_refresh;

      if (start)                            stale <= 1'b0;
      else if (word_commit || word_refresh) stale <= 1'b1;

      if (start)                            carrying <= stale || word_commit || word_refresh;
      else if (word_commit || word_refresh) carrying <= 1'b0;
      else if (!dividing && !busy)          carrying <= 1'b0;
    end
  end

  // CROSSING

  grainclk_handshake #(.WIDTH(38), .RESET_VALUE(WORD_RESET)) crossing (
      .src_clk(word_clock), .src_rst_n(rst_n),
      .src_send(last), .src_data({remainder, quotient[16:0]}), .src_busy(busy),
      .dst_clk(fb_clk), .dst_rst_n(fb_rst_n), .dst_data({fb_n, fb_f, fb_gain})
  );

endmodule
