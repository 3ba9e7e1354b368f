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
  input  logic [NBITS*48-1:0]       thresholds,
  input  logic [3:0]                bit_select,
  input  logic                      first_pass,

  // writes to the lanes
  output logic [NBITS-1:0]          level_write,
  output logic [LEVEL_W-1:0]        level_value,
  output logic                      level_valid,
  output logic [NBITS-1:0]          state_write,
  output logic [29:0]               state_value,
  output logic [29:0]               tap_value,
  output logic [47:0]               fine_value,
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
  logic [47:0]         thresholds_in;
  logic [EDGE_W-1:0]   edge_held;
  logic [LEVELS_W-1:0] levels_held;
  logic [47:0]         thresholds_held;
  logic                first_held;

  assign index         = busy ? bit_index : bit_select;
  assign edge_in       = edge_search[index*EDGE_W +: EDGE_W];
  assign levels_in     = levels[index*LEVELS_W +: LEVELS_W];
  assign thresholds_in = thresholds[index*48 +: 48];
  assign last_bit      = (32'(bit_index) == NBITS - 1);

  // ===========================================================================
  // Inner edge of one histogram
  // ===========================================================================
  // A ones pattern reads all ones up to its edge code, a zeros pattern reads
  // some ones up to the code below its edge. Both codes of the crossing must
  // be real taps, so an edge against a clamped end of the string is not used.
  logic signed [8:0]  center;
  logic               before_seen;
  logic               beyond_seen;
  logic               sparse;
  logic [6:0]         tail;
  logic [4:0]         edge_result;
  logic signed [9:0]  edge_tap;
  logic [3:0]         frac;
  logic               bounded;
  logic [LEVEL_W-1:0] level;
  logic               level_ok;

  // The edge tap is the last at which no sample of the pattern lies past the
  // reference, so the extreme sample lies within the next tap, and tail
  // counts the samples past that next tap. A count holds eight samples of
  // each PRBS7 position, and the noise spreads the samples of the worst
  // positions over about a tap. A single sample past the next tap puts the
  // extreme next to that tap, and each further sample moves it an eighth of
  // a tap back, until a whole position and one more sample, nine, put it on
  // the edge tap itself. The edge is thus placed within its tap, frac eighths
  // past the edge tap and away from the eye, where the tap alone would leave
  // up to a whole tap of error at each edge of a threshold.
  //
  // A search that saw only one outcome bounds the edge by the last tap it
  // tried (bounded), which is the end of the string when its window was
  // clamped there.
  always_comb begin
    {center, before_seen, beyond_seen, sparse, tail, edge_result} = edge_held;
    edge_tap = 10'(center) + 10'(edge_result) - 10'sd16 + (pattern_ones ? 10'sd0 : 10'sd1);
    level_ok = before_seen && beyond_seen && !sparse
            && (pattern_ones ? (edge_tap >= 10'sd0 && edge_tap <= 10'sd62)
                             : (edge_tap >= 10'sd1 && edge_tap <= 10'sd63));
    bounded  = !sparse && (pattern_ones ? (before_seen && !beyond_seen) : (!before_seen && beyond_seen));
    if (!level_ok || tail > 7'(EDGE_STEPS)) frac = 4'd0;
    else if (tail == 7'd0)                  frac = 4'(EDGE_STEPS);
    else                                    frac = 4'(7'(EDGE_STEPS) + 7'd1 - tail);

    if (level_ok)                level = {frac, 1'b0, edge_tap[5:0]};
    else if (edge_tap < 10'sd0)  level = {4'd0, bounded, 6'd0};
    else if (edge_tap > 10'sd63) level = {4'd0, bounded, 6'd63};
    else                         level = {4'd0, bounded, edge_tap[5:0]};
  end

  // ===========================================================================
  // Thresholds
  // ===========================================================================
  // Candidate c = {~d1, ~d2} sits midway between the lowest one of pattern
  // d2 d1 1 and the highest zero of d2 d1 0, as the exhaustive search centres
  // its clean range. A candidate with only one usable edge is placed half an
  // eye from it, with the mean eye height of v11 and v10, but no nearer it
  // than midway to a bound found for its other edge. Edges are kept in
  // eighths of a tap and thresholds in sixteenths.
  logic [5:0]               edge_level [PATTERN_COUNT];
  logic signed [11:0]       edge8 [PATTERN_COUNT];
  logic [PATTERN_COUNT-1:0] ok;
  logic [PATTERN_COUNT-1:0] aux;
  logic signed [11:0]       old16 [4];
  logic signed [11:0]       height [4];
  logic [3:0]               height_ok;
  logic signed [12:0]       height_sum;
  logic                     height_known;
  logic signed [11:0]       fine [4];
  logic signed [11:0]       limit;
  logic [3:0]               formed;
  logic signed [11:0]       mid16;
  logic signed [11:0]       bypass16;
  logic signed [11:0]       vmid16;
  logic signed [9:0]        vmid_new;
  logic signed [9:0]        h1_new;
  logic signed [9:0]        h2_new;
  logic signed [11:0]       change;
  logic                     converged;
  logic                     fault;

  always_comb begin
    ok  = levels_held[PATTERN_COUNT*6 +: PATTERN_COUNT];
    aux = levels_held[PATTERN_COUNT*7 +: PATTERN_COUNT];
    // a ones edge lies above its tap and a zeros edge below
    for (int p = 0; p < PATTERN_COUNT; p++) begin
      edge_level[p] = levels_held[p*6 +: 6];
      edge8[p]      = 12'(edge_level[p]) * 12'sd8;
      if (p % 2 == 0) edge8[p] = edge8[p] + 12'(levels_held[PATTERN_COUNT*8 + p*4 +: 4]);
      else            edge8[p] = edge8[p] - 12'(levels_held[PATTERN_COUNT*8 + p*4 +: 4]);
    end
    for (int c = 0; c < 4; c++) old16[c] = thresholds_held[c*12 +: 12];

    for (int c = 0; c < 4; c++) begin
      height[c]    = edge8[2*c] - edge8[2*c + 1];
      height_ok[c] = ok[2*c] && ok[2*c + 1];
    end

    // sum of two eye heights in eighths, so that half their mean is half
    // the sum in sixteenths
    height_known = 1'b1;
    if (height_ok[0] && height_ok[1])  height_sum = 13'(height[0]) + 13'(height[1]);
    else if (height_ok[0])             height_sum = 13'(height[0]) * 13'sd2;
    else if (height_ok[1])             height_sum = 13'(height[1]) * 13'sd2;
    else if (height_ok[2])             height_sum = 13'(height[2]) * 13'sd2;
    else begin
      height_sum   = 13'(height[3]) * 13'sd2;
      height_known = height_ok[3];
    end

    // the sum of two edges in eighths is their midpoint in sixteenths
    formed = '0;
    for (int c = 0; c < 4; c++) begin
      fine[c] = old16[c];
      limit   = edge8[2*c] + edge8[2*c + 1];
      if (height_ok[c]) begin
        fine[c]   = limit;
        formed[c] = 1'b1;
      end else if (ok[2*c] && height_known) begin
        fine[c] = edge8[2*c] * 12'sd2 - 12'(height_sum >>> 1);
        if (aux[2*c + 1] && limit <= fine[c]) fine[c] = limit;
        formed[c] = 1'b1;
      end else if (ok[2*c + 1] && height_known) begin
        fine[c] = edge8[2*c + 1] * 12'sd2 + 12'(height_sum >>> 1);
        if (aux[2*c] && limit >= fine[c]) fine[c] = limit;
        formed[c] = 1'b1;
      end
    end

    // A pass after the first of its step places each threshold midway
    // between its own value and the one that the pass before stored, so the
    // noise of the counts and of the monitor trims, drawn anew in each pass,
    // partly averages out. A threshold that moved more than two taps, as
    // from an edge near the end of its window, stands alone and the pass is
    // repeated; a step ends only on a pass that was so averaged.
    converged = !first_held;
    for (int c = 0; c < 4; c++) begin
      change = fine[c] - old16[c];
      if (change > 12'sd32 || change < -12'sd32) converged = 1'b0;
      else if (!first_held)                      fine[c] = 12'((13'(fine[c]) + 13'(old16[c]) + 13'sd1) >>> 1);
    end

    // Without the DFE the best single threshold splits the lowest one (001)
    // from the highest zero (110)
    mid16 = 12'((13'(fine[1]) + 13'(fine[2])) >>> 1);
    if (ok[6] && ok[1]) bypass16 = edge8[6] + edge8[1];
    else                bypass16 = mid16;
    vmid16 = dfe_bypass ? bypass16 : mid16;

    // readback in eighths
    vmid_new = 10'(vmid16 >>> 1);
    h1_new   = 10'((fine[0] - fine[2]) >>> 2);
    h2_new   = 10'((fine[0] - fine[1]) >>> 2);

    if (dfe_bypass) begin
      change    = bypass16 - old16[0];
      converged = (change <= 12'sd32) && (change >= -12'sd32);
      fault     = !(ok[6] && ok[1]) && !(formed[1] && formed[2]);
    end else begin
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
  logic signed [11:0] result16 [4];
  logic signed [11:0] result_vmid16;
  logic               result_converged;
  logic               result_fault;
  logic [29:0]        taps;

  // Thresholds are rounded to the nearest tap and a tie to the even tap, so
  // that ties lean neither way.
  function automatic logic [5:0] round_fine(input logic signed [11:0] value);
    logic signed [11:0] rounded;
    rounded = (value + 12'sd7 + 12'(value[4])) >>> 4;
    if (rounded < 0)             return 6'd0;
    else if (rounded > 12'sd63)  return 6'd63;
    else                         return rounded[5:0];
  endfunction

  always_comb begin
    for (int c = 0; c < 4; c++)
      taps[c*6 +: 6] = round_fine(dfe_bypass ? result_vmid16 : result16[c]);
    taps[24 +: 6] = round_fine(result_vmid16);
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
      first_held       <= 1'b0;
      result_vmid      <= '0;
      result_vmid16    <= '0;
      for (int c = 0; c < 4; c++) result16[c] <= '0;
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
      fine_value       <= '0;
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
            result_vmid16    <= 12'(preset_vmid) * 12'sd16;
            for (int c = 0; c < 4; c++)
              result16[c] <= 12'sd16 * (12'(preset_vmid) + (c[1] ? -12'(signed'(preset_h1)) : 12'(signed'(preset_h1)))
                                                         + (c[0] ? -12'(signed'(preset_h2)) : 12'(signed'(preset_h2))));
            result_converged <= 1'b0;
            result_fault     <= 1'b0;
            state_now        <= THRESHOLDS;
          end else if (start_level || start_update) begin
            if (start_level) job <= JOB_LEVEL;
            else             job <= JOB_UPDATE;
            first_held <= first_pass;
            busy       <= 1'b1;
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
            result_vmid16    <= vmid16;
            for (int c = 0; c < 4; c++) result16[c] <= fine[c];
            result_converged <= converged;
            result_fault     <= fault;
            state_now        <= THRESHOLDS;
          end

        THRESHOLDS: begin
          state_value     <= {result_h2, result_h1, result_vmid};
          tap_value       <= taps;
          for (int c = 0; c < 4; c++)
            fine_value[c*12 +: 12] <= dfe_bypass ? result_vmid16 : result16[c];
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
