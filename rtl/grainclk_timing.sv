// Cycle counts of the start-up, search, lock and calibration sequence, in reference cycles.
`timescale 1ns / 1ps

package grainclk_timing;

  // START-UP
  localparam int SETTLE_CYCLES = 100;              // bias settling, 2 us
  localparam int PRESET_CYCLES = 32;

  // BAND SEARCH
  localparam int SEARCH_STEPS = 4;                 // one a band bit
  localparam int BAND_SETTLE_CYCLES = 16;
  localparam int SEARCH_CYCLES = 128;              // fb edges counted at each step
  localparam int COUNT_BITS = 9;                   // a count of up to four times the target
  localparam int CHOOSE_CYCLES = COUNT_BITS;       // product of the two counts, a bit a cycle
  localparam int FREQUENCY_CYCLES = COUNT_BITS;    // count times N + alpha, a bit a cycle
  localparam int WINDOW_EDGE_CYCLES = 16;          // each hop window edge, 15 bits and the sum

  // LOCK
  localparam int LOCK_WINDOW_CYCLES = 64;
  localparam int EQUAL_WINDOWS = 4;
  localparam int LOSS_SLIP = 2;
  localparam int ACQUIRE_LIMIT = 2048;

  // CALIBRATION
  // A burst every 2.6 ms tracks the die temperature, which moves the DTC's
  // step over milliseconds at the fastest. A burst on the timer resumes at the
  // last gear and settles in about SETTLED_WINDOWS LMS windows of 256 cycles,
  // so the LMS clock runs under 1 % of the time in lock.
  localparam int BURST_PERIOD_CYCLES = 131072;     // a multiple of the 1,024-edge fb count
  localparam int SETTLED_WINDOWS = 4;              // LMS windows at the last gear before settled

endpackage
