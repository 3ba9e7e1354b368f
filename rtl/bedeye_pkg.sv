// -----------------------------------------------------------------------------
// bedeye_pkg.sv   Shared constants of the training logic
// -----------------------------------------------------------------------------
package bedeye_pkg;

  // ---- threshold string
  localparam int TRIM_MID     = 32;
  localparam int SLICERS      = 17;
  localparam int MONITOR      = 16;

  // ---- tap modes
  localparam logic TAP_RUN    = 1'b0;
  localparam logic TAP_CAL    = 1'b1;

  // ---- monitor reference sources
  localparam logic [1:0] VMON_MID    = 2'd0;
  localparam logic [1:0] VMON_WINDOW = 2'd1;
  localparam logic [1:0] VMON_CENTER = 2'd2;
  localparam logic [1:0] VMON_CAND   = 2'd3;

  // ---- adaptation patterns {d2, d1, d0}, oldest decision first; the ones
  //      and zeros pattern of each candidate in turn
  localparam int          PATTERN_COUNT = 8;
  localparam logic [23:0] PATTERNS      = {3'b000, 3'b001, 3'b100, 3'b101, 3'b010, 3'b011, 3'b110, 3'b111};

  // ---- lane state seen by the shared adaptation unit
  localparam int EDGE_W   = 9 + 3 + 7 + 5;
  localparam int LEVEL_W  = 4 + 1 + 6;
  localparam int LEVELS_W = PATTERN_COUNT * 12;

  // ---- training steps
  localparam logic [2:0] STEP_NONE    = 3'd0;
  localparam logic [2:0] STEP_OFFSET  = 3'd1;
  localparam logic [2:0] STEP_SWEEP   = 3'd2;
  localparam logic [2:0] STEP_ADAPT   = 3'd3;
  localparam logic [2:0] STEP_RESWEEP = 3'd4;
  localparam logic [2:0] STEP_READAPT = 3'd5;
  localparam logic [2:0] STEP_RETRIM  = 3'd6;
  localparam logic [2:0] STEP_DONE    = 3'd7;

  // ---- monitor counts
  localparam int COUNT_WORDS  = 127;
  localparam int MIN_MATCHED  = 32;
  localparam int EDGE_STEPS   = 8;
  localparam int ADAPT_PASSES = 4;
  localparam int SWEEP_ROUNDS = 3;

endpackage
