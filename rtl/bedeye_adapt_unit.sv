// -----------------------------------------------------------------------------
// bedeye_adapt_unit.sv   Levels, corrections and thresholds, one bit at a time
// -----------------------------------------------------------------------------
module bedeye_adapt_unit
  import bedeye_pkg::*;
#(
  parameter int NBITS = 16
) (
  input  logic                      clk,
  input  logic                      rst_n,

  // commands
  input  logic                      start_preset,
  input  logic                      start_level,
  input  logic                      start_update,
  output logic                      busy,

  // configuration
  input  logic                      dfe_bypass,
  input  logic [5:0]                preset_vmid,
  input  logic [6:0]                preset_h1,
  input  logic [6:0]                preset_h2,

  // lane state, bit b at [b*W +: W]
  input  logic                      pattern_ones,
  input  logic [NBITS*EDGE_W-1:0]   edge_search,
  input  logic [NBITS*LEVELS_W-1:0] levels,
  input  logic [NBITS*24-1:0]       thresholds,
  input  logic [3:0]                bit_select,

  // writes to the lanes
  output logic [NBITS-1:0]          level_write,
  output logic [6:0]                level_value,
  output logic                      level_valid,
  output logic [NBITS-1:0]          state_write,
  output logic [29:0]               state_value,
  output logic [29:0]               tap_value,
  output logic                      converged_value,
  output logic                      fault_value,

  // readback of the selected bit when idle
  output logic [3:0]                index
);

  // vmid, h1 and h2 are kept in eighths of a tap for readback
  localparam int FRACTION = 8;

  typedef enum logic [2:0] {IDLE, CAPTURE, COMPUTE, THRESHOLDS, WRITE} state_t;
  typedef enum logic [1:0] {JOB_PRESET, JOB_LEVEL, JOB_UPDATE} job_t;

  state_t state_now;
  job_t   job;
  logic   last_bit;

  // ===========================================================================
  // Selected bit
  // ===========================================================================
  logic [3:0]          bit_index;
  logic [EDGE_W-1:0]   edge_in;
  logic [LEVELS_W-1:0] levels_in;
  logic [23:0]         thresholds_in;
  logic [EDGE_W-1:0]   edge_held;
  logic [LEVELS_W-1:0] levels_held;
  logic [23:0]         thresholds_held;

  assign index         = busy ? bit_index : bit_select;
  assign edge_in       = edge_search[index*EDGE_W +: EDGE_W];
  assign levels_in     = levels[index*LEVELS_W +: LEVELS_W];
  assign thresholds_in = thresholds[index*24 +: 24];
  assign last_bit      = (32'(bit_index) == NBITS - 1);

  // ===========================================================================
  // Inner edge of one histogram
  // ===========================================================================
  // A ones pattern reads all ones up to its edge code, a zeros pattern reads
  // some ones up to the code below its edge. Both codes of the crossing must
  // be real taps, so an edge against a clamped end of the string is not used.
  logic signed [8:0] center;
  logic              before_seen;
  logic              beyond_seen;
  logic              sparse;
  logic [6:0]        tail;
  logic [4:0]        edge_result;
  logic signed [9:0] edge_tap;
  logic              lump;
  logic              bounded;
  logic [6:0]        level;
  logic              level_ok;

  // A count holds eight samples of each PRBS7 position. When a whole position
  // lies just past the edge tap (lump), the far longer run of the exhaustive
  // search often reaches the edge tap itself, so the edge is taken half a tap
  // inward. A whole tap moves too many edges that the search does not move.
  //
  // A search that saw only one outcome bounds the edge by the last tap it
  // tried (bounded), which is the end of the string when its window was
  // clamped there.
  always_comb begin
    {center, before_seen, beyond_seen, sparse, tail, edge_result} = edge_held;
    edge_tap = 10'(center) + 10'(edge_result) - 10'sd16 + (pattern_ones ? 10'sd0 : 10'sd1);
    lump     = tail >= 7'(EDGE_LUMP);
    level_ok = before_seen && beyond_seen && !sparse
            && (pattern_ones ? (edge_tap >= 10'sd0 && edge_tap <= 10'sd62)
                             : (edge_tap >= 10'sd1 && edge_tap <= 10'sd63));
    bounded  = !sparse && (pattern_ones ? (before_seen && !beyond_seen) : (!before_seen && beyond_seen));

    if (level_ok)                level = {lump, edge_tap[5:0]};
    else if (edge_tap < 10'sd0)  level = {bounded, 6'd0};
    else if (edge_tap > 10'sd63) level = {bounded, 6'd63};
    else                         level = {bounded, edge_tap[5:0]};
  end

  // ===========================================================================
  // Thresholds
  // ===========================================================================
  // Candidate c = {~d1, ~d2} sits midway between the lowest one of pattern
  // d2 d1 1 and the highest zero of d2 d1 0, as the exhaustive search centres
  // its clean range. A candidate with only one usable edge is placed half an
  // eye from it, with the mean eye height of v11 and v10, but no nearer it
  // than midway to a bound found for its other edge. Edges are kept in half
  // taps and thresholds in eighths.
  logic [5:0]               edge_level [PATTERN_COUNT];
  logic signed [7:0]        edge_half [PATTERN_COUNT];
  logic [PATTERN_COUNT-1:0] ok;
  logic [PATTERN_COUNT-1:0] aux;
  logic [5:0]               old_tap [4];
  logic signed [8:0]        height [4];
  logic [3:0]               height_ok;
  logic signed [9:0]        height_sum;
  logic                     height_known;
  logic signed [11:0]       eighth [4];
  logic signed [11:0]       limit;
  logic [3:0]               formed;
  logic [3:0]               single;
  logic signed [11:0]       bypass_eighth;
  logic signed [9:0]        vmid_new;
  logic signed [9:0]        h1_new;
  logic signed [9:0]        h2_new;
  logic signed [11:0]       change;
  logic                     converged;
  logic                     fault;

  always_comb begin
    ok  = levels_held[PATTERN_COUNT*6 +: PATTERN_COUNT];
    aux = levels_held[PATTERN_COUNT*7 +: PATTERN_COUNT];
    for (int p = 0; p < PATTERN_COUNT; p++) begin
      edge_level[p] = levels_held[p*6 +: 6];
      edge_half[p]  = 8'(edge_level[p]) * 8'sd2;
      if (ok[p] && aux[p]) edge_half[p] = (p % 2 == 0) ? edge_half[p] - 8'sd1 : edge_half[p] + 8'sd1;
    end
    for (int c = 0; c < 4; c++) old_tap[c] = thresholds_held[c*6 +: 6];

    for (int c = 0; c < 4; c++) begin
      height[c]    = 9'(edge_half[2*c]) - 9'(edge_half[2*c + 1]);
      height_ok[c] = ok[2*c] && ok[2*c + 1];
    end

    // sum of two eye heights in half taps, so half an eye is an eighth of it
    // in taps, and the sum itself in eighths
    height_known = 1'b1;
    if (height_ok[0] && height_ok[1])  height_sum = 10'(height[0]) + 10'(height[1]);
    else if (height_ok[0])             height_sum = 10'(height[0]) * 10'sd2;
    else if (height_ok[1])             height_sum = 10'(height[1]) * 10'sd2;
    else if (height_ok[2])             height_sum = 10'(height[2]) * 10'sd2;
    else begin
      height_sum   = 10'(height[3]) * 10'sd2;
      height_known = height_ok[3];
    end

    formed = '0;
    single = '0;
    for (int c = 0; c < 4; c++) begin
      eighth[c] = 12'(old_tap[c]) * 12'sd8;
      limit     = (12'(edge_level[2*c]) + 12'(edge_level[2*c + 1])) * 12'sd4;
      if (height_ok[c]) begin
        eighth[c] = (12'(edge_half[2*c]) + 12'(edge_half[2*c + 1])) * 12'sd2;
        formed[c] = 1'b1;
      end else if (ok[2*c] && height_known) begin
        eighth[c] = 12'(edge_half[2*c]) * 12'sd4 - 12'(height_sum);
        single[c] = 1'b1;
        if (aux[2*c + 1] && limit <= eighth[c]) begin
          eighth[c] = limit;
          single[c] = 1'b0;
        end
        formed[c] = 1'b1;
      end else if (ok[2*c + 1] && height_known) begin
        eighth[c] = 12'(edge_half[2*c + 1]) * 12'sd4 + 12'(height_sum);
        single[c] = 1'b1;
        if (aux[2*c] && limit >= eighth[c]) begin
          eighth[c] = limit;
          single[c] = 1'b0;
        end
        formed[c] = 1'b1;
      end
    end

    // Without the DFE the best single threshold splits the lowest one (001)
    // from the highest zero (110)
    if (ok[6] && ok[1]) bypass_eighth = (12'(edge_half[6]) + 12'(edge_half[1])) * 12'sd2;
    else                bypass_eighth = (eighth[1] + eighth[2]) >>> 1;

    vmid_new = 10'(dfe_bypass ? bypass_eighth : (eighth[1] + eighth[2]) >>> 1);
    h1_new   = 10'((eighth[0] - eighth[2]) >>> 1);
    h2_new   = 10'((eighth[0] - eighth[1]) >>> 1);

    // Edges are absolute, so a pass is repeated only when a threshold moved
    // far enough to have left an edge near the end of its window
    converged = 1'b1;
    if (dfe_bypass) begin
      change    = bypass_eighth - 12'(old_tap[0]) * 12'sd8;
      converged = (change <= 12'sd16) && (change >= -12'sd16);
      fault     = !(ok[6] && ok[1]) && !(formed[1] && formed[2]);
    end else begin
      for (int c = 0; c < 4; c++) begin
        change = eighth[c] - 12'(old_tap[c]) * 12'sd8;
        if (change > 12'sd16 || change < -12'sd16) converged = 1'b0;
      end
      fault     = !(&formed);
      converged = converged && !fault;
    end
  end

  // ===========================================================================
  // Taps
  // ===========================================================================
  logic signed [9:0]  result_vmid;
  logic signed [9:0]  result_h1;
  logic signed [9:0]  result_h2;
  logic signed [11:0] result_eighth [4];
  logic [3:0]         result_single;
  logic               result_converged;
  logic               result_fault;
  logic [29:0]        taps;

  // A threshold between two edges is rounded half down and one placed from a
  // single edge half up. The ones edges found on p0 over 127 words lie
  // further out than the zeros edges, against the exhaustive search, while a
  // single edge with the mean eye height of other candidates tends to land
  // low.
  function automatic logic [5:0] round_eighth(input logic signed [11:0] value, input logic half_up);
    logic signed [11:0] rounded;
    rounded = (value + (half_up ? 12'sd4 : 12'sd3)) >>> 3;
    if (rounded < 0)             return 6'd0;
    else if (rounded > 12'sd63)  return 6'd63;
    else                         return rounded[5:0];
  endfunction

  always_comb begin
    for (int c = 0; c < 4; c++)
      taps[c*6 +: 6] = dfe_bypass ? round_eighth(12'(result_vmid), 1'b0)
                                  : round_eighth(result_eighth[c], result_single[c]);
    taps[24 +: 6] = round_eighth(12'(result_vmid), 1'b0);
  end

  // ===========================================================================
  // Sequence
  // ===========================================================================
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state_now        <= IDLE;
      job              <= JOB_PRESET;
      busy             <= 1'b0;
      bit_index        <= '0;
      edge_held        <= '0;
      levels_held      <= '0;
      thresholds_held  <= '0;
      result_vmid      <= '0;
      for (int c = 0; c < 4; c++) result_eighth[c] <= '0;
      result_single    <= '0;
      result_h1        <= '0;
      result_h2        <= '0;
      result_converged <= 1'b0;
      result_fault     <= 1'b0;
      level_value      <= '0;
      level_valid      <= 1'b0;
      level_write      <= '0;
      state_write      <= '0;
      state_value      <= '0;
      tap_value        <= '0;
      converged_value  <= 1'b0;
      fault_value      <= 1'b0;
    end else begin
      level_write <= '0;
      state_write <= '0;

      case (state_now)
        IDLE:
          if (start_preset) begin
            job              <= JOB_PRESET;
            busy             <= 1'b1;
            result_vmid      <= 10'(preset_vmid) * 10'(FRACTION);
            result_h1        <= 10'(signed'(preset_h1)) * 10'(FRACTION);
            result_h2        <= 10'(signed'(preset_h2)) * 10'(FRACTION);
            for (int c = 0; c < 4; c++)
              result_eighth[c] <= 12'sd8 * (12'(preset_vmid) + (c[1] ? -12'(signed'(preset_h1)) : 12'(signed'(preset_h1)))
                                                             + (c[0] ? -12'(signed'(preset_h2)) : 12'(signed'(preset_h2))));
            result_single    <= '0;
            result_converged <= 1'b0;
            result_fault     <= 1'b0;
            state_now        <= THRESHOLDS;
          end else if (start_level || start_update) begin
            if (start_level) job <= JOB_LEVEL;
            else             job <= JOB_UPDATE;
            busy      <= 1'b1;
            bit_index <= '0;
            state_now <= CAPTURE;
          end

        CAPTURE: begin
          edge_held       <= edge_in;
          levels_held     <= levels_in;
          thresholds_held <= thresholds_in;
          state_now       <= COMPUTE;
        end

        COMPUTE:
          if (job == JOB_LEVEL) begin
            level_value            <= level;
            level_valid            <= level_ok;
            level_write[bit_index] <= 1'b1;
            state_now              <= WRITE;
          end else begin
            result_vmid      <= vmid_new;
            result_h1        <= h1_new;
            result_h2        <= h2_new;
            for (int c = 0; c < 4; c++) result_eighth[c] <= eighth[c];
            result_single    <= single;
            result_converged <= converged;
            result_fault     <= fault;
            state_now        <= THRESHOLDS;
          end

        THRESHOLDS: begin
          state_value     <= {result_h2, result_h1, result_vmid};
          tap_value       <= taps;
          converged_value <= result_converged;
          fault_value     <= result_fault;
          if (job == JOB_PRESET) state_write <= '1;
          else                   state_write[bit_index] <= 1'b1;
          state_now <= WRITE;
        end

        WRITE:
          if (job == JOB_PRESET || last_bit) begin
            busy      <= 1'b0;
            state_now <= IDLE;
          end else begin
            bit_index <= bit_index + 4'd1;
            state_now <= CAPTURE;
          end

        default: state_now <= IDLE;
      endcase
    end

endmodule
