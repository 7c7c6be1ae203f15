// Register block on the synchronous register port, reference domain.
`timescale 1ns / 1ps

module grainclk_regs (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic        enable,
    output logic        fractional,
    output logic        hop_mode,
    output logic        lms_on,
    output logic        soft_reset,          // one cycle
    output logic [4:0]  word_n,              // running word
    output logic [15:0] word_f,
    output logic        word_commit,         // one cycle, with the new word already out
    output logic        band_override,
    output logic [3:0]  band_override_value,
    output logic [15:0] hop_window,          // below the stored band frequency
    output logic [15:0] hop_window_up,       // above it
    output logic        hop_window_write,    // one cycle, with the new window already out

    input  logic        locked,
    input  logic        lost_event,
    input  logic        cal_failed,
    input  logic        cal_settled,
    input  logic [3:0]  band,
    input  logic [3:0]  state,
    input  logic [13:0] gain_readback,       // G, whole fine steps per reference period
    input  logic [15:0] ratio_readback,      // K, 6.10
    input  logic [5:0]  trim_readback,
    output logic        lost
);

  localparam logic [3:0] ADDR_CTRL          = 4'd0;
  localparam logic [3:0] ADDR_WORD_FRAC     = 4'd1;
  localparam logic [3:0] ADDR_WORD_INT      = 4'd2;
  localparam logic [3:0] ADDR_STATUS        = 4'd3;
  localparam logic [3:0] ADDR_BAND          = 4'd4;
  localparam logic [3:0] ADDR_HOP_WINDOW    = 4'd5;
  localparam logic [3:0] ADDR_DTC_GAIN      = 4'd6;
  localparam logic [3:0] ADDR_DTC_RATIO     = 4'd7;
  localparam logic [3:0] ADDR_TRIM          = 4'd8;
  localparam logic [3:0] ADDR_HOP_WINDOW_UP = 4'd9;

  localparam logic [4:0] N_MIN = 5'd10;
  localparam logic [4:0] N_MAX = 5'd19;

  // A band reaches about 15% either side of its frequency, so a window of
  // 25% or more is never useful: bits 15:14 are not stored and read as zero.
  localparam int WINDOW_BITS = 14;

  // Fractions of 2^16. Each holds the widest 3% hop of the ss band table plus
  // the search count's resolution, 1.6% or more inside the band's reach.
  localparam logic [WINDOW_BITS-1:0] HOP_WINDOW_DEFAULT    = WINDOW_BITS'(7864);   // 12.0%
  localparam logic [WINDOW_BITS-1:0] HOP_WINDOW_UP_DEFAULT = WINDOW_BITS'(8847);   // 13.5%

  logic [15:0]            frac_pending;    // WORD_FRAC, taken at the next WORD_INT write
  logic                   refused;
  logic                   n_in_range;
  logic [WINDOW_BITS-1:0] window_down;
  logic [WINDOW_BITS-1:0] window_up;

  assign n_in_range = (reg_wdata[4:0] >= N_MIN) && (reg_wdata[4:0] <= N_MAX)
                      && (reg_wdata[15:5] == '0);

  assign hop_window    = 16'(window_down);
  assign hop_window_up = 16'(window_up);

  // WRITE CLOCK
  // Every register below changes only on a write, on lost_event, or as a
  // pulse ends, so its clock runs only in those cycles.

  logic write_clock_enable;
  logic write_clock;

  assign write_clock_enable = reg_we || lost_event || soft_reset || word_commit || hop_window_write;

  grainclk_clock_gate write_gate (
      .clk(ref_clk), .enable(write_clock_enable), .gated_clk(write_clock)
  );

  // WRITES

  always_ff @(posedge write_clock or negedge rst_n) begin
    if (!rst_n) begin
      enable              <= 1'b0;
      fractional          <= 1'b1;
      hop_mode            <= 1'b1;
      lms_on              <= 1'b1;
      soft_reset          <= 1'b0;
      frac_pending        <= '0;
      word_n              <= N_MIN;
      word_f              <= '0;
      word_commit         <= 1'b0;
      refused             <= 1'b0;
      lost                <= 1'b0;
      band_override       <= 1'b0;
      band_override_value <= '0;
      window_down         <= HOP_WINDOW_DEFAULT;
      window_up           <= HOP_WINDOW_UP_DEFAULT;
      hop_window_write    <= 1'b0;
    end else begin
      soft_reset       <= 1'b0;
      word_commit      <= 1'b0;
      hop_window_write <= 1'b0;

      if (lost_event) lost <= 1'b1;

      if (reg_we) begin
        case (reg_addr)
          ADDR_CTRL: begin
            enable     <= reg_wdata[0];
            fractional <= reg_wdata[1];
            hop_mode   <= reg_wdata[2];
            lms_on     <= reg_wdata[3];
            soft_reset <= reg_wdata[4];
            if (reg_wdata[4]) begin
              lost    <= 1'b0;
              refused <= 1'b0;
            end
          end
          ADDR_WORD_FRAC: frac_pending <= reg_wdata;
          ADDR_WORD_INT: begin
            // A refused N leaves the running word as it was.
            if (n_in_range) begin
              word_n      <= reg_wdata[4:0];
              word_f      <= frac_pending;
              word_commit <= 1'b1;
              refused     <= 1'b0;
            end else begin
              refused <= 1'b1;
            end
          end
          ADDR_STATUS: begin
            // lost and word refused clear when written with a one
            if (reg_wdata[1]) lost <= lost_event;
            if (reg_wdata[3]) refused <= 1'b0;
          end
          ADDR_BAND: begin
            band_override       <= reg_wdata[4];
            band_override_value <= reg_wdata[3:0];
          end
          ADDR_HOP_WINDOW: begin
            window_down      <= reg_wdata[WINDOW_BITS-1:0];
            hop_window_write <= 1'b1;
          end
          ADDR_HOP_WINDOW_UP: begin
            window_up        <= reg_wdata[WINDOW_BITS-1:0];
            hop_window_write <= 1'b1;
          end
          default: ;
        endcase
      end
    end
  end

  // READS
  // The address is registered and the data selected from the registers
  // themselves, so reg_rdata follows reg_addr by one cycle. DTC_GAIN,
  // DTC_RATIO and TRIM come from the LMS registers, which change on the
  // falling edge, half a cycle before the next rising one.

  logic [3:0] read_addr;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) read_addr <= ADDR_STATUS;
    else        read_addr <= reg_addr;
  end

  always_comb begin
    case (read_addr)
      ADDR_CTRL:          reg_rdata = {12'd0, lms_on, hop_mode, fractional, enable};
      ADDR_WORD_FRAC:     reg_rdata = frac_pending;
      ADDR_WORD_INT:      reg_rdata = {11'd0, word_n};
      ADDR_STATUS:        reg_rdata = {3'd0, cal_settled, state, band,
                                       refused, cal_failed, lost, locked};
      ADDR_BAND:          reg_rdata = {11'd0, band_override, band_override_value};
      ADDR_HOP_WINDOW:    reg_rdata = hop_window;
      ADDR_DTC_GAIN:      reg_rdata = {2'd0, gain_readback};
      ADDR_DTC_RATIO:     reg_rdata = ratio_readback;
      ADDR_TRIM:          reg_rdata = {10'd0, trim_readback};
      ADDR_HOP_WINDOW_UP: reg_rdata = hop_window_up;
      default:            reg_rdata = '0;
    endcase
  end

endmodule
